"""measure.noise: PSD integration, rms jitter from phase noise, ISF from kicks."""
import numpy as np
import pytest

from measure import MeasureError
from measure.noise import (integrate_psd, isf, isf_noise_sums, isf_stats, jitter_rms_s, kick_phase_shift,
                           kick_phase_shifts, phase_positions, white_flicker)


def test_flat_phase_noise_integrates_to_the_known_jitter():
    f = np.logspace(3, 9, 61)
    l = np.full(f.size, -100.0)
    # 2 x 1e-10 x (125 MHz - 10 kHz) rad^2 -> 0.15811 rad -> 5.033 ps at 5 GHz
    expected = np.sqrt(2e-10 * (125e6 - 1e4)) / (2 * np.pi * 5e9)
    assert jitter_rms_s(f, l, 5e9, 1e4, 125e6) == pytest.approx(expected, rel=1e-9)
    assert jitter_rms_s(f, l, 2.5e9, 1e4, 125e6) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("k", [0.0, 1.0, 2.0, 3.0])
def test_power_laws_integrate_exactly_from_a_few_points(k):
    f = np.logspace(3, 9, 7)             # one point a decade
    s = 1e-6 * (1e3 / f) ** k
    exact = {0: 1e-6 * (1e8 - 1e4),
             1: 1e-3 * np.log(1e8 / 1e4)}.get(k, None)
    if exact is None:
        exact = 1e-6 * 1e3 ** k * (1e4 ** (1 - k) - 1e8 ** (1 - k)) / (k - 1)
    assert integrate_psd(f, s, 1e4, 1e8) == pytest.approx(exact, rel=1e-9)


def test_zero_density_segment_falls_back_to_trapezoids():
    assert integrate_psd([1, 2, 3], [0, 2, 2], 1, 3) == pytest.approx(1 + 2, rel=1e-12)


@pytest.mark.parametrize("args", [
    ([1, 10, 100], [1, 1, 1], 0.5, 50),            # below the data
    ([1, 10, 100], [1, 1, 1], 5, 500),             # above the data
    ([1, 10, 100], [1, -1, 1], 5, 50),             # negative density
    ([1, 10, 100], [1, np.nan, 1], 5, 50),
    ([1, 10, 100], [1, 1], 5, 50),
    ([10, 1, 100], [1, 1, 1], 5, 50),
    ([0, 10, 100], [1, 1, 1], 5, 50),
    ([1, 10, 100], [1, 1, 1], 50, 5),
])
def test_bad_integration_inputs_raise(args):
    with pytest.raises(MeasureError):
        integrate_psd(*args)


def test_a_kick_that_delays_the_edges_is_a_negative_phase_shift():
    T = 200e-12
    free = np.arange(40) * T
    kicked = free.copy()
    kicked[20:] += 2e-12                 # the kick at edge 20 delays what follows by 2 ps
    dphi = kick_phase_shift(kicked, free, 25 * T)
    assert dphi == pytest.approx(-2 * np.pi * 0.01, rel=1e-9)
    assert kick_phase_shift(free - (kicked - free), free, 25 * T) == pytest.approx(2 * np.pi * 0.01, rel=1e-9)
    # dq = 1 fC of q_max = 10 fC: Gamma = dphi x 10
    assert isf(dphi, 1e-15, 10e-15) == pytest.approx(-0.2 * np.pi, rel=1e-9)
    np.testing.assert_allclose(isf([dphi, -dphi], 1e-15, 10e-15), [-0.2 * np.pi, 0.2 * np.pi])


def test_kick_inputs_that_cannot_be_compared_raise():
    free = np.arange(40) * 200e-12
    with pytest.raises(MeasureError):
        kick_phase_shift(free, free, 50 * 200e-12)           # nothing after t_after
    with pytest.raises(MeasureError):
        kick_phase_shift(free + 100e-12, free, 10e-12)       # half a period off: ambiguous
    with pytest.raises(MeasureError):
        isf(0.1, 0.0, 1e-15)


def test_isf_rms_includes_its_dc_part():
    x = np.arange(64) / 64
    rms, dc = isf_stats(x, 0.3 + np.cos(2 * np.pi * x))
    assert dc == pytest.approx(0.3, abs=1e-12)
    assert rms == pytest.approx(np.sqrt(0.5 + 0.09), rel=1e-9)
    xs = np.sort(np.random.default_rng(4).uniform(0, 1, 2000))
    rms, dc = isf_stats(xs, 0.3 + np.cos(2 * np.pi * xs))
    assert dc == pytest.approx(0.3, abs=1e-3)
    assert rms == pytest.approx(np.sqrt(0.59), rel=1e-3)
    with pytest.raises(MeasureError):
        isf_stats(np.arange(4) / 3, np.ones(4))              # x reaches 1


def kicked_train(shifts, period=200e-12, spacing=3.03125, first=20):
    """Free and kicked edge trains: kick i at first + i spacing periods shifts every later edge."""
    free = np.arange(first + len(shifts) * 4 + 10) * period
    times = (first + np.arange(len(shifts)) * spacing) * period + 0.3 * period
    kicked = free.copy()
    for t, d in zip(times, shifts):
        kicked[free > t] += d
    return kicked, free, times


@pytest.mark.parametrize("sign", [1, -1])
def test_each_kick_of_a_run_is_read_apart(sign):
    shifts_ps = sign * np.array([0.5, -0.2, 0.9, 0.05, -0.7, 0.3])
    kicked, free, times = kicked_train(shifts_ps * 1e-12)
    dphi = kick_phase_shifts(kicked, free, times, 1.5 * 200e-12)
    np.testing.assert_allclose(dphi, -2 * np.pi * shifts_ps * 1e-12 / 200e-12, atol=1e-12)


def test_kicks_without_edges_between_them_raise():
    kicked, free, times = kicked_train([1e-13, 1e-13])
    with pytest.raises(MeasureError):
        kick_phase_shifts(kicked, free, times, 4 * 200e-12)     # the settle swallows the window
    with pytest.raises(MeasureError):
        kick_phase_shifts(kicked, free, times - 19 * 200e-12, 0.0)   # no three periods before


def test_phase_positions_within_the_period():
    edges = np.arange(10) * 200e-12
    np.testing.assert_allclose(phase_positions([250e-12, 390e-12, 400e-12], edges), [0.25, 0.95, 0.0])
    with pytest.raises(MeasureError):
        phase_positions([2e-9], edges)


def test_white_and_flicker_parts_of_a_density():
    f = np.logspace(3, 11, 33)
    s = 2e-23 + 9e-18 / f
    w, k = white_flicker(f, s)
    assert w == pytest.approx(2e-23, rel=1e-3)
    assert k == pytest.approx(9e-18, rel=1e-3)
    w, k = white_flicker(f, np.full(f.size, 3e-23))
    assert (w, k) == (pytest.approx(3e-23), 0.0)
    with pytest.raises(MeasureError):
        white_flicker(f[:10], s[:10])                         # stops below the white band
    with pytest.raises(MeasureError):
        white_flicker(f, -s)


def test_isf_noise_sums_of_known_shapes():
    x = np.arange(16) / 16
    g = 2e13 * np.cos(2 * np.pi * x) + 5e12                   # rad/C
    w = np.full(16, 2e-23)
    k = np.full(16, 9e-18)
    white, flicker = isf_noise_sums(x, g, w, k)
    assert white == pytest.approx((0.5 * 4e26 + 25e24) * 2e-23, rel=1e-9)
    assert flicker == pytest.approx((5e12) ** 2 * 9e-18, rel=1e-9)
    # noise only where the sensitivity is high counts more than noise where it is low
    w_peak = np.where(np.cos(2 * np.pi * x) > 0.5, 4e-23, 1e-23)
    assert isf_noise_sums(x, g, w_peak, k)[0] > isf_noise_sums(x, g, 5e-23 - w_peak, k)[0]
    with pytest.raises(MeasureError):
        isf_noise_sums(x, g, w[:8], k)
    with pytest.raises(MeasureError):
        isf_noise_sums(x, g, -w, k)
