#!/usr/bin/env python3
"""Loop bench: the MDLL at N = 20 (5 GHz) at one corner, in the specification's two-run form.

    python3 benches/loop.py [--corner tt] [--plot doc/lock_transient.png]
    python3 benches/loop.py --corner tt --settle-transistor     (make settle)
"""
from __future__ import annotations

import argparse
import multiprocessing
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import loop as L  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure import window as W  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

N = 20
TREF = D.TREF
F_TARGET = N / TREF
T_REF0 = 2e-9          # first reference rising edge
K_CLOSE = 2            # the reference loss run closes the pump at this cycle's mid-count
GAIN = 3               # pump gain code (0.6 + 3/7 = 1.03 x 40 uA)
TRIM = 0               # the untrimmed code
TRIM_RANGE = (-64, 63)
STEP = 40e-12          # reference phase step, late then early
# Maximum step of every run of this bench (benches/speed.py): against 1 ps it moves the held line's
# period by 0.3 ps, which the loop takes up in vctrl, and the detector error and static phase
# error at the held-run lock point by less than 0.1 ps. A run that stops with "timestep too
# small" at 3 ps is run again at 2 ps (doc/design-notes.md).
TSTEP = "3p"
TSTEP_FALLBACK = "2p"

# transistor run started in lock from the corner's preset row (benches/presets.toml)
PUMP_ON_AT = 1         # the pump turns on at this cycle's mid-count
PUMP_BEFORE_STEP = 12  # reference edges the pump acts on before the late step
CLOSED_LATE_AT = PUMP_ON_AT + 1 + PUMP_BEFORE_STEP   # reference edge of the late step
AFTER_LATE = 11        # cycles from the late step to the early step: ten responses between them
AFTER_EARLY = 10       # cycles after the early step
# one edge past the last cycle after the early step, so that its detector error is whole
CLOSED_CYCLES = CLOSED_LATE_AT + AFTER_LATE + AFTER_EARLY + 1
LOCK_CYCLES = 10       # the lock window: the cycles just before the late step
BEFORE_STEP = 3        # cycles before a step that must sit at the locked level (model comparison)
PRESET_TOL_PS = 1.0    # the held check: the row's distance from lock, in detector ps

# held-vctrl runs
VTOL = 50e-6           # lock vctrl found to this or better
HELD_ROUNDS = 9        # most rounds of held runs for the trim-0 lock, the bb change and the code
WIDE_SPAN = 0.3e-3     # first round: held vctrl at the guess +-0.3 mV
FINE_SPAN = 0.07e-3    # later rounds: +-0.07 mV about the last zero
BB_STEP_PS = 1.5       # step of the held runs that look for bb's change of sign (detector ps)
BB_FINE_PS = 0.3       # bb's change of sign is bracketed to twice this, then halved
TRIM_STEP_PS = 0.15    # first guess of the trim's step, for the first trial codes only
BB_OFFSET_PS = 2.4     # first guess of how much later than its inputs' crossing the arbiter
                       # turns bb (detector ps): in the loop bench's held runs bb changed 2.34-2.64
                       # ps after it at tt and 1.48-2.50 ps after it at ff

# band search and the ring's fit for the settling run
BAND_RUNS = 12         # most free-running runs in the band search
FREE_TSTOP = 5.2e-9    # free-running runs: line released at 0.2 ns, counter at 0.5 ns
FIT_OFFSETS = (-0.03, 0.03)   # the ring's fit: held vctrl at vc_preset and these offsets (V)
TAP_CAL_TAU = 10e-12   # the behavioural slot taps' lag in the stand-ins' calibration run

# settling run
SETTLE_PHASE = 250e-12  # the reference from r1 on, against the 250 MHz grid that r0 starts
SETTLE_PUMP_AT = 4      # injection on at r0; the pump on at this cycle's mid-count
SETTLE_CYCLES = 34      # bound on the settling run, in reference cycles: it settled in 16-18 at
                        # tt, ss and ff, and the lock window takes LOCK_CYCLES after that

# Starting points, per corner, for the searches (benches/presets.py) and the review runs that take
# them as given (the reference-loss run, the speed study, `make settle`): the band search starts at
# BAND_PRESET and its two neighbours (it still finds the code itself), and VCTRL_GUESS (used only
# at the corner as signoff runs it, with no override of its wire load, temperature or supply) is
# where the held search's first round starts. Both are the values found by earlier runs of the
# searches; the runs are in doc/design-notes.md.
BAND_PRESET = {"tt": 5, "ss": 2, "ff": 10}
VCTRL_GUESS = {"tt": 0.43982, "ss": 0.43313, "ff": 0.44192}
VC_PRESET = 0.44

BEHAV = ROOT / "benches" / "behav"


# set once a deck of this corner had no operating point: later decks start from start_state.
# At ff (-40 C) no deck of this bench has one (every run of its last runs there), so the
# bench starts there without trying.
_NO_COLD_OP = []
NO_COLD_OP_CORNERS = ("ff",)


def run(text: str, rundir: Path, tstop: float) -> dict:
    """spice.run, with two fallbacks that the output states: a deck with no operating point starts
    (uic) from start_state, and a run whose time step collapsed runs again at TSTEP_FALLBACK."""
    uic = re.search(r"^\.tran .* uic$", text, re.MULTILINE) is not None
    if _NO_COLD_OP and not uic:
        text = with_start(text, start_state(text, rundir / "start"))
        uic = True
    try:
        return run_stepped(text, rundir, tstop)
    except spice.SpiceError as exc:
        if uic or not ("operating point" in str(exc).lower() or _no_op(rundir)):
            raise
        print(f"# {rundir.name}: no operating point at the corner; this and later runs start "
              "from the state at 25 C (start_state)")
        _NO_COLD_OP.append(rundir.name)
        return run_stepped(with_start(text, start_state(text, rundir / "start")), rundir, tstop)


# Runs whose time step collapsed at TSTEP. With --shared-step, once one has, every later run of
# the bench at this corner runs at TSTEP_FALLBACK too, so that the held runs that the search
# compares share one step (at ff a 2 ps run read the line's period 0.4 ps shorter than a 3 ps run
# at the same vctrl). Off by default: at ff the closed run at 2 ps does not fit the bench's time
# beside the other benches of the sign-off run (doc/design-notes.md).
_COLLAPSED: list[str] = []
SHARED_STEP: list[bool] = [False]
# Corners whose runs start at their own step with xmu = 0.45. At ff (-40 C) every held run
# collapsed its step at 3 ps, with xmu = 0.45, rshunt = 1e12, gmin = 1e-10, itl4 = 40 or gear
# alike, 4-10 ns into the 12 ns run at the static code buffer's gate node (xhi.n_m0_g), so the
# 3 ps attempt only cost time; at 2.5 ps with xmu = 0.45 the held run passes with 20% fewer
# points than at 2 ps and the same net charge within 0.01 fC (doc/design-notes.md, "Loop
# bench: run time"). A run that collapses at the corner's step runs again at TSTEP_FALLBACK.
CORNER_STEP = {"ff": "2.5p"}
START_STEP: list[str] = []


def _fallback(text: str, step: str = TSTEP_FALLBACK) -> str:
    return text.replace(f".tran {TSTEP} ", f".options xmu=0.45\n.tran {step} ")


def run_stepped(text: str, rundir: Path, tstop: float) -> dict:
    """spice.run; a transient whose time step collapsed runs again at TSTEP_FALLBACK with
    xmu = 0.45, as in the band and supply decks: it damps the trapezoidal rule slightly, where a
    static kit buffer's femtosecond time constants collapse the step. At a corner of CORNER_STEP
    every run starts at that step (START_STEP); with SHARED_STEP, every run after the first
    collapse starts at the fallback (_COLLAPSED)."""
    if f".tran {TSTEP} " not in text:
        return spice.run(text, rundir, tstop=tstop)
    if SHARED_STEP[0] and _COLLAPSED:
        return spice.run(_fallback(text), rundir, tstop=tstop)
    step = START_STEP[0] if START_STEP else TSTEP
    try:
        return spice.run(_fallback(text, step) if START_STEP else text, rundir, tstop=tstop)
    except spice.SpiceError as exc:
        collapsed = "timestep too small" in str(exc).lower() or _step_collapsed(rundir)
        if not collapsed or _no_op(rundir):
            raise
        later = " and every later run" if SHARED_STEP[0] else ""
        print(f"# {rundir.name}: the time step collapsed at {step}; run this{later} again at "
              f"{TSTEP_FALLBACK} with xmu = 0.45")
        _COLLAPSED.append(rundir.name)
        return spice.run(_fallback(text), rundir, tstop=tstop)


def _step_collapsed(rundir: Path) -> bool:
    log = Path(rundir) / "run.log"
    return log.exists() and "timestep too small" in log.read_text().lower()


def _no_op(rundir: Path) -> bool:
    log = Path(rundir) / "run.log"
    return log.exists() and "operating point could not be simulated" in log.read_text()


def start_state(text: str, rundir: Path) -> dict[str, float]:
    """The deck's state at t = 0 (deck.operating_point), its .ic nodes held. At -40 C ngspice
    finds no operating point of the whole deck (gmin and source stepping end in NaN), while the
    same deck at 25 C has one; the state is then taken at 25 C, and the run at the corner's
    temperature settles from it within a nanosecond, well before the first reference edge."""
    if not _NO_COLD_OP:
        try:
            return D.operating_point(text, rundir)
        except spice.SpiceError:
            _NO_COLD_OP.append(rundir.name)
    i = text.find("\n.tran ")
    for k, temp in enumerate(START_TEMPS):
        try:
            state = D.operating_point(text[:i] + f"\n.temp {temp:g}" + text[i:], rundir)
        except spice.SpiceError:
            if k == len(START_TEMPS) - 1:
                raise
            continue
        if k:
            print(f"# {rundir.parent.name}: no operating point at 25 C; the start state is taken at "
                  f"{temp:g} C")
        return state
    raise AssertionError("unreachable")


# Temperatures at which start_state looks for the deck's state, in turn. At ff one free-running deck
# of the ring's fit (vctrl 471.5 mV) had no operating point at 25 C (gmin and source stepping and
# the transient op all stopped at a kit tie cell's node), and had one at 24 C.
START_TEMPS = (25.0, 24.0, 26.0, 20.0)


def with_start(text: str, state: dict[str, float]) -> str:
    """The deck started with uic from state; its own .ic values win."""
    own = dict(re.findall(r"^\.ic v\(([^)]+)\)=(\S+)$", text, re.MULTILINE))
    merged = {**{k: f"{v:.6g}" for k, v in state.items()}, **own}
    body = re.sub(r"^\.ic .*\n", "", text, flags=re.MULTILINE)
    i = body.find("\n.tran ")
    j = body.find("\n", i + 1)
    ics = "\n".join(f".ic v({k})={v}" for k, v in merged.items())
    return body[:i] + "\n" + ics + body[i:j] + " uic" + body[j:]


def ref_edges(d) -> np.ndarray:
    vreg = float(np.median(d["v(vreg)"]))
    return E.crossings(d["time"], d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)


def fb_edges(d) -> np.ndarray:
    vreg = float(np.median(d["v(vreg)"]))
    return E.crossings(d["time"], d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)


def out_edges(d, vdd: float) -> np.ndarray:
    return E.crossings(d["time"], d["v(out)"], vdd / 2, "rise", hysteresis=0.1 * vdd)


def injection_latency(r: np.ndarray, out: np.ndarray) -> float:
    """Median time from a reference edge at the mux to the next output edge (the injected one)."""
    lat = [out[out > x][0] - x for x in r if np.any(out > x)]
    if not lat:
        raise MeasureError("no output edge after the reference edges")
    return float(np.median(lat))


# free-running line: band search and the ring's fit

@dataclass
class FreeRun:
    band: int
    vctrl: float           # held, or vc_preset through the preset switch
    freq: float
    vreg: float
    i_ring: float          # mean current into the ring's supply
    # clk_int rising to tc (and fbdiv) rising and falling; None when the run is too short for it
    tc_latency: tuple[float, float] | None
    fbdiv_latency: tuple[float, float] | None
    # stage 1's output s1p to the slot tap t1p (both edges' mean); None when no edge pair was found
    tap_delay: float | None = None


def free_run(corner: str, rundir: Path, band: int, ic: dict, vdd: float,
             vctrl: float | None = None) -> FreeRun:
    """The whole deck free running: injection and pump off, vctrl at vc_preset through the loop
    filter's preset switch (vctrl None, as the band search has it) or held by a source."""
    vc = ic["xdut.vc_preset"]
    controls = {"en": 1, "step": 0, "preset": 1 if vctrl is None else 0,
                "rst_line": D.level_pwl([(0.2e-9, 0)], start=1),
                "rst_count": D.level_pwl([(0.5e-9, 0)], start=1),
                "inj_en": 0, "cp_en": 0}
    saves = ["v(out)", "v(vreg)", "v(xdut.clk_int)", "v(xdut.tc)", "v(fbdiv)", "i(v.xdut.vring_supply)",
             "v(xdut.xring.s1p)", "v(xdut.t1p)"]
    text = D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=TRIM,
                       ref=D.ref_pwl(T_REF0, 0), controls=controls, tstop=FREE_TSTOP, saves=saves,
                       vctrl_hold=vctrl, vctrl_ic=vc if vctrl is None else None, ic=ic,
                       probe_ring=True, title=f"MDLL free-running line, band {band}", tstep=TSTEP)
    return free_measure(run(text, rundir, FREE_TSTOP), band, vc if vctrl is None else vctrl, vdd)


def free_measure(d: dict, band: int, vctrl: float, vdd: float) -> FreeRun:
    t = d["time"]
    t0 = FREE_TSTOP - 2.5e-9
    out = out_edges(d, vdd)
    f = E.frequency(out[out > t0], min_periods=8)
    vreg = L.mean_between(t, d["v(vreg)"], t0, t[-1])
    i_ring = L.mean_between(t, d["i(v.xdut.vring_supply)"], t0, t[-1])
    clk = E.crossings(t, d["v(xdut.clk_int)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    lat = {}
    for name, node in (("tc", "v(xdut.tc)"), ("fbdiv", "v(fbdiv)")):
        pair = []
        for edge in ("rise", "fall"):
            x = E.crossings(t, d[node], vdd / 2, edge, hysteresis=0.1 * vdd)
            if x.size:
                pair.append(float(np.median(C.edge_delays(clk, x, 0.75 / f))))
        lat[name] = tuple(pair) if len(pair) == 2 else None
    tap = None
    if "v(xdut.t1p)" in d:
        tap = tap_delay(t, d["v(xdut.xring.s1p)"], d["v(xdut.t1p)"], vreg, t0, 0.25 / f)
    return FreeRun(band, vctrl, f, vreg, i_ring, lat["tc"], lat["fbdiv"], tap)


def tap_delay(t: np.ndarray, s1: np.ndarray, tap: np.ndarray, vreg: float, t0: float,
              window: float) -> float | None:
    """The slot tap's delay (an inverter: s1 rising to tap falling and the reverse), the mean of
    the two edges' medians from t0 on, at half of vreg; None when either signal has no such edge
    after t0. A tap edge that does not follow within `window` (a quarter period: the tap is a
    single gate) raises MeasureError, as a tap of the wrong polarity does."""
    h = 0.1 * vreg
    pair = []
    for a, b in (("rise", "fall"), ("fall", "rise")):
        x = E.crossings(t, s1, vreg / 2, a, hysteresis=h)
        y = E.crossings(t, tap, vreg / 2, b, hysteresis=h)
        x, y = x[x > t0], y[y > t0]
        if x.size == 0 or y.size == 0:
            return None
        pair.append(float(np.median(C.edge_delays(x, y, window))))
    return float(np.mean(pair))


def band_search(corner: str, base: Path, ic: dict, vdd: float, jobs: int) -> tuple[int, dict]:
    """The code whose free-running line at vc_preset is nearest 5 GHz, with both neighbours run.

    Each round runs up to `jobs` codes in parallel; the period is close to linear in the band
    capacitance, so the next codes come from a straight line of 1/f against the code.
    """
    runs: dict[int, FreeRun] = {}
    guess = BAND_PRESET.get(corner, 6)
    todo = [guess, guess - 1, guess + 1]
    while len(runs) < BAND_RUNS:
        todo = [c for c in dict.fromkeys(todo) if 0 <= c <= 31 and c not in runs][:jobs]
        if todo:
            with ThreadPoolExecutor(len(todo)) as ex:
                got = list(ex.map(lambda c: free_run(corner, base / f"band_{c}", c, ic, vdd), todo))
            runs.update({r.band: r for r in got})
        codes = sorted(runs)
        best = min(codes, key=lambda c: abs(runs[c].freq - F_TARGET))
        need = [c for c in (best - 1, best + 1) if 0 <= c <= 31 and c not in runs]
        if not need:
            return best, runs
        if len(codes) >= 2:
            slope, icpt = np.polyfit(codes, [1 / runs[c].freq for c in codes], 1)
            pred = int(round((1 / F_TARGET - icpt) / slope))
            todo = [pred, *need, pred - 1, pred + 1]
        else:
            todo = need
    raise MeasureError(f"band search did not settle in {BAND_RUNS} runs: "
                       + ", ".join(f"{c}: {runs[c].freq/1e9:.3f} GHz" for c in sorted(runs)))


# held-vctrl runs

@dataclass
class Held:
    vctrl: float
    trim: int
    charge: float          # pump's net charge in the cycle of r2 (C), + = up
    error: float           # detector error at r2: t(fb_p) - t(ref_p) at the mux (s)
    bb: int                # arbiter at r2: 1 = ref first
    spe: float             # injected period at r2 - mean of the N - 1 before it (s, signed)
    period: float          # mean line period in that cycle, injected one left out
    gate_diff: float       # t(g_fb) - t(g_ref) at r2: the arbiter's own inputs (s)
    up: float              # up's and dn's high time around r2 (s)
    dn: float


# the charge window about r2 ends half a period after it: r2 reaches the mux up to 0.18 ns after
# its grid time (ss, wire = 2), so the run goes on 0.3 ns past r2 + TREF/2
HELD_TSTOP = T_REF0 + 2.5 * TREF + 0.3e-9


def held_deck(corner: str, rundir: Path, band: int, trim: int, vctrl: float, ic: dict,
              gain: int = GAIN, **sim) -> str:
    """vctrl held by a source, injection on from r0 (the first slot aligns the line at r1), the
    pump on from cycle 0's mid-count at the gain code (the bench's GAIN unless given), the wide
    early/late window on as before the trim converges. Everything is read in the cycle of r2. sim
    goes to deck.mdll_deck (tstep, options, rusage)."""
    controls = {"en": 1, "step": 0, "preset": 0, "wide": 1,
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
                "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)]),
                "cp_en": D.level_pwl([(T_REF0 + TREF / 2, 1)])}
    controls = {k: v for k, v in controls.items() if k in D.CONTROLS or k in D.mdll_ports()}
    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(out)", "v(vreg)", "v(bb)", "i(vhold)",
             "v(xdut.xpfd.g_fb)", "v(xdut.xpfd.g_ref)", "v(xdut.up)", "v(xdut.dn)"]
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=gain, trim=trim,
                       ref=D.ref_pwl(T_REF0, 4), controls=controls, tstop=HELD_TSTOP, saves=saves,
                       vctrl_hold=vctrl, ic=ic,
                       title=f"MDLL held vctrl {vctrl:.6f} V, band {band}, trim {trim}",
                       **({"tstep": TSTEP} | sim))


def held_measure(d: dict, vctrl: float, trim: int, vdd: float) -> Held:
    t = d["time"]
    r = ref_edges(d)
    r = r[r > T_REF0 + TREF / 2][:2]
    if r.size < 2:
        raise MeasureError("held run: fewer than two reference edges after r0")
    fb = fb_edges(d)
    out = out_edges(d, vdd)
    latency = injection_latency(r, out)
    spe = C.injected_period_errors(out, r, N, latency)[0]
    half = TREF / N / 2
    own = fb[(fb > r[0] + half) & (fb < r[1] - half)]
    gates = []
    for node in ("v(xdut.xpfd.g_fb)", "v(xdut.xpfd.g_ref)"):
        x = E.crossings(t, d[node], vdd / 2, "rise", hysteresis=0.1 * vdd)
        x = x[(x > r[1] - half) & (x < r[1] + 2 * half)]
        if x.size != 1:
            raise MeasureError(f"held run: {x.size} rising edges of {node} at r2, not one")
        gates.append(x[0])
    pulses = []
    for node in ("v(xdut.up)", "v(xdut.dn)"):
        w0, w1 = r[1] - TREF / 4, r[1] + TREF / 4
        inside = (t >= w0) & (t <= w1)
        pulses.append((w1 - w0) * L.mean_between(t, (d[node] > vdd / 2).astype(float), w0, w1)
                      if np.any(inside) else 0.0)
    return Held(vctrl=vctrl, trim=trim, gate_diff=float(gates[0] - gates[1]),
                up=float(pulses[0]), dn=float(pulses[1]),
                charge=float(L.charge_per_cycle(t, d["i(vhold)"], r[1:], TREF)[0]),
                error=float(C.detector_errors(fb, r[1:])[0]),
                bb=int(C.high_in_windows(t, d["v(bb)"], r[1:] - 0.2e-9, r[1:] + 1.2e-9, vdd / 2)[0]),
                spe=float(spe), period=float(np.mean(np.diff(own))))


def held_run(corner: str, rundir: Path, band: int, trim: int, vctrl: float, ic: dict,
             vdd: float, gain: int = GAIN) -> Held:
    d = run(held_deck(corner, rundir, band, trim, vctrl, ic, gain), rundir, HELD_TSTOP)
    return held_measure(d, vctrl, trim, vdd)


def root(xs, ys) -> tuple[float, float, float]:
    """Root of the straight line through (xs, ys), its slope, and the largest residual in x."""
    slope, icpt = np.polyfit(xs, ys, 1)
    if slope == 0:
        raise MeasureError("flat fit: no root")
    resid = np.max(np.abs(np.polyval([slope, icpt], xs) - ys)) / abs(slope)
    return float(-icpt / slope), float(slope), float(resid)


class HeldSearch:
    """Held runs in rounds of `jobs` in parallel; every run is kept for the later fits."""

    def __init__(self, corner, base, band, ic, vdd, jobs):
        self.corner, self.base, self.band, self.ic, self.vdd, self.jobs = corner, base, band, ic, vdd, jobs
        self.runs: list[Held] = []
        self.rounds = 0

    def round(self, points: list[tuple[float, int]]) -> list[Held]:
        if self.rounds >= HELD_ROUNDS:
            raise MeasureError(f"held-run search used its {HELD_ROUNDS} rounds")
        k = self.rounds
        self.rounds += 1
        dirs = [self.base / f"held_r{k}_{j}" if self.base else None for j in range(len(points))]
        with ThreadPoolExecutor(min(self.jobs, len(points))) as ex:
            got = list(ex.map(lambda a: held_run(self.corner, a[0], self.band, a[1][1], a[1][0],
                                                 self.ic, self.vdd), zip(dirs, points)))
        for h in got:
            print(f"# held round {k}: vctrl {h.vctrl*1e3:.4f} mV, trim {h.trim:+d}: net charge "
                  f"{h.charge*1e15:+.4f} fC, detector error {h.error*1e12:+.3f} ps, bb {h.bb}, "
                  f"signed spe {h.spe*1e12:+.3f} ps, period {h.period*1e12:.3f} ps, up {h.up*1e12:.0f} ps, "
                  f"dn {h.dn*1e12:.0f} ps")
        self.runs += got
        return got

    def trim0(self) -> list[Held]:
        return sorted((h for h in self.runs if h.trim == 0), key=lambda h: h.vctrl)

    def charge0(self, v: float) -> float:
        """Net charge at trim 0: straight lines between the held runs, and beyond the outer runs
        the line through the last two."""
        h = self.trim0()
        x = np.array([r.vctrl for r in h])
        y = np.array([r.charge for r in h])
        if x.size < 2:
            raise MeasureError("fewer than two trim-0 held runs")
        if v < x[0] or v > x[-1]:
            i = 0 if v < x[0] else x.size - 2
            return float(y[i] + (y[i + 1] - y[i]) * (v - x[i]) / (x[i + 1] - x[i]))
        return float(np.interp(v, x, y))


def find_trim0_lock(s: HeldSearch, guess: float, span: float = WIDE_SPAN) -> tuple[float, float, float]:
    """Lock vctrl at trim 0: the zero of the net charge, bracketed by two held runs FINE_SPAN
    either side of it. Returns it, the charge slope there and a bound on its error: the
    quadratic through the trim-0 runs, over the bracket, departs from the straight line between
    its ends by at most |q''| span^2 / 8."""
    got = s.round([(guess - span, 0), (guess + span, 0)])
    while True:
        (a, b) = sorted(got, key=lambda h: h.vctrl)
        if b.charge >= a.charge:
            raise MeasureError(
                "held runs: the net charge does not fall with vctrl ("
                + ", ".join(f"{h.charge*1e15:+.3f} fC with up {h.up*1e12:.0f} ps and dn "
                            f"{h.dn*1e12:.0f} ps at {h.vctrl*1e3:.3f} mV" for h in (a, b)) + ")")
        slope = (b.charge - a.charge) / (b.vctrl - a.vctrl)
        v0 = a.vctrl - a.charge / slope
        if not 0.30 <= v0 <= 0.55:
            raise MeasureError(f"held runs: lock vctrl {v0:.4f} V outside 0.30-0.55 V")
        span = b.vctrl - a.vctrl
        if span <= 2.5 * FINE_SPAN and a.vctrl <= v0 <= b.vctrl:
            h = s.trim0()
            curve = np.polyfit([x.vctrl for x in h], [x.charge for x in h], 2)[0] if len(h) >= 3 else 0.0
            bound = abs(curve) * span ** 2 / 8 / abs(slope)
            if bound <= VTOL:
                return float(v0), float(slope), float(bound)
        got = s.round([(v0 - FINE_SPAN, 0), (v0 + FINE_SPAN, 0)])


def bb_bracket(runs: list[Held]) -> tuple[float, float] | None:
    """The closest pair of held vctrl values between which bb changes, or None."""
    h = sorted(runs, key=lambda x: x.vctrl)
    pairs = [(a.vctrl, b.vctrl) for a, b in zip(h, h[1:]) if a.bb != b.bb]
    return min(pairs, key=lambda p: p[1] - p[0]) if pairs else None


def find_trim(s: HeldSearch, v0: float, slope_q: float) -> dict:
    """The code at which the logic's sign search on bb ends, and the lock vctrl with it.

    bb is decided on the mux-input edges before the trim, so it depends on vctrl alone; the trim
    only moves the vctrl at which the pump's net charge is zero. The search settles where bb
    changes sign: the bench brackets the vctrl v_bb of that change with held runs, and finds the
    two neighbouring codes between which the net charge at v_bb changes sign (the search dithers
    between them; the one nearer zero is taken). The net charge is the trim-0 charge
    (interpolated) plus a part that depends on the code alone, so every run serves both the
    bracket and the code.
    """
    lo, hi = TRIM_RANGE
    t0 = s.trim0()
    v_e0, slope_e, _ = root([h.vctrl for h in t0], [h.error for h in t0])
    dv = abs(BB_STEP_PS * 1e-12 / slope_e)
    fine = abs(BB_FINE_PS * 1e-12 / slope_e)
    e_lock0 = float(np.interp(v0, [h.vctrl for h in t0], [h.error for h in t0]))
    # The mutex is symmetric, so bb would change where its inputs g_fb and g_ref rise together
    # (at a detector error of error - gate_diff in every run), but it decides BB_OFFSET_PS later
    # than that. The first trial brackets that point.
    e_thr = float(np.median([h.error - h.gate_diff for h in s.runs])) + BB_OFFSET_PS * 1e-12
    v_pred = v_e0 + e_thr / slope_e
    # a code that adds delay to ref in the detector moves the lock to a later fb (lower vctrl)
    codes = trial_codes(int(round((e_thr - e_lock0) / (TRIM_STEP_PS * 1e-12))))
    print(f"# bb expected to change at a detector error of {e_thr*1e12:+.3f} ps (held vctrl "
          f"{v_pred*1e3:.4f} mV), from the arbiter's inputs and its offset")
    s.round([(v_pred - fine, codes[0]), (v_pred + fine, codes[1])])

    for _ in range(HELD_ROUNDS):
        br = bb_bracket(s.runs)
        if br is None:
            # bb has one sign over every run so far: bb = 1 (ref first) means fb is late, so the
            # line is slow and bb changes higher up
            h = sorted(s.runs, key=lambda x: x.vctrl)
            go_up = h[0].bb == 1
            edge = h[-1].vctrl if go_up else h[0].vctrl
            step = dv if go_up else -dv
            s.round([(edge + 2 * step, 0), (edge + 6 * step, 0)])
            continue
        narrow = br[1] - br[0] <= 2.01 * fine
        v_bb = 0.5 * (br[0] + br[1])
        g = code_offsets(s)
        q = {c: s.charge0(v_bb) + g[c] for c in g}
        pair = crossing_pair(q)
        missing = [c for c in pair if c not in q]
        if narrow and not missing:
            pick = choose_code(q, lo, hi)
            return {"trim": pick, "v_bb": v_bb, "bb_bracket": br, "charge_at_v_bb": q,
                    "v_lock": v_bb - q[pick] / slope_q}
        end = end_code_over(s, br, g)
        if end is not None:
            # The net charge keeps one sign at every measured code from one end of the bracket
            # to the other (it falls with vctrl, so also in between): wherever bb changes inside
            # it, the sign search runs to this end code, and narrowing the bracket changes nothing.
            return {"trim": end, "v_bb": v_bb, "bb_bracket": br, "charge_at_v_bb": q,
                    "v_lock": v_bb - q[end] / slope_q}
        todo = (missing + list(pair))[:2]
        if len(todo) == 1:
            # one code left to measure (an end code, or the pair's both codes measured): both
            # runs of the round take it, at two vctrl values, so the bracket narrows twice as fast
            todo = todo * 2
        if narrow:
            # the bracket is fine enough: the runs halve it and measure the codes still missing
            vs = [v_bb - fine / 2, v_bb + fine / 2]
        elif br[1] - br[0] > 4 * dv:
            # A wide bracket is searched from its end nearer the expected change: in steps of the
            # fine bracket when that end is within dv of it, else dv and 3 dv in.
            near_lo = abs(br[0] - v_pred) <= abs(br[1] - v_pred)
            near = br[0] if near_lo else br[1]
            step = (fine if abs(near - v_pred) < dv else dv) * (1 if near_lo else -1)
            vs = [near + step, near + 3 * step]
        else:
            vs = [br[0] + (br[1] - br[0]) / 3, br[0] + 2 * (br[1] - br[0]) / 3]
        s.round(list(zip(vs, todo)))
    raise MeasureError("trim search did not settle")


def end_code_over(s: HeldSearch, br: tuple[float, float], g: dict[int, float]) -> int | None:
    """The end code of the trim range when it is measured and the net charge at both ends of the
    bb bracket keeps one sign over every measured code, pointing to that end; else None."""
    lo, hi = TRIM_RANGE
    pairs = [crossing_pair({c: s.charge0(v) + g[c] for c in g}) for v in br]
    if pairs[0] == pairs[1] and len(pairs[0]) == 1 and pairs[0][0] in (lo, hi) and pairs[0][0] in g:
        return pairs[0][0]
    return None


def crossing_pair(q: dict[int, float]) -> tuple[int, ...]:
    """The two neighbouring codes around the zero of q (straight lines between measured codes),
    or the end code alone when q keeps one sign to the end of the range."""
    lo, hi = TRIM_RANGE
    c = end_or_crossing(sorted(q), [q[k] for k in sorted(q)])
    codes = sorted(q)
    qs = np.array([q[k] for k in codes])
    exact = next((k for k in codes if q[k] == 0), None)
    if exact is not None:
        return (exact,)
    if c in (lo, hi) and np.all(np.sign(qs) == np.sign(qs[0])):
        return (c,)
    # the measured pair that brackets the zero, and the code nearest the straight-line zero
    for a, b in zip(codes, codes[1:]):
        if q[a] * q[b] < 0:
            x = a + (b - a) * q[a] / (q[a] - q[b])
            first = int(np.clip(np.floor(x), lo, hi - 1))
            return (first, first + 1)
    return (c,)


def trial_codes(want: int) -> list[int]:
    """Two distinct non-zero codes either side of `want`, so that the first trial brackets the
    code where the net charge changes sign even when the trim's step is 40 % off its guess."""
    lo, hi = TRIM_RANGE
    want = int(np.clip(want, lo, hi))
    sign = 1 if want >= 0 else -1
    if abs(want) < 3:
        return sorted([sign, 3 * sign])
    a, b = (int(np.clip(round(f * want), lo, hi)) for f in (0.6, 1.4))
    if a == b:
        a = int(np.clip(round(0.3 * want), lo, hi))
    return sorted([a, b])


def code_offsets(s: HeldSearch) -> dict[int, float]:
    """Each code's part of the net charge: the run's charge less the trim-0 charge at its vctrl
    (mean over the runs of that code)."""
    g: dict[int, list[float]] = {0: [0.0]}
    for h in s.runs:
        if h.trim != 0:
            g.setdefault(h.trim, []).append(h.charge - s.charge0(h.vctrl))
    return {c: float(np.mean(v)) for c, v in g.items()}


def end_or_crossing(codes: list[int], qs: list[float]) -> int:
    """The code nearest the zero of the net charge, by straight lines between measured codes;
    an end of the range when every measured code leaves the same sign."""
    lo, hi = TRIM_RANGE
    qs = np.asarray(qs)
    for a, b, qa, qb in zip(codes, codes[1:], qs, qs[1:]):
        if qa == 0:
            return a
        if qa * qb < 0:
            return int(round(a + (b - a) * qa / (qa - qb)))
    # one sign everywhere: the sign search runs to the end that the charge points to
    falling = (qs[-1] - qs[0]) * (codes[-1] - codes[0]) < 0 if len(codes) > 1 else True
    return hi if (qs[0] > 0) == falling else lo


def choose_code(q: dict[int, float], lo: int, hi: int) -> int:
    """Where the sign search on bb ends: of the two neighbouring codes between which the net
    charge at v_bb changes sign, the one nearer zero; an end code when it never changes sign."""
    codes = sorted(q)
    for a, b in zip(codes, codes[1:]):
        if b == a + 1 and q[a] * q[b] <= 0:
            return a if abs(q[a]) <= abs(q[b]) else b
    ends = [c for c in (lo, hi) if c in q]
    if ends:
        return min(ends, key=lambda c: abs(q[c]))
    raise MeasureError(f"no change of sign between neighbouring codes: {q}")


# the transistor run started in lock

def closed_deck(corner: str, rundir: Path, band: int, trim: int, vctrl0: float, ic: dict,
                ncyc: int) -> str:
    t_cp = T_REF0 + PUMP_ON_AT * TREF + TREF / 2
    controls = {"en": 1, "step": 0, "preset": 0, "wide": 0,
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
                "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)]),
                "cp_en": D.level_pwl([(t_cp, 1)])}
    controls = {k: v for k, v in controls.items() if k in D.CONTROLS or k in D.mdll_ports()}
    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(xdut.sel_p)", "v(xdut.sel_n)", "v(xdut.xring.s1p)",
             "v(out)", "v(vctrl)", "v(vreg)", "v(xdut.up)", "v(xdut.dn)", "i(vdd)"]
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=trim,
                       ref=D.ref_pwl(T_REF0, ncyc + 1, ref_shift), controls=controls,
                       tstop=closed_tstop(ncyc), saves=saves, vctrl_ic=vctrl0, ic=ic, tstep=TSTEP,
                       title=f"MDLL closed from lock, band {band}, trim {trim}")


def ref_shift(k: int) -> float:
    """The reference's shift at edge k of the closed run: 40 ps late from CLOSED_LATE_AT, back
    (40 ps early) AFTER_LATE edges later."""
    return STEP if CLOSED_LATE_AT <= k < CLOSED_LATE_AT + AFTER_LATE else 0.0


def closed_tstop(ncyc: int) -> float:
    return T_REF0 + ncyc * TREF + 0.3e-9


MARGINS = ("open_after", "open_before", "close_after", "close_before")


def slot_cycle_margins(d, ref: np.ndarray) -> dict[str, np.ndarray]:
    """The select slot's four margins (design review R2) in the cycle of each reference edge, in
    seconds; NaN where no slot opens within half a reference period of the edge.

    The slot opens at the later of sel_p's rise and sel_n's fall and closes at the earlier of
    sel_p's fall and sel_n's rise (measure.window.slot_edges); edges before r0's half period are
    left out (the line is still in reset). Each select line is cut at half its own swing.
    """
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"]))
    h = 0.1 * vreg
    t_cut = T_REF0 + TREF / 2

    def edges(node, level, hyst, sense):
        x = E.crossings(t, d[node], level, sense, hysteresis=hyst)
        return x[x > t_cut]

    sel = {}
    for node in ("v(xdut.sel_p)", "v(xdut.sel_n)"):
        late = t > t_cut
        lo, hi = float(np.min(d[node][late])), float(np.max(d[node][late]))
        if hi - lo < 0.5 * vreg:
            raise MeasureError(f"{node} swings only {(hi - lo)*1e3:.0f} mV after r0")
        sel[node] = [edges(node, 0.5 * (lo + hi), 0.1 * (hi - lo), s) for s in ("rise", "fall")]
    opens, closes = W.slot_edges(*sel["v(xdut.sel_p)"], *sel["v(xdut.sel_n)"])
    m = W.slot_margins(opens, closes,
                       edges("v(xdut.fb_p)", vreg / 2, h, "rise"), edges("v(xdut.fb_p)", vreg / 2, h, "fall"),
                       edges("v(xdut.xring.s1p)", vreg / 2, h, "rise"),
                       edges("v(xdut.xring.s1p)", vreg / 2, h, "fall"))
    out = {k: np.full(ref.size, np.nan) for k in MARGINS}
    for j, r in enumerate(ref):
        near = np.flatnonzero(np.abs(opens - r) < TREF / 2)
        if near.size > 1:
            raise MeasureError(f"{near.size} slots open within half a reference period of the edge "
                               f"at {r:.6e} s")
        if near.size == 1:
            for k in MARGINS:
                out[k][j] = m[k][near[0]]
    return out


# A closed run started from the state at 25 C (uic, _NO_COLD_OP) holds vctrl at its preset value
# through a bench conductance until this long before the pump turns on. Without it the start
# moved vctrl at ff by +0.64 mV in the first time step (443.24 mV against the row's 442.61 mV):
# charge shared from device nodes at their 25 C values, about 15 ps of detector error that the
# loop was still taking out when the late step came (doc/design-notes.md, "Loop at ff: the start
# from the state at 25 C moved vctrl"). A run from the corner's own operating point needs no hold.
HOLD_RELEASE_BEFORE_PUMP = 0.5e-9


def with_vctrl_hold(text: str, vctrl: float, t_release: float) -> str:
    """The deck with vctrl held at `vctrl` by a bench conductance of 1 S (3 ps on the loop
    capacitor) that falls linearly to zero over 30 ps from t_release; no new node, so the start
    state's .ic lines are unchanged."""
    i = text.find("\n.tran ")
    if i < 0:
        raise spice.SpiceError("no .tran line in the deck")
    t_off = t_release + 30e-12
    hold = "\n".join([
        "* bench: vctrl held at the preset until the pump turns on (uic start only)",
        f"Bhold vctrl 0 I=(v(vctrl)-{vctrl:.10g})*max(0,min(1,({t_off:.7e}-time)/30e-12))"])
    return text[:i] + "\n" + hold + text[i:]


def closed_run(corner: str, base: Path, band: int, trim: int, v_lock: float, ic: dict,
               vdd: float) -> dict:
    rundir = base / "closed"
    text = closed_deck(corner, rundir, band, trim, v_lock, ic, CLOSED_CYCLES)
    if _NO_COLD_OP:
        t_cp = T_REF0 + PUMP_ON_AT * TREF + TREF / 2
        text = with_vctrl_hold(text, v_lock, t_cp - HOLD_RELEASE_BEFORE_PUMP)
        print(f"# closed run from the state at 25 C: vctrl held at {v_lock*1e3:.4f} mV until "
              f"{(t_cp - HOLD_RELEASE_BEFORE_PUMP)*1e9:.2f} ns, the pump on at {t_cp*1e9:.2f} ns")
    d = run(text, rundir, closed_tstop(CLOSED_CYCLES))
    return closed_measure(d, vdd)


# Cycle indices of the closed run's detector errors: index i is reference edge r(i + 1), r1 being
# the first injection.
I_LATE = CLOSED_LATE_AT - 1
I_EARLY = CLOSED_LATE_AT + AFTER_LATE - 1
I_LOCK = I_LATE - LOCK_CYCLES - 1       # first edge of the lock window


def closed_measure(d: dict, vdd: float) -> dict:
    """The closed run's detector error, output edge count, vctrl and slot margins in every cycle,
    and the lock figures over the LOCK_CYCLES cycles before the late step (edges r(I_LOCK + 1) to
    r(I_LATE): the cycle that ends on the late edge is left out, since its injected period carries
    the step)."""
    t = d["time"]
    r = ref_edges(d)
    rr = r[r > T_REF0 + TREF / 2]          # r1, r2, ...: r1 is the first injection
    rr = rr[rr < t[-1] - 0.2e-9]
    if rr.size < I_EARLY + AFTER_EARLY + 1:
        raise MeasureError(f"the closed run has {rr.size} reference edges after r0; "
                           f"{I_EARLY + AFTER_EARLY + 1} are needed")
    out = out_edges(d, vdd)
    fb = fb_edges(d)
    window = rr[I_LOCK:I_LATE]
    latency = injection_latency(window, out)
    fig = L.locked_run_figures(t, d["v(vctrl)"], d["i(vdd)"], vdd, out, window, fb, N, latency,
                               cycles=LOCK_CYCLES)
    err = C.detector_errors(fb, rr)
    counts = C.edges_per_injection(out, rr, latency, TREF / N)
    mid = 0.5 * (rr[:-1] + rr[1:])
    return {"d": d, "fig": fig, "errors": err, "counts": counts, "ref": rr, "latency": latency,
            "vctrl_mid": np.interp(mid, t, d["v(vctrl)"]), "margins": slot_cycle_margins(d, rr)}


def preset_check(corner: str, base: Path, row: dict, ic: dict, vdd: float) -> float:
    """A held run at the row's band, trim and lock vctrl: the net charge there, as the detector
    error (s) by which the row's vctrl sits off lock (the trim-0 runs' charge and error slopes)."""
    h = held_run(corner, base / "preset_check", row["band"], row["trim"], row["lock_vctrl"], ic, vdd)
    off = h.charge / row["charge_slope"] * row["error_slope"]
    print(f"# preset check, held run at band {row['band']}, trim {row['trim']:+d}, vctrl "
          f"{row['lock_vctrl']*1e3:.4f} mV: net charge {h.charge*1e15:+.4f} fC, detector error "
          f"{h.error*1e12:+.3f} ps (the row's lock {row['lock_error_ps']:+.3f} ps), bb {h.bb}")
    return off


# the settling run

def behavioural_files(rundir: Path) -> dict[str, Path]:
    """The behavioural ring and counter, each with the ports of the netlist's block: a port the
    block does not have yet (the ring's pre_p, pre_n) becomes an inner node of the copy."""
    rundir.mkdir(parents=True, exist_ok=True)
    out = {}
    for block in ("ring", "counter"):
        src = (BEHAV / f"{block}.sp").read_text()
        want = D.subckt_ports(spice.block_text(block), block)
        have = D.subckt_ports(src, block)
        if not set(want) <= set(have):
            raise spice.SpiceError(f"the behavioural {block} lacks ports {sorted(set(want) - set(have))}")
        if want != have:
            lines = src.splitlines()
            i = next(k for k, l in enumerate(lines) if l.lower().startswith(f".subckt {block}"))
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            lines[i:j] = [f".subckt {block} " + " ".join(want)]
            src = "\n".join(lines) + "\n"
        path = rundir.resolve() / f"behav_{block}.sp"
        path.write_text(src)
        out[block] = path
    return out


def calibrate_behaviour(corner: str, rundir: Path, files: dict[str, Path], vdd: float) -> dict:
    """The stand-ins' own constants: the ring's period per unit of its rate parameter, and the
    counter's latency at two output-edge settings (behavioural elements only, seconds to run)."""
    f_cal = 5e9
    te = (40e-12, 80e-12)
    lines = ["* behavioural ring and counter calibration", spice.header_text(corner),
             f".include {files['ring']}", f".include {files['counter']}",
             f".param ring_k=1 ring_f0={f_cal} ring_f1=0 ring_f2=0 ring_v0=0.44",
             ".param ring_i0=0 ring_i1=0 ring_i2=0",
             f".param count_tc_edge={te[0]} count_fbdiv_edge={te[1]}",
             f".param ring_tap={TAP_CAL_TAU}",
             "Vreg vreg 0 0.44", "Vsel sel_p 0 0", "Vseln sel_n 0 {vdd}", "Vrefp ref_p 0 0",
             "Vrefn ref_n 0 0.44", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
             "Vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)"]
    ring_nodes = {"vreg": "vreg", "vss": "0", "ref_p": "ref_p", "ref_n": "ref_n", "sel_p": "sel_p",
                  "sel_n": "sel_n", "rst": "rst", "out_p": "out_p", "out_n": "out_n",
                  "fb_p": "fb_p", "fb_n": "fb_n", "pre_p": "pre_p", "pre_n": "pre_n",
                  "t1p": "t1p", "t1n": "t1n"}
    ring_ports = D.subckt_ports(files["ring"].read_text(), "ring")
    lines.append("Xring " + " ".join(ring_nodes.get(p, "lo") for p in ring_ports) + " ring")
    clk = " ".join(f"{k*200e-12 + 1e-9:.4e} 0 {k*200e-12 + 1.015e-9:.4e} {{vdd}} "
                   f"{k*200e-12 + 1.1e-9:.4e} {{vdd}} {k*200e-12 + 1.115e-9:.4e} 0" for k in range(30))
    count_nodes = {"vdd": "vdd", "vss": "0", "clk_int": "clk", "rst": "crst", "tc": "tc",
                   "fbdiv": "fbdiv"}
    bits = dict(zip(["n0", "n1", "n2", "n3", "n4"], ["hi" if b else "lo" for b in D.bits(N, 5)]))
    cports = D.subckt_ports(files["counter"].read_text(), "counter")
    lines += ["Vdd vdd 0 {vdd}", f"Vclk clk 0 pwl(0 0 {clk})", "Vcrst crst 0 pwl(0 {vdd} 0.9n {vdd} 0.93n 0)",
              "Xcnt " + " ".join(count_nodes.get(p, bits.get(p, "lo")) for p in cports) + " counter",
              ".tran 1p 7n", ".control", "set filetype=binary", "option method=trap",
              "save v(out_p) v(clk) v(tc) v(fbdiv) v(xring.a1) v(t1p)", "run",
              "write run.raw v(out_p) v(clk) v(tc) v(fbdiv) v(xring.a1) v(t1p)",
              ".endc", ".end"]
    d = spice.run("\n".join(lines) + "\n", rundir, tstop=7e-9)
    t = d["time"]
    out = E.crossings(t, d["v(out_p)"], 0.22, "rise", hysteresis=0.04)
    f_b = E.frequency(out[out > 1.5e-9], min_periods=4)
    clk_e = E.crossings(t, d["v(clk)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    cal = {"ring_k": f_cal / f_b}
    tap = tap_delay(t, d["v(xring.a1)"], d["v(t1p)"], 0.44, 1.5e-9, 0.25 / f_b)
    if tap is None:
        raise MeasureError("the behavioural ring's calibration run has no tap edges")
    cal["tap"] = tap
    for name, edge in (("tc", te[0]), ("fbdiv", te[1])):
        lat = []
        for sense in ("rise", "fall"):
            x = E.crossings(t, d[f"v({name})"], vdd / 2, sense, hysteresis=0.1 * vdd)
            lat.append(float(np.median(C.edge_delays(clk_e, x, 150e-12))))
        cal[name] = (edge, float(np.mean(lat)))
    return cal


def fit_params(fits: list[FreeRun], cal: dict, counter_lat: dict,
               tap: float | None = None) -> list[str]:
    """.param lines for the stand-ins: the ring's frequency and supply current as quadratics in
    vreg through the fit runs, and the counter's output edges for the measured latencies.

    A stand-in latency is its internal part (calibration: latency - edge/2) plus half its output
    edge, so the edge for a wanted latency is 2 (wanted - internal part).
    """
    fits = sorted(fits, key=lambda r: r.vreg)
    v = np.array([r.vreg for r in fits])
    v0 = float(v[len(v) // 2])
    pf = np.polyfit(v - v0, [r.freq for r in fits], 2)
    pi = np.polyfit(v - v0, [r.i_ring for r in fits], 2)
    out = [f".param ring_k={cal['ring_k']:.6g} ring_v0={v0:.6g}",
           f".param ring_f0={pf[2]:.6g} ring_f1={pf[1]:.6g} ring_f2={pf[0]:.6g}",
           f".param ring_i0={pi[2]:.6g} ring_i1={pi[1]:.6g} ring_i2={pi[0]:.6g}"]
    # the slot taps: the stand-in's lag scaled from its calibration to the transistor tap's delay
    if tap is None:
        raise MeasureError("the free-running run at the band gave no slot tap delay")
    out.append(f".param ring_tap={TAP_CAL_TAU * tap / cal['tap']:.6g}")
    for name in ("tc", "fbdiv"):
        edge, lat = cal[name]
        internal = lat - edge / 2
        if counter_lat[name] is None:
            raise MeasureError(f"the free-running run at the band gave no {name} latency")
        want = float(np.mean(counter_lat[name]))
        new_edge = 2 * (want - internal)
        if new_edge <= 5e-12:
            raise MeasureError(f"the behavioural counter can't be as fast as {want*1e12:.1f} ps on {name}")
        out.append(f".param count_{name}_edge={new_edge:.6g}")
    return out


def settle_deck(corner: str, rundir: Path, band: int, trim: int, ic: dict, ncyc: int,
                behavioural: dict[str, Path] | None, params: list[str], uic: bool = False) -> str:
    controls = {"en": 1, "step": 0, "wide": 0,
                "preset": D.level_pwl([(T_REF0 + 0.05e-9, 0)], start=1),
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
                "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)]),
                "cp_en": D.level_pwl([(T_REF0 + SETTLE_PUMP_AT * TREF + TREF / 2, 1)])}
    controls = {k: v for k, v in controls.items() if k in D.CONTROLS or k in D.mdll_ports()}
    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(out)", "v(vctrl)", "v(vreg)", "i(vdd)"]
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=trim,
                       ref=D.ref_pwl(T_REF0, ncyc + 1, lambda k: SETTLE_PHASE if k >= 1 else 0.0),
                       controls=controls, tstop=closed_tstop(ncyc), saves=saves,
                       vctrl_ic=None if uic else ic["xdut.vc_preset"], ic=ic, uic=uic,
                       behavioural=behavioural, extra=params, tstep=TSTEP,
                       title="MDLL settling run from preset codes"
                             + (", behavioural ring and counter" if behavioural else ""))


# the stand-ins' state nodes at reset: the ring held by rst, every counter stage cleared
BEHAV_RESET = {"xdut.xring.a1": 0.0, "xdut.xring.a2": "vreg", "xdut.xring.a3": 0.0,
               "xdut.xring.a4": "vreg"}


def settle_run(corner: str, rundir: Path, band: int, trim: int, ic: dict, vdd: float,
               behavioural: dict[str, Path] | None, params: list[str]) -> dict:
    """The settling run; with stand-ins it starts (uic) from the operating point of the same deck
    on transistors, and the stand-ins' own nodes from their reset state."""
    if behavioural:
        tran = settle_deck(corner, rundir / "op", band, trim, ic, SETTLE_CYCLES, None, [])
        op = start_state(tran, rundir / "op")
        start = {n: v for n, v in op.items() if not n.startswith(("xdut.xring.", "xdut.xcnt."))}
        start.update({n: (op[v] if isinstance(v, str) else v) for n, v in BEHAV_RESET.items()})
        text = settle_deck(corner, rundir, band, trim, start, SETTLE_CYCLES, behavioural, params,
                           uic=True)
    else:
        text = settle_deck(corner, rundir, band, trim, ic, SETTLE_CYCLES, None, params)
    d = run(text, rundir, closed_tstop(SETTLE_CYCLES))
    t = d["time"]
    r = ref_edges(d)
    r = r[r > T_REF0 + TREF / 2]
    out = out_edges(d, vdd)
    fb = fb_edges(d)
    r = r[r < t[-1] - 0.2e-9]
    status = L.lock_status(t, d["v(vctrl)"], out, r, fb, N, LOCK_CYCLES)
    s = L.settled_cycle(t, d["v(vctrl)"], out, r, fb, N, LOCK_CYCLES)
    err = C.detector_errors(fb, r)
    return {"d": d, "status": status, "settled": s, "errors": err,
            "counts": C.edges_per_cycle(out, r), "ref": r}


# model comparison

def model_fit(corner: str, base: Path, row: dict) -> dict:
    """The model's loop gain at the preset row's lock point (benches/model.py's measure_beta, from
    block runs at this corner), with the pump's up and down currents from held runs about the row's
    lock vctrl, from the bias cell's clocked state; the row's error slope places them."""
    import importlib.util
    path = ROOT / "benches" / "model.py"
    if not path.exists():
        raise MeasureError("benches/model.py (measure_beta) is not available")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.measure_beta(corner, base / "beta", row["band"], row["lock_vctrl"], GAIN, trim=row["trim"],
                              de_dv=row["error_slope"])


def model_functions():
    """model.zdomain.sequence_errors and measure.loop.model_agreement, imported when needed; a
    missing one raises ImportError with its name."""
    from model import zdomain
    from measure import loop as measure_loop
    missing = [name for mod, name in ((zdomain, "sequence_errors"), (measure_loop, "model_agreement"))
               if not hasattr(mod, name)]
    if missing:
        raise ImportError(f"{', '.join(missing)} not found in model.zdomain / measure.loop")
    return zdomain.sequence_errors, measure_loop.model_agreement


def model_compare(fit: dict, err_ps: np.ndarray, level_ps: float) -> dict:
    """The model driven through the closed run's whole reference sequence, from the first edge
    the pump acts on (r(PUMP_ON_AT + 1)) with the run's own error there, against the run's
    detector errors; both steps scored by measure.loop.model_agreement."""
    sequence_errors, model_agreement = model_functions()
    first = PUMP_ON_AT
    e_tran = np.asarray(err_ps[first:], dtype=float)
    shifts = np.array([ref_shift(i + 1) * 1e12 for i in range(first, first + e_tran.size)])
    # the model's errors about its own lock, as model_agreement takes them (it takes the run about
    # level_ps itself); the pump's gain for each direction when the fit has the pair
    beta = (fit["beta_up"], fit["beta_dn"]) if "beta_up" in fit else fit["beta"]
    e_model = np.asarray(
        sequence_errors(beta, shifts, e_start_ps=float(e_tran[0] - level_ps),
                        reg_pole=fit.get("reg_pole")), dtype=float)
    if e_model.shape != e_tran.shape:
        raise MeasureError(f"the model gave {e_model.size} cycles for {e_tran.size} reference cycles")
    res = model_agreement(e_tran, e_model, [I_LATE - first, I_EARLY - first], level_ps,
                          tol_ps=PRESET_TOL_PS, before=BEFORE_STEP, k_max=AFTER_EARLY)
    res["e_model"] = np.r_[np.full(first, np.nan), level_ps + e_model]  # on the run's scale
    return res


def corner_setup(corner: str) -> None:
    """The corner's starting step and start state (CORNER_STEP, NO_COLD_OP_CORNERS), for
    this bench and the benches that run its decks (benches/supply.py)."""
    if corner in CORNER_STEP and not START_STEP:
        START_STEP.append(CORNER_STEP[corner])
        print(f"# every run at {corner} starts at the step {CORNER_STEP[corner]} with xmu = 0.45")
    if corner in NO_COLD_OP_CORNERS and not _NO_COLD_OP:
        _NO_COLD_OP.append(f"every deck at {corner}")
        print(f"# every deck at {corner} starts from the same deck's state at 25 C (start_state)")


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--plot", default=None, help="write the lock transient as a PNG here")
    p.add_argument("--settle-transistor", action="store_true",
                   help="only the settling run, every block on transistors, at the recorded codes")
    p.add_argument("--shared-step", action="store_true",
                   help="after the first collapsed time step, every later run at the fallback step")
    p.add_argument("--jobs", type=int, choices=(2, 3), default=3,
                   help="ngspice runs at a time: 3 runs the model's block runs beside the transistor "
                        "run and the settling run; 2 runs them after the transistor run (default 3)")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    SHARED_STEP[0] = a.shared_step
    # line by line, so that a run stopped by a time-out still leaves what it printed
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner = cv["corner"]
    vdd = cv["vdd"]
    corner_setup(corner)
    base = spice.rundir_for(f"loop_{corner}" + ("_settle" if a.settle_transistor else ""))
    from presets import PresetError
    status = 0
    try:
        if a.settle_transistor:
            settle_transistor(corner, base, vdd)
        else:
            status = two_runs(corner, base, vdd, a.plot, a.jobs)
    except (spice.SpiceError, MeasureError, PresetError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        status = 1
    print_times(wall0)
    return status


def print_times(wall0: float) -> None:
    """Wall time, and core time as the CPU time (user + system) summed over every process the
    bench started and waited for: the ngspice runs and the settling run's process."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print("# core_min: user + system CPU time of every process the bench started and waited for "
          "(ngspice runs and the settling run's process), from getrusage")
    print(f"core_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def settle_chain(corner: str, base: Path, band: int, ic: dict, vdd: float) -> dict:
    """The settling run with its own fit: the free-running line at the band (vc_preset and
    FIT_OFFSETS about it), the stand-ins' calibration, then the run. One ngspice run at a time; the
    bench runs this in a process of its own beside the transistor runs."""
    vc = ic["xdut.vc_preset"]
    fits = [free_run(corner, base / f"fit_{dv*1e3:+.0f}mv", band, ic, vdd,
                     vctrl=None if dv == 0 else vc + dv) for dv in (0.0, *FIT_OFFSETS)]
    at_band = fits[0]
    lines = [f"free-running line, band {band}: {at_band.freq/1e9:.4f} GHz at vc_preset "
             f"{vc*1e3:.2f} mV, vreg {at_band.vreg*1e3:.2f} mV"]
    fits.sort(key=lambda r: r.vreg)
    lines += [f"ring fit point: vctrl {r.vctrl*1e3:.2f} mV, vreg {r.vreg*1e3:.2f} mV, "
              f"{r.freq/1e9:.4f} GHz, ring current {r.i_ring*1e6:.1f} uA" for r in fits]
    files = behavioural_files(base / "behav")
    cal = calibrate_behaviour(corner, base / "behav_cal", files, vdd)
    params = fit_params(fits, cal, {"tc": at_band.tc_latency, "fbdiv": at_band.fbdiv_latency},
                        at_band.tap_delay)
    settle = settle_run(corner, base / "settle", band, TRIM, ic, vdd, files, params)
    return {"settle": settle, "params": params, "lines": lines, "vc": vc}


def two_runs(corner: str, base: Path, vdd: float, plot_path: str | None, jobs: int = 3) -> int:
    """The transistor run from the corner's preset row and, in a process beside it, the settling
    run with its own fit; the model's block runs beside the transistor run (jobs 3) or after it
    (jobs 2). Returns the exit status: 1 when a figure could not be computed."""
    from presets import PresetError, checked_row
    row, digest, parts = checked_row(corner)
    print(f"# preset row {corner}: band {row['band']}, trim {row['trim']:+d}, lock vctrl "
          f"{row['lock_vctrl']*1e3:.4f} mV ({row['made_by']})")
    print(f"preset_digest = {digest}")
    print("# digest parts: " + ", ".join(f"{k} {v[:16]}" for k, v in sorted(parts.items())))
    band, trim, v_lock = row["band"], row["trim"], row["lock_vctrl"]
    ic = D.bias_start(corner, base / "bias_start", VC_PRESET, GAIN)

    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(1, mp_context=ctx) as settle_pool:
        settle_job = settle_pool.submit(settle_chain, corner, base, band, ic, vdd)
        try:
            off = preset_check(corner, base, row, ic, vdd)
            print(f"preset_check_error_ps = {off*1e12:+.3f}")
            if abs(off) > PRESET_TOL_PS * 1e-12:
                raise PresetError(f"the preset row's vctrl sits {off*1e12:+.3f} ps off lock (more "
                                  f"than +-{PRESET_TOL_PS:g} ps): run `python3 benches/presets.py "
                                  f"--corner {corner}` again")
            with ThreadPoolExecutor(1) as model_pool:
                if jobs >= 3:
                    model_job = model_pool.submit(model_fit, corner, base, row)
                closed = closed_run(corner, base, band, trim, v_lock, ic, vdd)
                if jobs < 3:
                    model_job = model_pool.submit(model_fit, corner, base, row)
                try:
                    fit, why = model_job.result(), ""
                except (spice.SpiceError, MeasureError, Exception) as exc:  # noqa: BLE001
                    fit, why = None, f"the model's block runs failed: {exc}"
        except (spice.SpiceError, MeasureError, PresetError):
            # the settling run's figures still count: print them, then fail
            try:
                print_settle(settle_job.result(), band)
            except (spice.SpiceError, MeasureError) as exc:
                print(f"loop bench: the settling run failed too: {exc}", file=sys.stderr)
            raise
        status = print_closed(closed, row, fit, why)
        chain = settle_job.result()

    print_settle(chain, band)
    st = chain["settle"]["status"]
    print("# both runs")
    print(f"locked = {int(closed['tran_locked'] and st.locked)}")
    if plot_path:
        plot(closed, chain["settle"], v_lock, Path(plot_path), corner, band, trim)
    return status


def print_closed(closed: dict, row: dict, fit: dict | None, why: str) -> int:
    fig = closed["fig"]
    err, counts, m = closed["errors"], closed["counts"], closed["margins"]
    print(f"# transistor run started in lock: analog/mdll.sp, eight transistor blocks, band "
          f"{row['band']}, trim {row['trim']:+d}, vctrl from {row['lock_vctrl']*1e3:.4f} mV; pump "
          f"on at cycle {PUMP_ON_AT}'s mid-count, 40 ps late step at reference edge "
          f"{CLOSED_LATE_AT}, 40 ps early step at {CLOSED_LATE_AT + AFTER_LATE}, "
          f"{AFTER_EARLY} cycles after it; lock figures over the {LOCK_CYCLES} cycles before the "
          "late step; margins in ps (open after, open before, close after, close before)")
    for i in range(counts.size):
        marg = " ".join("-" if np.isnan(m[k][i]) else f"{m[k][i]*1e12:.2f}" for k in MARGINS)
        print(f"# cycle {i + 1}: detector error {err[i]*1e12:+.3f} ps, output edges {counts[i]}, "
              f"vctrl {closed['vctrl_mid'][i]*1e3:.3f} mV, margins {marg}")
    err_ps = err * 1e12
    level = float(np.mean(err_ps[I_LATE - LOCK_CYCLES:I_LATE]))
    print(f"level_ps = {level:.3f}")
    for name, i in (("late", I_LATE), ("early", I_EARLY)):
        before = err_ps[i - BEFORE_STEP:i]
        print(f"# {name} step: detector error in the {BEFORE_STEP} cycles before it "
              + ", ".join(f"{e:+.3f}" for e in before) + " ps")
        print(f"{name}_level_before_ps = {float(np.max(np.abs(before - level))):.3f}")

    # count and sign of correction through both steps
    through = counts[I_LOCK:]
    print(f"edges_min = {int(through.min())}")
    print(f"edges_max = {int(through.max())}")
    signs = {}
    for name, i in (("late", I_LATE), ("early", I_EARLY)):
        resp = err_ps[i:i + 2] - level
        signs[name] = bool(np.sign(resp[1]) == -np.sign(resp[0]) != 0)
        print(f"{name}_step_error_ps = {resp[0]:.3f}")
        print(f"{name}_first_correction_ps = {resp[1]:.3f}")
        print(f"{name}_correction_sign_ok = {int(signs[name])}")
    window_locked = bool(fig["locked"])
    closed["tran_locked"] = window_locked and bool(np.all(through == N)) and all(signs.values())
    print(f"window_locked = {int(window_locked)}")
    print(f"tran_locked = {int(closed['tran_locked'])}")
    if fig["locked"]:
        print(f"spe_ps = {fig['spe_ps']:.4f}")
        print(f"spur_dbc = {fig['spur_dbc']:.3f}")
    print(f"power_mw = {fig['power_mw']:.4f}")

    # slot margins: the worst in every cycle from the lock window through both steps
    worst = {}
    for k in MARGINS:
        v = m[k][I_LOCK:counts.size]
        if np.any(np.isnan(v)):
            raise MeasureError(f"no slot found in cycle {I_LOCK + 1 + int(np.flatnonzero(np.isnan(v))[0])}")
        worst[k] = float(np.min(v)) * 1e12
        print(f"margin_{k}_ps = {worst[k]:.3f}")
    print(f"half_stage_ps = {TREF / N / 16 * 1e12:.3f}")
    print(f"band_code = {row['band']}")
    print(f"trim_code = {row['trim']}")
    print(f"lock_vctrl_mv = {row['lock_vctrl']*1e3:.4f}")
    print("# held runs at the trim-0 lock vctrl (the preset search)")
    print(f"spe_untrim_ps = {row['spe_untrim_ps']:.4f}")

    print("# model against the transistor run: the whole reference sequence")
    status = 0
    if fit is None:
        print(f"loop bench: model_error_pct not computed: {why}", file=sys.stderr)
        return 1
    print(f"# model fit: " + ", ".join(f"{k} {v:.4g}" for k, v in fit.items() if isinstance(v, float)))
    for line in fit.get("pulse_lines", []):
        print(f"# {line}")
    print(f"model_beta = {fit['beta']:.4f}")
    print("# beta for each direction: the model's, (Icp_up, Icp_dn) kv / (C_lf fref) with Icp from the "
          "held pulse runs, kv from the line's block run and C_lf from the AC run, beside the held runs' "
          "own, (dQ/de) |de/dV| / C_lf from the same runs' charge and error steps; the aim is a ratio "
          "within 5 % (printed, not a gate); beside them the transistor run's own step beta, "
          "vctrl's move across each step's pulse over the step's error, times |de/dV| of the preset row")
    for d in ("up", "dn"):
        if f"beta_{d}" in fit:
            print(f"model_beta_{d} = {fit[f'beta_{d}']:.4f}")
            print(f"held_beta_{d} = {fit[f'held_beta_{d}']:.4f}")
            print(f"beta_ratio_{d} = {fit[f'beta_{d}'] / fit[f'held_beta_{d}']:.4f}")
    # the transistor run's own pump at each step: vctrl's move across the step's pulse (mid-cycle
    # samples either side of it) over the step's error about the level, times the row's |de/dV|
    for d, i in (("dn", I_LATE), ("up", I_EARLY)):
        dv = closed["vctrl_mid"][i] - closed["vctrl_mid"][i - 1]
        print(f"closed_step_beta_{d} = {dv / (err[i] - level * 1e-12) * abs(row['error_slope']):.4f}")
    try:
        res = model_compare(fit, err_ps, level)
    except ImportError as exc:
        print(f"loop bench: model_error_pct not computed: {exc}", file=sys.stderr)
        return 1
    closed["e_model"] = res["e_model"]
    for s in res["steps"]:
        print(f"# model, step at reference edge {int(s['cycle']) + PUMP_ON_AT + 1}: compared "
              f"{int(bool(s['compared']))}, {float(s['pct']):.2f} %, correction sign "
              f"{'right' if s['sign_ok'] else 'wrong'}" + (f" ({s['reason']})" if s['reason'] else ""))
    print(f"model_error_pct = {float(res['pct']):.3f}")
    return status


def print_settle(chain: dict, band: int) -> None:
    settle, st = chain["settle"], chain["settle"]["status"]
    for line in chain["lines"]:
        print(f"# {line}")
    print("# settling run: analog/mdll.sp with the ring and counter behavioural (benches/behav/, "
          f"fitted at this corner and band), the other six blocks on transistors; band {band}, "
          f"trim {TRIM} (before the offset trim), "
          f"vctrl from vc_preset {chain['vc']*1e3:.2f} mV, reference {SETTLE_PHASE*1e12:.0f} ps off the "
          f"grid from r1, pump on at cycle {SETTLE_PUMP_AT}'s mid-count, {SETTLE_CYCLES} cycles")
    for line in chain["params"]:
        print(f"# {line}")
    print(f"settle_locked = {int(st.locked)}")
    if settle["settled"] is not None:
        print(f"settle_cycles = {settle['settled'] + 1}")
    print(f"settle_error_dev_ps = {st.error_dev_ps:.4f}")
    print(f"settle_vctrl_move_mv = {st.vctrl_move_mv:.4f}")


def settle_transistor(corner: str, base: Path, vdd: float) -> None:
    if corner not in BAND_PRESET:
        raise MeasureError(f"no recorded band code for corner {corner}")
    band, trim = BAND_PRESET[corner], TRIM
    ic = D.bias_start(corner, base / "bias_start", VC_PRESET, GAIN)
    settle = settle_run(corner, base / "settle", band, trim, ic, vdd, None, [])
    st = settle["status"]
    print(f"# settling run, every block on transistors: band {band}, trim {trim:+d}, vctrl from "
          f"vc_preset {ic['xdut.vc_preset']*1e3:.2f} mV, reference {SETTLE_PHASE*1e12:.0f} ps off "
          f"the grid from r1, pump on at cycle {SETTLE_PUMP_AT}'s mid-count, {SETTLE_CYCLES} cycles")
    d = settle["d"]
    mid = 0.5 * (settle["ref"][:-1] + settle["ref"][1:])
    vmid = np.interp(mid, d["time"], d["v(vctrl)"])
    for k, (e, n_k, v) in enumerate(zip(settle["errors"], settle["counts"], vmid)):
        print(f"# cycle {k + 1}: detector error {e*1e12:+.3f} ps, output edges {n_k}, "
              f"vctrl {v*1e3:.3f} mV")
    print(f"settle_locked = {int(st.locked)}")
    if settle["settled"] is not None:
        print(f"settle_cycles = {settle['settled'] + 1}")
    print(f"settle_error_dev_ps = {st.error_dev_ps:.4f}")
    print(f"settle_vctrl_move_mv = {st.vctrl_move_mv:.4f}")


def plot(closed: dict, settle: dict, v_lock: float, path: Path, corner: str, band: int,
         trim: int) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), dpi=100)
    err = closed["errors"]
    ax[0].plot(np.arange(1, err.size + 1), err * 1e12, "o-", ms=3, lw=0.8, label="transistors")
    if "e_model" in closed:
        ax[0].plot(np.arange(1, closed["e_model"].size + 1), closed["e_model"], "x--", ms=3, lw=0.6,
                   label="model")
        ax[0].legend(fontsize=7)
    for k in (CLOSED_LATE_AT, CLOSED_LATE_AT + AFTER_LATE):
        ax[0].axvline(k, color="r", lw=0.6, ls="--")
    ax[0].set_ylabel("detector error\n(ps)")
    ax[0].set_xlabel("reference cycle")
    ax[0].set_title(f"Transistors, corner {corner}, N = {N}, band {band}, trim {trim:+d}: "
                    "40 ps late, then early step (dashed)", fontsize=9)
    d = closed["d"]
    ax[1].plot(d["time"] * 1e9, (d["v(vctrl)"] - v_lock) * 1e3, lw=0.8)
    ax[1].set_ylabel(f"vctrl - {v_lock*1e3:.2f} mV\n(mV)")
    ax[1].set_xlabel("time (ns)")
    s = settle["d"]
    ax[2].plot(s["time"] * 1e9, s["v(vctrl)"] * 1e3, lw=0.8)
    ax[2].set_ylabel("vctrl (mV)")
    ax[2].set_xlabel("time (ns)")
    ax[2].set_title("Settling run from vc_preset: ring and counter behavioural, fitted at the corner",
                    fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


if __name__ == "__main__":
    # run as the module `loop`, the one benches/presets.py imports, so that both share one copy
    import loop
    sys.exit(loop.main())
