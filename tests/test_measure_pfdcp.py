"""measure.pfdcp: mux edges, decisions, charges, thresholds, pump nulls, the trim search, worst
seed."""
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
