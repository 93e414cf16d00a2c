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
