"""measure.startup: start-up (R9) and reference-loss (R10) figures on signals with known answers."""
import numpy as np
import pytest

from measure import MeasureError
from measure.startup import (first_after, frequency_change, longest_equal, max_between,
                             refloss_figures, startup_figures, window_counts)
from measure_synth import trapezoid_clock

VDD = 0.7
VREG = 0.44
T = 200e-12          # 5 GHz line
T_REL = 5e-9         # the line reset's release


def line(t_start, t_end, period=T, stall=None):
    """A differential line (out_p, out_n on 0..VREG) from t_start; with stall = (t0, dur) both
    sides sit at 0 from t0 for dur (a common-mode hold), then it goes on."""
    rises = np.arange(t_start, t_end - period, period)
    falls = rises + period / 2
    t, vp = trapezoid_clock(rises, falls, 20e-12, t_end, vdd=VREG)
    vn = VREG - vp
    if stall is not None:
        s0, dur = stall
        m = (t >= s0) & (t < s0 + dur)
        vp[m] = 0.0
        vn[m] = 0.0
    return t, vp, vn, rises


def fbdiv_on(t, first_rise, period, high):
    """fbdiv (0..VDD) on the grid t: rises at first_rise + k period, high for `high`."""
    v = np.zeros_like(t)
    k = 0
    while first_rise + k * period < t[-1]:
        a = first_rise + k * period
        v[(t >= a) & (t < a + high)] = VDD
        k += 1
    return v


# first_after, longest_equal, window_counts, max_between

def test_first_after_takes_the_first_later_edge_or_none():
    e = np.array([1e-9, 2e-9, 3e-9])
    assert first_after(e, 1.5e-9) == pytest.approx(2e-9)
    assert first_after(e, 2e-9) == pytest.approx(3e-9)     # strictly after
    assert first_after(e, 3e-9) is None
    with pytest.raises(MeasureError):
        first_after([2e-9, 1e-9], 0.0)
    with pytest.raises(MeasureError):
        first_after(None, 0.0)


def test_longest_equal_finds_the_longer_hold_in_both_orders():
    t = np.linspace(0, 10e-9, 10001)            # 1 ps grid
    for first, second in ((300e-12, 700e-12), (700e-12, 300e-12)):
        vp = np.full_like(t, VREG)
        vn = np.zeros_like(t)
        a, b = 2e-9, 6e-9
        vn[(t >= a) & (t < a + first)] = VREG
        vn[(t >= b) & (t < b + second)] = VREG
        dur, at = longest_equal(t, vp, vn, 0.1 * VREG, 0.0, 10e-9)
        assert dur == pytest.approx(max(first, second), abs=2e-12)
        assert at == pytest.approx(a if first > second else b, abs=2e-12)


def test_longest_equal_is_zero_when_the_sides_never_meet_and_cut_at_the_window():
    t = np.linspace(0, 10e-9, 10001)
    vp, vn = np.full_like(t, VREG), np.zeros_like(t)
    assert longest_equal(t, vp, vn, 0.04, 1e-9, 9e-9) == (0.0, 1e-9)
    # equal over the whole record: the window's length
    dur, at = longest_equal(t, vp, vp, 0.04, 1e-9, 9e-9)
    assert dur == pytest.approx(8e-9) and at == pytest.approx(1e-9)


def test_longest_equal_refuses_garbled_input():
    t = np.linspace(0, 1e-9, 101)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        longest_equal(t, v, v[:-1], 0.04, 0, 1e-9)
    with pytest.raises(MeasureError):
        longest_equal(t, v, v, 0.04, 0, 2e-9)          # window outside the record
    with pytest.raises(MeasureError):
        longest_equal(t, v, v, 0.0, 0, 1e-9)           # no tolerance
    with pytest.raises(MeasureError):
        longest_equal(t, np.where(t > 0.5e-9, np.nan, 0.0), v, 0.04, 0, 1e-9)


def test_window_counts_counts_each_whole_window():
    e = np.array([0.5, 1.5, 1.7, 3.2, 3.4, 3.6]) * 1e-9
    np.testing.assert_array_equal(window_counts(e, 0.0, 4e-9, 1e-9), [1, 2, 0, 3])
    # a partial last window is left out
    np.testing.assert_array_equal(window_counts(e, 0.0, 3.9e-9, 1e-9), [1, 2, 0])
    with pytest.raises(MeasureError):
        window_counts(e, 0.0, 0.5e-9, 1e-9)
    with pytest.raises(MeasureError):
        window_counts(e[::-1], 0.0, 4e-9, 1e-9)


def test_max_between_sees_a_pulse_inside_and_not_outside():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 4e-9) & (t < 4.05e-9), 0.6, 0.01)
    assert max_between(t, v, 3e-9, 5e-9) == pytest.approx(0.6)
    assert max_between(t, v, 5e-9, 9e-9) == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        max_between(t, v, 9e-9, 5e-9)


# startup_figures

def test_a_clean_start_is_differential_with_the_known_first_edge_and_n_edges_per_fbdiv():
    t, vp, vn, rises = line(T_REL + 0.1e-9, T_REL + 25e-9)
    fb = fbdiv_on(t, T_REL + 1.55e-9, 20 * T, 10 * T)   # between two line edges
    f = startup_figures(t, fb, vp, vn, T_REL, VDD / 2, VREG)
    assert f.first_fbdiv == pytest.approx(1.55e-9, abs=1e-12)
    assert f.fbdiv_toggles
    assert f.line_hz == pytest.approx(5e9, rel=1e-3)
    assert f.edges_per_fbdiv.size >= 4 and np.all(f.edges_per_fbdiv == 20)
    assert f.equal_s < 20e-12
    assert f.differential


def test_fbdiv_first_rising_late_or_never_does_not_toggle():
    t, vp, vn, _ = line(T_REL + 0.1e-9, T_REL + 140e-9, period=1e-9)
    late = fbdiv_on(t, T_REL + 130e-9, 20e-9, 5e-9)        # past 128 ns
    f = startup_figures(t, late, vp, vn, T_REL, VDD / 2, VREG)
    assert f.first_fbdiv == pytest.approx(130e-9, abs=1e-12)
    assert not f.fbdiv_toggles
    early = fbdiv_on(t, T_REL + 120e-9, 20e-9, 5e-9)       # inside 128 ns
    assert startup_figures(t, early, vp, vn, T_REL, VDD / 2, VREG).fbdiv_toggles
    f0 = startup_figures(t, np.zeros_like(t), vp, vn, T_REL, VDD / 2, VREG)
    assert f0.first_fbdiv is None and not f0.fbdiv_toggles and f0.fbdiv_rises == 0


def test_fbdiv_high_before_the_release_does_not_count_as_a_rise():
    t, vp, vn, _ = line(T_REL + 0.1e-9, T_REL + 20e-9)
    fb = np.where(t < T_REL + 3e-9, VDD, 0.0)              # high through the release, then low
    f = startup_figures(t, fb, vp, vn, T_REL, VDD / 2, VREG)
    assert f.first_fbdiv is None and not f.fbdiv_toggles


def test_a_common_mode_latch_is_not_differential():
    t = np.linspace(0, T_REL + 20e-9, 200001)
    vp = np.full_like(t, 0.43)             # both sides high (the 1,0,1,0 pattern with p = n)
    f = startup_figures(t, np.zeros_like(t), vp, vp.copy(), T_REL, VDD / 2, VREG)
    assert f.line_hz is None
    assert f.equal_s == pytest.approx(20e-9)
    assert not f.differential


def test_both_sides_moving_together_is_not_differential():
    t, vp, _, _ = line(T_REL + 0.1e-9, T_REL + 20e-9)
    f = startup_figures(t, np.zeros_like(t), vp, vp.copy(), T_REL, VDD / 2, VREG)
    assert not f.differential


def test_a_hold_longer_than_a_period_fails_and_a_shorter_one_passes():
    long_ = line(T_REL + 0.1e-9, T_REL + 20e-9, stall=(T_REL + 5.05e-9, 1.5 * T))
    short = line(T_REL + 0.1e-9, T_REL + 20e-9, stall=(T_REL + 5.05e-9, 0.5 * T))
    for (t, vp, vn, _), want in ((long_, False), (short, True)):
        f = startup_figures(t, np.zeros_like(t), vp, vn, T_REL, VDD / 2, VREG)
        assert f.differential is want


def test_startup_figures_refuse_garbled_input():
    t, vp, vn, _ = line(T_REL + 0.1e-9, T_REL + 5e-9)
    fb = np.zeros_like(t)
    with pytest.raises(MeasureError):
        startup_figures(t, fb[:-3], vp, vn, T_REL, VDD / 2, VREG)
    with pytest.raises(MeasureError):
        startup_figures(t, fb, vp, None, T_REL, VDD / 2, VREG)
    with pytest.raises(MeasureError):
        startup_figures(t, fb, vp, vn, t[-1] + 1e-9, VDD / 2, VREG)   # release after the record
    with pytest.raises(MeasureError):
        startup_figures(t[::-1], fb, vp, vn, T_REL, VDD / 2, VREG)


# refloss_figures

T_REF = 4e-9


def refloss_signals(trip_after=4e-9, out_gap=None, dn_pulse=None, ok_falls=True, vc_slope=-0.1e6,
                    up_pulse=None, stop_high=False):
    """ref runs 3 cycles from 1 ns and stops low (last edge, a fall, at 11 ns + 2 ns = 11 ns);
    ref_ok falls trip_after later; out runs at 5 GHz (out_gap = (t0, dur) stops it); dn_pulse =
    (t0, dur), up_pulse the same; vctrl falls at vc_slope V/s from the last edge. stop_high: ref
    rises once more and stays high (its last edge is then a rise)."""
    t_end = 130e-9
    r_rise = 1e-9 + T_REF * np.arange(3)
    r_fall = r_rise + T_REF / 2
    if stop_high:
        r_rise = np.append(r_rise, r_rise[-1] + T_REF)
    last = max(r_fall[-1], r_rise[-1])
    t, ref = trapezoid_clock(r_rise, r_fall, 30e-12, t_end, step=2e-12)
    ok = np.where(t < last + trip_after, VDD, 0.0) if ok_falls else np.full_like(t, VDD)
    o_r = np.arange(0.05e-9, t_end - T, T)
    if out_gap is not None:
        o_r = o_r[(o_r < out_gap[0]) | (o_r > out_gap[0] + out_gap[1])]
    _, out = trapezoid_clock(o_r, o_r + T / 2, 20e-12, t_end, step=2e-12)
    out = np.interp(t, _, out)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    if dn_pulse is not None:
        dn[(t >= dn_pulse[0]) & (t < dn_pulse[0] + dn_pulse[1])] = VDD
    if up_pulse is not None:
        up[(t >= up_pulse[0]) & (t < up_pulse[0] + up_pulse[1])] = VDD
    vc = 0.43 + np.where(t > last, (t - last) * vc_slope, 0.0)
    return t, ref, ok, out, up, dn, vc, last


def test_refloss_trip_runs_and_drift_have_their_known_values():
    t, ref, ok, out, up, dn, vc, last = refloss_signals()
    f = refloss_figures(t, ref, ok, out, up, dn, vc, VDD)
    assert f.last_ref == pytest.approx(last, abs=1e-12)
    assert f.trip == pytest.approx(4e-9, abs=3e-12)
    assert f.line_runs and np.all(f.counts == 20)
    assert f.line_hz == pytest.approx(5e9, rel=1e-3)
    assert f.pump_off
    assert f.vctrl_drift == pytest.approx(-10e-3, abs=1e-5)          # falls, so negative
    assert f.vctrl_drift_after_trip == pytest.approx(-9.6e-3, abs=1e-5)
    assert f.vctrl_max == pytest.approx(0.43, abs=1e-6)              # at the last edge
    assert f.vctrl_min == pytest.approx(0.42, abs=1e-5)              # 100 ns later


def test_refloss_trip_later_is_longer_not_shorter():
    a = refloss_figures(*refloss_signals(trip_after=3e-9)[:7], VDD).trip
    b = refloss_figures(*refloss_signals(trip_after=6e-9)[:7], VDD).trip
    assert a == pytest.approx(3e-9, abs=3e-12) and b == pytest.approx(6e-9, abs=3e-12)


def test_refloss_a_stalled_line_or_a_pump_pulse_after_the_trip_fails():
    stalled = refloss_figures(*refloss_signals(out_gap=(60e-9, 9e-9))[:7], VDD)
    assert not stalled.line_runs and stalled.counts.min() == 0
    late_dn = refloss_figures(*refloss_signals(dn_pulse=(40e-9, 0.2e-9))[:7], VDD)
    assert not late_dn.pump_off and late_dn.up_max < 0.01
    late_up = refloss_figures(*refloss_signals(up_pulse=(90e-9, 0.2e-9))[:7], VDD)
    assert not late_up.pump_off and late_up.dn_max < 0.01
    # a dn pulse before the trip is the stalled slot's, before ref_ok clears it: allowed
    early_dn = refloss_figures(*refloss_signals(dn_pulse=(12e-9, 2e-9))[:7], VDD)
    assert early_dn.pump_off


def test_refloss_ref_ok_that_never_falls_has_no_trip():
    f = refloss_figures(*refloss_signals(ok_falls=False)[:7], VDD)
    assert f.trip is None and not f.line_runs and not f.pump_off


def test_refloss_refuses_a_short_record_or_garbled_input():
    t, ref, ok, out, up, dn, vc, last = refloss_signals()
    with pytest.raises(MeasureError):
        refloss_figures(t, ref, ok, out, up, dn, vc, VDD, span=125e-9)   # past the record
    with pytest.raises(MeasureError):
        refloss_figures(t, np.zeros_like(t), ok, out, up, dn, vc, VDD)   # no reference edge
    with pytest.raises(MeasureError):
        refloss_figures(t, ref, ok[:-1], out, up, dn, vc, VDD)
    with pytest.raises(MeasureError):
        refloss_figures(t, ref, ok, out, up, None, vc, VDD)


def test_refloss_last_edge_is_the_later_one_whichever_way_it_goes():
    low = refloss_figures(*refloss_signals()[:7], VDD)
    sig = refloss_signals(stop_high=True)
    high = refloss_figures(*sig[:7], VDD)
    assert low.last_ref == pytest.approx(11e-9, abs=1e-12)        # a fall
    assert high.last_ref == pytest.approx(13e-9, abs=1e-12)       # a rise, one cycle later
    assert high.last_ref == pytest.approx(sig[7], abs=1e-12)


def test_refloss_vctrl_extremes_follow_the_slope_in_both_directions():
    down = refloss_figures(*refloss_signals(vc_slope=-0.3e6)[:7], VDD)
    up = refloss_figures(*refloss_signals(vc_slope=+0.3e6)[:7], VDD)
    assert down.vctrl_min == pytest.approx(0.40, abs=1e-5) and down.vctrl_max == pytest.approx(0.43)
    assert up.vctrl_max == pytest.approx(0.46, abs=1e-5) and up.vctrl_min == pytest.approx(0.43)
    assert down.vctrl_drift == pytest.approx(-30e-3, abs=1e-5)
    assert up.vctrl_drift == pytest.approx(+30e-3, abs=1e-5)


# frequency_change

def test_frequency_change_reads_a_known_slowdown_and_speedup_with_their_signs():
    slow = np.arange(0, 100) * 202e-12              # 1% long periods: about -0.99%
    f = frequency_change(slow, 5e9, 0.0, 1e-6, 20)
    assert f.fastest == pytest.approx(200 / 202 - 1, rel=1e-6)
    assert f.slowest == pytest.approx(200 / 202 - 1, rel=1e-6)
    fast = np.arange(0, 100) * 198e-12
    g = frequency_change(fast, 5e9, 0.0, 1e-6, 20)
    assert g.fastest == pytest.approx(200 / 198 - 1, rel=1e-6) and g.fastest > 0


def test_frequency_change_finds_a_stall_and_a_fast_stretch_in_either_order():
    base = list(np.arange(0, 40) * 200e-12)
    stall = base + list(base[-1] + 1e-9 + np.arange(1, 40) * 200e-12)    # 1 ns gap
    fast = list(stall[-1] + np.arange(1, 40) * 190e-12)
    a = frequency_change(np.array(stall + fast), 5e9, 0.0, 1e-6, 20)
    t = np.array(base + list(base[-1] + np.arange(1, 40) * 190e-12))
    b = frequency_change(np.concatenate((t, t[-1] + 1e-9 + np.arange(1, 40) * 200e-12)),
                         5e9, 0.0, 1e-6, 20)
    for f in (a, b):
        assert f.fastest == pytest.approx(200 / 190 - 1, rel=1e-6)
        assert f.slowest == pytest.approx(4000 / 5000 - 1, rel=1e-6)   # one 1 ns stall in 20


def test_frequency_change_keeps_to_its_window_and_refuses_bad_input():
    e = np.arange(0, 100) * 200e-12
    with pytest.raises(MeasureError):
        frequency_change(e, 5e9, 0.0, 2e-9, 20)              # 11 edges, 21 needed
    with pytest.raises(MeasureError):
        frequency_change(e[::-1], 5e9, 0.0, 1e-6, 20)
    with pytest.raises(MeasureError):
        frequency_change(e, 0.0, 0.0, 1e-6, 20)
    with pytest.raises(MeasureError):
        frequency_change(None, 5e9, 0.0, 1e-6, 20)
