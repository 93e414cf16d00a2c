"""measure.cycles: edges per cycle, detector error, injected edges, static phase error, grid errors,
deterministic jitter."""
import numpy as np
import pytest

from measure import MeasureError
from measure.cycles import (detector_errors, dj_pp_ps, edge_delays, edges_per_cycle,
                            edges_per_injection, grid_errors,
                            high_in_windows, injected_period_errors, locate_cycles,
                            static_phase_error)
from measure_synth import LATENCY, T_REF, fb_edges, mdll_edges, mdll_segments


@pytest.mark.parametrize("n", [10, 20])
@pytest.mark.parametrize("delta", [2e-12, -2e-12])
def test_static_phase_error_of_one_shortened_or_lengthened_period(n, delta):
    out, ref = mdll_edges(n, 12, delta=delta)
    s = static_phase_error(out, ref, n, LATENCY)
    assert s.spe_ps == pytest.approx(2.0, abs=1e-6)
    assert s.signed_ps == pytest.approx(delta * 1e12, abs=1e-6)
    assert s.per_cycle_ps.size == 12


def test_static_phase_error_takes_the_last_cycles_in_either_order():
    n = 20   # P = (4000 ps - delta) / 20: P(6 ps) - P(2 ps) = -0.2 ps, P(2 ps) - P(-6 ps) = -0.4 ps
    out, ref = mdll_segments(n, [(2, 6e-12), (10, 2e-12)])
    np.testing.assert_allclose(static_phase_error(out, ref, n, LATENCY).per_cycle_ps,
                               [6, 6, 5.8] + [2] * 9, atol=1e-6)
    assert static_phase_error(out, ref, n, LATENCY, cycles=9).spe_ps == pytest.approx(2.0, abs=1e-6)
    assert static_phase_error(out, ref, n, LATENCY, cycles=10).spe_ps == pytest.approx(2.38, abs=1e-6)
    out, ref = mdll_segments(n, [(10, 2e-12), (2, -6e-12)])
    assert static_phase_error(out, ref, n, LATENCY, cycles=1).spe_ps == pytest.approx(6.0, abs=1e-6)
    s = static_phase_error(out, ref, n, LATENCY, cycles=2)   # cycles of 1.6 and -6 ps
    assert (s.spe_ps, s.signed_ps) == (pytest.approx(3.8, abs=1e-6), pytest.approx(-2.2, abs=1e-6))
    with pytest.raises(MeasureError):
        static_phase_error(out, ref, n, LATENCY, cycles=13)


def test_latency_a_quarter_period_off_raises_instead_of_picking_a_neighbour():
    n = 20
    out, ref = mdll_edges(n, 6, delta=2e-12)
    period = T_REF / n
    static_phase_error(out, ref, n, LATENCY + 0.2 * period)     # within T/4: same edges
    with pytest.raises(MeasureError):
        static_phase_error(out, ref, n, LATENCY + 0.3 * period)

def test_a_cycle_with_an_extra_edge_raises():
    n = 10
    out, ref = mdll_edges(n, 6)
    bad = np.sort(np.append(out, out[26] + 3e-12))
    with pytest.raises(MeasureError):
        static_phase_error(bad, ref, n, LATENCY)


def test_edges_per_cycle_counts_each_reference_window():
    n = 10
    out, ref = mdll_edges(n, 5)
    np.testing.assert_array_equal(edges_per_cycle(out, ref), [n] * 5)
    extra = np.sort(np.append(out, ref[2] + 0.5 * T_REF / n + LATENCY))
    np.testing.assert_array_equal(edges_per_cycle(extra, ref), [n, n, n + 1, n, n])


def test_edges_per_injection_is_not_moved_by_an_injected_edge_a_hair_early():
    n = 20
    out, ref = mdll_edges(n, 6)
    inj = np.searchsorted(out, ref + LATENCY - 1e-15)     # the injected edges
    jit = out.copy()
    jit[inj[2]] -= 0.2e-12                                 # one injected edge 0.2 ps early
    jit[inj[4]] += 0.3e-12                                 # another 0.3 ps late
    # split at ref + latency, the early edge moves to the cycle before it
    np.testing.assert_array_equal(edges_per_cycle(jit, ref + LATENCY), [n, n + 1, n - 1, n, n, n])
    np.testing.assert_array_equal(edges_per_injection(jit, ref, LATENCY, T_REF / n), [n] * 6)
    # an edge really lost (the third cycle's tenth) still reads N - 1
    lost = np.delete(jit, inj[2] + 9)
    np.testing.assert_array_equal(edges_per_injection(lost, ref, LATENCY, T_REF / n),
                                  [n, n, n - 1, n, n, n])


@pytest.mark.parametrize("latency, period", [(None, 2e-10), (LATENCY, 0.0), (LATENCY, "x")])
def test_edges_per_injection_refuses_a_missing_or_garbled_input(latency, period):
    out, ref = mdll_edges(20, 4)
    with pytest.raises(MeasureError):
        edges_per_injection(out, ref, latency, period)


def test_detector_error_sign_is_fb_minus_ref():
    n = 20
    _, ref = mdll_edges(n, 4)
    errs = np.array([3e-12, -5e-12, 0.0, 7e-12, -1e-12])
    np.testing.assert_allclose(detector_errors(fb_edges(ref, n, errs), ref), errs, atol=1e-21)


def test_detector_error_outside_the_fb_record_raises():
    n = 20
    _, ref = mdll_edges(n, 4)
    fb = fb_edges(ref, n)
    with pytest.raises(MeasureError):
        detector_errors(fb[fb < ref[2] - 0.6 * T_REF / n], ref)


def test_grid_errors_ramp_with_the_period_error():
    # a line 0.1 ps a period fast against T_ref / N: the k-th edge is k x 0.1 ps early
    n = 20
    p = T_REF / n - 0.1e-12
    ref = 1e-9 + np.arange(5) * T_REF
    k = np.arange(n)
    out = np.append((ref[:4, None] + LATENCY + k * p).ravel(), ref[4] + LATENCY)
    e = grid_errors(out, ref, n, LATENCY)
    assert e.shape == (4, n)
    np.testing.assert_allclose(e, np.tile(-k * 0.1e-12, (4, 1)), atol=1e-20)


def test_dj_pp_takes_crest_against_trough_in_either_order():
    crest = np.array([0.0, -1e-12, -3.8e-12])
    trough = np.array([0.0, 1e-12, 3.8e-12])
    assert dj_pp_ps(crest, trough) == pytest.approx(7.6, abs=1e-9)
    assert dj_pp_ps(trough, crest) == pytest.approx(7.6, abs=1e-9)
    assert dj_pp_ps(crest) == pytest.approx(3.8, abs=1e-9)


def test_dj_pp_missing_or_garbled_sets_raise():
    with pytest.raises(MeasureError):
        dj_pp_ps()
    with pytest.raises(MeasureError):
        dj_pp_ps([0.0, 1e-12], [])
    with pytest.raises(MeasureError):
        dj_pp_ps([0.0, np.nan])
    with pytest.raises(MeasureError):
        dj_pp_ps([0.0, 1e-12], None)


def test_locate_cycles_needs_two_reference_edges_inside_the_record():
    n = 10
    out, ref = mdll_edges(n, 3)
    c = locate_cycles(out, ref, n, LATENCY)
    np.testing.assert_array_equal(c.inj, [1, 11, 21, 31])
    with pytest.raises(MeasureError):
        locate_cycles(out[:5], ref, n, LATENCY)
    with pytest.raises(MeasureError):
        locate_cycles(out, ref, 0, LATENCY)


def test_high_in_windows_reads_one_decision_a_window():
    t = np.linspace(0, 10e-9, 10001)
    v = np.zeros_like(t)
    for a in (1.2e-9, 5.3e-9):              # pulses after the 1st and 3rd window starts
        v[(t > a) & (t < a + 0.2e-9)] = 0.7
    starts = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    np.testing.assert_array_equal(high_in_windows(t, v, starts, starts + 1e-9, 0.35), [1, 0, 1, 0])
    # a pulse just outside a window is not read
    np.testing.assert_array_equal(high_in_windows(t, v, [1.45e-9], [2e-9], 0.35), [0])


def test_high_in_windows_with_bad_windows_raises():
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        high_in_windows(t, v, [1e-9], [0.5e-9], 0.35)
    with pytest.raises(MeasureError):
        high_in_windows(t, v, [9e-9], [11e-9], 0.35)
    with pytest.raises(MeasureError):
        high_in_windows(t, v, [1e-9, 2e-9], [1.5e-9], 0.35)
    with pytest.raises(MeasureError):
        high_in_windows(t, v[:-1], [1e-9], [2e-9], 0.35)


def test_edge_delays_pairs_each_edge_with_the_next_one():
    clock = np.arange(10) * 200e-12
    out = clock[[2, 5, 7]] + np.array([31e-12, 47e-12, 38e-12])
    np.testing.assert_allclose(edge_delays(clock, out, 100e-12), [31e-12, 47e-12, 38e-12], atol=1e-21)
    # order matters: from the outputs to the next clock edge is another delay
    np.testing.assert_allclose(edge_delays(out, clock, 190e-12), [169e-12, 153e-12, 162e-12], atol=1e-21)


def test_edge_delays_with_none_in_reach_or_garbled_input_raises():
    clock = np.arange(10) * 200e-12
    with pytest.raises(MeasureError):
        edge_delays(clock, clock[:1] - 1e-12, 100e-12)
    with pytest.raises(MeasureError):
        edge_delays(clock, clock + 150e-12, 100e-12)
    with pytest.raises(MeasureError):
        edge_delays(clock[::-1], clock, 100e-12)
    with pytest.raises(MeasureError):
        edge_delays(clock, [], 100e-12)


@pytest.mark.parametrize("delta", [3e-12, -1.5e-12])
def test_injected_period_errors_pair_each_injected_edge_with_the_cycle_before(delta):
    n = 20
    out, ref = mdll_edges(n, 3, delta=delta)
    np.testing.assert_allclose(injected_period_errors(out, ref, n, LATENCY), [delta] * 3, atol=1e-21)
    # a record that ends on the injected edge of ref[2] gives the value at ref[1] and ref[2]
    cut = out[out <= ref[2] + LATENCY + 1e-15]
    np.testing.assert_allclose(injected_period_errors(cut, ref[:3], n, LATENCY), [delta] * 2, atol=1e-21)


def test_injected_period_errors_see_a_change_of_delta_at_the_right_edge():
    # segments of 6 ps then 2 ps: each injected period belongs to the cycle before it, so this
    # pairing reads each cycle's own delta where static_phase_error mixes the two at the change
    n = 20
    out, ref = mdll_segments(n, [(2, 6e-12), (2, 2e-12)])
    np.testing.assert_allclose(injected_period_errors(out, ref, n, LATENCY), [6e-12, 6e-12, 2e-12, 2e-12],
                               atol=1e-18)
    np.testing.assert_allclose(static_phase_error(out, ref, n, LATENCY).per_cycle_ps, [6, 6, 5.8, 2],
                               atol=1e-6)


def test_injected_period_errors_with_an_extra_edge_raise():
    n = 10
    out, ref = mdll_edges(n, 3)
    with pytest.raises(MeasureError):
        injected_period_errors(np.sort(np.append(out, out[15] + 3e-12)), ref, n, LATENCY)


def test_paired_difference_takes_the_largest_edge_by_edge_gap_in_either_order():
    from measure.cycles import paired_difference_ps
    crest = np.array([[0.0, 1.0e-12, 2.0e-12], [0.0, 1.5e-12, 2.5e-12]])
    trough = np.array([[0.0, -1.0e-12, 0.5e-12], [0.0, 1.5e-12, 2.5e-12]])
    assert paired_difference_ps(crest, trough) == pytest.approx(2.0, abs=1e-9)
    assert paired_difference_ps(trough, crest) == pytest.approx(2.0, abs=1e-9)
    # the same edges shifted together read their shift, not the spread inside a set
    assert paired_difference_ps(crest, crest + 0.3e-12) == pytest.approx(0.3, abs=1e-9)


def test_paired_difference_of_unpaired_or_garbled_sets_raises():
    from measure.cycles import paired_difference_ps
    with pytest.raises(MeasureError):
        paired_difference_ps(np.zeros((2, 3)), np.zeros((2, 4)))
    with pytest.raises(MeasureError):
        paired_difference_ps(np.zeros(3), [0.0, np.nan, 0.0])
    with pytest.raises(MeasureError):
        paired_difference_ps(None, np.zeros(3))
