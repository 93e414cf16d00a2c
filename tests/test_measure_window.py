"""measure.window: runts, narrowest pulse, time above a level, the PFD's net pulse, edges between
injected edges, worst deviation."""
import numpy as np
import pytest

from measure import MeasureError
from measure.window import (edges_between, injected_edges, narrowest_pulse, pfd_net_pulses, pulses,
                            slot_edges, slot_margins,
                            runts, time_above, worst_deviation)

PS = 1e-12


def pwl(points, step=1 * PS):
    """A waveform sampled every `step` from (time, value) corners, straight between them."""
    tc = np.array([p[0] for p in points])
    vc = np.array([p[1] for p in points])
    t = np.arange(tc[0], tc[-1] + step / 2, step)
    return t, np.interp(t, tc, vc)


def pulse(t0, width, edge=10 * PS, lo=0.0, hi=1.0):
    """Corners of one trapezoid pulse starting (at mid-swing) at t0, `width` wide at mid-swing."""
    a = t0 - edge / 2
    b = t0 + width - edge / 2
    return [(a, lo), (a + edge, hi), (b, hi), (b + edge, lo)]


def train(pulses, t_end, lo=0.0):
    pts = [(0.0, lo)]
    for p in pulses:
        pts += p
    pts.append((t_end, pts[-1][1]))
    return pwl(pts)


# runts

def test_full_swing_pulses_are_no_runts():
    t, v = train([pulse(100 * PS, 100 * PS), pulse(300 * PS, 100 * PS)], 500 * PS)
    assert runts(t, v, 0.2, 0.8).size == 0


def test_a_pulse_that_passes_20_but_not_80_percent_is_one_runt_at_its_20_percent_crossing():
    # rises 0 -> 0.5 over 10 ps from 200 ps: crosses 0.2 at 204 ps
    pts = [(0, 0), (50 * PS, 0)] + pulse(55 * PS, 100 * PS)[1:] + [
        (200 * PS, 0), (210 * PS, 0.5), (215 * PS, 0.5), (225 * PS, 0), (400 * PS, 0)]
    t, v = pwl(pts)
    r = runts(t, v, 0.2, 0.8)
    assert r.size == 1
    assert r[0] == pytest.approx(204 * PS, abs=0.01 * PS)


def test_a_dip_from_high_that_misses_20_percent_is_a_runt_and_one_that_reaches_it_is_not():
    base = [(0, 1), (100 * PS, 1), (110 * PS, 0.6), (120 * PS, 1), (300 * PS, 1)]
    t, v = pwl(base)
    r = runts(t, v, 0.2, 0.8)
    assert r.size == 1
    assert r[0] == pytest.approx(105 * PS, abs=0.01 * PS)     # 0.8 crossed on the way down
    t, v = pwl([(0, 1), (100 * PS, 1), (110 * PS, 0.1), (120 * PS, 1), (300 * PS, 1)])
    assert runts(t, v, 0.2, 0.8).size == 0
    # a rising pulse that just passes 80% is a full pulse, not a runt
    t, v = pwl([(0, 0), (100 * PS, 0), (110 * PS, 0.85), (120 * PS, 0), (300 * PS, 0)])
    assert runts(t, v, 0.2, 0.8).size == 0


def test_runts_counts_each_runt_and_only_inside_the_window():
    pts = [(0, 0)]
    for k in range(3):                      # three runts to 0.5 at 100, 300, 500 ps
        a = (100 + 200 * k) * PS
        pts += [(a, 0), (a + 10 * PS, 0.5), (a + 20 * PS, 0)]
    pts.append((700 * PS, 0))
    t, v = pwl(pts)
    assert runts(t, v, 0.2, 0.8).size == 3
    assert runts(t, v, 0.2, 0.8, t0=250 * PS).size == 2
    assert runts(t, v, 0.2, 0.8, t0=305 * PS, t1=600 * PS).size == 1   # the cut one is not judged


def test_runts_rejects_bad_input():
    t, v = train([pulse(100 * PS, 100 * PS)], 300 * PS)
    with pytest.raises(MeasureError):
        runts(t, v, 0.8, 0.2)                 # levels swapped
    with pytest.raises(MeasureError):
        runts(t, None, 0.2, 0.8)
    with pytest.raises(MeasureError):
        runts(t, v[:-3], 0.2, 0.8)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        runts(t, bad, 0.2, 0.8)
    with pytest.raises(MeasureError):
        runts(t, v, 0.2, 0.8, t0=-1e-9)


# narrowest pulse

@pytest.mark.parametrize("first", [True, False])
def test_narrowest_pulse_finds_a_narrow_high_pulse_first_or_last(first):
    widths = [30, 100, 100] if first else [100, 100, 30]
    ps = [pulse((100 + 200 * k) * PS, w * PS) for k, w in enumerate(widths)]
    t, v = train(ps, 800 * PS)
    w, at = narrowest_pulse(t, v, 0.5, 0.1)
    assert w == pytest.approx(30 * PS, abs=0.01 * PS)
    assert at == pytest.approx((100 if first else 500) * PS, abs=0.01 * PS)


def test_narrowest_pulse_counts_low_pulses_too():
    # high pulses 150 ps wide every 200 ps, so the low pulses between them are 50 ps
    ps = [pulse((100 + 200 * k) * PS, 150 * PS) for k in range(3)]
    t, v = train(ps, 800 * PS)
    w, at = narrowest_pulse(t, v, 0.5, 0.1)
    assert w == pytest.approx(50 * PS, abs=0.01 * PS)
    assert at == pytest.approx(250 * PS, abs=0.01 * PS)


def test_pulses_lists_every_whole_pulse_high_and_low():
    ps = [pulse(100 * PS, 30 * PS), pulse(200 * PS, 100 * PS), pulse(400 * PS, 20 * PS)]
    t, v = train(ps, 600 * PS)
    start, w = pulses(t, v, 0.5, 0.1)
    np.testing.assert_allclose(start / PS, [100, 130, 200, 300, 400], atol=0.01)
    np.testing.assert_allclose(w / PS, [30, 70, 100, 100, 20], atol=0.01)
    assert int(np.sum(w < 50 * PS)) == 2
    start, w = pulses(t, v, 0.5, 0.1, t0=150 * PS)   # the first two are cut by the window
    np.testing.assert_allclose(start / PS, [200, 300, 400], atol=0.01)


def test_narrowest_pulse_needs_two_edges():
    t, v = train([pulse(100 * PS, 100 * PS)], 300 * PS)
    with pytest.raises(MeasureError):
        narrowest_pulse(t, v, 0.5, 0.1, t0=150 * PS)
    with pytest.raises(MeasureError):
        narrowest_pulse(t, np.zeros(t.size), 0.5, 0.1)


# time above a level and the PFD's net pulse

def test_time_above_is_exact_for_a_trapezoid_and_clips_to_the_window():
    t, v = train([pulse(105 * PS, 100 * PS)], 400 * PS)      # above 0.5 from 105 to 205 ps
    assert time_above(t, v, 0.5, 0, 400 * PS) == pytest.approx(100 * PS, abs=1e-3 * PS)
    assert time_above(t, v, 0.5, 150 * PS, 400 * PS) == pytest.approx(55 * PS, abs=1e-3 * PS)
    assert time_above(t, v, 0.9, 0, 400 * PS) == pytest.approx(92 * PS, abs=1e-3 * PS)
    with pytest.raises(MeasureError):
        time_above(t, v, 0.5, 300 * PS, 200 * PS)


def pfd(errors_ps, overlap_ps=40.0, t_ref=4000.0):
    """up and dn around reference edges at 1000 + k t_ref ps for line errors e (fb - ref): the
    first of ref and fb sets its side, both reset overlap_ps after the later one."""
    up_pts, dn_pts = [(0, 0)], [(0, 0)]
    refs = []
    for k, e in enumerate(errors_ps):
        r = 1000.0 + k * t_ref
        refs.append(r * PS)
        end = max(r, r + e) + overlap_ps
        up_pts += pulse(r * PS, (end - r) * PS)
        dn_pts += pulse((r + e) * PS, (end - r - e) * PS)
    t_end = (1000.0 + len(errors_ps) * t_ref) * PS
    up_pts.append((t_end, 0))
    dn_pts.append((t_end, 0))
    t, up = pwl(up_pts)
    _, dn = pwl(dn_pts)
    return t, up, dn, np.array(refs)


def test_net_pulse_equals_the_line_error_with_its_sign():
    errs = [30.0, -50.0, 0.0]
    t, up, dn, r = pfd(errs)
    p = pfd_net_pulses(t, up, dn, r, 0.5, 500 * PS)
    np.testing.assert_allclose(p.net / PS, errs, atol=0.01)
    np.testing.assert_allclose(p.up / PS, [70, 40, 40], atol=0.01)
    np.testing.assert_allclose(p.dn / PS, [40, 90, 40], atol=0.01)
    assert p.whole.all()


def test_an_up_pulse_that_never_ends_is_not_whole():
    t, up, dn, r = pfd([20.0, 20.0])
    up = np.where(t > 4900 * PS, 1.0, up)        # stuck high from the second cycle on
    p = pfd_net_pulses(t, up, dn, r, 0.5, 500 * PS)
    assert p.whole.tolist() == [True, False]
    assert p.net[1] > 400 * PS


def test_net_pulse_rejects_bad_input():
    t, up, dn, r = pfd([10.0, 10.0])
    with pytest.raises(MeasureError):
        pfd_net_pulses(t, up, None, r, 0.5, 500 * PS)
    with pytest.raises(MeasureError):
        pfd_net_pulses(t, up, dn[:-1], r, 0.5, 500 * PS)
    with pytest.raises(MeasureError):
        pfd_net_pulses(t, up, dn, r, 0.5, 2500 * PS)       # windows overlap
    with pytest.raises(MeasureError):
        pfd_net_pulses(t, up, dn, r + 4000 * PS, 0.5, 500 * PS)   # window past the record
    with pytest.raises(MeasureError):
        pfd_net_pulses(t, up, dn, r[::-1], 0.5, 500 * PS)


# edges between injected edges

def line(n, ncyc, t_ref=4000 * PS, lat=30 * PS, extra=None):
    """Output edges: N a cycle after each reference edge (+ lat); marks 10 ps after each ref."""
    r = 1000 * PS + np.arange(ncyc + 1) * t_ref
    out = np.concatenate([x + lat + np.arange(n) * t_ref / n for x in r])
    if extra is not None:
        out = np.sort(np.append(out, extra))
    return out, r + 10 * PS, r


@pytest.mark.parametrize("n", [10, 20])
def test_edges_between_injected_edges(n):
    out, marks, r = line(n, 3)
    inj = injected_edges(out, marks, r)
    np.testing.assert_allclose(inj, r + 30 * PS)
    np.testing.assert_array_equal(edges_between(out, inj), [n, n, n])
    out, marks, r = line(n, 3, extra=r[1] + 500 * PS)
    inj = injected_edges(out, marks, r)
    np.testing.assert_array_equal(edges_between(out, inj), [n, n + 1, n])


def test_the_injected_edge_is_the_one_after_the_mark_not_an_earlier_line_edge():
    out, marks, r = line(20, 2, extra=[1005 * PS, 5005 * PS])   # a line edge between ref and mark
    inj = injected_edges(out, marks, r)
    np.testing.assert_allclose(inj, r + 30 * PS)
    with pytest.raises(MeasureError):
        injected_edges(out, marks[:-1], r)         # the last reference edge has no mark
    with pytest.raises(MeasureError):
        injected_edges(out[out < r[-1]], marks, r)  # nor an output edge after its mark
    with pytest.raises(MeasureError):
        edges_between(out, inj[:1])


# worst deviation

def test_worst_deviation_keeps_the_sign_of_the_largest_in_either_order():
    assert worst_deviation([3.0, -5.0], [0.0, 0.0]) == -5.0
    assert worst_deviation([-5.0, 3.0], [0.0, 0.0]) == -5.0
    assert worst_deviation([5.0, -3.0], [1.0, 1.0]) == 4.0
    assert worst_deviation([1.0, 1.0], [-3.0, 5.0]) == 4.0
    with pytest.raises(MeasureError):
        worst_deviation([1.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        worst_deviation([], [])


# slot margins

def test_slot_margins_known_answer_for_two_slots():
    # slot 1: fb falls 0, s1 rises 25, opens 60, fb rises 100 (before), s1 falls 120 (injected),
    # closes 150, fb falls 210; slot 2 the same 1 ns later with a close 10 ps later
    fb_fall = np.array([0, 210, 1000, 1210]) * PS
    fb_rise = np.array([100, 1100]) * PS
    s1_rise = np.array([25, 1025]) * PS
    s1_fall = np.array([120, 1120]) * PS
    m = slot_margins(np.array([60, 1060]) * PS, np.array([150, 1160]) * PS,
                     fb_rise, fb_fall, s1_rise, s1_fall)
    assert m["open_after"] == pytest.approx(np.array([35, 35]) * PS, abs=1e-3 * PS)
    assert m["open_before"] == pytest.approx(np.array([40, 40]) * PS, abs=1e-3 * PS)
    assert m["close_after"] == pytest.approx(np.array([30, 40]) * PS, abs=1e-3 * PS)
    assert m["close_before"] == pytest.approx(np.array([60, 50]) * PS, abs=1e-3 * PS)


def test_slot_margins_go_negative_when_the_slot_opens_before_the_edge_leaves_stage_1():
    m = slot_margins(np.array([20]) * PS, np.array([150]) * PS, np.array([100]) * PS,
                     np.array([0, 210]) * PS, np.array([25]) * PS, np.array([120]) * PS)
    assert m["open_after"][0] == pytest.approx(-5 * PS, abs=1e-3 * PS)


def test_slot_margins_reject_a_slot_that_never_closes_and_missing_edges():
    args = dict(fb_rise=np.array([100]) * PS, fb_fall=np.array([0, 210]) * PS,
                s1_rise=np.array([25]) * PS, s1_fall=np.array([120]) * PS)
    with pytest.raises(MeasureError):
        slot_margins(np.array([60]) * PS, np.array([40]) * PS, **args)
    with pytest.raises(MeasureError):
        slot_margins(np.array([60]) * PS, np.array([150]) * PS, np.array([100]) * PS,
                     np.array([210]) * PS, np.array([25]) * PS, np.array([120]) * PS)
    with pytest.raises(MeasureError):
        slot_margins(None, np.array([150]) * PS, **args)


# slot edges from both select lines

def test_slot_edges_open_at_the_later_and_close_at_the_earlier_line():
    # slot 1: sel_n falls 12 ps after sel_p rises and rises 5 ps before sel_p falls;
    # slot 2: the other way round (sel_n leads on opening, lags on closing)
    opens, closes = slot_edges(np.array([60, 1060]) * PS, np.array([150, 1150]) * PS,
                               np.array([145, 1158]) * PS, np.array([72, 1051]) * PS)
    assert opens == pytest.approx(np.array([72, 1060]) * PS, abs=1e-3 * PS)
    assert closes == pytest.approx(np.array([145, 1150]) * PS, abs=1e-3 * PS)


def test_slot_edges_feed_the_margins_with_sel_n_lagging():
    # as the known answer above, with sel_n falling 12 ps late: open_after and open_before move by 12
    opens, closes = slot_edges(np.array([60]) * PS, np.array([150]) * PS,
                               np.array([150]) * PS, np.array([72]) * PS)
    m = slot_margins(opens, closes, np.array([100]) * PS, np.array([0, 210]) * PS,
                     np.array([25]) * PS, np.array([120]) * PS)
    assert m["open_after"][0] == pytest.approx(47 * PS, abs=1e-3 * PS)
    assert m["open_before"][0] == pytest.approx(28 * PS, abs=1e-3 * PS)


def test_slot_edges_reject_a_missing_partner_a_shared_partner_and_garbled_input():
    with pytest.raises(MeasureError):
        slot_edges(np.array([60]) * PS, np.array([150]) * PS, np.array([150]) * PS,
                   np.array([200]) * PS)
    with pytest.raises(MeasureError):
        slot_edges(np.array([60, 70]) * PS, np.array([150, 160]) * PS, np.array([150, 160]) * PS,
                   np.array([65]) * PS)
    with pytest.raises(MeasureError):
        slot_edges(np.array([60, 50]) * PS, np.array([150]) * PS, np.array([150]) * PS,
                   np.array([65]) * PS)
    with pytest.raises(MeasureError):
        slot_edges(None, np.array([150]) * PS, np.array([150]) * PS, np.array([65]) * PS)
