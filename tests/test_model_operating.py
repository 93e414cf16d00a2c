"""model.operating and model.params: the calibration's operating point on a fit with known answers."""
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from model.operating import (BETA_COUNTED, COUNT_CYCLES, GAIN_SCALE, counts, gain_code, kv,
                             least_margin, line_frequency, lock_point, lock_vctrl, search_band)
from model.params import Fit, FitError
from model.zdomain import ModelError

KV = 6.0                              # 1/V, the same at every code
V = (0.40, 0.42, 0.44, 0.455, 0.47)


def band_f0(code):
    """Line frequency at 0.44 V: code 0 9 GHz, each code 4% slower."""
    return 9e9 / 1.04 ** code


def make_fit(**over):
    data = dict(corner="tt", fref=250e6, c_lf=4e-12, icp=tuple(40e-6 * (0.6 + c / 7) for c in range(8)),
                vc_preset=0.44, vc_step=0.47, band_v=V,
                band_f=tuple(tuple(band_f0(c) * math.exp(KV * (v - 0.44)) for v in V) for c in range(32)),
                reg_pole=500e6, t_preset=250e-9, t_step=150e-9, offset=0.0,
                trim_delay=tuple(c * 0.15e-12 for c in range(-64, 64)))
    data.update(over)
    return Fit(**data)


def test_kv_and_frequency_of_an_exponential_band():
    fit = make_fit()
    assert kv(fit, 7, 0.431) == pytest.approx(KV, rel=1e-9)
    assert line_frequency(fit, 7, 0.44) == pytest.approx(band_f0(7), rel=1e-12)


def test_lock_vctrl_and_band_search():
    fit = make_fit()
    # N = 20: 5 GHz; the highest code still at or above 5 GHz at 0.44 V
    code = max(c for c in range(32) if band_f0(c) >= 5e9)
    assert search_band(fit, 20) == code
    v = lock_vctrl(fit, code, 20)
    assert v == pytest.approx(0.44 + math.log(5e9 / band_f0(code)) / KV, abs=1e-9)
    assert v <= 0.44


def test_counts_and_gain_code():
    fit = make_fit()
    low, high = counts(fit, 15, 20)
    per = 176 / (20 * 250e6)
    assert low == math.floor(band_f0(15) * per)
    assert high == math.floor(band_f0(15) * math.exp(KV * 0.03) * per)
    assert counts(fit, 15, 20, count_error=1)[1] == high + 1
    assert counts(fit, 15, 20, count_error=-1)[1] == high - 1
    # kv counted = (high - low) / (176 x 30 mV), the slope over the count at N fref; the counted
    # beta at code c is 0.04 (0.6 + c/7) kv, aimed at 447 / 2100 = 0.2129: kv 5/V (26 counts) gives
    # 0.2026 at code 3, 8/V (42) 0.191 at code 0, 4/V (21) 0.2091 at code 5, 3/V (16) only 0.194 at
    # code 7; 12/V (63) is above it even at code 0
    for kv_counted, code in ((5, 3), (8, 0), (4, 5), (3, 7), (12, 0)):
        assert gain_code(180, 180 + round(176 * kv_counted * 0.03)) == code
    # the threshold of code k + 1 is delta <= 447 x 176 // (400 (4.7 + k)), both sides of each
    for delta, code in ((18, 7), (19, 6), (20, 6), (21, 5), (22, 5), (23, 4), (25, 4), (26, 3),
                        (29, 3), (30, 2), (34, 2), (35, 1), (41, 1), (42, 0)):
        assert gain_code(190, 190 + delta) == code
    # the count at vc_preset does not scale the slope: only the difference counts
    assert gain_code(176, 202) == gain_code(230, 256) == 3
    assert BETA_COUNTED == pytest.approx(447 / 2100, rel=1e-12)
    assert gain_code(226, 200) == 7
    assert gain_code(10000, 10000) == 7 and gain_code(10000, 9990) == 7


def test_the_gain_rule_copies_the_sequencer():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv").read_text()

    def localparam(name):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        assert len(found) == 1, f"{name} not found once in rtl/sequencer.sv"
        return int(found[0])

    assert localparam("GainScale") == GAIN_SCALE
    assert localparam("KvWindow") == COUNT_CYCLES
    assert "400 * k + 1880" in text


def test_lock_point_beta():
    fit = make_fit(c_lf=2e-12)
    lp = lock_point(fit, 20, band=10, gain=3)
    assert lp.beta == pytest.approx(fit.icp[3] * KV / (2e-12 * 250e6), rel=1e-9)
    assert lp.band == 10 and lp.gain == 3


def test_least_margin_picks_the_value_nearest_an_end_in_either_order():
    assert least_margin([12.0, 23.0], 8, 25) == 23.0
    assert least_margin([23.0, 12.0], 8, 25) == 23.0
    assert least_margin([9.0, 20.0], 8, 25) == 9.0
    assert least_margin([20.0, 9.0], 8, 25) == 9.0
    assert least_margin([30.0, 12.0], 8, 25) == 30.0


def test_points_outside_the_table_raise():
    fit = make_fit()
    with pytest.raises(ModelError):
        kv(fit, 7, 0.39)
    with pytest.raises(ModelError):
        lock_vctrl(fit, 0, 20)                     # code 0 never comes down to 5 GHz
    with pytest.raises(ModelError):
        lock_point(fit, 20, band=10, gain=8)
    with pytest.raises(ModelError):
        least_margin([], 8, 25)


def test_fit_round_trip_and_garbled_files(tmp_path):
    fit = make_fit(noise={"line_white": 4e5})
    p = tmp_path / "fit.json"
    fit.to_json(p)
    assert Fit.from_json(p) == fit
    data = json.loads(p.read_text())
    for bad in ({**data, "icp": data["icp"][:7]}, {**data, "extra": 1},
                {k: v for k, v in data.items() if k != "c_lf"}, {**data, "c_lf": -1.0}):
        p.write_text(json.dumps(bad))
        with pytest.raises(FitError):
            Fit.from_json(p)
    p.write_text("{not json")
    with pytest.raises(FitError):
        Fit.from_json(p)
    with pytest.raises(FitError):
        Fit.from_json(tmp_path / "missing.json")
    with pytest.raises(FitError):
        make_fit(band_f=tuple(tuple(np.full(5, 1e9)) for _ in range(31)))


UP = tuple(44e-6 * (0.6 + c / 7) for c in range(8))
DN = tuple(40e-6 * (0.6 + c / 7) for c in range(8))


@pytest.mark.parametrize("up, dn", [(UP, DN), (DN, UP)])
def test_lock_point_betas_for_each_direction_and_their_mean(up, dn):
    fit = make_fit(c_lf=2e-12, icp_up=up, icp_dn=dn)
    lp = lock_point(fit, 20, band=10, gain=3)
    scale = KV / (2e-12 * 250e6)
    assert lp.beta_up == pytest.approx(up[3] * scale, rel=1e-9)
    assert lp.beta_dn == pytest.approx(dn[3] * scale, rel=1e-9)
    assert lp.beta == pytest.approx((up[3] + dn[3]) / 2 * scale, rel=1e-9)


def test_a_fit_without_the_pair_takes_icp_both_ways():
    lp = lock_point(make_fit(), 20, band=10, gain=3)
    assert lp.beta_up == lp.beta_dn == lp.beta


def test_the_pair_round_trips_and_a_garbled_pair_raises(tmp_path):
    fit = make_fit(icp_up=UP, icp_dn=DN)
    p = tmp_path / "fit.json"
    fit.to_json(p)
    assert Fit.from_json(p) == fit
    for bad in ({"icp_up": UP}, {"icp_up": UP[:7], "icp_dn": DN}, {"icp_up": UP, "icp_dn": (0.0,) * 8},
                {"icp_up": UP, "icp_dn": DN[:-1] + (float("nan"),)}):
        with pytest.raises(FitError):
            make_fit(**bad)
