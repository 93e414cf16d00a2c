#!/usr/bin/env python3
"""Band bench: every band code of the free-running line, through the regulator, at the lock
window's ends (vreg 0.40 and 0.47 V), at one corner and temperature.

    python3 benches/band.py --corner tt --temp -40 [--jobs 2]
    python3 benches/band.py --plot doc/tuning_curves.png build/band/tt_-40/table.json ...

Two probes (codes 0 and 31 at the lowest and highest held vctrl) plan every run. The runs (at each
held vctrl, the codes in groups of neighbouring periods, each group at its own time step, the
longest in two halves) are then independent, and --jobs of them run side by side (one ngspice
thread each).
"""
from __future__ import annotations

import argparse
import json
import re
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from coldstart import continuation_ic, ic_lines  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.band import band_figures, segment_frequency, window_ends  # noqa: E402
from measure.edges import diff_crossings  # noqa: E402

BLOCKS = ["bias", "regulator", "ring", "out_buffer", "pfd"]
KIT = "BUFx2_ASAP7_75t_L"
CODES = list(range(32))
WINDOW = (0.40, 0.47)
# Three held vctrl values around the window: vreg sits a few mV from vctrl, and each code's
# frequency at vreg = 0.40 and 0.47 V is read between them (measure.band.window_ends).
VCTRL = (0.395, 0.435, 0.475)
EDGE = 30e-12
# A code takes effect a kit-buffer delay after its PWL edge; a line edge inside that delay still
# belongs to the old code, so the count starts T_SWITCH after the edge.
T_SWITCH = 60e-12
T_RELEASE = 50e-12
# The DC start has the line stopped, so the regulator meets a 1 mA step when the reset falls: its
# period error fell below 0.05% within 1.5 ns in the first runs at tt (doc/design-notes.md).
T_SETTLE = 1.5e-9
# The line's period is read on the rising crossings of each of its three differential stage pairs
# (out, pre, fb) and of their inverses: six phases about a sixth of a period apart (at most 0.18 of
# a period at ss, -40 C). After a change the earliest phase's first whole period is dropped and
# its next one counted, so a code needs at most 2.18 periods after its start; each code runs for
# PERIODS planned periods. (Counting on out's rising crossings alone needed up to 3 periods.)
PHASES = (("out_p", "out_n"), ("out_n", "out_p"), ("pre_p", "pre_n"), ("pre_n", "pre_p"),
          ("fb_p", "fb_n"), ("fb_n", "fb_p"))
PERIODS = 2.3
HYSTERESIS = 0.05
# Planned periods: the probes' periods interpolated linearly in the code (within 0.5% of the
# measured ones at every corner and temperature of the sign-off run), with this margin.
MARGIN = 1.03
# At most a fiftieth of the period a time step keeps the frequency within about 0.1%, and steps
# above 4 ps stopped in a kit buffer (6 ps at ff, -40 C, 8 ps at ss, -40 C). The codes are cut into
# runs of neighbouring periods, each at a fiftieth of its shortest period and at most TMAX_SLOW,
# with the fewest time steps in all (groups()).
STEPS_A_PERIOD = 50
TMAX_SLOW = 4e-12
TMAX_PROBE = 4e-12
# code 31's probe segment: 2.3 periods of up to 1.74 ns (1.36 ns at ss, -40 C, vctrl 0.395 V)
T_PROBE_31 = 4e-9
# the group with the most time steps at each held vctrl (the slow codes) runs in this many
# transients of about equal length
SLOW_PARTS = 2


def bits(code: int) -> list[int]:
    return [(code >> k) & 1 for k in range(5)]


def band_sources(segments: list[tuple[int, float, float]]) -> list[str]:
    """PWL sources for band0..4 (through kit buffers): each segment's code from its start."""
    lines = []
    for k in range(5):
        level = bits(segments[0][0])[k]
        points = [(0.0, level)]
        for code, start, *_ in segments[1:]:
            new = bits(code)[k]
            if new != level:
                points += [(start, level), (start + EDGE, new)]
                level = new
        pwl = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
        lines += [f"Vb{k} b{k}src 0 pwl({pwl})", f"Xb{k} 0 vdrv b{k}src band{k} {KIT}"]
    return lines


def circuit(corner: str, temp: float | None, kit: str, vctrl: float,
            segments: list[tuple[int, float, float]]) -> str:
    """The deck without its analysis: the corner, the five blocks, drivers, loads and wires.

    kit is the .include line of the kit cells (spice.kit_cells), written once for all runs."""
    wires = ["vreg", "nb_reg", "nb_cp", "vc_preset", "vctrl", "ref_p", "ref_n", "sel_p", "sel_n",
             "up", "upb", "dn", "dnb", "out_p", "out_n", "fb_p", "fb_n", "pre_p", "pre_n", "t1p", "t1n", "clk_int",
             "out", "hi", "lo",
             "rst_line", "band0", "band1", "band2", "band3", "band4", "bb", "early", "late", "ref_ok"]
    lines = [
        f"* band bench: vctrl held at {vctrl} V, band codes {[s[0] for s in segments]}",
        spice.header_text(corner, temp=temp), spice.netlist_text(BLOCKS).rstrip(),
        kit.rstrip(),
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl}",

        "* static levels, the reference held low, the line's reset",
        "Vhisrc hisrc 0 {vdd}", f"Xhi 0 vdrv hisrc hi {KIT}",
        "Vlosrc losrc 0 0", f"Xlo 0 vdrv losrc lo {KIT}",
        f"Xref 0 vdrv losrc ref_in {KIT}",
        f"Vrst rstsrc 0 pwl(0 {{vdd}} {T_RELEASE:.4e} {{vdd}} {T_RELEASE + EDGE:.4e} 0)",
        f"Xrst 0 vdrv rstsrc rst_line {KIT}",
        *band_sources(segments),

        "* the line and its neighbours; injection off, the pfd's window narrow",
        "Xbias vdd 0 ref_in hi lo nb_cp nb_reg vc_preset bias",
        "Xreg vdd 0 vctrl vreg nb_reg hi regulator",
        "Xring vreg 0 ref_p ref_n sel_p sel_n band0 band1 band2 band3 band4 rst_line out_p out_n "
        "fb_p fb_n pre_p pre_n t1p t1n ring",
        "Xobuf vdd 0 vreg out_p out_n out clk_int out_buffer",
        "Xpfd vdd 0 vreg ref_in lo clk_int lo fb_p fb_n pre_p pre_n t1p t1n lo lo band0 band1 band2 band3 "
        "band4 lo lo lo lo lo lo lo ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd",

        "* loads: the clock-tree root, and the counter's clock input (1.7-2.3 fF) on clk_int",
        "Cout out 0 {25f*cscale}",
        "Ccnt clk_int 0 {2f*cscale}",

        "* wires between blocks",
        "Cw_ref_in ref_in 0 {5f*wire*cscale}",
        *[f"Cw_{n} {n} 0 {{1f*wire*cscale}}" for n in wires],
    ]
    return "\n".join(lines) + "\n"


SAVED = " ".join(f"v({n})" for n in ("out_p", "out_n", "pre_p", "pre_n", "fb_p", "fb_n", "vreg"))


def transient(circuit_text: str, ic: str, tstop: float, tmax: float, name: str) -> str:
    # xmu = 0.45 damps the trapezoidal rule slightly: with pure trap, a static kit buffer's
    # extracted network rang until the step collapsed at ff, -40 C (4 ps); the line's frequency
    # moved by at most 0.1% against 1 ps steps (doc/design-notes.md)
    return (circuit_text + ic + f".save {SAVED}\n"
            f".tran {tmax:.3e} {tstop:.6e}\n.control\nset filetype=binary\noption method=trap\n"
            f"option xmu=0.45\noption abstol=1e-11\nrun\n"
            f"write {name}.raw {SAVED}\n.endc\n.end\n")


def gray_order(codes: list[int]) -> list[int]:
    """The codes in Gray-code order, so that most changes switch a single bit."""
    rank = {i ^ (i >> 1): i for i in range(32)}
    return sorted(codes, key=lambda c: rank[c])


def plan(codes: list[int], period: dict[int, float], first: float) -> list[tuple]:
    """Segments (code, start, stop, skip): code 0 until `first`, then the codes in Gray order.

    The first whole period after a change is dropped (skip = 1): in the first runs at tt, -40 C
    it was up to 3.5% off after a one-bit change and 12% after a five-bit one, and the next
    period was settled (doc/design-notes.md).
    """
    segments = [(0, 0.0, first, 0)]
    t = first
    for c in gray_order([c for c in codes if c != 0]):
        d = PERIODS * period[c] + EDGE + T_SWITCH
        segments.append((c, t, t + d, 1))
        t += d
    return segments


def line_frequency(d: dict, start: float, stop: float, skip: int,
                   min_periods: int = 1) -> dict:
    """The line's frequency in [start, stop] on the earliest of the six phases (PHASES).

    The phase whose rising crossing comes first after start is taken, and segment_frequency reads
    it (skip whole periods dropped, then min_periods counted) up to the crossing that ends them.
    In a settled line every phase has the same period: at ss, -40 C they agreed within 0.005%.
    """
    t = d["time"]
    best = None
    for p, n in PHASES:
        e = diff_crossings(t, d[f"v({p})"], d[f"v({n})"], "rise", HYSTERESIS)
        e = e[(e >= start) & (e <= stop)]
        if e.size >= skip + min_periods + 1 and (best is None or e[0] < best[0]):
            best = (e[0], e[skip + min_periods], p, n)
    if best is None:
        raise MeasureError(f"no phase of the line has {skip} + {min_periods} whole periods in "
                           f"{start:.4e}..{stop:.4e} s")
    _, end, p, n = best
    # the next crossing of that phase is more than a period later: the window ends between
    return segment_frequency(t, d[f"v({p})"], d[f"v({n})"], d["v(vreg)"], start,
                             min(stop, end + EDGE), skip=skip, min_periods=min_periods,
                             hysteresis=HYSTERESIS)


def measure_segments(d: dict, segments, codes, min_periods: int = 1) -> dict[int, dict]:
    out = {}
    for code, start, stop, skip in segments:
        if code not in codes:
            continue
        if start == 0.0:
            start = T_SETTLE
        out[code] = line_frequency(d, start + EDGE + T_SWITCH, stop, skip, min_periods)
    return out


def replan(d: dict, segments, period: dict[int, float]) -> dict[int, float]:
    """Planned periods after a run in which some code ran slower than planned: each code's longest
    interval between edges in its segment (or its whole segment, if it held fewer than two edges)
    with a margin, never less than the old plan."""
    edges = diff_crossings(d["time"], d["v(out_p)"], d["v(out_n)"], "rise", HYSTERESIS)
    new = dict(period)
    for code, start, stop, _ in segments:
        e = edges[(edges >= start) & (edges <= stop)]
        seen = np.diff(e).max() if e.size >= 2 else stop - start
        new[code] = max(period[code], 1.1 * seen)
    return new


def linear_plan(p0: float, p31: float) -> dict[int, float]:
    """Planned periods of every code from codes 0 and 31, linear in the code, with MARGIN."""
    return {c: MARGIN * (p0 + (p31 - p0) * c / 31) for c in CODES}


def split(codes: list[int], period: dict[int, float], parts: int) -> list[list[int]]:
    """The codes in Gray order, cut into `parts` runs of about equal planned length."""
    order = gray_order(codes)
    total = sum(period[c] for c in order)
    chunks: list[list[int]] = [[]]
    acc = 0.0
    for c in order:
        if acc >= total * len(chunks) / parts and len(chunks) < parts:
            chunks.append([])
        chunks[-1].append(c)
        acc += period[c]
    return [ch for ch in chunks if ch]


def tag(vctrl: float) -> str:
    return f"v{round(vctrl * 1000):03d}"


def step_of(codes: list[int], period: dict[int, float]) -> float:
    """A run's maximum step: a fiftieth of its shortest planned period, at most TMAX_SLOW."""
    return min(TMAX_SLOW, min(period[c] for c in codes) / STEPS_A_PERIOD)


def first_change(codes: list[int], period: dict[int, float]) -> float:
    """When a run's first change comes: after the settle and, if code 0 is measured, its periods."""
    return T_SETTLE + (PERIODS * period[0] + EDGE if 0 in codes else 0.3e-9)


def run_steps(codes: list[int], period: dict[int, float]) -> float:
    """A run's time steps, the measure of its CPU time: its length over its maximum step."""
    length = first_change(codes, period) + sum(PERIODS * period[c] + EDGE + T_SWITCH
                                       for c in codes if c != 0)
    return length / step_of(codes, period)


def groups(codes: list[int], period: dict[int, float]) -> list[list[int]]:
    """The codes cut into runs of neighbouring planned periods with the fewest time steps in all.

    Each run pays its settle but takes a step fitted to its own fastest code; the cut is found
    by dynamic programming over the codes sorted by planned period."""
    order = sorted(codes, key=lambda c: period[c])
    best = [0.0] + [float("inf")] * len(order)
    cut = [0] * (len(order) + 1)
    for j in range(1, len(order) + 1):
        for i in range(j):
            steps = best[i] + run_steps(order[i:j], period)
            if steps < best[j]:
                best[j], cut[j] = steps, i
    out = []
    j = len(order)
    while j:
        out.append(sorted(order[cut[j]:j]))
        j = cut[j]
    return out[::-1]


class Bench:
    def __init__(self, corner: str, temp: float, rundir: Path):
        self.corner, self.temp, self.rundir = corner, temp, rundir.resolve()
        self.header_temp = None if os.environ.get("SIGNOFF_HEADER") else temp
        self.ic: dict[float, str] = {}
        # the largest step a run may take: lowered for the later runs when a run's step collapsed
        self.step_cap = TMAX_SLOW
        # operating points still being found (futures), which a run at that vctrl waits for
        self.pending: dict[float, object] = {}
        # the kit cells and (standalone) ngspice's start-up file are written once, here, so that
        # runs side by side never read a file that another run is rewriting
        self.kit = spice.kit_cells([KIT], self.rundir)
        init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
        if not init.exists():
            env = spice._write_spiceinit(self.rundir)
            os.environ["SPICE_USERINIT_DIR"] = env["SPICE_USERINIT_DIR"]

    def start_state(self, vctrl: float, direct: bool = False) -> None:
        """The operating point at one held vctrl, by continuation in temperature (coldstart.py)."""
        if direct:
            self.ic[vctrl] = ""
            return
        text = circuit(self.corner, self.header_temp, self.kit, vctrl, [(0, 0.0, 1e-9, 0)])
        state, = continuation_ic(text, self.rundir, self.temp, name=f"start_{tag(vctrl)}")
        # vctrl's own source sets it; the band nets are the plan's
        self.ic[vctrl] = ic_lines(state, skip=("vctrl",))

    def run(self, vctrl: float, segments, tmax: float, name: str) -> dict:
        text = circuit(self.corner, self.header_temp, self.kit, vctrl, segments)
        tstop = segments[-1][2]
        step = min(tmax, self.step_cap)
        t0 = time.time()
        try:
            d = spice.run(transient(text, self.ic[vctrl], tstop, step, name), self.rundir,
                          name=name, tstop=tstop)
        except spice.SpiceError as exc:
            # at ff, -40 C a 4 ps step stopped once in a kit buffer where 3 ps ran through
            # (doc/design-notes.md): one more try at three quarters of the step, and the runs
            # started after this one take no larger step (at ff, -40 C most 4 ps runs stopped)
            log = self.rundir / f"{name}.log"
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            step *= 0.75
            self.step_cap = min(self.step_cap, step)
            print(f"# {name}: {exc}; run again with a {step * 1e12:.2f} ps step", flush=True)
            d = spice.run(transient(text, self.ic[vctrl], tstop, step, name),
                          self.rundir, name=name, tstop=tstop)
        print(f"# run {name}: {tstop * 1e9:.2f} ns at {step * 1e12:.2f} ps, "
              f"{time.time() - t0:.0f} s", flush=True)
        return d

    def probe(self, vctrl: float, direct: bool = False) -> dict[int, dict]:
        """Codes 0 and 31 at one held vctrl, from its operating point, to plan the runs. Code 31
        is measured as in the runs (4 ps steps, one period dropped after the change), so this is
        its figure at that vctrl; code 0 runs here at 4 ps, coarser than a fiftieth of its period
        at ff, so it only plans."""
        self.start_state(vctrl, direct)
        first = T_SETTLE + 0.6e-9
        segments = [(0, 0.0, first, 0), (31, first, first + T_PROBE_31, 1)]
        d = self.run(vctrl, segments, TMAX_PROBE, f"probe_{tag(vctrl)}")
        return measure_segments(d, segments, (0, 31))

    def tasks(self, plans: dict[float, dict[int, float]],
              done: dict[float, set[int]]) -> list[tuple]:
        """Every run as (vctrl, codes, planned periods, name): at each held vctrl the codes not in
        done[vctrl], in the groups of groups(); the group with the most steps is cut into
        SLOW_PARTS runs, so that the longest run is not much more than the others."""
        out = []
        for v in VCTRL:
            period = plans[v]
            cut = groups([c for c in CODES if c not in done.get(v, ())], period)
            longest = max(range(len(cut)), key=lambda k: run_steps(cut[k], period))
            for k, group in enumerate(cut):
                parts = split(group, period, SLOW_PARTS) if k == longest else [group]
                for j, part in enumerate(parts):
                    out.append((v, part, period, f"{tag(v)}_g{k + 1}" + (f"_{j + 1}" if j else "")))
        return out

    @staticmethod
    def cost(task: tuple) -> float:
        return run_steps(task[1], task[2])

    def sweep(self, task: tuple) -> dict[int, dict]:
        """One run: code 0 first, then the task's codes in Gray order (code 0 counted if listed)."""
        vctrl, group, period, name = task
        if vctrl in self.pending:
            self.pending[vctrl].result()
        tmax = step_of(group, period)
        first = first_change(group, period)
        for attempt in range(2):
            segments = plan(group, period, first)
            print(f"# run {name}: codes {' '.join(str(c) for c in gray_order(group))}",
                  flush=True)
            d = self.run(vctrl, segments, tmax, name)
            try:
                m = measure_segments(d, segments, group)
                break
            except MeasureError as exc:
                if attempt == 1:
                    raise
                print(f"# {name}: {exc}; the run is repeated with the periods it showed",
                      flush=True)
                period = replan(d, segments, period)
        return {c: m[c] for c in group}


def figures(table: dict[int, list[dict]]) -> dict:
    ends = {c: window_ends(VCTRL, [p["vreg"] for p in table[c]], [p["f"] for p in table[c]],
                           WINDOW) for c in CODES}
    f_lo = np.array([ends[c]["f"][0] for c in CODES])
    f_hi = np.array([ends[c]["f"][1] for c in CODES])
    return {"ends": ends, "band": band_figures(f_lo, f_hi, *WINDOW)}


def main_run(args) -> int:
    t0 = time.time()
    cv = spice.corner_values(args.corner)
    corner = cv["corner"]
    temp = float(args.temp) if args.temp is not None else cv["temp"]
    rundir = (Path(args.rundir) if args.rundir else
              Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else
              ROOT / "build" / "band" / (f"{corner}_{temp:g}"
                                         + (f"_{spice.override_tag()}" if spice.override_tag() else "")))
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"# band bench, corner {corner} (vdd {cv['vdd']} V, {temp:g} C, cscale {cv['cscale']}, "
          f"wire {cv['wire']}), transistors: bias, regulator, ring, out_buffer, pfd; vctrl held at "
          f"{', '.join(str(v) for v in VCTRL)} V")
    try:
        bench = Bench(corner, temp, rundir)
        ends = (VCTRL[0], VCTRL[-1])
        if args.jobs < 1:
            raise ValueError(f"--jobs {args.jobs}: at least one run at a time")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            try:
                # the two probes from their operating points side by side; the other operating
                # points are found next, before any run (the pool takes its work in order)
                found = {v: pool.submit(bench.probe, v, args.direct_op) for v in ends}
                bench.pending = {v: pool.submit(bench.start_state, v, args.direct_op)
                                 for v in VCTRL if v not in ends}
                probes = {v: f.result() for v, f in found.items()}
                for v in ends:
                    print(f"# probe at vctrl {v} V: code 0 {1e12 / probes[v][0]['f']:.1f} ps, "
                          f"code 31 {1e12 / probes[v][31]['f']:.1f} ps", flush=True)
                plans = {v: linear_plan(1 / probes[v][0]["f"], 1 / probes[v][31]["f"])
                         for v in ends}
                # the held vctrl between them: the geometric mean of the two plans, which was 2-4%
                # longer than the measured periods at every corner (ln f is concave in vctrl)
                for v in VCTRL[1:-1]:
                    plans[v] = {c: (plans[ends[0]][c] * plans[ends[1]][c]) ** 0.5 for c in CODES}
                # code 31 at the probed vctrl is the probe's; longest runs first, each started as
                # soon as a job is free, but the first at a vctrl whose operating point is ready
                # (the job free first would otherwise wait for the other one to find it)
                tasks = sorted(bench.tasks(plans, {v: {31} for v in ends}), key=bench.cost,
                               reverse=True)
                ready = next((k for k, t in enumerate(tasks) if t[0] not in bench.pending), 0)
                tasks.insert(0, tasks.pop(ready))
                results = list(pool.map(bench.sweep, tasks))
            except BaseException:
                # a failed run fails the bench: the runs not yet started are dropped
                pool.shutdown(wait=True, cancel_futures=True)
                raise
        table: dict[int, list[dict]] = {c: [] for c in CODES}
        for v in VCTRL:
            m: dict[int, dict] = {31: probes[v][31]} if v in ends else {}
            for task, r in zip(tasks, results):
                if task[0] == v:
                    m.update(r)
            missing = sorted(set(CODES) - set(m))
            if missing:
                raise MeasureError(f"codes {missing} were not run at vctrl {v} V")
            for c in CODES:
                table[c].append(m[c])
        fig = figures(table)
    except (spice.SpiceError, MeasureError, ValueError) as exc:
        print(f"# FAILED: {exc}", file=sys.stderr)
        print(f"wall_s = {time.time() - t0:.1f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1

    ends, b = fig["ends"], fig["band"]
    for c in CODES:
        pts = "  ".join(f"{p['f'] / 1e9:.4f} GHz at {p['vreg'] * 1e3:.2f} mV" for p in table[c])
        print(f"# code {c:2d}: {pts}")
    for c in CODES:
        print(f"f_lo_c{c:02d}_ghz = {ends[c]['f'][0] / 1e9:.5f}")
        print(f"f_hi_c{c:02d}_ghz = {ends[c]['f'][1] / 1e9:.5f}")
        print(f"kv_lo_c{c:02d} = {ends[c]['kv'][0]:.4f}")
        print(f"kv_hi_c{c:02d} = {ends[c]['kv'][1]:.4f}")
    lo, hi = b["worst_pair"]
    print(f"# least overlap between codes {lo} and {hi}")
    print(f"overlap_pair_low_code = {lo}")
    print(f"fmin_ghz = {b['fmin_ghz']:.5f}")
    print(f"fmax_ghz = {b['fmax_ghz']:.5f}")
    print(f"overlap_pct = {b['overlap_pct']:.3f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"core_min = {spice.core_min():.2f}")
    (rundir / "table.json").write_text(json.dumps({
        "corner": corner, "temp": temp, "vctrl": VCTRL, "window": WINDOW, "wire": cv["wire"],
        "command": " ".join(["python3", "benches/band.py", "--corner", corner, "--temp", f"{temp:g}"]
                            + ([f"--wire {cv['wire']:g}"] if spice.overrides().get("wire") else [])),
        "codes": {c: {"vreg": [p["vreg"] for p in table[c]], "f": [p["f"] for p in table[c]],
                      "f_ends": ends[c]["f"].tolist(), "kv_ends": ends[c]["kv"].tolist()}
                  for c in CODES},
        "fmin_ghz": b["fmin_ghz"], "fmax_ghz": b["fmax_ghz"], "overlap_pct": b["overlap_pct"]},
        indent=1))
    return 0


def table_wire(path: Path, d: dict) -> float:
    """A table's wire factor: its own field, else its run folder's override tag (build/band/
    <corner>_<temp>_..._wire<W>), else 1 (the corner's, as in the sign-off run's folders)."""
    if "wire" in d:
        return float(d["wire"])
    m = re.search(r"_wire([0-9.]+)$", path.parent.name)
    return float(m.group(1)) if m else 1.0


def plot(tables: list[Path], out: Path) -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = [json.loads(p.read_text()) for p in tables]
    wires = [table_wire(p, d) for p, d in zip(tables, data)]
    cols = len(data) if len(data) <= 3 else (len(data) + 1) // 2
    rows = (len(data) + cols - 1) // cols
    fig, axes = plt.subplots(rows, cols, figsize=(5.2 * cols, 4.3 * rows), sharey=True, squeeze=False)
    for ax, d, w in zip(axes.flat, data, wires):
        cmap = plt.get_cmap("viridis")
        for c, row in d["codes"].items():
            color = cmap(int(c) / 31)
            ax.plot(np.array(row["vreg"]) * 1e3, np.array(row["f"]) / 1e9, "-o", ms=2.5, lw=0.9,
                    color=color)
        for end in d["window"]:
            ax.axvline(end * 1e3, color="0.6", lw=0.8, ls="--")
        ax.axhline(2.5, color="tab:red", lw=0.8)
        ax.axhline(5.0, color="tab:red", lw=0.8)
        ax.set_title(f"{d['corner']}, {d['temp']:g} C, wire {w:g}: fmin {d['fmin_ghz']:.2f}, fmax "
                     f"{d['fmax_ghz']:.2f} GHz, overlap {d['overlap_pct']:.0f}%", fontsize=9)
        ax.set_xlabel("vreg (mV), measured")
        ax.grid(alpha=0.3)
    for ax in axes.flat[len(data):]:
        ax.set_visible(False)
    for r in range(rows):
        axes[r][0].set_ylabel("line frequency (GHz)")
    cmds = "; ".join(d["command"] + ("" if "wire" in d or w == 1 else f" --wire {w:g}")
                     for d, w in zip(data, wires))
    fig.suptitle("Band codes 0 (top) to 31, transistors (schematic, pre-layout)\n"
                 + "\n".join(cmds[i:i + 150] for i in range(0, len(cmds), 150)), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=65)
    print(f"# wrote {out}")
    return 0


def main() -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default=None, help="temperature (C); default: the corner's")
    p.add_argument("--rundir", default=None)
    p.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side (default 2)")
    p.add_argument("--plot", default=None, help="write the tuning curves of the given tables here")
    p.add_argument("--direct-op", action="store_true",
                   help="start from ngspice's own operating point (fails at ss and ff, -40 C)")
    p.add_argument("tables", nargs="*", type=Path)
    spice.add_override_args(p)
    args = p.parse_args()
    spice.apply_override_args(args)
    if args.plot:
        if not args.tables:
            print("# FAILED: --plot needs the table.json files of band runs", file=sys.stderr)
            return 1
        return plot(args.tables, Path(args.plot))
    return main_run(args)


if __name__ == "__main__":
    sys.exit(main())
