#!/usr/bin/env python3
"""Supply bench: deterministic jitter of the open-loop line for 10 mV pk-pk of 1 MHz ripple on vdd.

    python3 benches/supply.py --corner tt            windows at the ripple's crest and trough
    python3 benches/supply.py --corner tt --whole    the whole 1.2 us run with the sine on vdd

The bench runs at most --jobs ngspice processes at a time (default 2, one thread each): the bias
start and the DC start states together, then the band check's two free-running codes together,
then each round's crest and trough windows together.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NICE = 10               # priority step beside the loop bench (main)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import loop  # noqa: E402
import deck as D  # noqa: E402
from coldstart import continuation_ic  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import window as W  # noqa: E402
from measure.band import mean_between  # noqa: E402
from measure.spectrum import ripple_rejection_db, tone_rejection_db  # noqa: E402

N = 20
GAIN = 3
TRIM = 0
TREF = D.TREF
RIPPLE = 10e-3                 # V pk-pk on vdd
F_RIPPLE = 1e6
T_REF0 = 2e-9                  # r0; injection and the counter start just after it
# From r1 on the reference is R1_DELAY late against r0's grid, so the first slot opens before r1 at
# any phase of the free-running line and r1 aligns the line by a late-reference stall
# (benches/window.py, where this was measured).
R1_DELAY = 250e-12
T_TAIL = 0.35e-9
T_FREE = 1.5e-9                # free-running line settled after its reset (0.5 ns)
# r1 aligns the line by a stall, and the line error then settles over a few injections (at ss
# +7.3, -2.3, +0.9 ps at r2, r3, r4): the windows count [r4, r5) and [r5, r6) of a run of six
# reference cycles (doc/design-notes.md)
WINDOW_FIRST = 4
WINDOW_CYCLES = 6
WHOLE = 1.2e-6
SEARCH_ROUNDS = 5
ERROR_TOL = 1e-12              # |mean error| the held vctrl must reach
CAPTURE = 30e-12               # free-running error beyond which the injected error is not read
# de/dvctrl for the first step (about -T_ref kv)
SLOPE_GUESS = -25e-12 / 1e-3
JOBS = 2                       # ngspice processes at a time, one thread each

# Where the bench's searches are expected to end at each corner, so that a run starts there instead
# of searching again; the bench still checks both. BAND_FOUND is the code that the loop bench's band
# search chose with the select slot timed by the line (benches/presets.toml: tt 5, ss 2, ff 10).
# VCTRL_FOUND is the held vctrl of zero line error at that code from the window bench's calibration
# runs at N = 20 (benches/window.py VCTRL_GUESS), where this bench's search for the windows' mean
# line error nearest zero starts. The held vctrl where the search stops moves dj_pp_ps by about a
# fifth of the line error left there (ss, before the slot was timed by the line: 1.987 ps at
# -0.53 ps), so the search starts where that error is nearest zero.
BAND_FOUND = {"tt": 5, "ss": 2, "ff": 10}
VCTRL_FOUND = {"tt": 0.4401, "ss": 0.4334, "ff": 0.4427}


def controls() -> dict:
    return {"en": 1, "step": 0, "preset": 0, "cp_en": 0,
            "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
            "rst_count": D.level_pwl([(T_REF0 + 0.10e-9, 0)], start=1),
            "inj_en": D.level_pwl([(T_REF0 + 0.05e-9, 1)])}


SAVES = ["v(ref_in)", "v(out)", "v(vreg)", "v(vdd)", "v(xdut.ref_p)", "v(xdut.fb_p)",
         "v(xdut.xring.s1p)", "v(xdut.sel_p)"]


def whole_deck(corner: str, rundir: Path, band: int, vctrl: float, ncyc: int, tstop: float,
               supply: str, ic: dict | None, title: str) -> str:
    """benches/deck.py's whole MDLL deck with vctrl held, the pump off and injection on; vdd from
    `supply` (a source value in place of {vdd})."""
    text = D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=TRIM,
                       ref=D.ref_pwl(T_REF0, ncyc, lambda k: R1_DELAY if k >= 1 else 0.0),
                       controls=controls(), tstop=tstop, saves=SAVES, vctrl_hold=vctrl, ic=ic,
                       title=title, extra=[".save " + " ".join(SAVES),
                                           # damped trapezoidal rule, as in the band bench
                                           ".options xmu=0.45"])
    if "Vdd vdd 0 {vdd}\n" not in text:
        raise spice.SpiceError("benches/deck.py no longer writes 'Vdd vdd 0 {vdd}'")
    return text.replace("Vdd vdd 0 {vdd}\n", f"Vdd vdd 0 {supply}\n", 1)


def circuit_only(text: str) -> str:
    """A deck without its analysis and its .save (the DC continuation keeps every node)."""
    i = text.find("\n.tran ")
    if i < 0:
        raise spice.SpiceError("no .tran line in the deck")
    return "".join(line for line in text[:i + 1].splitlines(keepends=True)
                   if not line.startswith(".save "))


def start_states(corner: str, rundir: Path, band: int, vctrl: float, temp: float,
                 vdd: float) -> dict[str, dict]:
    """DC states at the trough, nominal and crest supply (the line in reset, vctrl held)."""
    text = circuit_only(whole_deck(corner, rundir, band, vctrl, 1, 1e-9, "{vdd}", None, "start"))
    levels = [vdd - RIPPLE / 2, vdd, vdd + RIPPLE / 2]
    states = continuation_ic(text, rundir, temp, "vdd", levels)
    # the held vctrl, the reference and the controls come from their own sources
    keep = lambda s: {k: v for k, v in s.items() if k != "vctrl"}  # noqa: E731
    return {"trough": keep(states[0]), "nominal": keep(states[1]), "crest": keep(states[2])}


def run(corner: str, rundir: Path, band: int, vctrl: float, ncyc: int, supply: str, ic: dict,
        name: str) -> dict:
    tstop = T_REF0 + ncyc * TREF + R1_DELAY + T_TAIL
    text = whole_deck(corner, rundir, band, vctrl, ncyc + 1, tstop, supply, ic,
                      f"supply bench {name}: N = {N}, band {band}, vctrl held at {vctrl:.6f} V, "
                      f"vdd {supply}")
    return spice.run(text.replace("write run.raw", f"write {name}.raw"), rundir, name=name,
                     tstop=tstop)


def edges(d: dict, vdd: float) -> dict:
    """Reference (ref_in, kit buffer output), mux-input and output edges of one run."""
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"][t > T_REF0]))
    h = 0.1 * vreg
    ref = E.crossings(t, d["v(ref_in)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    mux_ref = E.crossings(t, d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=h)
    fb = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=h)
    s1_dn = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "fall", hysteresis=h)
    # out is taken at half the supply it runs from, ripple and all
    out = E.crossings(t, d["v(out)"] - d["v(vdd)"] / 2, 0.0, "rise", hysteresis=0.1 * vdd)
    # sel_p swings on the line's supply (the slot's driver runs from vreg)
    sel = E.crossings(t, d["v(xdut.sel_p)"], vreg / 2, "rise", hysteresis=h)
    ref, mux_ref = ref[ref > T_REF0 + TREF / 2], mux_ref[mux_ref > T_REF0 + TREF / 2]
    return {"ref": ref, "mux_ref": mux_ref, "fb": fb, "s1_dn": s1_dn, "out": out, "sel": sel}


def check_slots(e: dict, count: int) -> None:
    """Each of the first `count` reference edges at the mux must have a slot opened in the half
    cycle before it. Without the slot the mux never passes the reference, the line runs free and
    its edge errors are no measure of the ripple."""
    ref = e["mux_ref"][:count]
    if ref.size < count:
        raise MeasureError(f"{ref.size} reference edges at the mux after r0; {count} are needed")
    for k, r in enumerate(ref, start=1):
        if not np.any((e["sel"] > r - TREF / 2) & (e["sel"] <= r)):
            raise MeasureError(f"no select slot opened before reference edge r{k} "
                               f"({e['sel'].size} slot openings in the run): the line is not injected")


def free_error(d: dict, vdd: float) -> float:
    """The line's error estimated from its free-running period before the first slot opens:
    N / f - T_ref. It reads a few ps above the injected line's error, but it can be read at any
    error, also outside the capture range."""
    t = d["time"]
    e = edges(d, vdd)
    first_slot = e["sel"][0] if e["sel"].size else t[-1]
    fb = e["fb"]
    f = E.frequency(fb[(fb > T_FREE) & (fb < first_slot - TREF / N)])
    return N / f - TREF


def latency(d: dict, vdd: float) -> float:
    """Reference edge at ref_in to the injected rising edge of out, median over the cycles."""
    e = edges(d, vdd)
    inj = W.injected_edges(e["out"], e["s1_dn"], e["mux_ref"])
    k = min(inj.size, e["ref"].size)
    return float(np.median(inj[:k] - e["ref"][:k]))


def window_figures(d: dict, vdd: float, lat: float) -> dict:
    """Edge errors of the cycles from r(WINDOW_FIRST) to r(WINDOW_CYCLES), vreg's mean over them
    and the line error at the end of each (all after ordinary injections)."""
    e = edges(d, vdd)
    check_slots(e, WINDOW_CYCLES)
    count = WINDOW_CYCLES - WINDOW_FIRST
    ref = e["ref"][WINDOW_FIRST - 1:WINDOW_CYCLES]
    mux = e["mux_ref"][WINDOW_FIRST:WINDOW_CYCLES]
    if ref.size < count + 1 or mux.size < count:
        raise MeasureError(f"{e['ref'].size} reference edges after r0; {WINDOW_CYCLES} are needed")
    grid = C.grid_errors(e["out"], ref, N, lat, t_ref=TREF)
    if grid.shape[0] < count:
        raise MeasureError(f"{grid.shape[0]} whole reference cycles; {count} are needed")
    return {"grid": grid, "vreg": mean_between(d["time"], d["v(vreg)"], ref[0], ref[-1]),
            "error": float(np.mean(C.detector_errors(e["fb"], mux)))}


def parallel(jobs: int, calls: list) -> list:
    """The results of calls (functions of no argument), at most `jobs` of them running at a time.
    A call that raised raises here, once every call has ended."""
    if jobs <= 1 or len(calls) <= 1:
        return [c() for c in calls]
    with ThreadPoolExecutor(min(jobs, len(calls))) as ex:
        futures = [ex.submit(c) for c in calls]
        return [f.result() for f in futures]


# each window's vdd, held at the ripple's crest or trough
SIDES = {"crest": f"{{vdd+{RIPPLE / 2:.4f}}}", "trough": f"{{vdd-{RIPPLE / 2:.4f}}}"}


def windows(corner: str, rundir: Path, band: int, v0: float, ic: dict, vdd: float,
            jobs: int) -> tuple:
    """Crest and trough windows at the held vctrl whose mean line error over both is within
    ERROR_TOL (secant steps; a first step on the free-running error when the line starts outside
    the capture range). Each round runs its two windows side by side, each in its own folder.
    Returns vctrl, the latency and each window's figures."""
    history: list[tuple[float, float]] = []
    v = v0
    for k in range(SEARCH_ROUNDS):
        t0 = time.time()
        got = parallel(jobs, [lambda side=side: run(corner, rundir / side, band, v, WINDOW_CYCLES,
                                                     SIDES[side], ic[side], f"{side}{k}")
                              for side in SIDES])
        d = dict(zip(SIDES, got))
        free = free_error(d["crest"], vdd)
        if abs(free) > CAPTURE:
            # outside the capture range the injected error means nothing: step on the free line's
            print(f"# round {k}: vctrl {v * 1e3:.4f} mV, free-running error {free * 1e12:+.2f} ps "
                  f"({time.time() - t0:.0f} s)")
            v = v - free / SLOPE_GUESS
            continue
        lat = latency(d["crest"], vdd)
        win = {side: window_figures(d[side], vdd, lat) for side in d}
        err = (win["crest"]["error"] + win["trough"]["error"]) / 2
        history.append((v, err))
        print(f"# round {k}: vctrl {v * 1e3:.4f} mV, line error {err * 1e12:+.2f} ps "
              f"(crest {win['crest']['error'] * 1e12:+.2f}, trough {win['trough']['error'] * 1e12:+.2f}, "
              f"free-running {free * 1e12:+.2f} ps; {time.time() - t0:.0f} s)")
        if abs(err) <= ERROR_TOL:
            return v, lat, win
        if len(history) == 1:
            slope = SLOPE_GUESS
        else:
            (va, ea), (vb, eb) = history[-2], history[-1]
            slope = (eb - ea) / (vb - va)
            if not slope < 0:
                raise MeasureError(f"the line error does not fall as vctrl rises: {history}")
        v = v - err / slope
    raise MeasureError(f"no held vctrl within {ERROR_TOL * 1e12:.1f} ps after {SEARCH_ROUNDS} rounds: "
                       + ", ".join(f"{a * 1e3:.4f} mV {b * 1e12:+.2f} ps" for a, b in history))


def setup(args) -> tuple:
    cv = spice.corner_values(args.corner)
    corner, vdd, temp = cv["corner"], cv["vdd"], cv["temp"]
    # the loop bench's free-running runs (the band check) start as that bench starts them here
    loop.corner_setup(corner)
    rundir = (Path(args.rundir) if args.rundir else Path(os.environ["SIGNOFF_DIR"])
              if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "supply" /
              ((f"{corner}_whole" if args.whole else corner)
               + (f"_{spice.override_tag()}" if spice.override_tag() else "")))
    rundir = rundir.resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if args.jobs < 1:
        raise MeasureError(f"--jobs {args.jobs}: at least one ngspice run must be allowed")
    print(f"# supply bench, corner {corner} (vdd {vdd} V, {temp:g} C), transistors: whole MDLL deck, "
          f"pump off, vctrl held, injection on; N = {N}; {RIPPLE * 1e3:g} mV pk-pk, "
          f"{F_RIPPLE / 1e6:g} MHz on vdd; {args.jobs} ngspice runs at a time")
    band, v0, ic = first_point(corner, rundir, vdd, temp, args)
    print(f"# band {band}, first held vctrl {v0 * 1e3:.4f} mV")
    return corner, vdd, temp, rundir, band, v0, ic


def first_vctrl(args, band_run) -> float:
    """--vctrl, or vc_preset moved by the free-running line's error over the first slope guess."""
    if args.vctrl:
        return float(args.vctrl)
    return band_run.vctrl - (N / band_run.freq - TREF) / SLOPE_GUESS


def first_point(corner: str, rundir: Path, vdd: float, temp: float, args) -> tuple[int, float, dict]:
    """Band code, first held vctrl and the start states.

    --band sets the code (no check) and --vctrl the first vctrl. At a corner of BAND_FOUND the
    code found there before is checked (band_check) and the search starts at VCTRL_FOUND; with
    both known, the start states run beside the bias start, and run again only if the check
    finds another code. Elsewhere the loop bench's whole band search runs.
    """
    if args.band is not None:
        v0 = float(args.vctrl) if args.vctrl else loop.VC_PRESET
        return args.band, v0, start_states(corner, rundir, args.band, v0, temp, vdd)
    bias = lambda: D.bias_start(corner, rundir / "bias_start", loop.VC_PRESET, loop.GAIN)  # noqa: E731
    t0 = time.time()
    # the recorded code and vctrl are the corner's as signoff runs it, not with an override
    recorded = not spice.overrides()
    band, v0, ic = (BAND_FOUND.get(corner) if recorded else None), None, None
    if band is not None and (args.vctrl or corner in VCTRL_FOUND):
        v0 = float(args.vctrl) if args.vctrl else VCTRL_FOUND[corner]
        ic_bias, ic = parallel(args.jobs, [bias, lambda: start_states(corner, rundir, band, v0,
                                                                      temp, vdd)])
    else:
        ic_bias = bias()
    print(f"# bias start{' and start states' if ic else ''}: {time.time() - t0:.0f} s")
    t0 = time.time()
    if band is not None:
        found, runs = band_check(corner, rundir, ic_bias, vdd, band, args.jobs)
    else:
        found, runs = loop.band_search(corner, rundir / "band", ic_bias, vdd, args.jobs)
    for c in sorted(runs):
        r = runs[c]
        print(f"# free-running line, band {c}: {r.freq / 1e9:.4f} GHz at vctrl {r.vctrl * 1e3:.2f} mV "
              f"(vc_preset), vreg {r.vreg * 1e3:.2f} mV")
    print(f"# band {'check' if band is not None else 'search'}: {time.time() - t0:.0f} s")
    if found != band or v0 is None:
        v0 = first_vctrl(args, runs[found])
        ic = start_states(corner, rundir, found, v0, temp, vdd)
    return found, v0, ic


def band_check(corner: str, rundir: Path, ic: dict, vdd: float, band: int,
               jobs: int) -> tuple[int, dict]:
    """Whether `band` is still the code whose free-running line at vc_preset is nearest 5 GHz, as
    the loop bench's band search finds it (loop.band_search, the same runs). The bank is binary
    weighted, so the line's frequency falls as the code rises, and only the neighbour on 5 GHz's
    side of `band` can be nearer: band and band + 1 run side by side, band - 1 only if band runs
    below 5 GHz. The frequencies must fall with the code; if they do not, or another code is
    nearer, the whole band search runs. Returns the code and the runs (FreeRun by code)."""
    runs: dict = {}

    def free(codes: list[int]) -> None:
        codes = [c for c in codes if 0 <= c <= 31 and c not in runs]
        got = parallel(jobs, [lambda c=c: loop.free_run(corner, rundir / "band" / f"band_{c}", c,
                                                        ic, vdd) for c in codes])
        runs.update({r.band: r for r in got})

    free([band, band + 1])
    if runs[band].freq < loop.F_TARGET:
        free([band - 1])
    codes = sorted(runs)
    freqs = [runs[c].freq for c in codes]
    best = min(codes, key=lambda c: abs(runs[c].freq - loop.F_TARGET))
    if best == band and all(a > b for a, b in zip(freqs, freqs[1:])):
        print(f"# band {band} checked: nearest 5 GHz of codes {codes}")
        return band, runs
    print(f"# band {band} is not the code nearest 5 GHz here ("
          + ", ".join(f"{c}: {runs[c].freq / 1e9:.4f} GHz" for c in codes)
          + "): the whole band search runs")
    return loop.band_search(corner, rundir / "band", ic, vdd, jobs)


def windowed(args) -> int:
    t0 = time.time()
    try:
        corner, vdd, temp, rundir, band, v0, ic = setup(args)
        v, lat, win = windows(corner, rundir, band, v0, ic, vdd, args.jobs)
        dj = C.dj_pp_ps(win["crest"]["grid"], win["trough"]["grid"])
        psrr = ripple_rejection_db(RIPPLE, win["crest"]["vreg"] - win["trough"]["vreg"])
    except (spice.SpiceError, MeasureError) as exc:
        print(f"# FAILED: {exc}", file=sys.stderr)
        print(f"wall_s = {time.time() - t0:.1f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    print(f"vctrl_held_mv = {v * 1e3:.4f}")
    print(f"latency_ps = {lat * 1e12:.2f}")
    for side in ("crest", "trough"):
        w = win[side]
        print(f"# {side}: vreg {w['vreg'] * 1e3:.4f} mV, line error {w['error'] * 1e12:+.2f} ps, "
              f"edge errors {w['grid'].min() * 1e12:+.2f} to {w['grid'].max() * 1e12:+.2f} ps")
        print(f"{side}_vreg_mv = {w['vreg'] * 1e3:.4f}")
        print(f"{side}_dj_pp_ps = {C.dj_pp_ps(w['grid']):.3f}")
        # quasi-static: the two cycles of a window must repeat
        print(f"{side}_cycle_repeat_ps = {C.paired_difference_ps(w['grid'][-1], w['grid'][0]):.3f}")
    # the ripple's own share: each edge's error at the crest against the same edge at the trough
    print(f"ripple_dj_ps = {C.paired_difference_ps(win['crest']['grid'], win['trough']['grid']):.3f}")
    print(f"dj_pp_ps = {dj:.3f}")
    print(f"psrr_db = {psrr:.2f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"core_min = {spice.core_min():.2f}")
    return 0


def whole(args) -> int:
    t0 = time.time()
    try:
        corner, vdd, temp, rundir, band, v0, ic = setup(args)
        v, lat, _ = windows(corner, rundir, band, v0, ic, vdd, args.jobs)
        ncyc = args.cycles or int(WHOLE / TREF)
        supply = f"sin({{vdd}} {RIPPLE / 2} {F_RIPPLE:g} {T_REF0} 0 0)"
        d = run(corner, rundir, band, v, ncyc, supply, ic["nominal"], "whole")
        e = edges(d, vdd)
        check_slots(e, e["mux_ref"].size)
        # from the windows' first edge on
        grid = C.grid_errors(e["out"], e["ref"][WINDOW_FIRST - 1:], N, lat, t_ref=TREF)
        dj = C.dj_pp_ps(grid)
        t = d["time"]
        keep = t > T_REF0
        psrr = None
        if t[-1] - T_REF0 >= 1 / F_RIPPLE:
            psrr = tone_rejection_db(t[keep], d["v(vdd)"][keep], d["v(vreg)"][keep], F_RIPPLE)
    except (spice.SpiceError, MeasureError) as exc:
        print(f"# FAILED: {exc}", file=sys.stderr)
        print(f"wall_s = {time.time() - t0:.1f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    print(f"vctrl_held_mv = {v * 1e3:.4f}")
    print(f"latency_ps = {lat * 1e12:.2f}")
    print(f"cycles = {grid.shape[0]}")
    print(f"whole_dj_pp_ps = {dj:.3f}")
    if psrr is None:
        print("# whole_psrr_db not measured: the run spans less than one period of the ripple")
    else:
        print(f"whole_psrr_db = {psrr:.2f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"core_min = {spice.core_min():.2f}")
    (rundir / "whole.json").write_text(json.dumps({"corner": corner, "vctrl": v, "latency": lat,
                                                   "dj_pp_ps": dj, "psrr_db": psrr,
                                                   "grid_ps": (grid * 1e12).tolist()}))
    return 0


def main() -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--rundir", default=None)
    p.add_argument("--vctrl", default=None,
                   help="first guess of the held vctrl (V; default: VCTRL_FOUND at the corner)")
    p.add_argument("--band", type=int, default=None,
                   help="band code, not checked (default: BAND_FOUND checked, else the band search's)")
    p.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time (one thread each)")
    p.add_argument("--whole", action="store_true", help="the whole 1.2 us run instead of windows")
    p.add_argument("--cycles", type=int, default=None,
                   help="reference cycles of the whole run (default: 1.2 us)")
    p.add_argument("--nice", type=int, default=NICE,
                    help="priority step of this bench and its ngspice runs (default %(default)s)")
    spice.add_override_args(p)
    args = p.parse_args()
    spice.apply_override_args(args)
    # In the sign-off run this bench yields the processor to the loop bench, whose transistor runs
    # are the run's longest chain; its ngspice runs inherit the step.
    os.nice(args.nice)
    return whole(args) if args.whole else windowed(args)


if __name__ == "__main__":
    sys.exit(main())
