"""measure.pump: the worst up/down match of a sweep, the time both switches of a pair are off, and
a node's excursion at an edge."""
import numpy as np
import pytest

from measure import MeasureError
from measure.pump import both_off, excursion, match_worst, worst_signed

PS = 1e-12
UA = 1e-6


def test_match_worst_known_answer_and_sign():
    vc = [0.35, 0.40, 0.45, 0.50]
    iup = [40 * UA, 41 * UA, 44 * UA, 38 * UA]
    idn = [40 * UA, 40 * UA, 40 * UA, 40 * UA]
    dv = [0.001, -0.030, 0.010, 0.002]
    m = match_worst(iup, idn, dv, vc)
    assert m.ratio == pytest.approx(0.10, abs=1e-9)     # 44/40 - 1, not -5% at 0.50 V
    assert m.ratio_at == pytest.approx(0.45)
    assert m.dump == pytest.approx(-0.030)              # the sign is kept


def test_match_worst_swapped_currents_flip_the_sign():
    m = match_worst([40 * UA, 44 * UA], [44 * UA, 40 * UA], [0.0, 0.0], [0.35, 0.50])
    # -9.1% at 0.35 V against +10% at 0.50 V: the larger magnitude wins, in either order
    assert m.ratio == pytest.approx(0.10, abs=1e-9)
    assert m.ratio_at == pytest.approx(0.50)
    m2 = match_worst([44 * UA, 40 * UA], [40 * UA, 44 * UA], [0.0, 0.0], [0.35, 0.50])
    assert m2.ratio == pytest.approx(0.10, abs=1e-9)
    assert m2.ratio_at == pytest.approx(0.35)


def test_match_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        match_worst([40 * UA, -1 * UA], [40 * UA, 40 * UA], [0, 0], [0.35, 0.5])   # dn sourcing
    with pytest.raises(MeasureError):
        match_worst([40 * UA, 40 * UA], [40 * UA], [0, 0], [0.35, 0.5])            # short
    with pytest.raises(MeasureError):
        match_worst(None, [40 * UA], [0], [0.35])
    with pytest.raises(MeasureError):
        match_worst([40 * UA, np.nan], [40 * UA, 40 * UA], [0, 0], [0.35, 0.5])


def test_worst_signed_both_orders():
    assert worst_signed([0.01, -0.04, 0.03], ["a", "b", "c"]) == (pytest.approx(-0.04), "b")
    assert worst_signed([0.04, -0.01, -0.03], ["a", "b", "c"]) == (pytest.approx(0.04), "a")
    with pytest.raises(MeasureError):
        worst_signed([0.1, 0.2], ["a"])


def _steps(t, t_off, t_on, on=40 * UA):
    """A current that is `on`, falls to zero at t_off and comes back at t_on."""
    return np.where((t >= t_off) & (t < t_on), 0.0, on)


def test_both_off_known_gap():
    t = np.arange(0, 200 * PS, 0.5 * PS)
    a = _steps(t, 50 * PS, 1e-9)          # the on switch opens at 50 ps
    b = np.where(t >= 62 * PS, 40 * UA, 0.0)   # the off switch closes at 62 ps
    assert both_off(t, a, b, 4 * UA, 20 * PS, 120 * PS) == pytest.approx(12 * PS, abs=0.6 * PS)
    # make before break: b closes at 45 ps, before a opens
    b2 = np.where(t >= 45 * PS, 40 * UA, 0.0)
    assert both_off(t, a, b2, 4 * UA, 20 * PS, 120 * PS) == pytest.approx(0.0, abs=0.1 * PS)
    # a negative current (the n-switches' sign) is off only when small in magnitude
    assert both_off(t, -a, -b, 4 * UA, 20 * PS, 120 * PS) == pytest.approx(12 * PS, abs=0.6 * PS)


def test_both_off_rejects_bad_input():
    t = np.arange(0, 100 * PS, PS)
    a = np.zeros_like(t)
    with pytest.raises(MeasureError):
        both_off(t, a, a[:-1], 1e-6, 10 * PS, 50 * PS)
    with pytest.raises(MeasureError):
        both_off(t, a, a, 1e-6, 50 * PS, 200 * PS)      # beyond the waveform
    with pytest.raises(MeasureError):
        both_off(t, a, a, 0.0, 10 * PS, 50 * PS)
    with pytest.raises(MeasureError):
        both_off(t[::-1], a, a, 1e-6, 10 * PS, 50 * PS)


def test_excursion_sign_and_size():
    t = np.arange(0, 200 * PS, 0.5 * PS)
    base = 0.46
    bump = 0.08 * np.exp(-(((t - 110 * PS) / (5 * PS)) ** 2))
    assert excursion(t, base + bump, 100 * PS, 15 * PS, 45 * PS) == pytest.approx(0.08, abs=1e-3)
    assert excursion(t, base - bump, 100 * PS, 15 * PS, 45 * PS) == pytest.approx(-0.08, abs=1e-3)
    # a dip of 0.03 V and a rise of 0.05 V in the same window: the rise is the larger
    two = base - 0.03 * np.exp(-(((t - 95 * PS) / (3 * PS)) ** 2)) + 0.05 * np.exp(
        -(((t - 120 * PS) / (3 * PS)) ** 2))
    assert excursion(t, two, 100 * PS, 15 * PS, 45 * PS) == pytest.approx(0.05, abs=1e-3)
    with pytest.raises(MeasureError):
        excursion(t, base + bump, 190 * PS, 15 * PS, 45 * PS)
    with pytest.raises(MeasureError):
        excursion(t, (base + bump)[:10], 100 * PS, 15 * PS, 45 * PS)
