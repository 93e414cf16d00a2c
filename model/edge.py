"""Edge-level form of the analog blocks, followed from one edge to the next between the reference
edges that the logic's bench supplies.

    line          f = exp(P_band(vreg)) inside the band table, P the polynomial of model/operating.py,
                  and straight on with its end slope beyond the table; vreg lags vctrl through
                  the regulator's pole
    counter       phase in line periods; fbdiv rises at 1 and falls at ceil(N/2) + 1 (mid-count)
    slot          opens slot_open line periods before the line's own N-th edge and closes
                  slot_close line periods before the injected edge returns to the mux, half a line
                  period after the injection (Fit.slot_offsets: by default the loop bench's
                  measured margins at the corner); the reference edge replaces the line's edge,
                  the line stalls in the slot until ref rises, a reference already high when the
                  slot opens is injected at once, a reference rising again before the close is
                  injected again, and a slot that closes after the injected edge's return
                  (slot_close < 0) holds the line there until it closes
    detector      e = t_fb - t_ref at the mux input; with the phase reset on each captured edge,
                  e = N T_line - T_ref
    pump          vctrl += Icp (e - offset - trim_delay[trim]) / C_lf, Icp = Icp_up[gain] when
                  that net error is positive (the up pulse the wider) and Icp_dn[gain] when it is
                  negative (Fit.pump_currents), so the loop settles with fb - ref = offset +
                  trim_delay[trim]
    arbiters      bb = (e > arbiter_offset), early = (e < -w), late = (e > w), w = window or
                  window_wide; each decision holds until the next one
    preset, step  vctrl -> vc_preset or vc_step with time constant t_preset or t_step / SETTLE_TAUS
    ref_ok        falls REF_OK_TRIP reference periods after ref's last edge, rises after its next
    count slip    slip_count(+1) adds one fbdiv pulse at the counter's next rising output, slip_count(-1)
                  swallows the next one: the logic's fbdiv count off by one edge
"""
from __future__ import annotations

import math
from collections import deque
from dataclasses import dataclass

from model.operating import band_law
from model.params import BAND_CODES, GAIN_CODES, TRIM_CODES, Fit, FitError
from model.zdomain import ModelError

# figures that the fit does not carry
REF_OK_TRIP = 1.2       # reference periods; the reference-loss run measured 4.76 ns at tt
REF_OK_RISE = 50e-12    # the missing-edge detector's recharge after ref's first edge
ARBITER_DELAY = 30e-12  # arbiter outputs after the later of their two edges
SETTLE_TAUS = 5.0       # a settling time is taken as five time constants (0.7% of the step left)
VCTRL_MAX = 0.6         # the pump's current sources leave their compliance about here
MAX_STEP = 100e-12      # longest step while vctrl or vreg is still moving
SLIP_PULSE = 50e-12     # width and spacing of an added fbdiv pulse


class EdgeModelError(ValueError):
    """An input that the edge model can't follow."""


@dataclass
class Controls:
    """The logic's outputs that the analog blocks take."""

    band: int = 16
    trim: int = 0
    gain: int = 3
    ndiv: int = 20
    en: bool = False
    preset: bool = True
    step: bool = False
    rst_line: bool = True
    rst_count: bool = True
    cp_en: bool = False
    inj_en: bool = False
    wide: bool = True

    def check(self) -> None:
        if self.band not in BAND_CODES:
            raise EdgeModelError(f"band code {self.band} is outside 0..31")
        if self.trim not in TRIM_CODES:
            raise EdgeModelError(f"trim code {self.trim} is outside -64..63")
        if self.gain not in GAIN_CODES:
            raise EdgeModelError(f"gain code {self.gain} is outside 0..7")
        if not 10 <= self.ndiv <= 20:
            raise EdgeModelError(f"N = {self.ndiv} is outside 10..20")


@dataclass
class Decision:
    """One arbiter decision: fb - ref at the mux input (infinite when one edge was missing)."""

    time: float
    error: float
    bb: int
    early: int
    late: int


class EdgeModel:
    def __init__(self, fit: Fit):
        if not isinstance(fit, Fit):
            raise EdgeModelError(f"a Fit is needed, not {type(fit).__name__}")
        self.fit = fit
        try:
            self.slot_open, self.slot_close = fit.slot_offsets()
        except FitError as exc:
            raise EdgeModelError(str(exc)) from exc
        self.laws: dict[int, tuple] = {}
        self.t_ref = 1.0 / fit.fref
        self.t = 0.0
        self.vctrl = 0.0
        self.vreg = 0.0

        # line and counter
        self.phase = 0.0
        self.stalled = False
        self.slot = False
        self.injected = False
        self.held_until = None
        self.pending_fb = None
        self.fbdiv = 0
        self.slip = 0
        self.t_end = 0.0

        # detector and arbiters
        self.armed = False
        self.pfd_ref = None
        self.pfd_fb = None
        self.window = False
        self.arbiter_ref = None
        self.arbiter_fb = None
        self.outputs = {"bb": 0, "early": 0, "late": 0}
        self.decisions: deque[Decision] = deque(maxlen=256)

        # reference
        self.ref_level = 0
        self.last_ref_edge = None
        self.ref_ok = False
        self.ref_ok_rise = None

    # line

    def _law(self, band: int) -> tuple:
        """(coefficients of ln f, and (v, f, df/dv) at both ends of the table) for a band."""
        if band not in self.laws:
            try:
                p = band_law(self.fit, band)
            except ModelError as exc:
                raise EdgeModelError(str(exc)) from exc
            ends = []
            for v in (self.fit.band_v[0], self.fit.band_v[-1]):
                f = math.exp(p(v))
                ends.append((v, f, f * p.deriv()(v)))
            self.laws[band] = ([float(c) for c in p.coeffs], ends)
        return self.laws[band]

    def frequency(self, band: int, vreg: float) -> float:
        """Line frequency of a band at vreg: the smooth law inside the table, and straight on along
        its end slopes beyond it."""
        coeffs, (low, high) = self._law(band)
        if vreg < low[0]:
            v, f, slope = low
        elif vreg > high[0]:
            v, f, slope = high
        else:
            x = 0.0
            for c in coeffs:
                x = x * vreg + c
            return math.exp(x)
        return max(0.0, f + slope * (vreg - v))

    def kv(self, band: int, vreg: float, dv: float = 1e-4) -> float:
        """(1/f) df/dv at vreg."""
        return (self.frequency(band, vreg + dv) - self.frequency(band, vreg - dv)) / (
            2 * dv * self.frequency(band, vreg))

    def betas(self, c: Controls) -> tuple[float, float]:
        """Loop gains (Icp_up, Icp_dn) kv / (C_lf fref) at the present vreg."""
        scale = self.kv(c.band, self.vreg) / (self.fit.c_lf * self.fit.fref)
        icp_up, icp_dn = self.fit.pump_currents(c.gain)
        return icp_up * scale, icp_dn * scale

    def beta(self, c: Controls) -> float:
        """Loop gain at the present vreg, the mean of the up and the down pulses' gains."""
        return sum(self.betas(c)) / 2

    def _line_frequency(self, c: Controls) -> float:
        if not c.en or c.rst_line:
            return 0.0
        return self.frequency(c.band, self.vreg)

    def _injecting(self, c: Controls) -> bool:
        return c.inj_en and self.ref_ok

    def _mid_count(self, c: Controls) -> int:
        return math.ceil(c.ndiv / 2) + 1

    def _next_line_event(self, f: float, c: Controls) -> tuple[float, str]:
        if f <= 0 or c.rst_count or self.stalled:
            return math.inf, "none"
        if self.held_until is not None:
            return self.held_until, "slot_close"
        thresholds = [(1.0, "fbdiv_rise"), (float(self._mid_count(c)), "fbdiv_fall"),
                      (c.ndiv - self.slot_open, "slot"), (float(c.ndiv), "own_edge")]
        if self.slot and self.injected:
            close = min(0.5 - self.slot_close, 0.5)
            if close <= self.phase:
                return self.t, "slot_close"
            thresholds.insert(0, (close, "slot_close"))
        for level, name in thresholds:
            if level > self.phase:
                return self.t + (level - self.phase) / f, name
        return self.t, "own_edge"

    # loop filter, regulator

    def _preset_target(self, c: Controls) -> tuple[float, float]:
        if c.step:
            return self.fit.vc_step, self.fit.t_step / SETTLE_TAUS
        return self.fit.vc_preset, self.fit.t_preset / SETTLE_TAUS

    def _moving(self, c: Controls) -> bool:
        if c.en and c.preset:
            target, _ = self._preset_target(c)
            if abs(self.vctrl - target) > 1e-6:
                return True
        vreg_target = self.vctrl if c.en else 0.0
        return abs(self.vreg - vreg_target) > 1e-5

    def _advance(self, dt: float, f: float, c: Controls) -> None:
        if dt <= 0:
            return
        vctrl_start = self.vctrl
        if c.en and c.preset:
            target, tau = self._preset_target(c)
            self.vctrl = target + (self.vctrl - target) * math.exp(-dt / tau)
        vreg_target = 0.5 * (vctrl_start + self.vctrl) if c.en else 0.0
        self.vreg = vreg_target + (self.vreg - vreg_target) * math.exp(
            -2 * math.pi * self.fit.reg_pole * dt)
        if not c.rst_count and not self.stalled and self.held_until is None:
            self.phase += f * dt

    def _pump(self, error: float, c: Controls) -> None:
        if not c.cp_en or c.preset:
            return
        trim_delay = self.fit.trim_delay[c.trim - TRIM_CODES[0]]
        net = error - self.fit.offset - trim_delay      # > 0: the up pulse is the wider
        icp_up, icp_dn = self.fit.pump_currents(c.gain)
        charge = (icp_up if net > 0 else icp_dn) * net
        self.vctrl = min(max(self.vctrl + charge / self.fit.c_lf, 0.0), VCTRL_MAX)

    # detector

    def _pfd_edge(self, side: str, t: float, c: Controls) -> None:
        if not self.armed:
            return
        if side == "ref" and self.pfd_ref is None:
            self.pfd_ref = t
        if side == "fb" and self.pfd_fb is None:
            self.pfd_fb = t
        if self.pfd_ref is not None and self.pfd_fb is not None:
            self._pump(self.pfd_fb - self.pfd_ref, c)
            self.pfd_ref = self.pfd_fb = None

    def _pfd_clear(self, t: float, c: Controls) -> None:
        """fbdiv rising (or injection off) clears the detector; a lone edge pumps until then."""
        if self.pfd_ref is not None:
            self._pump(t - self.pfd_ref, c)
        elif self.pfd_fb is not None:
            self._pump(-(t - self.pfd_fb), c)
        self.pfd_ref = self.pfd_fb = None
        self.armed = False

    def _arbiter_edge(self, side: str, t: float, c: Controls, events: list) -> None:
        if not self.window:
            return
        if side == "ref" and self.arbiter_ref is None:
            self.arbiter_ref = t
        if side == "fb" and self.arbiter_fb is None:
            self.arbiter_fb = t
        if self.arbiter_ref is not None and self.arbiter_fb is not None:
            self._decide(self.arbiter_fb - self.arbiter_ref,
                         max(self.arbiter_ref, self.arbiter_fb), c, events)

    def _arbiter_close(self, t: float, c: Controls, events: list) -> None:
        """The window closes: an arbiter with one input decides for that side."""
        if self.window and self.arbiter_fb is not None:
            self._decide(-math.inf, t, c, events)
        elif self.window and self.arbiter_ref is not None:
            self._decide(math.inf, t, c, events)
        self.window = False

    def _decide(self, error: float, t: float, c: Controls, events: list) -> None:
        w = self.fit.window_wide if c.wide else self.fit.window
        d = Decision(t + ARBITER_DELAY, error, int(error > self.fit.arbiter_offset),
                     int(error < -w), int(error > w))
        self.decisions.append(d)
        for name in ("bb", "early", "late"):
            self._set(name, getattr(d, name), d.time, events)
        self.window = False

    def _set(self, name: str, value: int, t: float, events: list) -> None:
        if self.outputs[name] != value:
            self.outputs[name] = value
            events.append((t, name, value))

    # line events

    def slip_count(self, edges: int) -> None:
        """One fbdiv rising edge more (+1) or fewer (-1) than the line gives, at the counter's next
        rising output (an added pulse waits for a rise with room for it before the run's end)."""
        if edges not in (-1, 1):
            raise EdgeModelError(f"a count slip is one edge, +1 or -1, not {edges!r}")
        self.slip += edges

    def _fbdiv_rise(self, events: list) -> None:
        if self.slip < 0:
            self.slip += 1
            return
        self.fbdiv = 1
        events.append((self.t, "fbdiv", 1))
        if self.slip > 0 and self.t + 2 * SLIP_PULSE < self.t_end:
            self.slip -= 1
            events += [(self.t + SLIP_PULSE, "fbdiv", 0), (self.t + 2 * SLIP_PULSE, "fbdiv", 1)]

    def _inject(self, t: float, f: float, ndiv: int) -> None:
        """The reference edge starts cycle 0; the line's own edge, if still to come, reaches the
        detector at its own time."""
        if not self.stalled and not self.injected and f > 0:
            self.pending_fb = t + (ndiv - self.phase) / f
        self.phase = 0.0
        self.stalled = False
        self.injected = True
        self.held_until = None

    def _close_slot(self) -> None:
        self.slot = False
        self.injected = False
        self.held_until = None

    def _line_event(self, name: str, f: float, c: Controls, events: list) -> None:
        if name == "fbdiv_rise":
            self.phase = 1.0
            self._fbdiv_rise(events)
            self._pfd_clear(self.t, c)
            self._arbiter_close(self.t, c, events)
        elif name == "fbdiv_fall":
            self.phase = float(self._mid_count(c))
            if self.fbdiv:
                self.fbdiv = 0
                events.append((self.t, "fbdiv", 0))
            self.armed = self._injecting(c)
        elif name == "slot_close":
            if self.held_until is None and self.slot_close < 0:
                self.phase = 0.5
                self.held_until = self.t - self.slot_close / f
            else:
                self._close_slot()
        elif name == "slot":
            self.phase = c.ndiv - self.slot_open
            if self._injecting(c):
                self.slot = True
                self.injected = False
                self.window = True
                self.arbiter_ref = self.arbiter_fb = None
                if self.ref_level:
                    self._arbiter_edge("ref", self.t, c, events)
                    self._inject(self.t, f, c.ndiv)
        elif name == "own_edge":
            self.phase = float(c.ndiv)
            if self.slot and not self.injected:
                self.stalled = True
                self._pfd_edge("fb", self.t, c)
                self._arbiter_edge("fb", self.t, c, events)
            else:
                self.phase = 0.0

    def _reference_edge(self, level: int, f: float, c: Controls, events: list) -> None:
        self.ref_level = level
        self.last_ref_edge = self.t
        if not self.ref_ok and self.ref_ok_rise is None:
            self.ref_ok_rise = self.t + REF_OK_RISE
        if not level:
            return
        self._pfd_edge("ref", self.t, c)
        self._arbiter_edge("ref", self.t, c, events)
        if self.slot:
            self._inject(self.t, f, c.ndiv)

    def _reference_lost(self, c: Controls, events: list) -> None:
        """ref_ok falls: the pfd closes the slot and clears the detector; the line runs free."""
        self.ref_ok = False
        events.append((self.t, "ref_ok", 0))
        self._close_slot()
        self.window = False
        self.pending_fb = None
        self.pfd_ref = self.pfd_fb = None
        self.armed = False
        if self.stalled:
            self.stalled = False
            self.phase = 0.0
        for name in ("bb", "early", "late"):
            self._set(name, 0, self.t, events)

    # the bench's call

    def run(self, t_end: float, ref_edges: list[tuple[float, int]], c: Controls) -> list:
        """Follow the blocks from the present time to t_end with the logic's outputs c held, and
        ref changing at ref_edges [(time, level)]. Returns [(time, signal, value)] for fbdiv, bb,
        early, late and ref_ok."""
        c.check()
        if t_end <= self.t:
            raise EdgeModelError(f"t_end {t_end} is not after the present time {self.t}")
        times = [t for t, _ in ref_edges]
        if times != sorted(times) or any(t < self.t or t >= t_end for t in times):
            raise EdgeModelError("reference edges must be in order within the interval")
        if any(level not in (0, 1) for _, level in ref_edges):
            raise EdgeModelError("a reference edge's level must be 0 or 1")
        events: list = []
        self.t_end = t_end

        if c.rst_count or not c.en or c.rst_line:
            self.phase = 0.0
            self.stalled = False
            self._close_slot()
            self.pending_fb = None
            if self.fbdiv:
                self.fbdiv = 0
                events.append((self.t, "fbdiv", 0))
        if not self._injecting(c):
            self._close_slot()
            self.window = False
            self.pfd_ref = self.pfd_fb = None
            self.armed = False
            if self.stalled:
                self.stalled = False
                self.phase = 0.0
            for name in ("bb", "early", "late"):
                self._set(name, 0, self.t, events)

        k = 0
        while True:
            f = self._line_frequency(c)
            candidates = [(t_end, "end")]
            if k < len(ref_edges):
                candidates.append((ref_edges[k][0], "ref"))
            if self.ref_ok and self.last_ref_edge is not None:
                candidates.append((self.last_ref_edge + REF_OK_TRIP * self.t_ref, "ref_lost"))
            if self.ref_ok_rise is not None:
                candidates.append((self.ref_ok_rise, "ref_ok"))
            if self.pending_fb is not None:
                candidates.append((self.pending_fb, "pending_fb"))
            candidates.append(self._next_line_event(f, c))
            if self._moving(c):
                candidates.append((self.t + MAX_STEP, "step"))
            t_next, name = min(candidates, key=lambda x: x[0])

            self._advance(t_next - self.t, f, c)
            self.t = t_next
            if name == "end":
                break
            if name == "ref":
                self._reference_edge(ref_edges[k][1], f, c, events)
                k += 1
            elif name == "ref_lost":
                self._reference_lost(c, events)
            elif name == "ref_ok":
                self.ref_ok = True
                self.ref_ok_rise = None
                events.append((self.t, "ref_ok", 1))
            elif name == "pending_fb":
                self.pending_fb = None
                self._pfd_edge("fb", self.t, c)
                self._arbiter_edge("fb", self.t, c, events)
            elif name != "step":
                self._line_event(name, f, c, events)

        events.sort(key=lambda e: e[0])
        return events
