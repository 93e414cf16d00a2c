"""model.transfer: the loop's transfer functions in python-control against model.zdomain."""
import math

import numpy as np
import pytest

from model import transfer as T
from model import zdomain as Z

FREF = 250e6
CASES = [(0.18, None), (0.23, None), (0.35, None), (0.2, 150e6), (0.25, 300e6), (0.3, 200e6)]


@pytest.mark.parametrize("beta, pole", CASES)
def test_h_is_todays_tracking_h(beta, pole):
    f = np.array([60e6, 1e4, 125e6, 8e6, 33e6])           # out of order on purpose
    np.testing.assert_allclose(T.tracking_h(beta, f, pole), Z.tracking_h(beta, f, pole), rtol=0,
                               atol=1e-12)


def test_h_without_the_lag_is_beta_over_z_minus_1_plus_beta():
    h = T.loop_transfers(0.3)["h"]
    np.testing.assert_allclose(h.num[0][0], [0.3])
    np.testing.assert_allclose(h.den[0][0], [1, -0.7])
    assert h.dt == pytest.approx(1 / FREF)
    assert abs(h.dcgain()) == pytest.approx(1.0, rel=1e-12)


def test_the_lag_adds_its_pole_and_keeps_unit_dc_gain():
    a, g, _ = Z.lag_constants(300e6)
    sys = T.loop_transfers(0.25, 300e6)
    assert sys["h"].poles().size == 2
    assert abs(sys["h"].dcgain()) == pytest.approx(1.0, rel=1e-12)
    assert abs(sys["c"].dcgain()) == pytest.approx(0.0, abs=1e-12)   # the line returns to lock
    np.testing.assert_allclose(np.sort_complex(sys["w"].poles()),
                               np.sort_complex(np.r_[sys["h"].poles(), a]), atol=1e-12)


@pytest.mark.parametrize("beta, pole", CASES)
def test_bandwidth_is_todays(beta, pole):
    assert T.bandwidth(beta, pole) == pytest.approx(Z.bandwidth(beta, pole), rel=1e-9)


@pytest.mark.parametrize("beta, mhz", [(0.2, 8.9), (0.35, 17.4), (0.55, 33.6)])
def test_bandwidth_known_answers(beta, mhz):
    bw = T.bandwidth(beta)
    assert bw / 1e6 == pytest.approx(mhz, abs=0.05)
    assert abs(T.tracking_h(beta, bw)[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("beta, pole", CASES)
@pytest.mark.parametrize("n", [10, 20])
def test_jitter_transfer_and_peaking_are_todays(beta, pole, n):
    f = np.linspace(1e4, 125e6, 57)
    np.testing.assert_allclose(T.jitter_transfer(beta, n, f, pole), Z.jitter_transfer(beta, n, f, pole),
                               rtol=0, atol=1e-12)
    peak, f_peak = T.peaking_db(beta, n, pole)
    peak_z, f_peak_z = Z.peaking_db(beta, n, pole)
    assert peak == pytest.approx(peak_z, abs=1e-6)
    assert peak >= peak_z - 1e-12                            # the refined maximum is never lower
    assert f_peak == pytest.approx(f_peak_z, rel=0.02)


@pytest.mark.parametrize("beta, db", [(0.18, 0.62), (0.24, 0.81), (0.30, 1.00), (0.35, 1.16)])
def test_peaking_known_answers(beta, db):
    assert T.peaking_db(beta, 20)[0] == pytest.approx(db, abs=0.02)


def test_bad_inputs_raise():
    for beta in (None, 0.0, -0.2, 2.5, float("nan")):
        with pytest.raises(Z.ModelError):
            T.loop_transfers(beta)
    with pytest.raises(Z.ModelError):
        T.bandwidth(0.9)
    with pytest.raises(Z.ModelError):
        T.bandwidth(0.25, reg_pole=-1e6)
    with pytest.raises(Z.ModelError):
        T.peaking_db(0.25, 0)
    with pytest.raises(Z.ModelError):
        T.peaking_db(0.25, 20, f_high=200e6)
