#!/usr/bin/env python3
"""Model bench: block runs at one corner, the fit (model.params.Fit), then the phase-domain model.

    python3 benches/model.py [--corner tt] [--plot doc/phase_noise.png] [--jobs 2]

The block runs are independent decks; --jobs of them run at a time (one ngspice thread each), and
as many of the logic's cold starts (block_runs gives the order). The band table is cut into --jobs
runs, each from rest; that moves its periods by about 1e-4, as much as ngspice's own spread between
runs (doc/design-notes.md, "Model bench: run time").
"""
from __future__ import annotations

import argparse
import itertools
import math
import multiprocessing
import os
import re
import sys
import time
import tomllib
from concurrent.futures import Executor, ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NICE = 10               # priority step beside the loop bench (main)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import ac as AC  # noqa: E402
from measure import blockfit as BF  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import loop as ML  # noqa: E402
from measure import noise as MN  # noqa: E402
from model import noise as NZ  # noqa: E402
from model import operating as OP  # noqa: E402
from model import transfer as TF  # noqa: E402
from model import zdomain as Z  # noqa: E402
from model.params import GAIN_CODES, TRIM_CODES, Fit, FitError  # noqa: E402

FREF = 250e6
EDGE = 30e-12
LEVELS = (0.40, 0.42, 0.44, 0.46, 0.48)    # vctrl points of the band table: the lock window and vc_step's +-10 mV
DENSE_LEVEL = 0.44
DENSE_CODES = (0, 1, 2, 3, 4, 5, 6, 8, 12, 16, 20, 24, 31)
SPARSE_CODES = (2, 8, 12, 16, 24)
N_RANGE = tuple(range(10, 21))
COUNT_ERRORS = (-1, 0, 1)   # fbdiv edges off in the kv count at the step level
LINE_STEP = "2p"          # 100 points a 5 GHz period: frequency runs
KICK_STEP = "1p"          # 200 points a 5 GHz period: the kick run (2 ps moved the white sum by 1.3%)
FIRST_SETTLE = 5e-9       # the line's start and the regulator's slow tail (Rz Cdec) from rest
LEVEL_SETTLE = 2.5e-9     # after a vctrl step of 20 mV or less: the tail's share is below 0.05%
CODE_SETTLE_PERIODS = 1.5
SPEED = {"tt": 1.0, "ss": 1.37, "ff": 0.8}   # line period against tt's, from the band runs
MEASURE_PERIODS = 1
KV_DELTA = 5e-3           # kv at a point from vctrl +- this
KICKS = 36                # charge kicks in the kick run, taking the probed nodes in turn
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 1e-12
KICK_START = 1.5e-9       # the vreg tail moves both runs alike, so the kicks need not wait for it
# stage 1 (the mux, no bank), stage 2 (standing for stage 3 too) and stage 4 (fb_n = s4p), both banked
PROBED = {"s1p": 2, "out_p": 4, "fb_n": 2}       # node: the stage nodes it stands for
STAGE_NODES = ("s1p", "s1n", "out_p", "out_n", "pre_p", "pre_n", "fb_p", "fb_n")
SETTLE_TOL = 1e-3         # vc_preset and its step are settled within 1 mV
T_POWER_UP, T_STEP_UP, T_SETTLE_END = 5e-9, 700e-9, 1.3e-6
# The pump's on-time in lock (the detector's reset overlap) is not measured here: 62 ps is the overlap
# recorded by the first whole-loop run at tt (doc/design-notes.md); the pump's noise scales with it.
T_ON = 62e-12
# The reference path (the pfd's reference buffer and trim stage, the mux branch) is not simulated for
# noise: its jitter is estimated as REF_STAGES line stage transitions of the line's own white noise.
REF_STAGES = 6
OFFSET_NOMINAL = 0.0
TRIM_STEP_NOMINAL = 10e-12 / 64
# The pump's pulse runs: the whole deck with vctrl held (benches/loop.py's held run: the pfd drives
# the pump from the line's and the reference's own edges, the bias cell clocked by the reference),
# at the lock point and at the vctrl values that put the detector error this far above and below it:
# the loop bench's reference step, so the chords are those of a step's first correction.
PULSE_ERROR = 40e-12
VC_PRESET = 0.44          # vctrl of the bias and pump starting state (deck.bias_start), as the loop bench's
# The pulse runs start from the bias cell and the pump clocked this long by the 250 MHz reference from
# deck.bias_start's state (its switched capacitor averaged), so that the held runs see the clocked
# bias cell's own settled state, not the averaged one (a held run lasts 12 ns; the bias cell settles
# over about a microsecond). The run ends 0.5 ns after a falling reference edge, as a held deck's
# reference starts low, and nb_cp's drift over its last CLOCKED_TAIL is printed.
CLOCKED_SETTLE = 0.6e-6
CLOCKED_TAIL = 200e-9
CLOCKED_DRIFT_TOL = 1e-3  # nb_cp may move at most this (V) over the last CLOCKED_TAIL

# abstol 10 pA: at 1 pA the kit cells' extracted networks take 10-20 Newton iterations a point.
# rshunt 1e11 ohm (10 pA at 1 V) on every node: the bias cell's averaged copy (the switched capacitor's
# node) and the pfd's trim bank leave nodes with no DC path, and their operating points fail without it.
OPTIONS = ["option abstol=1e-11", "option rshunt=1e11"]

# The ring's and the pfd's ports that this bench drives; a port not named here stops the bench.
RING_NETS = {"vreg": "vline", "vss": "0", "ref_p": "lo", "ref_n": "vline", "sel_p": "lo",
             "sel_n": "hi", "rst": "rst", "out_p": "out_p", "out_n": "out_n", "fb_p": "fb_p",
             "fb_n": "fb_n", "pre_p": "pre_p", "pre_n": "pre_n", "t1p": "t1p", "t1n": "t1n",
             **{f"band{k}": f"band{k}" for k in range(5)},
             **{n: n for n in STAGE_NODES}}
PFD_DRIVEN = ("fb_p", "fb_n", "pre_p", "pre_n", "t1p", "t1n")


class BenchError(RuntimeError):
    """A block run whose result can't be used."""


def netlist_source() -> str:
    """The blocks' subcircuit text, as the decks include it."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return Path(env).read_text()
    return "\n".join((ROOT / "analog" / f"{b}.sp").read_text() for b in spice.BLOCKS)


def subckt(text: str, name: str) -> tuple[list[str], str]:
    """(ports, whole text) of a subcircuit, continuation lines joined."""
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    body = m.group(0)
    head = re.match(r"\.subckt[^\n]*(\n\+[^\n]*)*", body, re.IGNORECASE).group(0)
    words = head.replace("\n+", " ").split()
    return [w for w in words[2:] if "=" not in w], body


def instance(text: str, block: str, inst: str, nets: dict[str, str]) -> str:
    ports, _ = subckt(text, block)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{block} has ports this bench does not drive: {missing}")
    return f"X{inst} {' '.join(nets[p] for p in ports)} {block}"


def ring_probe(text: str) -> str:
    """The ring with its inner stage nodes (s1p, s1n) brought out as ports: the kicks and the
    frozen bias points need them."""
    ports, body = subckt(text, "ring")
    inner = [n for n in STAGE_NODES if n not in ports]
    head = re.match(r"\.subckt[^\n]*(\n\+[^\n]*)*", body, re.IGNORECASE).group(0)
    for n in inner:
        if not re.search(rf"\b{n}\b", body[len(head):]):
            raise BenchError(f"the ring has no node {n}")
    new_head = ".subckt ring_probe " + " ".join(ports + inner)
    return new_head + body[len(head):].replace(".ends ring", ".ends ring_probe", 1) + "\n"


def run_time(x: float) -> str:
    return f"{x:.7e}"


def code_pwl(changes: list[tuple[float, int]], bit: int) -> str:
    pts = [(0.0, (changes[0][1] >> bit) & 1)]
    for (t, code), (_, before) in zip(changes[1:], changes[:-1]):
        pts += [(t, (before >> bit) & 1), (t + EDGE, (code >> bit) & 1)]
    return "pwl(" + " ".join(f"{run_time(t)} {{{v}*vdd}}" for t, v in pts) + ")"


def level_pwl(changes: list[tuple[float, float]]) -> str:
    pts = [(0.0, changes[0][1])]
    for (t, v), (_, before) in zip(changes[1:], changes[:-1]):
        pts += [(t, before), (t + EDGE, v)]
    return "pwl(" + " ".join(f"{run_time(t)} {v:.6f}" for t, v in pts) + ")"


# pfd load

def pfd_input_charge(corner: str, rundir: Path, vreg: float) -> dict[str, float]:
    """Charge over swing (F) that the pfd takes on each line input it shares with the ring, from a
    short pfd run (inputs swung 0 -> vreg -> 0 in 30 ps by the bench's sources)."""
    text = netlist_source()
    ring_ports, _ = subckt(text, "ring")
    pfd_ports, _ = subckt(text, "pfd")
    driven = [p for p in PFD_DRIVEN if p in ring_ports and p in pfd_ports]
    rundir.mkdir(parents=True, exist_ok=True)
    nets = {"vdd": "vdd", "vss": "0", "vreg": "vreg"}
    for p in pfd_ports:
        if p in driven:
            nets[p] = p
        elif re.fullmatch(r"(ref_in|tc|clk_int|fbdiv|en_inj|wide|trim\d|band\d)", p):
            nets[p] = "lo"
        elif p not in nets:
            nets[p] = f"o_{p}"
    lines = ["* model bench: the pfd's load on the line", spice.header_text(corner),
             spice.netlist_text(), spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir),
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", *D.TIES, f"Vreg vreg 0 {vreg}"]
    rise = f"pwl(0 0 100p 0 130p {vreg} 300p {vreg} 330p 0)"
    fall = f"pwl(0 {vreg} 100p {vreg} 130p 0 300p 0 330p {vreg})"
    for p in driven:
        lines.append(f"Vin_{p} {p} 0 {rise if p.endswith('_p') else fall}")
    # From rest (uic): the pfd's operating point at ff, -40 C does not converge even with stepping;
    # its gates settle long before the first input edge at 100 ps.
    lines += [instance(text, "pfd", "pfd", nets), ".tran 0.5p 500p uic", ".control",
              "set filetype=binary", "option method=trap", *OPTIONS, "run",
              "write run.raw " + " ".join(f"i(vin_{p})" for p in driven), ".endc", ".end"]
    d = spice.run("\n".join(lines) + "\n", rundir, tstop=500e-12)
    out = {}
    for p in driven:
        first, second = (90e-12, 250e-12), (290e-12, 450e-12)
        rising = (first, second) if p.endswith("_p") else (second, first)
        q_up, q_down = BF.edge_charges(d["time"], -d[f"i(vin_{p})"], *rising)
        out[p] = BF.charge_capacitance(q_up, q_down, vreg)
    return out


# line runs: the ring through the regulator

def line_deck(corner: str, rundir: Path, changes: list[tuple[float, float, int]], tstop: float,
              loads: dict[str, float], tstep: str, saves: list[str], probe: bool = False,
              kicks: list[tuple[float, str]] | None = None, title: str = "line") -> str:
    """The ring on the regulator's vreg (bias cell for nb_reg, ref held low), loaded by the output
    buffer (driving 25 fF and the counter's clock input) and by the pfd's measured input charge.

    changes: (time, vctrl, band code) from time 0 on; vctrl comes from the bench's source, the
    band bits through kit buffers with 30 ps edges. The ring's reset is released at 100 ps.
    kicks: (time, node) charge kicks of KICK_CHARGE into a stage node (probe=True).
    """
    text = netlist_source()
    rundir.mkdir(parents=True, exist_ok=True)
    lines = [f"* model bench: {title}", spice.header_text(corner), spice.netlist_text(),
             spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir),
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", *D.TIES,
             f"Vc vctrl 0 {level_pwl([(t, v) for t, v, _ in changes])}",
             "Vrsts rsts 0 pwl(0 {vdd} 100p {vdd} 130p 0)", "Xrst 0 vdrv rsts rst BUFx2_ASAP7_75t_L"]
    for k in range(5):
        lines += [f"Vb{k} b{k}s 0 {code_pwl([(t, c) for t, _, c in changes], k)}",
                  f"Xb{k} 0 vdrv b{k}s band{k} BUFx2_ASAP7_75t_L"]
    bias_nets = {"vdd": "vdd", "vss": "0", "ref": "lo", "en": "hi", "step": "lo", "nb_cp": "nb_cp",
                 "nb_reg": "nb_reg", "vc_preset": "vc_preset"}
    reg_nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vreg": "vreg", "nb_reg": "nb_reg", "en": "hi"}
    lines += [instance(text, "bias", "bias", bias_nets), instance(text, "regulator", "reg", reg_nets),
              "* the line's current through an ammeter", "Vam vreg vline 0"]
    ring_ports, _ = subckt(text, "ring")
    if probe:
        lines.append(ring_probe(text).rstrip())
        ports, _ = subckt(ring_probe(text), "ring_probe")
        lines.append(f"Xring {' '.join(RING_NETS[p] for p in ports)} ring_probe")
    else:
        lines.append(instance(text, "ring", "ring", RING_NETS))
    obuf = {"vdd": "vdd", "vss": "0", "vreg": "vreg", "in_p": "out_p", "in_n": "out_n", "out": "out",
            "clk_int": "clk_int"}
    lines += [instance(text, "out_buffer", "obuf", obuf), "Cout out 0 {25f*cscale}",
              "* the counter's clock input", "Ccnt clk_int 0 {3f*cscale}"]
    for p, c in loads.items():
        lines.append(f"Cpfd_{p} {p} 0 {c:.4e}")
    for net in ["vctrl", "vreg", "out_p", "out_n", "clk_int", "out"] + [p for p in PFD_DRIVEN if p in ring_ports]:
        lines.append(f"Cw_{net} {net} 0 {{1f*wire*cscale}}")
    for p in ("pre_p", "pre_n", "t1p", "t1n"):
        if p not in ring_ports:
            continue
        if p not in loads:
            raise BenchError(f"the ring's output {p} has no measured pfd load")
    if kicks:
        for node in sorted({n for _, n in kicks}):
            pts = ["0 0"]
            for t, n in kicks:
                if n == node:
                    pts.append(f"{run_time(t)} 0 {run_time(t + KICK_WIDTH / 2)} {KICK_CHARGE / KICK_WIDTH * 2:.6e} "
                               f"{run_time(t + KICK_WIDTH)} 0")
            lines.append(f"Ikick_{node} 0 {node} pwl({' '.join(pts)})")
    lines += [f".tran {tstep} {run_time(tstop)}", ".control", "set filetype=binary",
              "option method=trap", *OPTIONS, "run", "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_schedule(points: list[tuple[float, int]], period_guess) -> tuple[list, list, float]:
    """Changes and measurement windows for a list of (vctrl, code) points, in order.

    A new vctrl waits LEVEL_SETTLE (FIRST_SETTLE at the start); a new code CODE_SETTLE_PERIODS
    line periods; each point is then measured over the whole periods in MEASURE_PERIODS + 1
    estimated periods (at least 0.4 ns).
    period_guess(v, code) sizes the windows.
    """
    changes, windows = [], []
    t = 0.0
    v_prev = None
    for v, code in points:
        p = period_guess(v, code)
        settle = FIRST_SETTLE if v_prev is None else (LEVEL_SETTLE if v != v_prev else CODE_SETTLE_PERIODS * p)
        changes.append((t, v, code))
        start = t + settle
        end = start + max((MEASURE_PERIODS + 1) * p, 0.4e-9)
        windows.append((start, end, v, code))
        t, v_prev = end, v
    return changes, windows, t + 20e-12


def guess_period(corner: str, v: float, code: int) -> float:
    """A period estimate with 30% to spare, to size the windows: the tt line runs 100 ps + 16.5 ps
    a code at 0.44 V, about exp(6 (0.44 - v)) times that elsewhere, and SPEED[corner] times it at
    the other corners."""
    return (100e-12 + 16.5e-12 * code) * math.exp(6 * (0.44 - v)) * SPEED.get(corner, 1.5) * 1.3


def run_line_points(corner: str, rundir: Path, points, loads, title: str) -> list[dict]:
    changes, windows, tstop = window_schedule(points, lambda v, c: guess_period(corner, v, c))
    text = line_deck(corner, rundir, changes, tstop, loads, LINE_STEP,
                     ["v(out_p)", "v(vreg)", "i(vam)"], title=title)
    d = spice.run(text, rundir, tstop=tstop)
    t = d["time"]
    vline = float(np.median(d["v(vreg)"]))
    up = E.crossings(t, d["v(out_p)"], vline / 2, "rise", hysteresis=0.1 * vline)
    out = []
    for start, end, v, code in windows:
        e = up[(up >= start) & (up <= end)]
        f = E.frequency(e, min_periods=MEASURE_PERIODS)
        out.append({"vctrl": v, "code": code, "f": f,
                    "vreg": BF.mean_between(t, d["v(vreg)"], start, end),
                    "i_line": BF.mean_between(t, d["i(vam)"], start, end)})
    return out


def split_points(corner: str, points: list[tuple[float, int]], parts: int) -> list[list[tuple[float, int]]]:
    """The points cut into at most `parts` runs of consecutive points, each run its own process
    from rest (FIRST_SETTLE again), with the longest run as short as it can be. Consecutive points
    stay consecutive, so no run steps vctrl by more than the list does."""
    guess = lambda v, c: guess_period(corner, v, c)  # noqa: E731
    parts = max(1, min(parts, len(points)))
    best, best_len = [list(points)], window_schedule(list(points), guess)[2]
    for cuts in itertools.combinations(range(1, len(points)), parts - 1):
        runs = [list(points[a:b]) for a, b in zip((0, *cuts), (*cuts, len(points)))]
        length = max(window_schedule(r, guess)[2] for r in runs)
        if length < best_len:
            best, best_len = runs, length
    return best


def run_line_parts(pool: Executor, parts: int, corner: str, rundir: Path, points, loads,
                   title: str) -> list[dict]:
    """run_line_points over the runs of split_points(parts), each a job of the pool; the results in
    the points' order. One run keeps rundir itself; several take rundir/part<k>."""
    runs = split_points(corner, points, parts)
    dirs = [rundir] if len(runs) == 1 else [rundir / f"part{k}" for k in range(len(runs))]
    futures = [pool.submit(run_line_points, corner, d, r, loads, f"{title}, part {k + 1} of {len(runs)}")
               for k, (d, r) in enumerate(zip(dirs, runs))]
    return [x for f in futures for x in f.result()]


def band_table(corner: str, rundir: Path, loads, pool: Executor, parts: int) -> tuple[BF.BandFit, list[dict]]:
    points = []
    for v in LEVELS:
        points += [(v, c) for c in (DENSE_CODES if v == DENSE_LEVEL else SPARSE_CODES)]
    res = run_line_parts(pool, parts, corner, rundir, points, loads, "band table")
    dense = [(r["code"], 1 / r["f"]) for r in res if r["vctrl"] == DENSE_LEVEL]
    sparse: dict[float, tuple[list, list]] = {}
    for r in res:
        if r["vctrl"] != DENSE_LEVEL:
            sparse.setdefault(r["vctrl"], ([], []))
            sparse[r["vctrl"]][0].append(r["code"])
            sparse[r["vctrl"]][1].append(1 / r["f"])
    codes, periods = zip(*dense)
    fit = BF.fit_band_table(DENSE_LEVEL, codes, periods, sparse)
    levels = list(fit.levels)
    for r in res:
        r["fit_error"] = fit.period(r["code"], levels.index(r["vctrl"])) * r["f"] - 1
    return fit, res


def operating_point(corner: str, rundir: Path, loads, band: int, vctrl: float) -> dict:
    """kv, the line's frequency and current, and its incremental resistance at one point, from the
    line through the regulator at vctrl - KV_DELTA, vctrl, vctrl + KV_DELTA."""
    pts = [(vctrl - KV_DELTA, band), (vctrl, band), (vctrl + KV_DELTA, band)]
    return operating_from(*run_line_points(corner, rundir, pts, loads, f"operating point, band {band}"))


def operating_from(lo: dict, mid: dict, hi: dict) -> dict:
    """kv, frequency, current and incremental resistance from the line's points at vctrl -
    KV_DELTA, vctrl and vctrl + KV_DELTA (run_line_points results)."""
    di = hi["i_line"] - lo["i_line"]
    if di <= 0:
        raise BenchError(f"the line's current does not rise with vctrl ({lo['i_line']:.4e} -> {hi['i_line']:.4e} A)")
    r_inc = (hi["vreg"] - lo["vreg"]) / di
    return {"kv": E.kv_per_volt(lo["vctrl"], lo["f"], hi["vctrl"], hi["f"]), "f": mid["f"],
            "vreg": mid["vreg"], "i_line": mid["i_line"], "r_inc": r_inc,
            "v_rest": mid["vreg"] - mid["i_line"] * r_inc}


# pump and loop filter

def _code_sources(names: list[str]) -> list[str]:
    out = []
    for n in names:
        out += [f"V{n}s {n}s 0 0", f"X{n}b 0 vdrv {n}s {n} BUFx2_ASAP7_75t_L"]
    return out


def _alter_bits(prefix: str, value: int, width: int, vdd: float) -> list[str]:
    return [f"alter v{prefix}{k}s dc = {vdd if (value >> k) & 1 else 0.0}" for k in range(width)]


def pump_runs(corner: str, rundir: Path, v_lock: float, v_cap: float, vload: tuple[float, float]) -> dict:
    """Pump loaded by the loop filter, the regulator's input and the vctrl wire: up and down
    currents at every gain code over vctrl 0.35-0.50 V (DC), the capacitance on vctrl at v_cap
    (AC at 1 MHz), and the output noise current with up and down both on at v_lock at every code
    (.noise). nb_cp comes from the bias cell with its switched-capacitor resistor averaged."""
    text = netlist_source()
    rundir.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_values(corner)["vdd"]
    r_load, v_rest = vload
    pump = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "up": "up", "upb": "upb", "dn": "dn",
            "dnb": "dnb", "nb_cp": "nb_cp", "en": "hi", "gain0": "g0", "gain1": "g1", "gain2": "g2"}
    lf = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vc_preset": "vc_preset", "preset": "lo"}
    reg = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vreg": "vreg", "nb_reg": "nb_reg", "en": "hi"}
    lines = ["* model bench: pump and loop filter", spice.header_text(corner), spice.netlist_text(),
             spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir), "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
             *D.TIES, *_code_sources(["g0", "g1", "g2", "up", "upb", "dn", "dnb"]),
             D._bias_with_average_resistor().rstrip(), "Xbias vdd 0 lo hi lo nb_cp nb_reg vc_preset bias_avg",
             instance(text, "pump", "pump", pump), instance(text, "loop_filter", "lf", lf),
             instance(text, "regulator", "reg", reg),
             "* the line as a load: its incremental resistance to the voltage it extrapolates to",
             f"Rline vreg vrest {r_load:.4f}", f"Vrest vrest 0 {v_rest:.6f}",
             "Cw_vctrl vctrl 0 {1f*wire*cscale}", f"Vhold vctrl 0 dc {v_lock:.6f} ac 1",
             "Hnoise hn 0 Vhold 1",
             ".control", "set filetype=binary", *OPTIONS, "op",
             "let op_nb_cp = v(nb_cp)", "print op_nb_cp"]

    def steer(up: int, dn: int) -> list[str]:
        return [f"alter vups dc = {vdd * up}", f"alter vupbs dc = {vdd * (1 - up)}",
                f"alter vdns dc = {vdd * dn}", f"alter vdnbs dc = {vdd * (1 - dn)}"]

    for code in GAIN_CODES:
        lines += _alter_bits("g", code, 3, vdd)
        lines += steer(1, 0) + ["dc vhold 0.35 0.50 0.025", f"write up{code}.raw v(vctrl) i(vhold)"]
        lines += steer(0, 1) + ["dc vhold 0.35 0.50 0.025", f"write dn{code}.raw v(vctrl) i(vhold)"]
    lines += steer(0, 0) + [f"alter vhold dc = {v_cap:.6f}", "ac dec 5 1meg 10meg", "write cap.raw i(vhold)",
                            f"alter vhold dc = {v_lock:.6f}"]
    lines += steer(1, 1)
    for code in GAIN_CODES:
        lines += _alter_bits("g", code, 3, vdd)
        lines += ["noise v(hn) vhold dec 5 1k 10g", "setplot previous", f"write noise{code}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", rundir, expect_raw=False)

    out = {"nb_cp": spice.log_values(rundir).get("op_nb_cp"), "icp": [], "spread": [], "match": [], "noise_s": []}
    if out["nb_cp"] is None:
        raise BenchError(f"the pump run printed no nb_cp; see {rundir}")
    for code in GAIN_CODES:
        u = spice.read_raw(rundir / f"up{code}.raw")
        dn = spice.read_raw(rundir / f"dn{code}.raw")
        i_up, i_dn = np.abs(np.real(u["i(vhold)"])), np.abs(np.real(dn["i(vhold)"]))
        v = np.real(u["v(vctrl)"])
        mean = 0.5 * (i_up + i_dn)
        if np.any(mean <= 0):
            raise BenchError(f"gain code {code}: the pump delivers no current")
        out["icp"].append(float(np.interp(v_cap, v, mean)))
        out["spread"].append(float((mean.max() - mean.min()) / mean.mean()))
        out["match"].append(float(np.max(np.abs(i_up - i_dn) / mean)))
        d = spice.read_raw(rundir / f"noise{code}.raw")
        out["noise_f"] = d["frequency"]
        out["noise_s"].append(np.abs(d["onoise_spectrum"]) ** 2)
    cap = spice.read_raw(rundir / "cap.raw")
    out["c_lf"] = BF.capacitance_from_ac(cap["frequency"], cap["i(vhold)"], 1e6)
    return out


# regulator

def regulator_run(corner: str, rundir: Path, v_lock: float, vload: tuple[float, float],
                  nb_reg: float | None = None) -> dict:
    """vreg over vctrl (AC) and vreg's noise (.noise), the line as its incremental resistance; the
    amplifier's tail from the bias cell, or from a noiseless source at the value nb_reg."""
    text = netlist_source()
    rundir.mkdir(parents=True, exist_ok=True)
    r_load, v_rest = vload
    lines = ["* model bench: regulator", spice.header_text(corner), spice.netlist_text(),
             spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir), "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", *D.TIES]
    if nb_reg is None:
        bias = {"vdd": "vdd", "vss": "0", "ref": "lo", "en": "hi", "step": "lo", "nb_cp": "nb_cp",
                "nb_reg": "nb_reg", "vc_preset": "vc_preset"}
        lines.append(instance(text, "bias", "bias", bias))
    else:
        lines.append(f"Vnbreg nb_reg 0 {nb_reg:.6f}")
    reg = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vreg": "vreg", "nb_reg": "nb_reg", "en": "hi"}
    lines += [instance(text, "regulator", "reg", reg),
              "* the line as a load: its incremental resistance to the voltage it extrapolates to",
              f"Rline vreg vrest {r_load:.4f}", f"Vrest vrest 0 {v_rest:.6f}",
              "Cw_vreg vreg 0 {1f*wire*cscale}", f"Vc vctrl 0 dc {v_lock:.6f} ac 1",
              ".control", "set filetype=binary", *OPTIONS, "op",
              "let op_nb_reg = v(nb_reg)", "let op_vreg = v(vreg)", "print op_nb_reg op_vreg", "ac dec 20 1k 100g", "write ac.raw v(vreg)",
              "noise v(vreg) vc dec 5 1k 100g", "setplot previous", "write noise.raw onoise_spectrum",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", rundir, expect_raw=False)
    vals = spice.log_values(rundir)
    if "op_nb_reg" not in vals or "op_vreg" not in vals:
        raise BenchError(f"the regulator run printed no nb_reg; see {rundir}")
    a = spice.read_raw(rundir / "ac.raw")
    nz = spice.read_raw(rundir / "noise.raw")
    return {"nb_reg": vals["op_nb_reg"], "vreg": vals["op_vreg"],
            "pole": AC.bandwidth_3db(a["frequency"], a["v(vreg)"]),
            "noise_f": nz["frequency"], "noise_s": np.abs(nz["onoise_spectrum"]) ** 2}


# preset settling

def settling_run(corner: str, rundir: Path) -> dict:
    """Bias cell, loop filter (preset on), pump (off) and regulator from power-up: en rises at
    T_POWER_UP with vctrl at 0, step rises at T_STEP_UP. vc_preset and vc_step are vctrl's settled
    levels; the times are those to within SETTLE_TOL."""
    text = netlist_source()
    rundir.mkdir(parents=True, exist_ok=True)
    lines = ["* model bench: preset settling", spice.header_text(corner), spice.netlist_text(),
             spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir), "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", *D.TIES,
             f"Vens ens 0 pwl(0 0 {run_time(T_POWER_UP)} 0 {run_time(T_POWER_UP + EDGE)} {{vdd}})",
             "Xenb 0 vdrv ens en BUFx2_ASAP7_75t_L",
             f"Vsteps steps 0 pwl(0 0 {run_time(T_STEP_UP)} 0 {run_time(T_STEP_UP + EDGE)} {{vdd}})",
             "Xstepb 0 vdrv steps step BUFx2_ASAP7_75t_L"]
    bias = {"vdd": "vdd", "vss": "0", "ref": "lo", "en": "en", "step": "step", "nb_cp": "nb_cp",
            "nb_reg": "nb_reg", "vc_preset": "vc_preset"}
    pump = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "up": "lo", "upb": "hi", "dn": "lo",
            "dnb": "hi", "nb_cp": "nb_cp", "en": "lo", "gain0": "lo", "gain1": "lo", "gain2": "lo"}
    lf = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vc_preset": "vc_preset", "preset": "hi"}
    reg = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "vreg": "vreg", "nb_reg": "nb_reg", "en": "en"}
    lines += [instance(text, "bias", "bias", bias), instance(text, "pump", "pump", pump),
              instance(text, "loop_filter", "lf", lf), instance(text, "regulator", "reg", reg),
              "Cw_vctrl vctrl 0 {1f*wire*cscale}", "Cw_vc_preset vc_preset 0 {1f*wire*cscale}",
              "Cw_vreg vreg 0 {1f*wire*cscale}",
              f".tran 1n {run_time(T_SETTLE_END)} 0 1n", ".control", "set filetype=binary",
              "option method=gear", *OPTIONS, "run",
              "write run.raw v(vctrl) v(vc_preset)", ".endc", ".end"]
    d = spice.run("\n".join(lines) + "\n", rundir, tstop=T_SETTLE_END)
    t, v = d["time"], d["v(vctrl)"]
    low = BF.mean_between(t, v, T_STEP_UP - 40e-9, T_STEP_UP - 5e-9)
    high = BF.mean_between(t, v, T_SETTLE_END - 40e-9, T_SETTLE_END)
    drift = max(abs(BF.mean_between(t, v, T_STEP_UP - 80e-9, T_STEP_UP - 45e-9) - low),
                abs(BF.mean_between(t, v, T_SETTLE_END - 80e-9, T_SETTLE_END - 45e-9) - high))
    if drift > 0.2 * SETTLE_TOL:
        raise BenchError(f"vctrl still moves {drift * 1e3:.3f} mV at the end of a preset level")
    return {"vc_preset": low, "vc_step": high,
            "t_preset": BF.settling_time(t, v, T_POWER_UP, T_STEP_UP - 5e-9, low, SETTLE_TOL),
            "t_step": BF.settling_time(t, v, T_STEP_UP, T_SETTLE_END, high, SETTLE_TOL)}


# the line's noise: charge kicks and frozen bias points

def kick_schedule(period: float) -> tuple[list[tuple[float, str]], float]:
    """KICKS charge kicks taking the PROBED nodes in turn, 3 + 1/KICKS periods apart from
    KICK_START, so each node is kicked at KICKS/3 phases spread over a period; and the runs' end,
    3 periods after the last kick."""
    spacing = (3 + 1 / KICKS) * period
    nodes = list(PROBED)
    kicks = [(KICK_START + i * spacing, nodes[i % len(nodes)]) for i in range(KICKS)]
    return kicks, kicks[-1][0] + 3 * period


KICK_SAVES = ["v(out_p)", "v(vreg)"] + [f"v({n})" for n in STAGE_NODES]
FREE_MARGIN = 1.05        # the free run is sized for a period this much above the band table's



def kick_deck_run(corner: str, rundir: Path, loads, band: int, vctrl: float,
                  kicks: list[tuple[float, str]], tstop: float) -> dict[str, np.ndarray]:
    """The probed line at (band, vctrl) to tstop, with the given kicks (none: the free run). The
    kicked and the free run are independent decks of the same circuit, so they run side by side."""
    text = line_deck(corner, rundir, [(0.0, vctrl, band)], tstop + 20e-12, loads, KICK_STEP, KICK_SAVES,
                     probe=True, kicks=kicks, title="charge kicks" if kicks else "free run for the kicks")
    return spice.run(text, rundir, tstop=tstop)


def kick_measure(kicked: dict, free: dict, kicks: list[tuple[float, str]], period: float) -> dict:
    """Each kick's phase shift (the kicked run's edges against the free run's), its phase in the
    period, and the free run's stage node voltages at the kick times. The free run may run on past
    the kicked one; its frequency f0 is taken over the kicked run's span."""
    t0 = kicks[0][0]
    tstop = kicks[-1][0] + 3 * period
    for d in (kicked, free):
        if d["time"][-1] < tstop * (1 - 1e-6):
            raise BenchError(f"the kick run ended at {d['time'][-1]:.4e} s, before {tstop:.4e} s")
    vline = float(np.median(free["v(vreg)"]))
    edges = [E.crossings(d["time"], d["v(out_p)"], vline / 2, "rise", hysteresis=0.1 * vline)
             for d in (kicked, free)]
    times = np.array([t for t, _ in kicks])
    shifts = MN.kick_phase_shifts(edges[0], edges[1], times, 1.5 * period)
    phases = MN.phase_positions(times, edges[1])
    bias = {n: np.interp(times, free["time"], free[f"v({n})"]) for n in STAGE_NODES}
    return {"times": times, "nodes": [n for _, n in kicks], "shifts": shifts, "phases": phases,
            "bias": bias, "vreg": float(BF.mean_between(free["time"], free["v(vreg)"], t0, tstop)),
            "f0": E.frequency(edges[1][(edges[1] > t0) & (edges[1] <= kicked["time"][-1])])}


def frozen_noise(corner: str, rundir: Path, band: int, vreg: float, bias: dict[str, np.ndarray]) -> dict:
    """Noise current into each PROBED node at each bias point: the ring with its eight stage nodes
    held by sources at the free run's values (.noise, the current in the node's source)."""
    text = netlist_source()
    rundir.mkdir(parents=True, exist_ok=True)
    probe = ring_probe(text)
    ports, _ = subckt(probe, "ring_probe")
    nets = dict(RING_NETS, rst="lo", vreg="vreg", ref_n="vreg",
                **{f"band{k}": "hi" if (band >> k) & 1 else "lo" for k in range(5)})
    npts = len(next(iter(bias.values())))
    lines = ["* model bench: the line's noise at frozen bias points", spice.header_text(corner),
             probe.rstrip(), spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir), "Vdrv vdrv 0 {vdd}",
             *D.TIES, f"Vreg vreg 0 {vreg:.6f}", f"Xring {' '.join(nets[p] for p in ports)} ring_probe"]
    for n in STAGE_NODES:
        lines += [f"Vs_{n} {n}_s 0 {bias[n][0]:.6f}", f"Va_{n} {n} {n}_s 0"]
    for n in PROBED:
        lines.append(f"Hn_{n} hn_{n} 0 Va_{n} 1")
    lines += ["Vdummy dummy 0 0 ac 1", "Rdummy dummy 0 1k", ".control", "set filetype=binary",
              *OPTIONS]
    k = 0
    for i in range(npts):
        for n in STAGE_NODES:
            lines.append(f"alter vs_{n} dc = {bias[n][i]:.6f}")
        for n in PROBED:
            k += 1
            lines += [f"noise v(hn_{n}) vdummy dec 4 1k 100g", "setplot previous",
                      f"write n{i}_{n}.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", rundir, expect_raw=False)
    out = {n: {"white": [], "flicker": []} for n in PROBED}
    for i in range(npts):
        for n in PROBED:
            d = spice.read_raw(rundir / f"n{i}_{n}.raw")
            w, fl = MN.white_flicker(d["frequency"], np.abs(d["onoise_spectrum"]) ** 2)
            out[n]["white"].append(w)
            out[n]["flicker"].append(fl)
    return out


def line_noise(kick: dict, frozen: dict) -> dict:
    """The line's timing-rate density from the kicks and the frozen bias points, each probed node
    counted for the stage nodes it stands for (PROBED)."""
    white = flicker = 0.0
    stats = {}
    for node in PROBED:
        idx = [i for i, n in enumerate(kick["nodes"]) if n == node]
        order = sorted(idx, key=lambda i: kick["phases"][i])
        x = np.array([kick["phases"][i] for i in order])
        sens = np.array([kick["shifts"][i] for i in order]) / KICK_CHARGE
        w = np.array([frozen[node]["white"][i] for i in order])
        k = np.array([frozen[node]["flicker"][i] for i in order])
        sw, sf = MN.isf_noise_sums(x, sens, w, k)
        white += PROBED[node] * sw
        flicker += PROBED[node] * sf
        rms, dc = MN.isf_stats(x, sens * 1e-15)
        stats[node] = {"isf_rms_per_fc": rms, "isf_dc_per_fc": dc}
    return {"white": white, "flicker": flicker, "stats": stats}


# the pump's pulse runs

def preset_start(corner: str) -> dict | str:
    """Where the pulse runs start: the loop bench's preset row for the corner (band, trim and lock
    vctrl found on transistors) when it is current; else the reason why not, and the runs start at
    the model's own lock point (band and vctrl from the band table) at the untrimmed code. Called
    before any run starts: the row's digest swaps the deck builders' header for a token while it
    builds the decks."""
    import presets  # noqa: PLC0415
    try:
        row, _, _ = presets.checked_row(corner)
    except presets.PresetError as exc:
        return str(exc)
    return {"band": row["band"], "trim": row["trim"], "vctrl": row["lock_vctrl"],
            "de_dv": row["error_slope"], "source": f"the preset row ({row['made_by']})"}


def clocked_bias_start(corner: str, rundir: Path, vctrl: float, gain: int) -> dict[str, float]:
    """The bias cell and the pump (off, vctrl held, gain code set) after CLOCKED_SETTLE with the bias
    cell's switched capacitor clocked by a 250 MHz reference, from deck.bias_start's state:
    {"state": the state keyed as the whole deck's .ic ("xdut." + node), "drift": nb_cp's drift over
    the last CLOCKED_TAIL, which must stay within CLOCKED_DRIFT_TOL, "averaged_nb_cp": nb_cp at the
    averaged start}."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    start = D.bias_start(corner, rundir / "averaged", VC_PRESET, gain)
    t_end = CLOCKED_SETTLE + 0.5e-9
    g = [f"{{{b}*vdd}}" for b in D.bits(gain, 3)]
    ics = [f".ic v({k[len('xdut.'):]})={v:.6f}" for k, v in start.items()]
    lines = ["* model bench: the bias cell clocked by the reference, and the pump, from the averaged start",
             spice.header_text(corner), spice.netlist_text(["bias", "pump"]),
             "Vdd vdd 0 {vdd}",
             # straight from a source (a kit buffer's gate node stopped the time step at its first
             # edge): rising at 2 ns + k 4 ns, falling 2 ns later, 30 ps edges; t_end is 0.5 ns after
             # a fall
             "Vref ref_in 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)",
             "Ven en 0 {vdd}", "Vstep step 0 0",
             "Xbias vdd 0 ref_in en step nb_cp nb_reg vc_preset bias",
             f"Vg0 g0 0 {g[0]}", f"Vg1 g1 0 {g[1]}", f"Vg2 g2 0 {g[2]}",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "Xpump vdd 0 vctrl up upb dn dnb nb_cp en g0 g1 g2 pump",
             *[f"Cw_{n} {n} 0 {{1f*wire*cscale}}" for n in ("nb_cp", "nb_reg", "vc_preset")],
             f"Vhold vctrl 0 {vctrl:.6f}", *ics,
             # 5 ps maximum step, as the bias cell's own deck (benches/dev/bias_tb.py): with 20 ps,
             # trap or gear, the time step collapsed at the bias cell's enable node at the first
             # reference edge. uic: from the averaged state itself, with no operating point (at ff,
             # -40 C the whole-loop decks have none)
             f".tran 0.5p {run_time(t_end)} {run_time(t_end - CLOCKED_TAIL)} 5p uic", ".control",
             "set filetype=binary", "option method=trap", *OPTIONS, "run", "write run.raw all",
             ".endc", ".end"]
    d = spice.run("\n".join(lines) + "\n", rundir, tstop=t_end)
    t = d["time"]
    period = 4e-9
    first = BF.mean_between(t, d["v(nb_cp)"], t[0], t[0] + 5 * period)
    last = BF.mean_between(t, d["v(nb_cp)"], t_end - 0.5e-9 - 5 * period, t_end - 0.5e-9)
    out = {}
    for name, v in d.items():
        key = name[2:-1] if name.startswith("v(") else name
        if (key.startswith(("xbias.", "xpump.")) or key in ("nb_cp", "nb_reg", "vc_preset")) and "#" not in key:
            out["xdut." + key] = float(v[-1])
    if "xdut.nb_cp" not in out:
        raise BenchError(f"the clocked bias run in {rundir} gave no nb_cp")
    drift = last - first
    if abs(drift) > CLOCKED_DRIFT_TOL:
        raise BenchError(f"nb_cp still moves {drift * 1e3:+.3f} mV over the clocked run's last "
                         f"{CLOCKED_TAIL * 1e9:.0f} ns")
    return {"state": out, "drift": drift, "averaged_nb_cp": start["xdut.nb_cp"]}


def held_pulse(corner: str, rundir: Path, band: int, trim: int, gain: int, vctrl: float, ic: dict):
    """One held run of the whole deck (benches/loop.py held_run) at the gain code: the net charge
    and the detector error in the cycle of its third reference edge."""
    import loop as LP  # noqa: PLC0415
    return LP.held_run(corner, Path(rundir), band, trim, vctrl, ic, spice.corner_values(corner)["vdd"],
                       gain=gain)


def secant_lock(runs) -> float:
    """The vctrl of zero net charge: the straight line through the two held runs that bracket it
    (else the two nearest it)."""
    h = sorted(runs, key=lambda r: r.vctrl)
    pairs = [(a, b) for a, b in zip(h, h[1:]) if a.charge * b.charge <= 0]
    a, b = pairs[0] if pairs else sorted(h, key=lambda r: abs(r.charge))[:2]
    if a.vctrl == b.vctrl or a.charge == b.charge:
        raise BenchError("the held runs give no slope of the net charge")
    return a.vctrl - a.charge * (b.vctrl - a.vctrl) / (b.charge - a.charge)


def error_slope(runs) -> float:
    """de/dvctrl (s/V) of the held runs: the straight line through their errors."""
    v = [r.vctrl for r in runs]
    if len(set(v)) < 2:
        raise BenchError("fewer than two held vctrl values")
    slope = float(np.polyfit(v, [r.error for r in runs], 1)[0])
    if slope >= 0:
        raise BenchError(f"the detector error does not fall as vctrl rises ({slope:.4e} s/V)")
    return slope


def pump_pulses(pool: Executor, corner: str, rundir: Path, band: int, trim: int, gain: int,
                v_guess: float, de_dv: float, ic: dict) -> dict:
    """Icp_up and Icp_dn from detector-driven pulses at the lock point (measure.loop
    direction_currents): held runs of the whole deck at the lock vctrl and at the vctrl values
    PULSE_ERROR of detector error below and above it (de_dv, s/V, from the block runs or the preset
    row), from the state ic. The first round runs v_guess and its two sides; when v_guess is not at
    the lock (the lock run's charge beyond direction_currents' tolerance) a second round runs about
    the lock found by the straight line through the first. The runs are jobs of pool."""
    def round_at(v_lock, slope, with_lock, k):
        dv = PULSE_ERROR / abs(slope)
        points = ([("lock", v_lock)] if with_lock else []) + [("up", v_lock - dv), ("dn", v_lock + dv)]
        jobs = {name: pool.submit(held_pulse, corner, rundir / f"r{k}_{name}", band, trim, gain, v, ic)
                for name, v in points}
        return {name: f.result() for name, f in jobs.items()}

    runs = round_at(v_guess, de_dv, True, 0)
    every = list(runs.values())
    try:
        currents = ML.direction_currents(*((runs[k].error, runs[k].charge) for k in ("lock", "up", "dn")))
        rounds = 1
    except MeasureError as exc:
        if "not near zero" not in str(exc):
            raise
        slope = error_slope(every)
        runs = round_at(secant_lock(every), slope, True, 1)
        every += list(runs.values())
        currents = ML.direction_currents(*((runs[k].error, runs[k].charge) for k in ("lock", "up", "dn")))
        rounds = 2
    return {"icp_up": currents[0], "icp_dn": currents[1], "runs": runs, "rounds": rounds,
            "de_dv": error_slope(list(runs.values()))}


def clocked_lines(ic: dict) -> list[str]:
    """The clocked bias run as the bench prints it."""
    return [f"clocked bias cell: nb_cp {ic['state']['xdut.nb_cp'] * 1e3:.3f} mV after {CLOCKED_SETTLE * 1e6:.1f} us "
            f"(averaged start {ic['averaged_nb_cp'] * 1e3:.3f} mV), drift {ic['drift'] * 1e3:+.3f} mV over "
            f"the last {CLOCKED_TAIL * 1e9:.0f} ns"]


def pulse_lines(pulses: dict) -> list[str]:
    """The pulse runs as the bench prints them."""
    out = []
    for name in ("dn", "lock", "up"):
        h = pulses["runs"][name]
        out.append(f"pulse run {name}: vctrl {h.vctrl * 1e3:.4f} mV, detector error {h.error * 1e12:+.3f} ps, "
                   f"net charge {h.charge * 1e15:+.4f} fC, up {h.up * 1e12:.0f} ps, dn {h.dn * 1e12:.0f} ps")
    out.append(f"Icp_up {pulses['icp_up'] * 1e6:.3f} uA, Icp_dn {pulses['icp_dn'] * 1e6:.3f} uA (net charge "
               f"per second of detector error, {PULSE_ERROR * 1e12:.0f} ps either side of the lock run), "
               f"de/dvctrl {pulses['de_dv'] * 1e12 / 1e3:.3f} ps/mV, {pulses['rounds']} round(s)")
    return out


def held_betas(pulses: dict, c_lf: float) -> tuple[float, float]:
    """The held runs' own beta for each direction, (dQ/de) |de/dV| / C_lf = |dQ/dV| / C_lf, from the
    pulse runs' charge and vctrl steps away from the lock run."""
    r = pulses["runs"]
    lock = r["lock"]
    return tuple((r[k].charge - lock.charge) / (lock.vctrl - r[k].vctrl) / c_lf for k in ("up", "dn"))


def measure_beta(corner: str, rundir: Path | str, band: int, vctrl: float, gain: int, trim: int = 0,
                 de_dv: float | None = None) -> dict:
    """kv, Icp (DC, and up and down from detector-driven pulses), C_lf, beta for each direction and
    the regulator's pole at one operating point (band, vctrl, gain and trim code), from short block
    runs at the corner: the line through the regulator at vctrl and vctrl +- KV_DELTA, the pump's
    DC current at the gain code, the capacitance on vctrl, the regulator's vctrl-to-vreg response
    with the line as its load, and the pump's pulse runs (pump_pulses) about vctrl, taken as the
    lock vctrl (de_dv places them; else kv), from the bias cell's clocked state. beta is the mean of
    beta_up and beta_dn."""
    rundir = Path(rundir)
    if gain not in GAIN_CODES:
        raise BenchError(f"gain code {gain} is outside 0..7")
    loads = pfd_input_charge(corner, rundir / "pfd", vctrl)
    op = operating_point(corner, rundir / "line", loads, band, vctrl)
    vload = (op["r_inc"], op["v_rest"])
    pump = pump_runs(corner, rundir / "pump", vctrl, vctrl, vload)
    reg = regulator_run(corner, rundir / "regulator", vctrl, vload)
    ic = clocked_bias_start(corner, rundir / "clocked_bias", vctrl, gain)
    with ThreadPoolExecutor(max_workers=1) as pool:
        pulses = pump_pulses(pool, corner, rundir / "pulses", band, trim, gain, vctrl,
                             de_dv if de_dv is not None else -op["kv"] / FREF, ic["state"])
    icp = pump["icp"][gain]
    scale = op["kv"] / (pump["c_lf"] * FREF)
    held_up, held_dn = held_betas(pulses, pump["c_lf"])
    return {"kv": op["kv"], "icp": icp, "icp_up": pulses["icp_up"], "icp_dn": pulses["icp_dn"],
            "c_lf": pump["c_lf"], "beta_up": pulses["icp_up"] * scale, "beta_dn": pulses["icp_dn"] * scale,
            "beta": (pulses["icp_up"] + pulses["icp_dn"]) / 2 * scale,
            "held_beta_up": held_up, "held_beta_dn": held_dn, "de_dv": pulses["de_dv"],
            "reg_pole": reg["pole"], "f_line": op["f"], "i_line": op["i_line"],
            "pulse_lines": clocked_lines(ic) + pulse_lines(pulses)}


# the model's rows

def row_window(name: str, unit: float) -> tuple[float, float]:
    """(min, max) of a row of the locked limits, in SI units: each N prints the count error's case
    nearest an end of it."""
    with open(spice.LIMITS, "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f)["spec"]}
    if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
        raise BenchError(f"the limits file has no window for {name}")
    return rows[name]["min"] * unit, rows[name]["max"] * unit


def cold_starts(fit_path: str, rundir: str, runs: list[tuple[int, int]]) -> dict:
    """The logic's cold starts for the (n, count slip) pairs in turn, in one folder (its RTL build
    is that folder's own)."""
    from logic import cold_start  # noqa: PLC0415
    return {(n, slip): cold_start(fit_path, n, rundir, count_slip=slip) for n, slip in runs}


def calibration(fit_path: Path, rundir: Path, fit: Fit, jobs: int = 1) -> tuple[dict, dict, list[str]]:
    """The codes the calibration reaches at every N, and the lock times.

    With the logic's bench on the branch: its cold start (benches/logic.py) around the fit at every
    N with the kv count at the step level off by -1, 0 and +1 fbdiv edges (the edge model's count
    slip), and, on the band it found, the gain code that the model's copy of its rule gives with
    the kv count's difference off by -1 and +1 (model/operating.py).
    Without it: the model's rendering of the logic's rules alone, and no lock time.
    Returns cases {(n, label): (band, gain)}, cold starts {(n, slip): result} and notes.
    """
    cases, starts, notes = {}, {}, []
    try:
        import logic  # noqa: F401, PLC0415
    except ImportError:
        notes.append("the logic's bench (benches/logic.py) is not on this branch: band and gain codes "
                     "from the model's rendering of the logic's rules, no lock time")
        for n in N_RANGE:
            band = OP.search_band(fit, n)
            for d in COUNT_ERRORS:
                cases[(n, f"count difference {d:+d}")] = (band, OP.gain_code(*OP.counts(fit, band, n, d)))
        return cases, starts, notes
    runs = [(n, slip) for n in N_RANGE for slip in COUNT_ERRORS]
    if jobs == 1:
        done = cold_starts(str(fit_path), str(rundir), runs)
    else:
        # The cold starts are independent: `jobs` processes (spawned, so no thread of this one is
        # forked) each take every jobs-th one in a folder of its own.
        ctx = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=jobs, mp_context=ctx) as procs:
            futures = [procs.submit(cold_starts, str(fit_path), str(rundir / f"part{k}"), runs[k::jobs])
                       for k in range(jobs)]
            done = {key: r for f in futures for key, r in f.result().items()}
    for n in N_RANGE:
        for slip in COUNT_ERRORS:
            r = done[(n, slip)]
            starts[(n, slip)] = r
            cases[(n, f"logic, count slip {slip:+d}")] = (int(r["band"]), int(r["gain"]))
        band, gain = cases[(n, "logic, count slip +0")]
        for d in (-1, 1):
            cases[(n, f"count difference {d:+d}")] = (band, OP.gain_code(*OP.counts(fit, band, n, d)))
        mine = OP.gain_code(*OP.counts(fit, band, n, 0))
        if mine != gain:
            notes.append(f"N = {n}: the logic chose gain {gain}, the model's rendering of its rule {mine}")
    return cases, starts, notes


def model_rows(fit: Fit, cases: dict) -> list[dict]:
    rows = []
    for (n, label), (band, gain) in cases.items():
        lp = OP.lock_point(fit, n, band=band, gain=gain)
        bw = TF.bandwidth(lp.beta, fit.reg_pole, fit.fref)
        pk, f_pk = TF.peaking_db(lp.beta, n, fit.reg_pole, fit.fref)
        rows.append({"n": n, "case": label, "lp": lp, "bw": bw, "peak": pk, "f_peak": f_pk})
    return rows


def jitter_budget(fit: Fit, lp: OP.LockPoint) -> tuple[np.ndarray, dict[str, np.ndarray], dict[str, float]]:
    """Output density by source at the lock point, and each source's rms jitter 10 kHz-125 MHz."""
    nz = fit.noise
    f = np.logspace(4, np.log10(fit.fref / 2), 61)
    b, n, pole = lp.beta, lp.n, fit.reg_pole
    t_ref = 1 / fit.fref
    icp = sum(fit.pump_currents(lp.gain)) / 2      # the mean, as the loop's beta takes it
    line = NZ.line_rate_density(nz["line_white"], nz["line_flicker"], nz["line_f0"])
    reg = NZ.table_density(nz["reg_f"], np.array(nz["reg_s"]) * lp.kv ** 2)
    pump = NZ.table_density(nz["pump_f"], np.array(nz["pump_s"][lp.gain]) * nz["t_on"] / t_ref / icp ** 2)
    bias_reg = np.clip(np.array(nz["reg_bias_s"]), 1e-40, None) * lp.kv ** 2
    dens = {
        "line": NZ.output_density(b, n, f, "rate", line, pole, fit.fref),
        "pump": NZ.output_density(b, n, f, "error", pump, pole, fit.fref),
        "regulator": NZ.output_density(b, n, f, "rate", reg, pole, fit.fref),
        "bias": NZ.output_density(b, n, f, "rate", NZ.table_density(nz["reg_f"], bias_reg), pole, fit.fref),
        "reference path": NZ.reference_density(b, n, f, nz["ref_sigma"], pole, fit.fref),
    }
    rms = {k: NZ.rms_jitter(f, v) for k, v in dens.items()}
    return f, dens, rms


def plot_noise(path: Path, f, dens, rms, f0: float, corner: str, lp: OP.LockPoint) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(dens.values())
    for name, s in dens.items():
        ax.semilogx(f, NZ.phase_noise_dbc(s, f0), lw=1.0, label=f"{name} ({rms[name] * 1e12:.2f} ps)")
    tot = math.sqrt(sum(v ** 2 for v in rms.values()))
    ax.semilogx(f, NZ.phase_noise_dbc(total, f0), "k", lw=1.6, label=f"total ({tot * 1e12:.2f} ps rms)")
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source at {f0 / 1e9:.1f} GHz (N = {lp.n}), model estimate, corner {corner}\n"
                 f"make model: band {lp.band}, gain {lp.gain}, beta {lp.beta:.3f}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def block_runs(corner: str, base: Path, pool: Executor, jobs: int) -> tuple[Fit, Path]:
    """The block runs at the corner and the fit they give, written to base/fit.json.

    Every ngspice run is a job of the pool (so no more than its workers run at a time), submitted as
    soon as what it needs is known: the pfd load and the preset settling first; then the band
    table cut into `jobs` runs; then the operating point beside the kicks' free run (which needs only
    a bound on the period); then the kicked run (its spacing is the operating point's period) beside
    the pump and the regulator; then the frozen bias points.
    """
    row = preset_start(corner)
    f_loads = pool.submit(pfd_input_charge, corner, base / "pfd", DENSE_LEVEL)
    f_settle = pool.submit(settling_run, corner, base / "settle")
    loads = f_loads.result()
    for k, c in loads.items():
        print(f"# pfd load on {k}: {c * 1e15:.3f} fF (charge over swing)")
    band_fit, band_points = band_table(corner, base / "band", loads, pool, jobs)
    in_range = [abs(r["fit_error"]) for r in band_points
                if min(N_RANGE) * FREF / 1.2 <= r["f"] <= max(N_RANGE) * FREF * 1.2]
    if not in_range:
        raise BenchError("no measured band point lies near the output range")
    print(f"# band table: {len(band_points)} points measured, fit error {band_fit.error * 100:.2f}% "
          f"of the period (largest over the measured points), {max(in_range) * 100:.2f}% over those at "
          f"{min(N_RANGE) * FREF / 1.2e9:.2f}-{max(N_RANGE) * FREF * 1.2e-9:.1f} GHz")
    settle = f_settle.result()
    print(f"# vc_preset {settle['vc_preset'] * 1e3:.2f} mV settles in {settle['t_preset'] * 1e9:.1f} ns "
          f"from power-up; vc_step {settle['vc_step'] * 1e3:.2f} mV in {settle['t_step'] * 1e9:.1f} ns")
    table = band_fit.table()
    draft = dict(corner=corner, fref=FREF, c_lf=4e-12, icp=tuple([40e-6] * 8),
                 vc_preset=settle["vc_preset"], vc_step=settle["vc_step"], band_v=LEVELS,
                 band_f=tuple(tuple(float(x) for x in row) for row in table), reg_pole=1e9,
                 t_preset=settle["t_preset"], t_step=settle["t_step"], offset=OFFSET_NOMINAL,
                 trim_delay=tuple(c * TRIM_STEP_NOMINAL for c in TRIM_CODES))
    fit0 = Fit(**draft)
    lp20 = OP.lock_point(fit0, 20)
    band, v = lp20.band, lp20.vctrl
    # The pump's pulse runs at N = 20 with the gain code the calibration's rule gives there; a
    # thread of their own submits their rounds to the pool and waits for them.
    import loop as LP  # noqa: PLC0415
    LP.corner_setup(corner)
    start = row if isinstance(row, dict) else {
        "band": band, "trim": 0, "vctrl": v, "de_dv": None,
        "source": f"the band table's lock point at trim 0 (no current preset row: {row})"}
    print(f"# pump pulse runs from {start['source']}: band {start['band']}, trim {start['trim']:+d}, "
          f"vctrl {start['vctrl'] * 1e3:.4f} mV, gain {lp20.gain}")
    f_ic = pool.submit(clocked_bias_start, corner, base / "pulses" / "clocked_bias", start["vctrl"], lp20.gain)
    driver = ThreadPoolExecutor(max_workers=1)
    f_pulses = driver.submit(lambda: pump_pulses(
        pool, corner, base / "pulses", start["band"], start["trim"], lp20.gain, start["vctrl"],
        start["de_dv"] if start["de_dv"] is not None else -lp20.kv / FREF, f_ic.result()["state"]))
    driver.shutdown(wait=False)
    f_op = pool.submit(operating_point, corner, base / "operating", loads, band, v)
    # The free run does not depend on where the kicks fall, only on how long it must run: it
    # starts beside the operating point, long enough for the kicks of a period up to FREE_MARGIN
    # above the table's (kick_measure reads its frequency over the kicked run's span only).
    _, free_stop = kick_schedule(FREE_MARGIN / OP.line_frequency(fit0, band, v))
    f_free = pool.submit(kick_deck_run, corner, base / "kicks" / "free", loads, band, v, [], free_stop)
    op = f_op.result()
    print(f"# N = 20 point: band {band}, vctrl {v * 1e3:.2f} mV; kv {op['kv']:.3f}/V "
          f"measured, {lp20.kv:.3f}/V from the table; line {op['f'] / 1e9:.4f} GHz, "
          f"{op['i_line'] * 1e3:.3f} mA, {op['r_inc']:.1f} ohm")
    period = 1 / op["f"]
    kicks, kick_stop = kick_schedule(period)
    f_kicked = pool.submit(kick_deck_run, corner, base / "kicks" / "kicked", loads, band, v, kicks, kick_stop)
    vload = (op["r_inc"], op["v_rest"])
    f_reg = pool.submit(regulator_run, corner, base / "regulator", v, vload)
    f_pump = pool.submit(pump_runs, corner, base / "pump", v, settle["vc_preset"], vload)
    free = f_free.result()
    if free["time"][-1] < kick_stop * (1 - 1e-6):
        print(f"# the free run for the kicks ended at {free['time'][-1] * 1e9:.3f} ns, before the kicks' "
              f"{kick_stop * 1e9:.3f} ns (the line is more than {(FREE_MARGIN - 1) * 100:.0f}% slower than "
              f"its table): run again to that end")
        free = pool.submit(kick_deck_run, corner, base / "kicks" / "free_longer", loads, band, v, [],
                           kick_stop).result()
    kick = kick_measure(f_kicked.result(), free, kicks, period)
    f_frozen = pool.submit(frozen_noise, corner, base / "frozen", band, kick["vreg"], kick["bias"])
    reg = f_reg.result()
    f_reg0 = pool.submit(regulator_run, corner, base / "regulator_quiet_bias", v, vload, nb_reg=reg["nb_reg"])
    pump = f_pump.result()
    for code in GAIN_CODES:
        print(f"# gain {code}: Icp {pump['icp'][code] * 1e6:.2f} uA at vc_preset, "
              f"{pump['spread'][code] * 100:.1f}% over 0.35-0.50 V, up/down within "
              f"{pump['match'][code] * 100:.2f}%")
    print(f"# C_lf {pump['c_lf'] * 1e12:.4f} pF on vctrl (loop filter, pump, regulator input, wire)")
    reg0 = f_reg0.result()
    print(f"# regulator: vctrl to vreg -3 dB at {reg['pole'] / 1e6:.1f} MHz with the line's load")
    line = line_noise(kick, f_frozen.result())
    for node, st in line["stats"].items():
        print(f"# ISF at {node}: rms {st['isf_rms_per_fc']:.4f} rad/fC, mean {st['isf_dc_per_fc']:+.4f} rad/fC")
    scale = (2 * math.pi * kick["f0"]) ** 2
    period_var = line["white"] / scale / 2 / kick["f0"]
    ref_sigma = math.sqrt(REF_STAGES * period_var / 8)
    noise = {
        "line_white": line["white"], "line_flicker": line["flicker"], "line_f0": kick["f0"],
        "line_isf": line["stats"],
        "reg_f": [float(x) for x in reg0["noise_f"]], "reg_s": [float(x) for x in reg0["noise_s"]],
        "reg_bias_s": [float(x) for x in reg["noise_s"] - reg0["noise_s"]],
        "pump_f": [float(x) for x in pump["noise_f"]],
        "pump_s": [[float(x) for x in s] for s in pump["noise_s"]],
        "t_on": T_ON, "ref_sigma": ref_sigma, "band_fit_error": band_fit.error,
    }
    pulses = f_pulses.result()
    for line in clocked_lines(f_ic.result()) + pulse_lines(pulses):
        print(f"# {line}")
    g = lp20.gain
    ratios = (pulses["icp_up"] / pump["icp"][g], pulses["icp_dn"] / pump["icp"][g])
    held_up, held_dn = held_betas(pulses, pump["c_lf"])
    print(f"# pump pulses at gain {g} against the DC table's {pump['icp'][g] * 1e6:.3f} uA: up {ratios[0]:.4f}, "
          f"down {ratios[1]:.4f}; the other codes' Icp_up and Icp_dn are their DC currents times these "
          f"ratios. The pulse runs' own beta (|dQ/dvctrl| / C_lf): up {held_up:.4f}, down {held_dn:.4f}")
    fit = Fit(**dict(draft, c_lf=pump["c_lf"], icp=tuple(pump["icp"]), reg_pole=reg["pole"], noise=noise,
                     icp_up=tuple(i * ratios[0] for i in pump["icp"]),
                     icp_dn=tuple(i * ratios[1] for i in pump["icp"])))
    fit_path = base / "fit.json"
    fit.to_json(fit_path)
    print(f"# fit written to {fit_path}; the untrimmed offset ({OFFSET_NOMINAL * 1e12:.1f} ps) and the trim "
          f"table ({TRIM_STEP_NOMINAL * 1e12:.3f} ps a code) are nominal, not measured here")
    return fit, fit_path


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--plot", default=None, help="write the phase noise by source as a PNG here")
    p.add_argument("--jobs", type=int, default=2,
                   help="block runs (ngspice processes) and cold starts at a time (default 2)")
    p.add_argument("--nice", type=int, default=NICE,
                    help="priority step of this bench and its ngspice runs (default %(default)s)")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    # In the sign-off run this bench yields the processor to the loop bench, whose transistor runs
    # are the run's longest chain; its ngspice runs inherit the step.
    os.nice(a.nice)
    if a.jobs < 1:
        p.error("--jobs must be 1 or more")
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner = cv["corner"]
    base = spice.rundir_for(f"model_{corner}")
    failed, missing = [], []
    try:
        pool = ThreadPoolExecutor(max_workers=a.jobs)
        try:
            fit, fit_path = block_runs(corner, base, pool, a.jobs)
        finally:
            # after a failed run, the runs still queued are dropped, not simulated
            pool.shutdown(wait=True, cancel_futures=True)
        bw_window = row_window("loop_bandwidth", 1e6)
        cases, starts, notes = calibration(fit_path, base / "logic", fit, a.jobs)
        for note in notes:
            print(f"# {note}")
        rows = model_rows(fit, cases)
        for n in N_RANGE:
            mine = [r for r in rows if r["n"] == n]
            edge = OP.least_margin([r["bw"] for r in mine], *bw_window)
            worst = next(r for r in mine if r["bw"] == edge)
            lp = worst["lp"]
            print(f"# N = {n}: band {lp.band}, lock vctrl {lp.vctrl * 1e3:.1f} mV, kv {lp.kv:.2f}/V")
            for r in mine:
                print(f"#   {r['case']}: gain {r['lp'].gain}, beta {r['lp'].beta:.3f} (up {r['lp'].beta_up:.3f}, "
                      f"down {r['lp'].beta_dn:.3f}), {r['bw'] / 1e6:.2f} MHz, peaking {r['peak']:.3f} dB")
            print(f"bw_mhz = {worst['bw'] / 1e6:.3f}")
        pk = max(rows, key=lambda r: r["peak"])
        print(f"# worst peaking at N = {pk['n']} ({pk['case']}), beta {pk['lp'].beta:.3f}, "
              f"{pk['f_peak'] / 1e6:.1f} MHz")
        print(f"peaking_db = {pk['peak']:.4f}")

        nominal = "logic, count slip +0" if starts else "count difference +0"
        band20, gain20 = cases[(20, nominal)]
        lp_j = OP.lock_point(fit, 20, band=band20, gain=gain20)
        f, dens, rms = jitter_budget(fit, lp_j)
        print(f"# jitter budget at 5 GHz (N = 20, band {lp_j.band}, gain {lp_j.gain}, beta {lp_j.beta:.3f}), "
              f"10 kHz-125 MHz, estimate:")
        for name, v in rms.items():
            print(f"#   {name}: {v * 1e12:.3f} ps rms")
        total = math.sqrt(sum(v ** 2 for v in rms.values()))
        print(f"jitter_ps = {total * 1e12:.4f}")
        if a.plot:
            plot_noise(Path(a.plot), f, dens, rms, lp_j.n * fit.fref, corner, lp_j)

        if starts:
            times = []
            for (n, slip), r in starts.items():
                if r.get("cal_fail") or r.get("lock_us") is None:
                    missing.append(f"lock_us: the cold start at N = {n}, count slip {slip:+d} did not lock "
                                   f"(cal_fail {r.get('cal_fail')})")
                else:
                    times.append(r["lock_us"])
                    print(f"# cold start N = {n}, count slip {slip:+d}: lock {r['lock_us']:.3f} us, band {r['band']}, "
                          f"gain {r['gain']}, trim {r['trim']}")
            if not missing:
                print(f"lock_us = {max(times):.4f}")
        else:
            missing.append("lock_us: the logic's cold start (benches/logic.py) is not on this branch")
    except (spice.SpiceError, MeasureError, BenchError, FitError, Z.ModelError, RuntimeError) as exc:
        failed.append(str(exc))
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print(f"core_min = {spice.core_min():.2f}")
    # A figure with no value is left unprinted, so its row fails; a run that broke fails the bench.
    for line in missing + failed:
        print(f"model bench: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
