"""measure.pfdcp: mux edges, decisions, charges, thresholds, pump nulls and their bracketing
search, the detector's input edges, the trim search, worst seed."""
import numpy as np
import pytest

from measure import MeasureError
from measure.pfdcp import (charges, cycle_edges, decisions, edge_delays, null_offset, threshold,
                           trim_search, worst)

PS = 1e-12
T = 200 * PS
STEP = 0.5 * PS


def ramp_train(t, rises, falls, edge=20 * PS, hi=0.44):
    """A single-ended level that rises at `rises` and falls at `falls` (mid-swing times)."""
    v = np.zeros_like(t)
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    level = 0.0
    for x, to in events:
        frac = np.clip((t - (x - edge / 2)) / edge, 0, 1)
        v = np.where(t >= x - edge / 2, level + (to * hi - level) * frac, v)
        level = to * hi
    return v


def differential(t, rises, falls):
    p = ramp_train(t, rises, falls)
    return p, 0.44 - p


def mux_record(offset, ref_delay=22 * PS, fb_delay=24.5 * PS, ref_at=1000 * PS):
    """One cycle: the line's natural edge at ref + offset - T, its discarded edge at ref + offset,
    the reference at ref_at; the mux output follows the natural edge and the reference edge."""
    t = np.arange(0, 1400 * PS, STEP)
    fb = ref_at + offset
    nat = fb - T
    fb_p, fb_n = differential(t, [nat - T, nat, fb], [nat - T / 2, nat + T / 2])
    ref_p, ref_n = differential(t, [ref_at], [])
    out_p, out_n = differential(t, [nat + fb_delay, ref_at + ref_delay], [nat + T / 2 + fb_delay])
    return t, ref_p, ref_n, fb_p, fb_n, out_p, out_n


@pytest.mark.parametrize("offset", [3 * PS, -7 * PS])
def test_cycle_edges_give_offset_delays_and_branch_difference_with_their_signs(offset):
    t, *w = mux_record(offset)
    e = cycle_edges(t, *w, starts=[900 * PS], period=T, hysteresis=0.02)
    assert e.offset[0] == pytest.approx(offset, abs=0.01 * PS)
    assert e.ref_delay[0] == pytest.approx(22 * PS, abs=0.01 * PS)
    assert e.fb_delay[0] == pytest.approx(24.5 * PS, abs=0.01 * PS)
    assert e.branch[0] == pytest.approx(-2.5 * PS, abs=0.02 * PS)


def test_cycle_edges_without_a_reference_edge_fail():
    t, ref_p, ref_n, *rest = mux_record(0.0)
    with pytest.raises(MeasureError):
        cycle_edges(t, np.zeros_like(t), np.full_like(t, 0.44), *rest, starts=[900 * PS],
                    period=T, hysteresis=0.02)


def test_cycle_edges_reject_a_garbled_input():
    t, *w = mux_record(0.0)
    w[2] = w[2][:-5]
    with pytest.raises(MeasureError):
        cycle_edges(t, *w, starts=[900 * PS], period=T, hysteresis=0.02)


def test_edge_delays_measure_a_known_delay():
    t = np.arange(0, 2000 * PS, STEP)
    a = ramp_train(t, [300 * PS, 1300 * PS], [800 * PS], hi=0.7)
    b = ramp_train(t, [324 * PS, 1331 * PS], [824 * PS], hi=0.7)
    d = edge_delays(t, a, b, [200 * PS, 1200 * PS], 700 * PS, 0.35, 0.07)
    assert d == pytest.approx([24 * PS, 31 * PS], abs=0.01 * PS)


def test_decisions_read_levels_and_refuse_a_level_in_between():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t < 0.5e-9, 0.0, 0.7)
    assert list(decisions(t, v, [0.2e-9, 0.8e-9], 0.7)) == [0, 1]
    with pytest.raises(MeasureError):
        decisions(t, np.full_like(t, 0.35), [0.2e-9], 0.7)
    with pytest.raises(MeasureError):
        decisions(t, v, [2e-9], 0.7)


def test_charges_integrate_each_window():
    t = np.linspace(0, 4e-9, 4001)
    i = np.full_like(t, 2e-6)
    i[(t >= 1e-9) & (t < 1.05e-9)] += 40e-6          # a 50 ps, 40 uA pulse in the first window
    q = charges(t, i, [0.5e-9, 2e-9, 3.5e-9])
    assert q[0] == pytest.approx(2e-6 * 1.5e-9 + 40e-6 * 50 * PS, rel=2e-3)
    assert q[1] == pytest.approx(2e-6 * 1.5e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        charges(t, i, [0.5e-9, 5e-9])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_threshold_brackets_a_rising_and_a_falling_decision_in_either_order(order):
    x = np.array([-4, -2, -1, 0.5, 1, 3]) * PS
    rising = np.array([0, 0, 0, 1, 1, 1])
    assert threshold(x[order], rising[order], rising=True) == pytest.approx((-1 * PS, 0.5 * PS))
    falling = 1 - rising
    assert threshold(x[order], falling[order], rising=False) == pytest.approx((-1 * PS, 0.5 * PS))


def test_threshold_fails_when_not_bracketed_or_contradicted():
    x = np.array([-2, -1, 1, 2]) * PS
    with pytest.raises(MeasureError):
        threshold(x, [0, 0, 0, 0])
    with pytest.raises(MeasureError):
        threshold(x, [0, 1, 0, 1])
    with pytest.raises(MeasureError):
        threshold(x, [0, 1, 1])


def test_null_offset_finds_the_zero_of_the_charge():
    x = np.array([-12, -9]) * PS
    q = 41e-6 * (x + 11.1 * PS)
    n, s = null_offset(x, q)
    assert n == pytest.approx(-11.1 * PS, abs=1e-4 * PS)
    assert s == pytest.approx(41e-6)
    with pytest.raises(MeasureError):
        null_offset(x, -q)
    with pytest.raises(MeasureError):
        null_offset([1 * PS, 1 * PS], [1e-18, 2e-18])


def test_trim_search_walks_up_to_the_threshold_and_dithers_across_it():
    r = trim_search(lambda c: -2 * PS + 0.3 * PS * c, 5 * PS)
    assert r.codes == (23, 24) and not r.at_end
    assert r.path[0] == 0 and r.path[-1] == 24


def test_trim_search_walks_down_when_the_null_is_above_the_threshold():
    r = trim_search(lambda c: 8 * PS + 0.3 * PS * c, 5 * PS)
    assert r.codes == (-11, -10) and not r.at_end


def test_trim_search_runs_into_the_end_code_when_out_of_reach():
    r = trim_search(lambda c: -30 * PS + 0.2 * PS * c, 0.0)
    assert r.at_end and r.codes == (63, 63)


def test_trim_search_stops_at_the_first_reversal_of_a_table_that_is_not_monotonic():
    table = {0: -1.0, 1: 0.5, 2: -0.5, 3: 2.0}
    r = trim_search(lambda c: table[c] * PS, 0.0)
    assert r.codes == (0, 1)


def test_worst_keeps_the_sign_and_label_in_either_order():
    assert worst([1.0, -3.0, 2.0], [1, 2, 3]) == (-3.0, 2)
    assert worst([2.0, -3.0, 1.0], [3, 2, 1]) == (-3.0, 2)
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], [1])


def test_decisions_that_need_not_be_strict_read_a_resolving_level_at_half_swing():
    t = np.linspace(0, 1e-9, 101)
    v = np.full_like(t, 0.3)
    assert list(decisions(t, v, [0.5e-9], 0.7, strict=False)) == [0]
    assert list(decisions(t, v + 0.1, [0.5e-9], 0.7, strict=False)) == [1]


def test_edge_counts_count_rising_edges_in_each_window():
    from measure.pfdcp import edge_counts
    t = np.arange(0, 3000 * PS, STEP)
    v = ramp_train(t, [500 * PS, 1500 * PS, 1800 * PS], [700 * PS, 1600 * PS, 2000 * PS], hi=0.7)
    assert list(edge_counts(t, v, [0, 1000 * PS, 2500 * PS, 3000 * PS - STEP], 0.35, 0.07)) == [1, 2, 0]


# the pump null's bracketing search (null_search) and the detector's input edges

from measure.pfdcp import detector_edges, null_search  # noqa: E402


def kinked(x0, s_lo, s_hi):
    """A charge a cycle that crosses zero at x0 with one slope below and another above."""
    return lambda x: s_lo * (x - x0) if x < x0 else s_hi * (x - x0)


def search(curve, first, limit=180 * PS, runs=6):
    """Run the search as the bench does: measure the planned offsets, plan again."""
    xs, qs = [], []
    offsets = list(first)
    for _ in range(runs):
        xs += offsets
        qs += [curve(x) for x in offsets]
        br, offsets = null_search(xs, qs, 2 * PS, 40e-6, limit)
        if br is not None:
            return br, len(xs)
    raise AssertionError("not bracketed")


@pytest.mark.parametrize("s_lo, s_hi", [(20e-6, 60e-6), (60e-6, 20e-6)])
@pytest.mark.parametrize("x0", [-19.6 * PS, 7.3 * PS])
def test_null_search_brackets_a_kinked_curve_with_unequal_slopes_either_way(s_lo, s_hi, x0):
    br, n = search(kinked(x0, s_lo, s_hi), [x0 - 13 * PS, x0 - 2 * PS, x0 + 9 * PS])
    # a cycle that lands on the null itself (zero charge) counts on the upper side
    assert br.x_lo < x0 <= br.x_hi and br.width <= 2 * PS
    assert br.q_lo < 0 <= br.q_hi
    # each side's own secant lands on the kink exactly; one straight line across would not
    assert br.null == pytest.approx(x0, abs=0.01 * PS)
    assert (br.slope_lo == pytest.approx(s_lo, rel=1e-6)
            or br.slope_hi == pytest.approx(s_hi, rel=1e-6))
    assert n <= 9


@pytest.mark.parametrize("side", [-1, 1])
def test_null_search_from_one_side_crosses_on_the_next_run(side):
    x0 = -12 * PS
    curve = kinked(x0, 30e-6, 55e-6)
    br, _ = search(curve, [x0 + side * 20 * PS, x0 + side * 12 * PS])
    assert br.x_lo < x0 <= br.x_hi and br.width <= 2 * PS
    assert br.null == pytest.approx(x0, abs=0.01 * PS)


def test_null_search_result_does_not_depend_on_the_order_of_the_cycles():
    curve = kinked(3 * PS, 25e-6, 50e-6)
    x = np.array([-8, 2.2, 3.9, 12]) * PS
    q = np.array([curve(v) for v in x])
    a, _ = null_search(x, q, 2 * PS, 40e-6, 90 * PS)
    b, _ = null_search(x[::-1], q[::-1], 2 * PS, 40e-6, 90 * PS)
    assert a == b and a.null == pytest.approx(3 * PS, abs=0.01 * PS)


def test_null_search_plans_inside_a_wide_bracket_from_both_sides():
    curve = kinked(-5 * PS, 20e-6, 60e-6)
    x = np.array([-20, -14, 4, 10]) * PS
    br, nxt = null_search(x, [curve(v) for v in x], 2 * PS, 40e-6, 90 * PS)
    assert br is None and len(nxt) == 2
    assert all(-14 * PS < v < 4 * PS for v in nxt)
    assert min(nxt) < -5 * PS < max(nxt) and max(nxt) - min(nxt) <= 2 * PS


def test_null_search_fails_on_a_curve_that_never_crosses():
    with pytest.raises(MeasureError):
        search(lambda x: -0.5e-15 + 1e-6 * x, [-10 * PS, 0.0, 10 * PS], limit=180 * PS)
    with pytest.raises(MeasureError):          # flat: no slope to follow
        null_search([-10 * PS, 0.0], [-1e-16, -1e-16], 2 * PS, 40e-6, 90 * PS)


def test_null_search_fails_on_a_falling_or_contradicting_charge():
    with pytest.raises(MeasureError):
        null_search([-10 * PS, -5 * PS], [-1e-16, -3e-16], 2 * PS, 40e-6, 90 * PS)
    with pytest.raises(MeasureError):          # negative 5 ps beyond positive
        null_search([-10 * PS, -5 * PS], [1e-16, -1e-16], 2 * PS, 40e-6, 90 * PS)


def test_null_search_takes_a_contradiction_within_its_repeatability_as_the_bracket():
    br, nxt = null_search([-10 * PS, -9.4 * PS, 5 * PS], [1e-17, -1e-17, 6e-16], 2 * PS, 40e-6,
                          90 * PS)
    assert nxt == [] and br.null == pytest.approx(-9.7 * PS) and br.width <= 1 * PS


def test_null_search_steps_across_a_flat_stretch_by_the_secant_over_the_bracket():
    # flat (a dead zone) between -26 and -24 ps, the crossing at -27.5 ps
    curve = lambda x: 2.5e-17 if -26 * PS <= x <= -24 * PS else (  # noqa: E731
        20e-6 * (x + 27.5 * PS) if x < -26 * PS else 2.5e-17 + 40e-6 * (x + 24 * PS))
    br, _ = search(curve, [-31.3 * PS, -26.1 * PS, -24.6 * PS, -24 * PS])
    assert br.x_lo < -27.5 * PS <= br.x_hi and br.width <= 2 * PS


def test_null_search_refuses_garbled_input():
    with pytest.raises(MeasureError):
        null_search([-10 * PS, 0.0], [-1e-16], 2 * PS, 40e-6, 90 * PS)
    with pytest.raises(MeasureError):
        null_search([-10 * PS, np.nan], [-1e-16, 1e-16], 2 * PS, 40e-6, 90 * PS)
    with pytest.raises(MeasureError):
        null_search([], [], 2 * PS, 40e-6, 90 * PS)
    with pytest.raises(MeasureError):
        null_search([-10 * PS], [-1e-16], 0.0, 40e-6, 90 * PS)


@pytest.mark.parametrize("offset", [3 * PS, -7 * PS])
def test_detector_edges_give_the_offset_with_its_sign(offset):
    t, ref_p, ref_n, fb_p, fb_n, _, _ = mux_record(offset)
    r, f = detector_edges(t, ref_p, ref_n, fb_p, fb_n, [900 * PS], T, 0.02)
    assert r[0] == pytest.approx(1000 * PS, abs=0.01 * PS)
    assert f[0] - r[0] == pytest.approx(offset, abs=0.01 * PS)


def test_detector_edges_fail_without_a_reference_edge_or_on_garbled_input():
    t, ref_p, ref_n, fb_p, fb_n, _, _ = mux_record(0.0)
    with pytest.raises(MeasureError):
        detector_edges(t, np.zeros_like(t), np.full_like(t, 0.44), fb_p, fb_n, [900 * PS], T, 0.02)
    with pytest.raises(MeasureError):
        detector_edges(t, ref_p, ref_n, fb_p[:-3], fb_n, [900 * PS], T, 0.02)


def test_null_search_from_one_side_across_a_noisy_stretch_uses_the_sides_far_slope():
    # the charges of ff seed 5's first run: all below zero, the last ones flat and noisy
    x = np.array([-18.695, -8.840, 3.216, 0.195, 1.712, 2.458, 2.087]) * PS
    q = np.array([-0.4912, -0.2746, -0.0331, -0.0789, -0.0393, -0.0212, -0.0149]) * 1e-15
    br, nxt = null_search(x, q, 2 * PS, 40e-6, 180 * PS)
    assert br is None and len(nxt) == 3
    assert all(v > 3.216 * PS for v in nxt) and max(nxt) < 12 * PS
