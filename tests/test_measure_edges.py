"""measure.edges: crossings, periods, frequency, duty cycle, pulse widths, kv."""
import numpy as np
import pytest

from measure import MeasureError
from measure.edges import (crossings, diff_crossings, duty_cycle, frequency, kv_per_volt, periods,
                           pulse_widths)
from measure_synth import trapezoid_clock

T = 200e-12  # 5 GHz


def clock_30pct(cycles=6):
    rises = 100e-12 + np.arange(cycles) * T
    falls = rises + 0.3 * T
    t, v = trapezoid_clock(rises, falls, 30e-12, rises[-1] + T)
    return t, v, rises, falls


def test_rising_and_falling_edges_land_on_the_known_times():
    t, v, rises, falls = clock_30pct()
    r = crossings(t, v, 0.35, "rise")
    f = crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(r, rises, rtol=0, atol=1e-16)
    np.testing.assert_allclose(f, falls, rtol=0, atol=1e-16)


def test_duty_cycle_is_the_high_share_not_the_low_one():
    t, v, _, _ = clock_30pct()
    r, f = crossings(t, v, 0.35, "rise"), crossings(t, v, 0.35, "fall")
    assert duty_cycle(r, f) == pytest.approx(0.30, abs=1e-9)
    # the inverted clock is high 70% of the time
    assert duty_cycle(crossings(t, 0.7 - v, 0.35, "rise"), crossings(t, 0.7 - v, 0.35, "fall")) \
        == pytest.approx(0.70, abs=1e-9)


def test_pulse_widths_pair_each_rise_with_its_fall():
    t, v, rises, falls = clock_30pct()
    starts, widths = pulse_widths(crossings(t, v, 0.35, "rise"), crossings(t, v, 0.35, "fall"))
    np.testing.assert_allclose(starts, rises, atol=1e-16)
    np.testing.assert_allclose(widths, 0.3 * T, atol=1e-16)


def test_pulse_widths_of_unequal_pulses_in_both_orders():
    for w in ([30e-12, 55e-12], [55e-12, 30e-12]):
        rises = np.array([100e-12, 400e-12])
        starts, widths = pulse_widths(rises, rises + np.array(w))
        np.testing.assert_allclose(widths, w, atol=1e-18)


def test_hysteresis_counts_ringing_as_one_edge():
    t = np.linspace(0, 1e-9, 2001)
    v = np.where(t < 0.5e-9, 0.0, 0.7)
    # ringing around mid-level just before the step: 0.36, 0.34, 0.36 ... then high
    ring = (t > 0.40e-9) & (t < 0.5e-9)
    v = np.where(ring, 0.35 + 0.01 * np.sign(np.sin(2 * np.pi * t / 40e-12)), v)
    assert crossings(t, v, 0.35, "rise").size > 1
    one = crossings(t, v, 0.35, "rise", hysteresis=0.1)
    assert one.size == 1
    # the crossing kept is the last one through 0.35 before v leaves the band
    last = crossings(t, v, 0.35, "rise")[-1]
    assert one[0] == pytest.approx(last, abs=1e-18)


def test_edge_under_way_at_the_start_is_not_counted():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip(t / 0.2e-9, 0, 1) * 0.7   # starts at 0: one real rising edge
    assert crossings(t, v, 0.35).size == 1
    assert crossings(t, v + 0.5, 0.35).size == 0   # already above: none


def test_differential_crossing_ignores_common_mode():
    t = np.linspace(0, 2e-9, 4001)
    d = np.sin(2 * np.pi * 2.5e9 * t)
    cm = 0.3 + 0.05 * np.sin(2 * np.pi * 0.7e9 * t)
    r = diff_crossings(t, cm + d / 2, cm - d / 2, "rise")
    np.testing.assert_allclose(r, np.arange(r.size) * 400e-12 + 400e-12, atol=2e-15)
    f = diff_crossings(t, cm + d / 2, cm - d / 2, "fall")
    np.testing.assert_allclose(f, np.arange(f.size) * 400e-12 + 200e-12, atol=2e-15)


def test_frequency_and_periods_of_an_unevenly_sampled_sine():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(0.2e-12, 1e-12, 30000))
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 2.5e9 * t)
    e = crossings(t, v, 0.35)
    assert frequency(e) == pytest.approx(2.5e9, rel=1e-6)
    np.testing.assert_allclose(periods(e), 400e-12, atol=5e-16)


def test_kv_is_the_log_slope_in_both_orders():
    kv, f0 = 3.0, 4e9
    f = lambda v: f0 * np.exp(kv * (v - 0.40))
    assert kv_per_volt(0.40, f(0.40), 0.47, f(0.47)) == pytest.approx(3.0, rel=1e-12)
    assert kv_per_volt(0.47, f(0.47), 0.40, f(0.40)) == pytest.approx(3.0, rel=1e-12)
    # a line that slows with supply reads negative
    assert kv_per_volt(0.40, f(0.47), 0.47, f(0.40)) == pytest.approx(-3.0, rel=1e-12)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1, 10), np.r_[np.zeros(9), np.nan]),        # NaN in the waveform
    (np.linspace(0, 1, 10), np.zeros(9)),                        # lengths differ
    (np.r_[0, 2, 1, 3.0], np.zeros(4)),                          # time goes back
    (np.r_[0, 1, 1, 3.0], np.zeros(4)),                          # repeated time point
    (np.linspace(0, 1, 10), np.zeros(10) + 0j),                  # complex (an AC vector)
    (np.linspace(0, 1, 10), np.zeros((10, 1))),                  # two dimensions
    (None, np.zeros(10)),                                        # missing
    (np.linspace(0, 1, 10), ["a"] * 10),                         # not numbers
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35)


def test_missing_or_too_few_edges_raise():
    t = np.linspace(0, 1e-9, 100)
    flat = np.full(100, 0.7)
    with pytest.raises(MeasureError):
        frequency(crossings(t, flat, 0.35))          # no edge at all
    with pytest.raises(MeasureError):
        frequency([1e-9, 1.2e-9])                     # one period, two needed
    with pytest.raises(MeasureError):
        crossings(t, flat, 0.35, edge="up")           # unknown edge name
    with pytest.raises(MeasureError):
        crossings(t, flat, float("nan"))
    with pytest.raises(MeasureError):
        kv_per_volt(0.4, 4e9, 0.4, 5e9)               # same voltage twice
    with pytest.raises(MeasureError):
        kv_per_volt(0.4, 0.0, 0.47, 5e9)              # a dead line


def test_malformed_edge_pairs_raise():
    with pytest.raises(MeasureError):
        duty_cycle([0, 1e-9, 2e-9], [0.5e-9])                  # second period has no fall
    with pytest.raises(MeasureError):
        duty_cycle([0, 1e-9], [0.2e-9, 0.6e-9])                # two falls in one period
    with pytest.raises(MeasureError):
        pulse_widths([0, 1e-9, 2e-9], [1.5e-9, 2.5e-9])        # rise, rise, fall
    with pytest.raises(MeasureError):
        pulse_widths([1e-9], [])                               # no pulse ends
