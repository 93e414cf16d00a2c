"""Known-answer cases for measure/ac.py."""
import numpy as np
import pytest

from measure import MeasureError
from measure import ac

F = np.logspace(3, 11, 1601)  # 1 kHz to 100 GHz, 200 points a decade
S = 2j * np.pi * F


def one_pole(f0, gain=1.0):
    return gain / (1 + S / (2 * np.pi * f0))


def integrator_with_pole(fu_target, p):
    """K / (s (1 + s/p)), K chosen so that |T| = 1 at fu_target."""
    wc, wp = 2 * np.pi * fu_target, 2 * np.pi * p
    k = wc * np.sqrt(1 + (wc / wp) ** 2)
    return k / (S * (1 + S / wp))


def test_bandwidth_one_pole():
    assert ac.bandwidth_3db(F, one_pole(150e6)) == pytest.approx(150e6, rel=5e-3)
    assert ac.bandwidth_3db(F, one_pole(75e6, gain=3.0)) == pytest.approx(75e6, rel=5e-3)


def test_bandwidth_two_pole_closed_loop():
    # Closed loop of the 60-degree loop below: w0^2 / (s^2 + 2 zeta w0 s + w0^2) with a known -3 dB.
    t = integrator_with_pole(100e6, 100e6 * np.sqrt(3))
    h = t / (1 + t)
    # |H| for K/(s(1+s/p)) closed: K p / (s^2 + p s + K p); exact -3 dB from the quadratic in w^2.
    wp = 2 * np.pi * 100e6 * np.sqrt(3)
    wc = 2 * np.pi * 100e6
    k = wc * np.sqrt(1 + (wc / wp) ** 2)
    w0sq, b = k * wp, wp
    # |H|^2 = w0^4 / ((w0^2 - w^2)^2 + b^2 w^2) = 1/2
    x = np.roots([1.0, b * b - 2 * w0sq, -w0sq ** 2])
    w3 = np.sqrt(x[x > 0][0])
    assert ac.bandwidth_3db(F, h) == pytest.approx(w3 / 2 / np.pi, rel=5e-3)


def test_bandwidth_ignores_peaking_then_falls():
    # Underdamped second order: peaks above 0 dB before it falls; the first fall below -3 dB counts.
    w0 = 2 * np.pi * 200e6
    h = w0 ** 2 / (S ** 2 + 0.3 * w0 * S + w0 ** 2)
    bw = ac.bandwidth_3db(F, h)
    mag = np.abs(w0 ** 2 / (-(2 * np.pi * bw) ** 2 + 0.3j * w0 * 2 * np.pi * bw + w0 ** 2))
    assert 20 * np.log10(mag) == pytest.approx(-3.0103, abs=0.02)
    assert bw > 200e6


def test_rejection_and_gain_at():
    # vreg/vdd = 0.01 flat up to a zero: 40 dB at 1 MHz, 34 dB where |h| has doubled.
    h = 0.01 * (1 + S / (2 * np.pi * 1e6 / np.sqrt(3)))
    assert ac.rejection_db(F, h, 1e6) == pytest.approx(40 - 20 * np.log10(2), abs=0.01)
    assert ac.gain_db_at(F, 0.5 * np.ones_like(S), 1e6) == pytest.approx(-6.0206, abs=1e-3)
    assert ac.rejection_db(F, 0.01 * np.ones_like(S), 3.3e6) == pytest.approx(40.0, abs=1e-9)


def test_phase_margin_integrator_with_pole_60deg():
    t = integrator_with_pole(100e6, 100e6 * np.sqrt(3))  # PM = 90 - atan(1/sqrt 3) = 60
    assert ac.phase_margin_deg(F, t) == pytest.approx(60.0, abs=0.2)
    assert ac.unity_gain_freqs(F, t)[0] == pytest.approx(100e6, rel=5e-3)
    assert ac.unity_gain_freq(F, t) == pytest.approx(100e6, rel=5e-3)


def test_phase_margin_two_pole_loop_known():
    # A / ((1 + s/p1)(1 + s/p2)): crossing from the quadratic in w^2, PM = 180 - atan - atan.
    a, p1, p2 = 1000.0, 2 * np.pi * 1e5, 2 * np.pi * 300e6
    t = a / ((1 + S / p1) * (1 + S / p2))
    x = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a * a])
    wc = np.sqrt(x[x > 0][0])
    pm = 180 - np.degrees(np.arctan(wc / p1) + np.arctan(wc / p2))
    assert 60 < pm < 80
    assert ac.phase_margin_deg(F, t) == pytest.approx(pm, abs=0.2)


def test_phase_margin_worst_of_two_crossings_both_orders():
    # Synthetic loop: |T| falls through 1 twice, once with 80 deg and once with 30 deg of margin.
    f = np.array([1e3, 1e6, 2e6, 1e7, 2e7, 1e8])
    mag = np.array([100.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        ph = np.radians(np.array([0.0, first, first, second, second, second]))
        pm = ac.phase_margin_deg(f, mag * np.exp(1j * ph))
        assert pm == pytest.approx(30.0, abs=1e-9)
        assert ac.unity_gain_freqs(f, mag * np.exp(1j * ph)).size == 2


def test_phase_margin_wrong_sign_raises():
    # The same loop with its sign swapped starts at 180 deg and is refused.
    t = one_pole(1e5, 1000.0)
    assert ac.phase_margin_deg(F, t) == pytest.approx(90.0, abs=0.5)
    with pytest.raises(MeasureError):
        ac.phase_margin_deg(F, -t)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(MeasureError):
        ac.phase_margin_deg(F, one_pole(1e6, 0.5))  # starts below 1
    with pytest.raises(MeasureError):
        ac.phase_margin_deg(F[:100], one_pole(1e9, 100.0))  # never falls through 1 in the trace


def test_closed_loop_and_difference():
    t = integrator_with_pole(100e6, 100e6 * np.sqrt(3))
    h = ac.closed_loop(t)
    assert np.allclose(h, t / (1 + t))
    assert ac.closed_loop([3.0])[0] == pytest.approx(0.75)
    # the same closed loop against one with half the loop gain: the difference is the larger of
    # the two shapes' gaps, and does not depend on the order
    h_half = ac.closed_loop(t / 2)
    d1 = ac.max_db_difference(F, h, h_half, 10e9)
    d2 = ac.max_db_difference(F, h_half, h, 10e9)
    assert d1 == pytest.approx(d2)
    assert d1 > 1.0
    assert ac.max_db_difference(F, h, 2 * h, 1e9) == pytest.approx(6.0206, abs=1e-3)
    assert ac.max_db_difference(F, h, h, 1e9) == 0.0


@pytest.mark.parametrize("bad", [
    lambda: ac.closed_loop([-1.0, 2.0]),
    lambda: ac.closed_loop(None),
    lambda: ac.max_db_difference(F, one_pole(1e6), one_pole(1e6)[:-1], 1e9),
    lambda: ac.max_db_difference(F, one_pole(1e6), one_pole(1e6), 10.0),  # below the trace
    lambda: ac.bandwidth_3db(None, one_pole(1e6)),
    lambda: ac.bandwidth_3db(F, None),
    lambda: ac.bandwidth_3db(F[::-1], one_pole(1e6)),
    lambda: ac.bandwidth_3db(F[:-1], one_pole(1e6)),
    lambda: ac.bandwidth_3db(F, np.where(F > 1e8, np.nan, one_pole(1e6))),
    lambda: ac.bandwidth_3db(F, one_pole(1e12)),  # never falls 3 dB
    lambda: ac.bandwidth_3db(np.r_[0.0, F[1:]], one_pole(1e6)),
    lambda: ac.rejection_db(F, one_pole(1e6), 1e12),  # outside the trace
    lambda: ac.rejection_db(F, one_pole(1e6), "1 MHz"),
    lambda: ac.gain_db_at(F, np.zeros_like(S), 1e6),
    lambda: ac.phase_margin_deg(F, np.abs(integrator_with_pole(1e8, 3e8))),  # magnitude only
    lambda: ac.phase_margin_deg(F, ["a"] * F.size),
    lambda: ac.unity_gain_freqs(F[:2], one_pole(1e6)[:2]),
])
def test_garbled_input_raises(bad):
    with pytest.raises(MeasureError):
        bad()
