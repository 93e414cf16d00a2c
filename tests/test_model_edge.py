"""model.edge: the edge-level form of the analog blocks."""
import dataclasses
import math

import numpy as np
import pytest

from model.edge import REF_OK_RISE, REF_OK_TRIP, Controls, EdgeModel, EdgeModelError
from model.params import Fit, FitError
from model.zdomain import sequence_errors

FREF = 250e6
T_REF = 1 / FREF
N = 20
C_LF = 4e-12


def fit(f_low=5e9, f_high=5e9, **changes) -> Fit:
    """Every band has f_low at 0.40 V and f_high at 0.48 V; a flat table holds the line's period
    whatever vctrl does. The slot opens 75 ps before the line's edge at 5 GHz, wide enough for the
    +-30 ps errors below; the corner's measured slot is tested on its own."""
    base = Fit(
        corner="tt", fref=FREF, c_lf=C_LF, icp=tuple(40e-6 * (0.6 + k / 7) for k in range(8)),
        vc_preset=0.44, vc_step=0.47, band_v=(0.40, 0.48),
        band_f=tuple((f_low, f_high) for _ in range(32)), reg_pole=1e11, t_preset=1e-9,
        t_step=1e-9, offset=0.0, trim_delay=tuple(k * 0.2e-12 for k in range(-64, 64)),
        arbiter_offset=0.0, window=20e-12, window_wide=40e-12, slot_open=3 / 8, slot_close=0.13)
    return dataclasses.replace(base, **changes)


def held(**changes) -> Controls:
    """Injection on, vctrl held at vc_preset, pump off."""
    c = dict(band=5, trim=0, gain=3, ndiv=N, en=True, preset=True, step=False, rst_line=False,
             rst_count=False, cp_en=False, inj_en=True, wide=False)
    c.update(changes)
    return Controls(**c)


class Bench:
    def __init__(self, f: Fit):
        self.model = EdgeModel(f)
        self.t = 0.0
        self.events = []

    def cycles(self, n, c, ref=True, glitch_lead=None):
        for _ in range(n):
            edges = [(self.t, 1), (self.t + T_REF / 2, 0)] if ref else []
            if glitch_lead is not None:
                start = self.t + T_REF - glitch_lead
                edges += [(start, 1), (start + 100e-12, 0)]
            self.events += self.model.run(self.t + T_REF, edges, c)
            self.t += T_REF

    def rises(self, since=0.0):
        return sum(1 for t, name, v in self.events if name == "fbdiv" and v == 1 and t >= since)


def line_error_frequency(e):
    """Line frequency that makes N T_line - T_ref = e."""
    return N / (T_REF + e)


def test_frequency_follows_ln_f_inside_the_table_and_extends_straight_beyond_it():
    m = EdgeModel(fit(4e9, 6e9))
    k = math.log(1.5) / 0.08                       # ln f is a straight line through two points
    assert m.frequency(3, 0.44) == pytest.approx(math.sqrt(24) * 1e9, rel=1e-12)
    assert m.kv(3, 0.44) == pytest.approx(k, rel=1e-6)
    assert m.frequency(3, 0.50) == pytest.approx(6e9 * (1 + k * 0.02), rel=1e-12)
    assert m.frequency(3, 0.36) == pytest.approx(4e9 * (1 - k * 0.04), rel=1e-12)
    assert m.frequency(3, 0.0) == 0.0


@pytest.mark.parametrize("error", [30e-12, -30e-12, 12e-12, -12e-12])
def test_a_captured_line_shows_n_periods_minus_the_reference_period(error):
    f = line_error_frequency(error)
    b = Bench(fit(f, f))
    b.cycles(40, held())
    decisions = list(b.model.decisions)[-10:]
    assert all(d.error == pytest.approx(error, abs=1e-15) for d in decisions)
    assert b.rises(since=20 * T_REF) == 20
    last = decisions[-1]
    assert last.bb == int(error > 0)
    assert last.late == int(error > 20e-12)
    assert last.early == int(error < -20e-12)


def test_the_wide_window_holds_what_the_narrow_one_calls_late_or_early():
    for error in (30e-12, -30e-12):
        f = line_error_frequency(error)
        b = Bench(fit(f, f))
        b.cycles(30, held(wide=True))
        last = b.model.decisions[-1]
        assert (last.early, last.late) == (0, 0)
        b.cycles(5, held(wide=False))
        last = b.model.decisions[-1]
        assert (last.early, last.late) == ((1, 0) if error < 0 else (0, 1))


@pytest.mark.parametrize("threshold, bb", [(2e-12, 0), (0.0, 1), (-2e-12, 1)])
def test_bb_is_taken_against_the_arbiters_threshold(threshold, bb):
    f = line_error_frequency(1e-12)
    b = Bench(fit(f, f, arbiter_offset=threshold))
    b.cycles(20, held())
    assert b.model.decisions[-1].bb == bb


@pytest.mark.parametrize("error, offset, trim", [(30e-12, 5e-12, 10), (-30e-12, -3e-12, -20)])
def test_one_pump_pulse_moves_vctrl_by_icp_times_the_error_over_c(error, offset, trim):
    f = line_error_frequency(error)
    b = Bench(fit(f, f, offset=offset))
    b.cycles(20, held(trim=trim))
    before = b.model.vctrl
    b.cycles(1, held(trim=trim, preset=False, cp_en=True))
    expected = 40e-6 * (0.6 + 3 / 7) * (error - offset - trim * 0.2e-12) / C_LF
    assert b.model.vctrl - before == pytest.approx(expected, rel=1e-9)
    assert (b.model.vctrl > before) == (error > offset + trim * 0.2e-12)


def lock_vctrl(f: Fit, band=5):
    """vctrl where the line runs at N fref (ln f straight between the two points)."""
    (v0, v1), (f0, f1) = f.band_v, f.band_f[band]
    return v0 + math.log(N * FREF / f0) * (v1 - v0) / math.log(f1 / f0)


def test_the_loop_error_falls_by_one_minus_beta_each_cycle():
    f = fit(4.2e9, 5.8e9)
    b = Bench(f)
    b.cycles(20, held(preset=True))
    b.model.vctrl = lock_vctrl(f) + 2e-3
    b.cycles(1, held(preset=False))
    b.cycles(8, held(preset=False, cp_en=True, gain=7))
    errors = [d.error for d in list(b.model.decisions)[-6:]]
    beta = 40e-6 * 1.6 * b.model.kv(5, lock_vctrl(f)) / (C_LF * FREF)
    for e0, e1 in zip(errors, errors[1:]):
        assert e1 / e0 == pytest.approx(1 - beta, abs=0.02)
    assert beta == pytest.approx(40e-6 * 1.6 * math.log(5.8 / 4.2) / 0.08 / (C_LF * FREF), rel=1e-6)


@pytest.mark.parametrize("offset, trim", [(-6e-12, 20), (3e-12, -10)])
def test_the_loop_settles_with_fb_minus_ref_at_offset_plus_trim(offset, trim):
    f = fit(4.2e9, 5.8e9, offset=offset)
    b = Bench(f)
    b.cycles(20, held())
    b.cycles(200, held(preset=False, cp_en=True, trim=trim))
    assert b.model.decisions[-1].error == pytest.approx(offset + trim * 0.2e-12, abs=1e-14)


@pytest.mark.parametrize("start, rate", [(0.55, 1.0), (0.40, 1.0), (0.30, 0.5)])
def test_the_loop_pulls_in_from_fast_and_moderately_slow_and_settles_at_half_rate_below(start,
                                                                                         rate):
    """From 0.30 V (2.2 GHz) the reference edge after mid-count comes two periods on, and the loop
    settles with one injection every two reference cycles."""
    f = fit(4.2e9, 5.8e9)
    b = Bench(f)
    b.model.vctrl = b.model.vreg = start
    b.cycles(400, held(preset=False, cp_en=True))
    assert b.model.frequency(5, b.model.vreg) == pytest.approx(rate * N * FREF, rel=1e-4)
    assert b.rises(since=b.t - 20 * T_REF) == 20 * rate
    assert all(d.early == 0 and d.late == 0 for d in list(b.model.decisions)[-10:])


@pytest.mark.parametrize("slow, pulls_in", [(0.24, True), (0.28, False), (0.32, False)])
def test_the_slow_side_pulls_in_from_about_a_quarter(slow, pulls_in):
    f = fit(4.2e9, 5.8e9)
    b = Bench(f)
    b.model.vctrl = b.model.vreg = 0.40 + 0.08 * math.log((1 - slow) * 5e9 / 4.2e9) / math.log(5.8 / 4.2)
    b.cycles(600, held(preset=False, cp_en=True))
    recent = list(b.model.decisions)[-20:]
    if pulls_in:
        assert b.rises(since=b.t - 20 * T_REF) == 20
        assert b.model.vctrl == pytest.approx(lock_vctrl(f), abs=1e-4)
    else:
        assert b.rises(since=b.t - 20 * T_REF) < 20
        assert any(d.early or d.late for d in recent)


def test_a_line_beyond_the_slow_capture_limit_slips_cycles_and_reads_late():
    period = 1 / 5e9
    error = 1.5 * EdgeModel(fit()).slot_open * period
    f = line_error_frequency(error)
    b = Bench(fit(f, f))
    b.cycles(100, held())
    rises = b.rises(since=50 * T_REF)
    assert 50 * f / N / FREF - 1 < rises < 50
    assert all(d.late == 1 and d.bb == 1 for d in list(b.model.decisions)[-20:])


def test_without_injection_fbdiv_runs_at_the_line_over_n():
    b = Bench(fit(4.4e9, 4.4e9))
    b.cycles(200, held(inj_en=False))
    assert b.rises(since=100 * T_REF) == pytest.approx(100 * 4.4e9 / N / FREF, abs=1)


@pytest.mark.parametrize("slip", [1, -1])
def test_a_count_slip_adds_or_swallows_exactly_one_fbdiv_edge(slip):
    counts = []
    for k in (0, slip):
        b = Bench(fit(4.4e9, 4.4e9))
        b.cycles(50, held(inj_en=False))
        if k:
            b.model.slip_count(k)
        b.cycles(100, held(inj_en=False))
        counts.append(b.rises(since=50 * T_REF))
        levels = [v for _, name, v in sorted(b.events, key=lambda e: e[0]) if name == "fbdiv"]
        assert all(x != y for x, y in zip(levels, levels[1:]))
    assert counts[1] - counts[0] == slip
    with pytest.raises(EdgeModelError):
        b.model.slip_count(2)


def test_reset_holds_fbdiv_low():
    b = Bench(fit())
    b.cycles(20, held(rst_count=True))
    assert b.rises() == 0
    b.cycles(20, held(rst_line=True, rst_count=False))
    assert b.rises() == 0


def test_preset_and_step_settle_with_their_measured_times():
    f = fit(t_preset=200e-9, t_step=100e-9)
    b = Bench(f)
    b.cycles(50, held(inj_en=False))
    assert b.model.vctrl == pytest.approx(0.44 * (1 - math.exp(-5)), abs=2e-6)
    b.cycles(200, held(inj_en=False))
    b.cycles(25, held(inj_en=False, step=True))
    assert b.model.vctrl == pytest.approx(0.47 - 0.03 * math.exp(-5), abs=2e-6)


def test_ref_ok_falls_within_two_periods_of_a_stopped_reference_and_returns_with_it():
    b = Bench(fit())
    assert not b.model.ref_ok
    b.cycles(3, held())
    assert b.model.ref_ok
    last_rise = b.t - T_REF
    b.cycles(3, held(), ref=False)
    falls = [t for t, name, v in b.events if name == "ref_ok" and v == 0]
    assert falls == [pytest.approx(last_rise + T_REF / 2 + REF_OK_TRIP * T_REF, abs=1e-15)]
    assert falls[0] - last_rise <= 2 * T_REF
    before = b.rises()
    b.cycles(3, held(inj_en=False), ref=False)
    assert b.rises() > before
    b.cycles(1, held())
    rises = [t for t, name, v in b.events if name == "ref_ok" and v == 1]
    assert rises[-1] == pytest.approx(b.t - T_REF + REF_OK_RISE, abs=1e-15)


def test_a_glitch_after_mid_count_costs_one_cycle_and_one_before_is_ignored():
    """With the line 30 ps fast, a glitch 1 ns before the edge pairs with the line's edge (up
    0.97 ns instead of down 30 ps), and the true edge then sets up until fbdiv rises, one line
    period later: lead + T_line more than without the glitch."""
    error = -30e-12
    f = line_error_frequency(error)
    runs = []
    for lead in (None, 1.9e-9, 1.0e-9):
        b = Bench(fit(f, f))
        b.cycles(20, held())
        b.cycles(5, held(preset=False, cp_en=True))
        b.cycles(1, held(preset=False, cp_en=True), glitch_lead=lead)
        b.cycles(2, held(preset=False, cp_en=True))
        runs.append(b.model.vctrl)
    icp = 40e-6 * (0.6 + 3 / 7)
    assert runs[1] == pytest.approx(runs[0], abs=1e-12)
    assert runs[2] - runs[0] == pytest.approx(icp * (1.0e-9 + 1 / f) / C_LF, rel=1e-6)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(EdgeModelError):
        EdgeModel(None)
    m = EdgeModel(fit())
    with pytest.raises(EdgeModelError):
        m.run(T_REF, [], held(band=32))
    with pytest.raises(EdgeModelError):
        m.run(T_REF, [], held(ndiv=9))
    with pytest.raises(EdgeModelError):
        m.run(T_REF, [], held(trim=64))
    with pytest.raises(EdgeModelError):
        m.run(T_REF, [(2e-9, 0), (1e-9, 1)], held())
    with pytest.raises(EdgeModelError):
        m.run(T_REF, [(0.0, 2)], held())
    with pytest.raises(EdgeModelError):
        m.run(0.0, [], held())


def measured(corner, f_line=5e9, **changes) -> Fit:
    """A fit with the corner's measured slot (no slot offsets of its own)."""
    return fit(f_line, f_line, **{"corner": corner, "slot_open": None, "slot_close": None, **changes})


@pytest.mark.parametrize("corner, open_ps, close_ps", [("tt", 57.172, 30.854), ("ss", 53.657, 19.242),
                                                       ("ff", 61.545, 22.826)])
def test_the_slot_defaults_to_the_corners_measured_margins(corner, open_ps, close_ps):
    m = EdgeModel(measured(corner))
    assert m.slot_open == pytest.approx(open_ps / 200, rel=1e-12)
    assert m.slot_close == pytest.approx(close_ps / 200, rel=1e-12)
    own = EdgeModel(measured(corner, slot_open=0.3))
    assert own.slot_open == 0.3 and own.slot_close == pytest.approx(close_ps / 200, rel=1e-12)


def early_step(f: Fit, early=40e-12) -> list[float]:
    """Detector errors (ps) of a held line on the grid, then the reference `early` ahead."""
    b = Bench(f)
    b.cycles(20, held())
    b.events += b.model.run(b.t + T_REF - early, [(b.t, 1), (b.t + T_REF / 2, 0)], held())
    b.t += T_REF - early
    b.cycles(4, held())
    return [d.error * 1e12 for d in list(b.model.decisions)[-6:]]


@pytest.mark.parametrize("corner, early, cut", [("tt", 40e-12, 0.0), ("ss", 40e-12, 0.0),
                                                ("ss", 60e-12, 60 - 53.657)])
def test_an_early_step_beyond_the_open_margin_is_cut_at_the_slot(corner, early, cut):
    """The slot opens 57.2 ps (tt) and 53.7 ps (ss) before the line's edge, so a reference 40 ps
    early is taken whole; one 60 ps early at ss is injected when the slot opens: the arbiters read
    the open margin, and the next cycle starts 6.3 ps late."""
    e = early_step(measured(corner), early)
    assert e[:2] == [pytest.approx(0.0, abs=1e-9)] * 2
    assert e[2] == pytest.approx(early * 1e12 - cut, abs=1e-6)
    assert e[3] == pytest.approx(cut, abs=1e-6)
    assert e[4:] == [pytest.approx(0.0, abs=1e-9)] * 2


@pytest.mark.parametrize("corner, error, reads", [("tt", 50e-12, 50e-12), ("tt", 65e-12, None),
                                                  ("ss", 45e-12, 45e-12), ("ss", 60e-12, None)])
def test_a_held_line_slower_than_the_open_margin_reads_the_margin(corner, error, reads):
    f = line_error_frequency(error)
    b = Bench(measured(corner, f))
    b.cycles(40, held())
    margin = b.model.slot_open / f                           # the open margin at this line's period
    want = reads if reads is not None else margin
    assert all(d.error == pytest.approx(want, abs=1e-15) for d in list(b.model.decisions)[-10:])
    assert b.rises(since=20 * T_REF) == 20


@pytest.mark.parametrize("close, stretch", [(0.1, 0.0), (-0.05, 10e-12), (-0.1, 20e-12)])
def test_a_slot_closing_after_the_injected_edge_returns_holds_the_line(close, stretch):
    b = Bench(fit(slot_close=close))
    b.cycles(30, held())
    assert all(d.error == pytest.approx(stretch, abs=1e-15) for d in list(b.model.decisions)[-10:])


@pytest.mark.parametrize("again, shift", [(15e-12, 15e-12), (20e-12, 20e-12), (90e-12, 0.0)])
def test_a_reference_rising_again_before_the_close_is_injected_again(again, shift):
    """tt closes the slot 32.2 ps before the injected edge returns, 67.8 ps after the injection."""
    b = Bench(measured("tt"))
    b.cycles(20, held())
    edges = [(b.t, 1), (b.t + 5e-12, 0), (b.t + again, 1), (b.t + T_REF / 2, 0)]
    b.events += b.model.run(b.t + T_REF, edges, held())
    b.t += T_REF
    b.cycles(1, held())
    assert b.model.decisions[-1].error == pytest.approx(shift, abs=1e-15)


def test_slot_offsets_outside_their_range_or_unknown_corner_fail():
    with pytest.raises(EdgeModelError):
        EdgeModel(measured("sf"))
    assert EdgeModel(fit(corner="sf")).slot_open == 3 / 8
    for changes in ({"slot_open": 0.0}, {"slot_open": 1.2}, {"slot_close": 0.5},
                    {"slot_close": -0.6}, {"slot_open": float("nan")}):
        with pytest.raises(FitError):
            fit(**changes)


def test_the_slot_offsets_go_through_json(tmp_path):
    f = fit(slot_open=0.21, slot_close=0.07)
    f.to_json(tmp_path / "fit.json")
    back = Fit.from_json(tmp_path / "fit.json")
    assert back.slot_offsets() == (0.21, 0.07)
    measured("ss").to_json(tmp_path / "ss.json")
    assert Fit.from_json(tmp_path / "ss.json").slot_offsets() == pytest.approx((53.657 / 200, 19.242 / 200))


@pytest.mark.parametrize("corner, early_ps, cut", [
    ("tt", 40, False), ("ff", 40, False),
    # A listed miss (signoff/pending model_edge_cut_cycle): with the slot's open margins measured on
    # the slot timed by the line, the cycle after a cut one differs from the z-domain sequence by
    # 0.26-0.36 ps for steps of 60-80 ps at tt, ss and ff (0.28 ps here), over the 0.2 ps bound.
    pytest.param("tt", 70, True, marks=pytest.mark.xfail(
        strict=True, reason="the cycle after a cut one is 0.28 ps off the z-domain sequence"))])
def test_the_z_domain_sequence_with_the_slot_follows_the_edge_model(corner, early_ps, cut):
    """An early step with the pump on: the detector's errors after it against
    model.zdomain.sequence_errors at the edge model's beta and open margin. The arbiters read the
    open margin in a cycle whose reference comes before the slot (a 70 ps step at tt, whose slot
    opens 57.2 ps before the line's edge), so those cycles are left out; the edge model's pump acts
    from the later edge, not from the injection (about 1%)."""
    f = measured(corner, band_f=tuple((4e9, 6e9) for _ in range(32)))
    b = Bench(f)
    b.model.vctrl = b.model.vreg = 0.40 + 0.08 * math.log(5 / 4) / math.log(1.5)
    c = held(preset=False, cp_en=True)
    b.cycles(20, c)
    b.events += b.model.run(b.t + T_REF - early_ps * 1e-12, [(b.t, 1), (b.t + T_REF / 2, 0)], c)
    b.t += T_REF - early_ps * 1e-12
    b.cycles(12, c)
    seen = np.array([d.error * 1e12 for d in list(b.model.decisions)[-13:]])   # the cycle before on
    open_ps = b.model.slot_open * 200
    r = np.r_[0.0, np.full(12, -float(early_ps))]
    z = sequence_errors(b.model.betas(c), r, slot_open_ps=open_ps)
    keep = z <= open_ps
    assert keep[0] and keep[2:].all() and keep[1] == (not cut)
    np.testing.assert_allclose(seen[keep], z[keep], atol=0.2)
    whole = sequence_errors(b.model.betas(c), r)
    assert (abs(whole[2] - seen[2]) > 5) == cut


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_one_pump_pulse_takes_the_up_or_the_down_current_by_the_errors_sign(error):
    up = tuple(44e-6 * (0.6 + k / 7) for k in range(8))
    dn = tuple(40e-6 * (0.6 + k / 7) for k in range(8))
    f = line_error_frequency(error)
    b = Bench(fit(f, f, icp_up=up, icp_dn=dn))
    b.cycles(20, held())
    before = b.model.vctrl
    b.cycles(1, held(preset=False, cp_en=True))
    expected = (up[3] if error > 0 else dn[3]) * error / C_LF
    assert b.model.vctrl - before == pytest.approx(expected, rel=1e-9)
