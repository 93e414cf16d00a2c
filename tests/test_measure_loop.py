"""measure.loop: lock status, supply power, model agreement, the locked run's figures."""
import numpy as np
import pytest

from measure import MeasureError
from measure.loop import (charge_per_cycle, lock_status, locked_run_figures, mean_between, model_error_pct,
                          power_mw, settled_cycle)
from measure.loop import step_response as measure_step_response
from measure.spectrum import spur_dbc
from measure_synth import LATENCY, T0, T_REF, fb_edges, mdll_edges

N = 20
CYCLES = 14


def run(vctrl_drift=0.0, drift_from=0.0, errors=0.0, delta=2e-12):
    """A locked run: edges, a vctrl with the pump's 2 mV blips at each reference edge plus a
    linear drift of vctrl_drift volts a reference cycle from drift_from, and detector errors."""
    out, ref = mdll_edges(N, CYCLES, delta=delta)
    fb = fb_edges(ref, N, errors)
    t = np.arange(0, ref[-1] + 1e-9, 2e-12)
    blip = np.zeros_like(t)
    for r in ref:
        blip += 2e-3 * ((t >= r) & (t < r + 50e-12))
    v = 0.45 + blip + vctrl_drift * np.clip(t - drift_from, 0, None) / T_REF
    return t, v, out, ref, fb


def test_a_clean_locked_run_is_locked_and_the_pump_blips_are_not_movement():
    t, v, out, ref, fb = run()
    s = lock_status(t, v, out, ref, fb, N)
    assert s.locked
    np.testing.assert_array_equal(s.counts, [N] * 10)
    assert s.vctrl_move_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", [0, 9])
def test_an_extra_edge_in_the_first_or_last_cycle_of_the_window_breaks_lock(where):
    t, v, out, ref, fb = run()
    r = ref[-11 + where]
    extra = np.sort(np.append(out, r + 0.5 * T_REF / N + LATENCY))
    assert not lock_status(t, v, extra, ref, fb, N).locked


def test_an_extra_edge_before_the_window_does_not_count():
    t, v, out, ref, fb = run()
    extra = np.sort(np.append(out, ref[1] + 0.5 * T_REF / N + LATENCY))
    assert lock_status(t, v, extra, ref, fb, N).locked


@pytest.mark.parametrize("where", [0, 9])
def test_detector_error_off_its_mean_by_more_than_1ps_breaks_lock(where):
    errs = np.full(CYCLES + 1, 0.3e-12)
    t, v, out, ref, fb = run(errors=errs)
    assert lock_status(t, v, out, ref, fb, N).locked
    errs[-11 + where] = 1.6e-12      # 1.3 ps from the others, 1.17 ps from the mean
    t, v, out, ref, fb = run(errors=errs)
    s = lock_status(t, v, out, ref, fb, N)
    assert not s.locked and s.error_dev_ps == pytest.approx(1.3 * 0.9, abs=1e-6)
    errs[-11 + where] = 1.2e-12      # 0.81 ps from the mean: still locked
    t, v, out, ref, fb = run(errors=errs)
    assert lock_status(t, v, out, ref, fb, N).locked


def test_vctrl_moving_half_a_millivolt_breaks_lock():
    t, v, out, ref, fb = run(vctrl_drift=0.06e-3, drift_from=ref_start(-11))
    s = lock_status(t, v, out, ref, fb, N)
    assert not s.locked and s.vctrl_move_mv == pytest.approx(0.54, abs=1e-6)
    t, v, out, ref, fb = run(vctrl_drift=0.04e-3, drift_from=ref_start(-11))
    assert lock_status(t, v, out, ref, fb, N).locked
    # a big move before the window is settling, not loss of lock
    t, v, out, ref, fb = run(vctrl_drift=5e-3, drift_from=0.0)
    v = np.where(t > ref_start(-11), v[np.searchsorted(t, ref_start(-11))], v)
    assert lock_status(t, v, out, ref, fb, N).locked


def ref_start(i):
    return T0 + np.arange(CYCLES + 1)[i] * T_REF


def test_lock_status_with_too_few_cycles_or_a_short_record_raises():
    t, v, out, ref, fb = run()
    with pytest.raises(MeasureError):
        lock_status(t, v, out, ref[:10], fb, N)
    with pytest.raises(MeasureError):
        lock_status(t[t < ref[-1] - 1e-9], v[t < ref[-1] - 1e-9], out, ref, fb, N)
    with pytest.raises(MeasureError):
        lock_status(t, v[:-1], out, ref, fb, N)


def test_power_is_vdd_times_the_mean_drawn_current_in_the_window():
    t = np.sort(np.r_[np.linspace(0, 10e-9, 1001), np.random.default_rng(2).uniform(0, 10e-9, 500)])
    i = np.where((t > 2e-9) & (t < 8e-9), -2e-3, -50e-3)       # heavy current outside the window
    i = i - 1e-3 * np.sin(2 * np.pi * t / 1e-9)                   # whole periods of ripple inside
    assert power_mw(t, i, 0.7, 3e-9, 7e-9) == pytest.approx(1.4, rel=1e-3)
    # a triangle on an uneven grid: trapezoids are exact
    tt = np.array([0, 1e-9, 1.5e-9, 4e-9])
    ii = np.array([0, -4e-3, -4e-3, 0])
    assert mean_between(tt, -ii, 0, 4e-9) == pytest.approx((2 + 2 + 5) * 1e-3 / 4, rel=1e-12)


def test_power_with_the_current_sign_swapped_or_the_window_outside_raises():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(101, 2e-3), 0.7, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(101, -2e-3), 0.7, 1e-9, 11e-9)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(101, -2e-3), 0.7, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(101, -2e-3), float("nan"), 1e-9, 9e-9)


def step_response(beta, k=40, e0=-40e-12):
    e = np.empty(k + 1)
    e[0] = e0
    e[1:] = -beta * (1 - beta) ** np.arange(k) * e0
    return e


@pytest.mark.parametrize("bt, bm, pct", [(0.35, 0.175, 50.0), (0.175, 0.35, 100.0),
                                         (0.35, 0.33, 0.02 / 0.35 * 100), (0.33, 0.35, 0.02 / 0.33 * 100)])
def test_model_error_is_normalised_by_the_loops_own_response(bt, bm, pct):
    assert model_error_pct(step_response(bt), step_response(bm)) == pytest.approx(pct, rel=1e-9)


def test_model_error_counts_k_1_to_30_only():
    a = step_response(0.23)
    b = a.copy()
    b[0] += 40e-12                     # the step itself differs: not counted
    b[31] += 40e-12                    # past k = 30: not counted
    assert model_error_pct(a, b) == 0.0
    b[30] += 0.1 * np.abs(a[1:]).max()
    assert model_error_pct(a, b) == pytest.approx(10.0, rel=1e-9)
    assert model_error_pct(a, -a) == pytest.approx(200.0, rel=1e-9)    # the model's sign swapped


def test_model_error_with_short_garbled_or_empty_input_raises():
    a = step_response(0.23)
    with pytest.raises(MeasureError):
        model_error_pct(a[:30], a[:30])
    with pytest.raises(MeasureError):
        model_error_pct(a, np.r_[a[:5], np.nan, a[6:]])
    with pytest.raises(MeasureError):
        model_error_pct(np.zeros(31), a)
    with pytest.raises(MeasureError):
        model_error_pct(None, a)


def test_locked_run_figures_of_a_locked_run():
    t, v, out, ref, fb = run(delta=-2e-12)
    i = np.full_like(t, -3e-3)
    fig = locked_run_figures(t, v, i, 0.7, out, ref, fb, N, LATENCY)
    assert fig["locked"] == 1.0
    assert fig["spe_ps"] == pytest.approx(2.0, abs=1e-6)
    assert fig["power_mw"] == pytest.approx(2.1, rel=1e-9)
    assert fig["spur_dbc"] == pytest.approx(spur_dbc(out[-(10 * N + 1):], N), abs=1e-9)


def test_an_unlocked_run_gives_no_static_phase_error_and_no_spur():
    t, v, out, ref, fb = run(vctrl_drift=0.2e-3)
    fig = locked_run_figures(t, v, np.full_like(t, -3e-3), 0.7, out, ref, fb, N, LATENCY)
    assert fig["locked"] == 0.0
    assert "spe_ps" not in fig and "spur_dbc" not in fig


def test_charge_per_cycle_integrates_each_window():
    t = np.linspace(0, 12e-9, 12001)
    i = np.zeros_like(t)
    i[(t > 3.9e-9) & (t < 4.1e-9)] = 50e-6          # 10 fC of up in the cycle around 4 ns
    i[(t > 7.95e-9) & (t < 8.05e-9)] = -20e-6       # 2 fC of down in the cycle around 8 ns
    q = charge_per_cycle(t, i, [4e-9, 8e-9], 4e-9)
    np.testing.assert_allclose(q, [10e-15, -2e-15], rtol=2e-2)
    q = charge_per_cycle(t, i + 1e-6, [4e-9, 8e-9], 4e-9)   # a static 1 uA adds 4 fC a cycle
    np.testing.assert_allclose(q, [14e-15, 2e-15], rtol=2e-2)


def test_charge_per_cycle_outside_the_record_or_garbled_raises():
    t = np.linspace(0, 12e-9, 1201)
    i = np.zeros_like(t)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, i, [11e-9], 4e-9)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, i, [8e-9, 4e-9], 4e-9)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, i[:-1], [4e-9], 4e-9)


def test_step_response_takes_the_level_before_the_step():
    e = np.r_[np.full(4, -3e-12), step_response(0.25, k=12) - 3e-12]
    got = measure_step_response(e, 4)
    np.testing.assert_allclose(got, step_response(0.25, k=12), atol=1e-21)
    assert got[0] == pytest.approx(-40e-12) and got[1] == pytest.approx(10e-12)
    # a late and an early step give responses of opposite sign
    np.testing.assert_allclose(measure_step_response(-e, 4), -step_response(0.25, k=12), atol=1e-21)


def test_step_response_against_a_given_level():
    e = np.r_[[-1e-12, 0.5e-12], step_response(0.25, k=12) + 2e-12]   # still settling before
    np.testing.assert_allclose(measure_step_response(e, 2, level=2e-12), step_response(0.25, k=12),
                               atol=1e-21)
    assert measure_step_response(e, 2)[1] == pytest.approx(10e-12 + 2.25e-12)
    with pytest.raises(MeasureError):
        measure_step_response(e, 2, level=float("nan"))


def test_step_response_without_cycles_around_the_step_raises():
    e = np.zeros(10)
    with pytest.raises(MeasureError):
        measure_step_response(e, 1)
    with pytest.raises(MeasureError):
        measure_step_response(e, 9)
    with pytest.raises(MeasureError):
        measure_step_response(np.r_[e, np.nan], 4)


def test_settled_cycle_is_where_lock_starts_to_hold():
    t, v, out, ref, fb = run(vctrl_drift=0.2e-3)                 # moving throughout: never
    assert settled_cycle(t, v, out, ref, fb, N) is None
    t, v, out, ref, fb = run()
    assert settled_cycle(t, v, out, ref, fb, N) == 0             # locked from the start
    errs = np.zeros(CYCLES + 1)
    errs[2] = 3e-12                                              # one disturbed cycle at 2
    t, v, out, ref, fb = run(errors=errs)
    assert settled_cycle(t, v, out, ref, fb, N) == 3
    with pytest.raises(MeasureError):
        settled_cycle(t, v, out, ref[:5], fb, N)


# direction_currents: held runs at the lock point and 40 ps either side of it

from measure.loop import direction_currents  # noqa: E402

I_UP, I_DN, E_LOCK = 44e-6, 40e-6, -8e-12


def held(e, i_up=I_UP, i_dn=I_DN):
    """(error, net charge) of a held run whose pump gives i_up per second of error above the lock
    and i_dn below it."""
    d = e - E_LOCK
    return e, (i_up if d > 0 else i_dn) * d


def test_direction_currents_known_answer():
    up, dn = direction_currents(held(E_LOCK), held(E_LOCK + 40e-12), held(E_LOCK - 40e-12))
    assert up == pytest.approx(I_UP, rel=1e-9)
    assert dn == pytest.approx(I_DN, rel=1e-9)


def test_direction_currents_follow_the_pump_in_both_orders():
    """Unequal currents either way round: the larger one is reported on its own side."""
    up, dn = direction_currents(held(E_LOCK, I_DN, I_UP), held(E_LOCK + 30e-12, I_DN, I_UP),
                                held(E_LOCK - 50e-12, I_DN, I_UP))
    assert up == pytest.approx(I_DN, rel=1e-9)
    assert dn == pytest.approx(I_UP, rel=1e-9)


def test_direction_currents_with_the_lock_slightly_off_zero_charge():
    lock = (E_LOCK + 1e-12, I_UP * 1e-12)
    up, dn = direction_currents(lock, held(E_LOCK + 41e-12), held(E_LOCK - 39e-12))
    assert up == pytest.approx(I_UP, rel=1e-9)
    # the down chord from the lock run spans 1 ps of the up side and 39 ps of the down side
    assert dn == pytest.approx((I_UP * 1 + I_DN * 39) / 40, rel=1e-9)


def test_direction_currents_swapped_runs_raise():
    with pytest.raises(MeasureError, match="up run"):
        direction_currents(held(E_LOCK), held(E_LOCK - 40e-12), held(E_LOCK + 40e-12))


def test_direction_currents_a_lock_run_off_the_lock_raises():
    with pytest.raises(MeasureError, match="not near zero"):
        direction_currents(held(E_LOCK + 20e-12), held(E_LOCK + 40e-12), held(E_LOCK - 40e-12))


def test_direction_currents_a_charge_falling_with_the_error_raises():
    """A pump of the wrong sign (charge falling as the error rises)."""
    with pytest.raises(MeasureError, match="does not rise"):
        direction_currents(held(E_LOCK, -I_UP, -I_DN), held(E_LOCK + 40e-12, -I_UP, -I_DN),
                           held(E_LOCK - 40e-12, -I_UP, -I_DN))


@pytest.mark.parametrize("bad", [None, (1e-12,), (float("nan"), 0.0), ("x", 0.0)])
def test_direction_currents_missing_or_garbled_runs_raise(bad):
    with pytest.raises(MeasureError):
        direction_currents(held(E_LOCK), bad, held(E_LOCK - 40e-12))
