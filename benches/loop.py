#!/usr/bin/env python3
"""Loop bench: the MDLL at N = 20 (5 GHz) at one corner, in the specification's two-run form.

    python3 benches/loop.py [--corner tt] [--plot doc/lock_transient.png] [--jobs 3]
    python3 benches/loop.py --corner tt --settle-transistor     (make settle)
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
JOBS = 3               # ngspice runs at a time, one thread each: held rounds take two, the
                       # settling run the third
# Maximum step of every run of this bench (benches/speed.py): against 1 ps it moves the held line's
# period by 0.3 ps, which the loop takes up in vctrl, and the detector error and static phase
# error at the held-run lock point by less than 0.1 ps. A run that stops with "timestep too
# small" at 3 ps is run again at 2 ps (doc/design-notes.md).
TSTEP = "3p"
TSTEP_FALLBACK = "2p"

# transistor run started in lock
CLOSED_LATE_AT = 4     # reference edge of the late step (the pump is on from cycle 1's mid-count)
AFTER_LATE = 10        # cycles after the late step
AFTER_EARLY = 20       # cycles after the early step: the lock window starts 10 cycles after it
LOCK_CYCLES = 10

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

# settling run
SETTLE_PHASE = 250e-12  # the reference from r1 on, against the 250 MHz grid that r0 starts
SETTLE_PUMP_AT = 4      # injection on at r0; the pump on at this cycle's mid-count
SETTLE_CYCLES = 34      # bound on the settling run, in reference cycles: it settled in 16-18 at
                        # tt, ss and ff, and the lock window takes LOCK_CYCLES after that

# Starting points, per corner. The band search starts at BAND_PRESET and its two neighbours (the
# bench still finds the code itself: one round when the preset still holds); BAND_PRESET is the
# code that search found in the bench's last run at each corner, and
# VCTRL_GUESS (used only at the corner as signoff runs it, with no override of its wire load,
# temperature or supply) the trim-0 lock vctrl there (tt and ss from its sign-off run of b86cafe, ff from its
# 2 ps run at ff; the sign-off run of d4c0af2 found 433.529, 441.306 and 437.550 mV, each within the
# first round's span), about which the held search's first round starts and which the
# reference-loss run, the speed study and `make settle` take as given.
BAND_PRESET = {"tt": 6, "ss": 4, "ff": 11}
VCTRL_GUESS = {"tt": 0.43353, "ss": 0.44133, "ff": 0.43754}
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
    return D.operating_point(text[:i] + "\n.temp 25" + text[i:], rundir)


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


def free_run(corner: str, rundir: Path, band: int, ic: dict, vdd: float,
             vctrl: float | None = None) -> FreeRun:
    """The whole deck free running: injection and pump off, vctrl at vc_preset through the loop
    filter's preset switch (vctrl None, as the band search has it) or held by a source."""
    vc = ic["xdut.vc_preset"]
    controls = {"en": 1, "step": 0, "preset": 1 if vctrl is None else 0,
                "rst_line": D.level_pwl([(0.2e-9, 0)], start=1),
                "rst_count": D.level_pwl([(0.5e-9, 0)], start=1),
                "inj_en": 0, "cp_en": 0}
    saves = ["v(out)", "v(vreg)", "v(xdut.clk_int)", "v(xdut.tc)", "v(fbdiv)", "i(v.xdut.vring_supply)"]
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
    return FreeRun(band, vctrl, f, vreg, i_ring, lat["tc"], lat["fbdiv"])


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
              **sim) -> str:
    """vctrl held by a source, injection on from r0 (the first slot aligns the line at r1), the
    pump on from cycle 0's mid-count, the wide early/late window on as before the trim converges.
    Everything is read in the cycle of r2. sim goes to deck.mdll_deck (tstep, options, rusage)."""
    controls = {"en": 1, "step": 0, "preset": 0, "wide": 1,
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
                "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)]),
                "cp_en": D.level_pwl([(T_REF0 + TREF / 2, 1)])}
    controls = {k: v for k, v in controls.items() if k in D.CONTROLS or k in D.mdll_ports()}
    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(out)", "v(vreg)", "v(bb)", "i(vhold)",
             "v(xdut.xpfd.g_fb)", "v(xdut.xpfd.g_ref)", "v(xdut.up)", "v(xdut.dn)"]
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=trim,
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
             vdd: float) -> Held:
    d = run(held_deck(corner, rundir, band, trim, vctrl, ic), rundir, HELD_TSTOP)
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
    t_cp = T_REF0 + TREF + TREF / 2
    controls = {"en": 1, "step": 0, "preset": 0, "wide": 0,
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
                "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)]),
                "cp_en": D.level_pwl([(t_cp, 1)])}
    controls = {k: v for k, v in controls.items() if k in D.CONTROLS or k in D.mdll_ports()}
    early_at = CLOSED_LATE_AT + AFTER_LATE

    def shift(k: int) -> float:
        return STEP if CLOSED_LATE_AT <= k < early_at else 0.0

    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(xdut.sel_p)", "v(xdut.xring.s1p)", "v(out)",
             "v(vctrl)", "v(vreg)", "v(xdut.up)", "v(xdut.dn)", "i(vdd)"]
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=trim,
                       ref=D.ref_pwl(T_REF0, ncyc + 1, shift), controls=controls,
                       tstop=closed_tstop(ncyc), saves=saves, vctrl_ic=vctrl0, ic=ic, tstep=TSTEP,
                       title=f"MDLL closed from lock, band {band}, trim {trim}")


def closed_tstop(ncyc: int) -> float:
    return T_REF0 + ncyc * TREF + 0.3e-9


def slot_margins(d, vdd: float) -> dict[str, float]:
    """The select slot's four margins (design review R2), worst over the last 10 cycles, in ps.

    open_after:   slot opens after fb_p's falling edge has left stage 1 (s1p crossing);
    open_before:  slot opens before fb_p's N-th rising edge reaches the mux input;
    close_after:  slot closes after the injected edge has left stage 1 (s1p falling);
    close_before: slot closes before the injected edge returns to the mux input (fb_p falling).
    """
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"]))
    h = 0.1 * vreg
    sel_up = E.crossings(t, d["v(xdut.sel_p)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    sel_dn = E.crossings(t, d["v(xdut.sel_p)"], vdd / 2, "fall", hysteresis=0.1 * vdd)
    fb_up = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=h)
    fb_dn = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "fall", hysteresis=h)
    s1_up = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "rise", hysteresis=h)
    s1_dn = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "fall", hysteresis=h)
    sel_up = sel_up[-10:]
    if sel_up.size < 10:
        raise MeasureError("fewer than 10 slots in the record")
    m = {k: [] for k in ("open_after", "open_before", "close_after", "close_before")}
    for so in sel_up:
        sc = sel_dn[sel_dn > so]
        if sc.size == 0:
            raise MeasureError("a slot that never closes")
        sc = sc[0]
        f_fall = fb_dn[fb_dn < so][-1]
        s1_after_fall = s1_up[s1_up > f_fall][0]
        f_rise = fb_up[fb_up > f_fall][0]
        s1_inj = s1_dn[s1_dn > so][0]
        f_ret = fb_dn[fb_dn > sc][0]
        m["open_after"].append(so - s1_after_fall)
        m["open_before"].append(f_rise - so)
        m["close_after"].append(sc - s1_inj)
        m["close_before"].append(f_ret - sc)
    return {f"margin_{k}_ps": float(np.min(v) * 1e12) for k, v in m.items()}


def closed_run(corner: str, base: Path, band: int, trim: int, v_lock: float, ic: dict,
               vdd: float) -> dict:
    ncyc = CLOSED_LATE_AT + AFTER_LATE + AFTER_EARLY
    rundir = base / "closed"
    d = run(closed_deck(corner, rundir, band, trim, v_lock, ic, ncyc), rundir, closed_tstop(ncyc))
    return closed_measure(d, vdd)


def closed_measure(d: dict, vdd: float) -> dict:
    t = d["time"]
    r = ref_edges(d)
    out = out_edges(d, vdd)
    fb = fb_edges(d)
    latency = injection_latency(r[-11:-1], out)
    # the lock figures from the last cycles alone: the early step may break the count for a cycle
    fig = L.locked_run_figures(t, d["v(vctrl)"], d["i(vdd)"], vdd, out, r[-(LOCK_CYCLES + 3):],
                               fb, N, latency)
    rr = r[r > T_REF0 + TREF / 2]          # r1, r2, ...: r1 is the first injection
    rr = rr[rr < t[-1] - 0.2e-9]
    err = C.detector_errors(fb, rr)
    counts = C.edges_per_injection(out, rr, latency, TREF / N)
    mid = 0.5 * (rr[:-1] + rr[1:])
    fig.update(slot_margins(d, vdd))
    return {"d": d, "fig": fig, "errors": err, "counts": counts, "ref": rr, "latency": latency,
            "vctrl_mid": np.interp(mid, t, d["v(vctrl)"])}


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
             "Vreg vreg 0 0.44", "Vsel sel_p 0 0", "Vseln sel_n 0 {vdd}", "Vrefp ref_p 0 0",
             "Vrefn ref_n 0 0.44", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
             "Vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.13n 0)"]
    ring_nodes = {"vreg": "vreg", "vss": "0", "ref_p": "ref_p", "ref_n": "ref_n", "sel_p": "sel_p",
                  "sel_n": "sel_n", "rst": "rst", "out_p": "out_p", "out_n": "out_n",
                  "fb_p": "fb_p", "fb_n": "fb_n", "pre_p": "pre_p", "pre_n": "pre_n"}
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
              "save v(out_p) v(clk) v(tc) v(fbdiv)", "run", "write run.raw v(out_p) v(clk) v(tc) v(fbdiv)",
              ".endc", ".end"]
    d = spice.run("\n".join(lines) + "\n", rundir, tstop=7e-9)
    t = d["time"]
    out = E.crossings(t, d["v(out_p)"], 0.22, "rise", hysteresis=0.04)
    f_b = E.frequency(out[out > 1.5e-9], min_periods=4)
    clk_e = E.crossings(t, d["v(clk)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    cal = {"ring_k": f_cal / f_b}
    for name, edge in (("tc", te[0]), ("fbdiv", te[1])):
        lat = []
        for sense in ("rise", "fall"):
            x = E.crossings(t, d[f"v({name})"], vdd / 2, sense, hysteresis=0.1 * vdd)
            lat.append(float(np.median(C.edge_delays(clk_e, x, 150e-12))))
        cal[name] = (edge, float(np.mean(lat)))
    return cal


def fit_params(fits: list[FreeRun], cal: dict, counter_lat: dict) -> list[str]:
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

def model_fit(corner: str, base: Path, band: int, v_lock: float) -> tuple[dict | None, str]:
    """The model's loop gain at the lock point (benches/model.py's measure_beta, from block runs
    at this corner), with model.zdomain's step response; None and the reason when not there."""
    import importlib.util
    try:
        from model.zdomain import step_errors
    except ImportError as exc:
        return None, f"model.zdomain.step_errors is not available ({exc})"
    path = ROOT / "benches" / "model.py"
    if not path.exists():
        return None, "benches/model.py (measure_beta) is not available"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    fit = bench.measure_beta(corner, base / "beta", band, v_lock, GAIN)
    return {"fit": fit, "step_errors": step_errors}, ""


def model_compare(model: dict, steps: dict[str, np.ndarray]) -> tuple[float, str]:
    """model_error_pct for each step (k = 1 up to the cycles the run has after it, at most 30),
    the worse of the two."""
    import inspect
    fit, step_errors = model["fit"], model["step_errors"]
    accepted = inspect.signature(step_errors).parameters
    extra = {k: v for k, v in fit.items() if k in accepted and k not in ("beta", "e0", "k_max")}
    worst, notes = None, []
    for name, e_tran in steps.items():
        k_max = min(30, e_tran.size - 1)
        e_model = np.asarray(step_errors(fit["beta"], float(e_tran[0]), k_max, **extra), dtype=float)
        if e_model.size == k_max:
            e_model = np.r_[e_tran[0], e_model]
        pct = L.model_error_pct(e_tran[:k_max + 1], e_model[:k_max + 1], k_max)
        notes.append(f"{name} step {pct:.2f} % over k = 1..{k_max}")
        worst = pct if worst is None else max(worst, pct)
    return worst, f"beta {fit['beta']:.4f} (" + ", ".join(f"{k} {v:.4g}" for k, v in fit.items()
                                                       if isinstance(v, float)) + "); " + ", ".join(notes)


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
    p.add_argument("--jobs", type=int, default=JOBS)
    p.add_argument("--settle-transistor", action="store_true",
                   help="only the settling run, every block on transistors, at the recorded codes")
    p.add_argument("--shared-step", action="store_true",
                   help="after the first collapsed time step, every later run at the fallback step")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    SHARED_STEP[0] = a.shared_step
    # line by line, so that a run stopped by a time-out still leaves what it printed
    sys.stdout.reconfigure(line_buffering=True)
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner = cv["corner"]
    vdd = cv["vdd"]
    corner_setup(corner)
    base = spice.rundir_for(f"loop_{corner}" + ("_settle" if a.settle_transistor else ""))
    try:
        if a.settle_transistor:
            settle_transistor(corner, base, vdd)
        else:
            two_runs(corner, base, vdd, a.jobs, a.plot)
    except (spice.SpiceError, MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        return 1
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    return 0


def transistor_part(corner: str, base: Path, band: int, ic: dict, vdd: float, jobs: int,
                    guess: float):
    # held runs: the trim-0 lock, then the code where the sign search on bb ends
    s = HeldSearch(corner, base, band, ic, vdd, max(1, jobs - 1))
    if corner in VCTRL_GUESS and not spice.overrides():
        # the corner's trim-0 lock from the bench's last run there: the first round brackets it
        # at the fine span (a miss costs one more round, from the straight line through it)
        print(f"# first held round about the corner's recorded trim-0 lock "
              f"{VCTRL_GUESS[corner]*1e3:.3f} mV, +-{FINE_SPAN*1e3:.2f} mV")
        v0, slope_q, bound = find_trim0_lock(s, VCTRL_GUESS[corner], FINE_SPAN)
    else:
        v0, slope_q, bound = find_trim0_lock(s, guess)
    t0 = s.trim0()
    spe_untrim = float(np.interp(v0, [h.vctrl for h in t0], [h.spe for h in t0]))
    e0 = float(np.interp(v0, [h.vctrl for h in t0], [h.error for h in t0]))
    print(f"# trim-0 lock vctrl {v0*1e3:.4f} mV (between held runs {2*FINE_SPAN*1e3:.2f} mV "
          f"apart; curvature bound {bound*1e6:.1f} uV); detector error there {e0*1e12:+.3f} ps")
    trim = find_trim(s, v0, slope_q)
    print(f"# bb changes sign between held vctrl {trim['bb_bracket'][0]*1e3:.4f} and "
          f"{trim['bb_bracket'][1]*1e3:.4f} mV; net charge there by code: "
          + ", ".join(f"{c:+d}: {q*1e15:+.4f} fC" for c, q in sorted(trim["charge_at_v_bb"].items())))
    print(f"trim_code = {trim['trim']}")
    v_lock = trim["v_lock"]
    print(f"lock_vctrl_mv = {v_lock*1e3:.4f}")
    print(f"# held-run rounds: {s.rounds}, runs: {len(s.runs)}")

    # the transistor run from lock; beside it the model's block runs at the lock point
    with ThreadPoolExecutor(1) as ex:
        closed_job = ex.submit(closed_run, corner, base, band, trim["trim"], v_lock, ic, vdd)
        model, why = model_fit(corner, base, band, v_lock)
        closed = closed_job.result()
    return trim, v_lock, spe_untrim, closed, model, why


def two_runs(corner: str, base: Path, vdd: float, jobs: int, plot_path: str | None) -> None:
    ic = D.bias_start(corner, base / "bias_start", VC_PRESET, GAIN)
    vc = ic["xdut.vc_preset"]

    # band search at vc_preset, then the ring's fit at that band
    band, runs = band_search(corner, base, ic, vdd, jobs)
    for c in sorted(runs):
        r = runs[c]
        print(f"# free-running line, band {c}: {r.freq/1e9:.4f} GHz at vctrl {r.vctrl*1e3:.2f} mV "
              f"(vc_preset), vreg {r.vreg*1e3:.2f} mV")
    print(f"band_code = {band}")
    with ThreadPoolExecutor(min(jobs, len(FIT_OFFSETS))) as ex:
        fits = list(ex.map(lambda dv: free_run(corner, base / f"fit_{dv*1e3:+.0f}mv", band, ic, vdd,
                                               vctrl=vc + dv), FIT_OFFSETS))
    fits.append(runs[band])
    fits.sort(key=lambda r: r.vreg)
    for r in fits:
        print(f"# ring fit point: vctrl {r.vctrl*1e3:.2f} mV, vreg {r.vreg*1e3:.2f} mV, "
              f"{r.freq/1e9:.4f} GHz, ring current {r.i_ring*1e6:.1f} uA")
    kv = float(np.polyfit([r.vctrl for r in fits], [r.freq for r in fits], 1)[0] / F_TARGET)
    guess = vc + (F_TARGET / runs[band].freq - 1) / kv
    print(f"# kv about {kv:.2f} /V at the band; first guess of the lock vctrl {guess*1e3:.3f} mV")
    files = behavioural_files(base / "behav")
    cal = calibrate_behaviour(corner, base / "behav_cal", files, vdd)
    lat = {"tc": runs[band].tc_latency, "fbdiv": runs[band].fbdiv_latency}
    params = fit_params(fits, cal, lat)

    # The settling run closes the loop as the sequencer does, before the offset trim: trim 0.
    # It runs beside the held runs and the transistor run.
    with ThreadPoolExecutor(1) as settle_pool:
        settle_job = settle_pool.submit(settle_run, corner, base / "settle", band, TRIM, ic, vdd,
                                        files, params)

        try:
            trim, v_lock, spe_untrim, closed, model, why = transistor_part(
                corner, base, band, ic, vdd, jobs, guess)
        except (spice.SpiceError, MeasureError):
            # the settling run's figures still count: print them, then fail
            print_settle(settle_job.result(), band, vc, params)
            raise
        settle = settle_job.result()

    fig = closed["fig"]
    print("# transistor run started in lock: analog/mdll.sp, eight transistor blocks, band "
          f"{band}, trim {trim['trim']:+d}, vctrl from {v_lock*1e3:.4f} mV; 40 ps late step at "
          f"reference edge {CLOSED_LATE_AT}, 40 ps early step at {CLOSED_LATE_AT + AFTER_LATE}, "
          f"{AFTER_EARLY} cycles after it; figures over the last {LOCK_CYCLES} cycles")
    err, counts = closed["errors"], closed["counts"]
    for k, e in enumerate(err[:-1]):
        print(f"# cycle {k + 1}: detector error {e*1e12:+.3f} ps, output edges {counts[k]}, "
              f"vctrl {closed['vctrl_mid'][k]*1e3:.3f} mV")
    # Both steps are measured from the locked error of the run's last cycles (the reference ends
    # at its first phase); the cycles before the late step still settle from the start.
    level = float(np.mean(err[-(LOCK_CYCLES + 1):-1])) if fig["locked"] else None
    late = L.step_response(err, CLOSED_LATE_AT - 1, level=level)[:AFTER_LATE]
    early = L.step_response(err, CLOSED_LATE_AT + AFTER_LATE - 1, level=level)[:-1]
    clean = {}
    for name, first, resp in (("late", CLOSED_LATE_AT - 1, late),
                              ("early", CLOSED_LATE_AT + AFTER_LATE - 1, early)):
        n_k = counts[first:first + resp.size]
        clean[name] = bool(np.all(n_k == N))
        print(f"{name}_step_edges_min = {int(n_k.min())}")
        print(f"{name}_step_edges_max = {int(n_k.max())}")
        if clean[name]:
            print(f"{name}_step_error_ps = {resp[0]*1e12:.3f}")
            print(f"{name}_first_correction_ps = {resp[1]*1e12:.3f}")
            print(f"{name}_correction_sign_ok = {int(np.sign(resp[1]) == -np.sign(resp[0]))}")
        else:
            print(f"# {name} step: a cycle after it does not hold {N} output edges (see the cycles "
                  "above); its response is not compared with the model")
    print(f"tran_locked = {int(fig['locked'])}")
    if fig["locked"]:
        print(f"spe_ps = {fig['spe_ps']:.4f}")
        print(f"spur_dbc = {fig['spur_dbc']:.3f}")
    print(f"power_mw = {fig['power_mw']:.4f}")
    for k in ("margin_open_after_ps", "margin_open_before_ps", "margin_close_after_ps",
              "margin_close_before_ps"):
        print(f"{k} = {fig[k]:.3f}")
    print(f"half_stage_ps = {TREF / N / 16 * 1e12:.3f}")
    print("# held runs at the trim-0 lock vctrl (the loop's steady state without trim)")
    print(f"spe_untrim_ps = {abs(spe_untrim)*1e12:.4f}")

    print("# model against the transistor run: detector error after each step")
    steps = {k: v for k, v in (("late", late), ("early", early)) if clean[k]}
    if model is None or not steps:
        why = why if model is None else "neither step kept N edges in every cycle after it"
        print(f"loop bench: model_error_pct not computed: {why}", file=sys.stderr)
        print(f"# model_error_pct not computed: {why}")
    else:
        pct, why = model_compare(model, steps)
        print(f"# {why}")
        print(f"model_error_pct = {pct:.3f}")

    print_settle(settle, band, vc, params)
    st = settle["status"]
    print("# both runs")
    print(f"locked = {int(bool(fig['locked']) and st.locked)}")
    if plot_path:
        plot(closed, settle, v_lock, Path(plot_path), corner, band, trim["trim"])


def print_settle(settle: dict, band: int, vc: float, params: list[str]) -> None:
    st = settle["status"]
    print("# settling run: analog/mdll.sp with the ring and counter behavioural (benches/behav/, "
          f"fitted at this corner and band), the other six blocks on transistors; band {band}, "
          f"trim {TRIM} (before the offset trim), "
          f"vctrl from vc_preset {vc*1e3:.2f} mV, reference {SETTLE_PHASE*1e12:.0f} ps off the "
          f"grid from r1, pump on at cycle {SETTLE_PUMP_AT}'s mid-count, {SETTLE_CYCLES} cycles")
    for line in params:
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
    ax[0].plot(np.arange(1, err.size + 1), err * 1e12, "o-", ms=3, lw=0.8)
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
    sys.exit(main())
