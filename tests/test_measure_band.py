"""measure.band: fmin, fmax, least adjacent overlap, kv over the window."""
import numpy as np
import pytest

from measure import MeasureError
from measure.band import band_figures

# GHz at vreg 0.40 and 0.47 V, code 0 the fastest. Overlaps: 0-1 0.3/0.9, 1-2 0.2/0.7, 2-3 0.1/0.7
LOW = np.array([5.0, 4.4, 3.9, 2.4]) * 1e9
HIGH = np.array([6.0, 5.3, 4.6, 4.0]) * 1e9


def test_band_figures_of_a_known_table():
    b = band_figures(LOW, HIGH)
    assert b["fmin_ghz"] == pytest.approx(2.4, abs=1e-12)
    assert b["fmax_ghz"] == pytest.approx(6.0, abs=1e-12)
    np.testing.assert_allclose(b["overlap_by_pair_pct"], [100 * 0.3 / 0.9, 100 * 0.2 / 0.7, 100 * 0.1 / 0.7])
    assert b["overlap_pct"] == pytest.approx(100 * 0.1 / 0.7)
    assert b["worst_pair"] == (2, 3)
    assert b["kv_per_v"][0] == pytest.approx(np.log(6.0 / 5.0) / 0.07)


def test_the_worst_pair_is_found_first_or_last():
    b = band_figures(LOW[::-1], HIGH[::-1])
    assert b["overlap_pct"] == pytest.approx(100 * 0.1 / 0.7)
    assert b["worst_pair"] == (0, 1)


def test_a_gap_reads_negative_and_a_slowing_code_reads_negative_kv():
    low = LOW.copy()
    low[2] = 4.1e9                      # band 2 now 4.1-4.6: a 0.1 GHz gap to band 3 (to 4.0)
    b = band_figures(low, HIGH)
    assert b["overlap_pct"] == pytest.approx(-100 * 0.1 / 0.5)
    # the two columns swapped: same spans, kv negative
    s = band_figures(HIGH, LOW)
    assert (s["fmin_ghz"], s["fmax_ghz"]) == (pytest.approx(2.4), pytest.approx(6.0))
    assert np.all(s["kv_per_v"] < 0)


@pytest.mark.parametrize("low, high", [
    (LOW[:1], HIGH[:1]),                       # one code: no adjacent pair
    (LOW, HIGH[:3]),                           # lengths differ
    (np.r_[LOW[:3], np.nan], HIGH),            # a failed measurement
    (np.r_[LOW[:3], 0.0], HIGH),               # a dead line
    (LOW, np.r_[HIGH[:3], 2.4e9]),             # a band with no width
    (None, HIGH),
])
def test_garbled_tables_raise(low, high):
    with pytest.raises(MeasureError):
        band_figures(low, high)


# mean_between, segment_frequency, window_ends
from measure.band import mean_between, segment_frequency, window_ends  # noqa: E402


def test_mean_between_averages_a_ramp_on_an_uneven_grid():
    t = np.sort(np.r_[0.0, np.random.default_rng(3).uniform(0, 1, 500), 1.0])
    assert mean_between(t, 2 * t, 0.2, 0.6) == pytest.approx(0.8, abs=1e-12)
    with pytest.raises(MeasureError):
        mean_between(t, t, 0.6, 0.2)
    with pytest.raises(MeasureError):
        mean_between(t, t, 0.5, 1.5)


def _line(f1, f2, t_change, t_end, step=0.5e-12):
    """A differential line at f1 that changes to f2 at t_change with continuous phase; vreg steps
    from 0.40 to 0.47 V at the change."""
    t = np.arange(0.0, t_end, step)
    phase = 2 * np.pi * np.where(t < t_change, f1 * t, f1 * t_change + f2 * (t - t_change))
    x = 0.2 * np.sin(phase)
    vreg = np.where(t < t_change, 0.40, 0.47)
    return t, 0.2 + x, 0.2 - x, vreg


def test_segment_frequency_reads_the_new_code_and_its_vreg():
    t, vp, vn, vreg = _line(5e9, 4e9, 1e-9, 3e-9)
    s = segment_frequency(t, vp, vn, vreg, 1e-9, 3e-9, skip=2)
    assert s["f"] == pytest.approx(4e9, rel=1e-5)
    assert s["vreg"] == pytest.approx(0.47, abs=1e-9)
    assert s["periods"] == pytest.approx(np.full(s["periods"].size, 0.25e-9), rel=1e-4)
    # the same window read from the start of the record sees the old code too
    mixed = segment_frequency(t, vp, vn, vreg, 0.6e-9, 1.6e-9, skip=0)
    assert 4e9 < mixed["f"] < 5e9
    # swapping the sides counts falling edges: same frequency, not half or twice
    assert segment_frequency(t, vn, vp, vreg, 1e-9, 3e-9)["f"] == pytest.approx(4e9, rel=1e-5)


def test_segment_frequency_with_too_few_periods_raises():
    t, vp, vn, vreg = _line(5e9, 4e9, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        segment_frequency(t, vp, vn, vreg, 1.1e-9, 1.8e-9)
    with pytest.raises(MeasureError):
        segment_frequency(t, vp, np.full_like(vp, 0.2 + 0.3), vreg, 1e-9, 3e-9)


def _held(vctrl, offset=0.002, f0=5e9, kv0=6.0, curve=-10.0):
    v = np.asarray(vctrl, dtype=float)
    lnf = np.log(f0) + kv0 * (v - 0.435) + curve * (v - 0.435) ** 2
    return v, v + offset, np.exp(lnf)


def test_window_ends_find_f_and_kv_where_vreg_meets_each_end():
    vc, vr, f = _held([0.395, 0.435, 0.475])
    w = window_ends(vc, vr, f)
    np.testing.assert_allclose(w["vctrl"], [0.398, 0.468], atol=1e-12)
    np.testing.assert_allclose(w["f"], _held(w["vctrl"])[2], rtol=1e-9)
    np.testing.assert_allclose(w["kv"], 6.0 - 20.0 * (w["vctrl"] - 0.435), rtol=1e-7)
    # points in another order give the same answer; the low end is slower and steeper
    r = window_ends(vc[::-1], vr[::-1], f[::-1])
    np.testing.assert_allclose(r["f"], w["f"], rtol=1e-12)
    assert r["f"][0] < r["f"][1] and r["kv"][0] > r["kv"][1]


@pytest.mark.parametrize("args", [
    lambda: window_ends([0.395, 0.475], [0.397, 0.477], [4e9, 6e9]),           # two points
    lambda: window_ends(*_held([0.395, 0.435, 0.475])[:2], [4e9, np.nan, 6e9]),  # a failed run
    lambda: window_ends(*_held([0.395, 0.435, 0.475], offset=0.03)),         # ends out of reach
    lambda: window_ends([0.395, 0.435, 0.475], [0.477, 0.437, 0.397], [4e9, 5e9, 6e9]),  # vreg falls
    lambda: window_ends([0.395, 0.395, 0.475], [0.397, 0.397, 0.477], [4e9, 4e9, 6e9]),  # repeated
])
def test_window_ends_with_garbled_points_raises(args):
    with pytest.raises(MeasureError):
        args()
