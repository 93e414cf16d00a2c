"""The slot tap's delay that the settling run's behavioural ring is fitted to (benches/loop.py
tap_delay): known delays on each edge, in both orders, a factor of two, a tap of the wrong polarity
and missing edges."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
# the project root ahead of benches/, as benches/loop.py puts it
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

VREG = 0.45
T = 200e-12            # line period
EDGE = 10e-12          # 0-100% ramp of every edge
t = np.arange(0, 4e-9, 0.1e-12)


def square(rises, falls, start_high=False):
    """A vreg-swing wave with linear edges centred on the given times."""
    pts_t, pts_v = [0.0], [VREG if start_high else 0.0]
    for x, high in sorted([(r, True) for r in rises] + [(f, False) for f in falls]):
        pts_t += [x - EDGE / 2, x + EDGE / 2]
        pts_v += [0.0 if high else VREG, VREG if high else 0.0]
    return np.interp(t, pts_t, pts_v)


S1_RISE = np.arange(0.3e-9, 3.9e-9, T)
S1_FALL = S1_RISE + T / 2
S1 = square(S1_RISE, S1_FALL)


def tap(d_fall, d_rise):
    """An inverting tap: falls d_fall after s1 rises, rises d_rise after s1 falls."""
    return square(S1_FALL + d_rise, S1_RISE + d_fall, start_high=True)


def test_mean_of_both_edges_in_either_order():
    for d_fall, d_rise in ((10e-12, 14e-12), (14e-12, 10e-12)):
        got = loop.tap_delay(t, S1, tap(d_fall, d_rise), VREG, 1e-9, T / 4)
        assert got == pytest.approx(12e-12, abs=0.2e-12)


def test_twice_the_delay_reads_twice():
    got = loop.tap_delay(t, S1, tap(24e-12, 24e-12), VREG, 1e-9, T / 4)
    assert got == pytest.approx(24e-12, abs=0.2e-12)


def test_tap_of_the_wrong_polarity_fails():
    same = square(S1_RISE + 12e-12, S1_FALL + 12e-12)
    with pytest.raises(MeasureError):
        loop.tap_delay(t, S1, same, VREG, 1e-9, T / 4)


def test_missing_edges_give_none():
    flat = np.full_like(t, VREG)
    assert loop.tap_delay(t, S1, flat, VREG, 1e-9, T / 4) is None
    assert loop.tap_delay(t, S1, tap(10e-12, 10e-12), VREG, 3.99e-9, T / 4) is None
