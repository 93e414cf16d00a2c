#!/usr/bin/env python3
"""Detector-and-pump bench: the static phase error over fixed mismatch seeds, at one corner, from
small decks (the ring never closed).

Per seed (seed 0 is the circuit without mismatch):

- the detector deck: bias, pump, loop_filter and pfd with the seed's mismatch, vctrl and vreg held
  at 0.44 V, gain code 3, the bias cell clocked at 250 MHz as in the design. The pfd's line
  inputs come from the ring opened between stages 2 and 3 (no mismatch), its stage 3 driven by
  kit inverters, so fb_p and pre_p have the ring's own edges and loads; the line runs a period
  before the slot-opening edge and a period after its discarded edge in every cycle, so the
  slot's arming latch disarms as in the ring. Each cycle is one short pulse pair of the detector;
  its charge is the current into the held vctrl over the cycle plus the leakage over the rest of
  a reference period. Every run starts from the deck's operating point with the bias cell's
  switched capacitor averaged by a resistor (for that point only); the transient runs the real
  circuit from there.
- the seed's first run: cycles at planned offsets (fb - ref at the detector's inputs) at code 0,
  bb's threshold by bisection (the deck sets each cycle's offset from the decisions so far), two
  long cycles in which bb is read as the logic reads it (at ref_clk's falling edge, 2.0 ns after
  the reference, with fbdiv high from after the pulses to past that read), and cycles at the end
  code that the nominal seed's trim reached. The arbiter is not chopped in this design yet: one
  phase.
- the pump null at each code: further runs at offsets planned from the cycles so far by a secant
  on each side's own slope (measure.pfdcp.null_search), until a cycle on each side lies within
  2 ps of the other; with the null beyond +-90 ps the line runs at a 400 ps period. A null not
  bracketed within RUNS_MAX runs fails the seed, and a failed seed fails the bench.
- the trim: the code where the logic's sign search on bb ends (rtl/offset_trim.sv), from the
  logic's readings of bb and the pump nulls; the nulls at the codes where it ends are bracketed
  by measured cycles at those codes, the others predicted from the trim's step (the trim deck's
  reach, scaled to the nulls measured).
- stage 1: the ring's mux stage (and stage 2 as its load) alone with the seed's mismatch, its
  inputs and select lines driven by kit inverters on the line's level: the delay from its ref
  input less that from its fb input, with the line's discarded edge at the seed's null (the mux
  term), at code 0 and at each end code's null.

The static error is the mux term less the null: untrimmed at code 0, trimmed at the codes where
the search ends (the worse of the two). The seeds run --jobs at a time after seed 0.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NICE = 10               # priority step beside the loop bench (main)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import pfdcp as P  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

BLOCKS = ["bias", "pfd", "pump", "loop_filter", "ring"]
SEEDS = 20
TREF = 4e-9
EDGE = 30e-12
VCTRL = 0.44            # vctrl and vreg held at vc_preset, the middle of the lock window
GAIN = 3                # pump gain code, as in the loop bench
TRIM_BITS = 7
SIM_OPTIONS = ["option method=trap", "option abstol=1e-11"]
TSTEP_MAX = "2p"        # at 3 ps and more the transient stopped with "timestep too small"
# Band code per corner: the loop bench's preset band (benches/presets.toml, make presets).
BAND = {"tt": 5, "ss": 2, "ff": 10}
# The trim's reach at +63 and -64 (ps) against code 0 at wire = 2, from the trim deck
# (python3 benches/trim.py --corner C --wire 2): the mean step a code is the starting guess of the
# trim's null table; the nulls at the codes where the search ends are measured.
TRIM_REACH = {"tt": (12.86, -12.32), "ss": (13.48, -12.91), "ff": (12.93, -12.39)}
# Kit inverters drive every input; their sources are the complements of the nets they make.
DRIVER = "INVx4_ASAP7_75t_L"      # the line's drivers, on the line's level
CLOCK = "INVx2_ASAP7_75t_L"       # reference and bias clock into their routes
GATE = "INVx1_ASAP7_75t_L"        # controls and codes; also the logic's input load

# cycle layout (times after the cycle's reference edge at ref_in's source)
T_LINE = 200e-12        # the line period; LONG_LINE where a null lies beyond 0.45 T_LINE
LONG_LINE = 400e-12
T_WARM = 0.1e-9         # a first reference edge that charges the missing-edge detector
REF_HIGH = 0.33e-9
LOGIC_READ = 2.0e-9     # the logic takes bb at ref_clk's falling edge, half a reference period on
# fbdiv (the detector's clear) rises after the pulses (clear_after) and falls at mid-count, about
# 11 line periods after the reference; short cycles end the clear early (nothing is read after
# it), long ones keep it past the logic's read.
LONG_FBDIV = (0.5e-9, 2.05e-9)
LONG_CYCLE = 2.5e-9
LEAD = 1                # line periods before the slot-opening edge
BASE = 100e-12          # the line's sources run BASE early and are delayed by BASE + drive
WIDTH = 2e-12           # a null is bracketed by cycles within this of each other
RUNS_MAX = 4            # detector runs a code at most
SLOPE_GUESS = 40e-6     # C/s: the pump's charge a cycle against the offset (Icp about 40 uA)
BB_SPAN = 6e-12        # bb's bisection starts within the nominal threshold +- this
BISECT = 5


# netlist


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[str] = field(default_factory=list)

    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body,
                          f".ends {self.name}"]) + "\n"


def netlist_source() -> str:
    """The blocks' netlist text: the file that signoff gives, else the block files."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        path = Path(env)
        if not path.exists():
            raise spice.SpiceError(f"$SIGNOFF_NETLIST names {path}, which does not exist")
        return path.read_text()
    parts = []
    for b in BLOCKS:
        p = ROOT / "analog" / f"{b}.sp"
        if not p.exists():
            raise spice.SpiceError(f"block file {p} is missing")
        parts.append(p.read_text())
    return "\n".join(parts)


def parse_subckts(text: str) -> dict[str, Subckt]:
    """Subcircuits by name, with continuation lines joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    out: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            cur = Subckt(tok[1].lower(), [t.lower() for t in tok[2:] if "=" not in t])
        elif low.startswith(".ends"):
            if cur is not None:
                out[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.body.append(line)
    return out


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    rest: list[str]

    @staticmethod
    def parse(line: str) -> "Device | None":
        tok = line.split()
        if not tok[0][0] in "nN" or len(tok) < 6:
            return None
        return Device(tok[0], tok[1].lower(), tok[2].lower(), tok[3].lower(), tok[4].lower(), tok[5:])

    def line(self) -> str:
        return " ".join([self.name, self.d, self.g, self.s, self.b, *self.rest])

    def param(self, key: str, default: float = 1.0) -> float:
        for t in self.rest:
            if "=" in t:
                k, v = t.split("=", 1)
                if k.lower() == key:
                    return float(v)
        return default


RAILS = {"vss", "vdd", "vreg", "0"}


def open_ring(ring: Subckt) -> tuple[Subckt, tuple[str, str]]:
    """The ring with its loop opened between stage 2 and stage 3.

    Stage 3's input devices are doubled: the copies, gated by the new ports drv_<net>, drive stage
    3's outputs (and so stage 4 and the mux's fb inputs) from the bench; the originals keep their
    gates on stage 2's outputs and drive dummy nets that carry a copy of stage 3's latch, so stage
    2 and the mux see their own loads. Everything else is the ring as given. Also returns the
    mux's outputs: the one that falls as fb_p rises, then the other.
    """
    devs = [(i, Device.parse(l)) for i, l in enumerate(ring.body)]
    devs = [(i, d) for i, d in devs if d is not None]
    sel = {p for p in ring.ports if p in ("sel_p", "sel_n")}
    if len(sel) != 2:
        raise spice.SpiceError("the ring has no sel_p / sel_n ports")
    counts: dict[str, int] = {}
    for _, d in devs:
        if d.g in sel:
            for n in (d.d, d.s):
                if n not in RAILS:
                    counts[n] = counts.get(n, 0) + 1
    mux_out = {n for n, c in counts.items() if c >= 2}
    # stage 2: the devices on the mux outputs whose outputs drive gates in the ring (the slot taps
    # on stage 1 drive only the pfd)
    gates = {d.g for _, d in devs}
    stage2 = [d for _, d in devs if d.g in mux_out and d.d not in mux_out and d.s not in mux_out
              and ({d.d, d.s} - RAILS) <= gates]
    x2 = {n for d in stage2 for n in (d.d, d.s) if n not in RAILS}
    stage3 = [(i, d) for i, d in devs if d.g in x2 and d.d not in x2 and d.s not in x2]
    x3 = {n for _, d in stage3 for n in (d.d, d.s) if n not in RAILS}
    if len(mux_out) != 2 or len(x2) != 2 or len(x3) != 2 or len(stage3) != 4:
        raise spice.SpiceError(
            f"the ring's stages were not found (mux outputs {sorted(mux_out)}, stage 2 outputs "
            f"{sorted(x2)}, stage 3 outputs {sorted(x3)}, {len(stage3)} stage-3 input devices)")
    latch = [d for _, d in devs if d.d in x3 and d.g in x3 and d.s in RAILS]
    if len(latch) != 4:
        raise spice.SpiceError(f"stage 3's latch was not found ({len(latch)} devices)")
    drv = {n: f"drv_{n}" for n in sorted(x2)}
    body = list(ring.body)
    extra = []
    for i, d in stage3:
        orig = Device(d.name, *(f"ld_{n}" if n in x3 else n for n in (d.d, d.g, d.s)), d.b, d.rest)
        body[i] = orig.line()
        extra.append(Device(d.name + "_drv", d.d, drv[d.g], d.s, d.b, d.rest).line())
    for d in latch:
        extra.append(Device(d.name + "_ld", *(f"ld_{n}" if n in x3 else n for n in (d.d, d.g, d.s)),
                            d.b, d.rest).line())
    extra += [f"Cw_ld_{n} ld_{n} vss {{0.15f*wire*cscale}}" for n in sorted(x3)]
    inner = {n for _, d in devs if d.g == "fb_p" for n in (d.d, d.s) if n not in RAILS}
    first = {n for _, d in devs if d.g in sel for n in (d.d, d.s)
             if n in mux_out and ({d.d, d.s} & inner)}
    if len(first) != 1:
        raise spice.SpiceError("the mux output that fb_p drives was not found")
    p_out = first.pop()
    n_out = (mux_out - {p_out}).pop()
    return Subckt("ring_open", ring.ports + list(drv.values()), body + extra), (p_out, n_out)


def with_mismatch(sub: Subckt, seed: int, avt: float, only: str | None = None,
                  scale: float = 1.0) -> Subckt:
    """The subcircuit with a threshold offset on every device: sigma = avt / sqrt(nfin nf m).

    Each device's draw depends on the seed, the subcircuit and the device's name only, so a seed
    gives every device the same offset at every corner. Seed 0 is the circuit without mismatch.
    With only, just the devices whose subcircuit/name matches that pattern get theirs.
    """
    body = []
    for line in sub.body:
        d = Device.parse(line)
        if d is not None and seed and (only is None or
                                       re.search(only, f"{sub.name}/{d.name}", re.IGNORECASE)):
            area = d.param("nfin") * d.param("nf") * d.param("m")
            key = zlib.crc32(f"{sub.name}/{d.name.lower()}".encode())
            z = np.random.default_rng([seed, key]).standard_normal()
            d.rest = [t for t in d.rest if not t.lower().startswith("delvtrand=")]
            d.rest.append(f"delvtrand={scale * z * avt / math.sqrt(area):.6e}")
            line = d.line()
        body.append(line)
    return Subckt(sub.name, sub.ports, body)




def with_average_resistor(bias: Subckt) -> Subckt:
    """The bias cell with the resistance that its switched capacitor averages to, 1/(CB fref),
    beside it: for the operating point that starts a run only (a switched capacitor carries no DC
    current, so an operating point of the real cell has no pump current). With the reference low
    the capacitor's switch to that node (NS1) is off."""
    if not any(re.match(r"^NS1\s", l, re.IGNORECASE) for l in bias.body):
        raise spice.SpiceError("the bias cell's switched-capacitor switch NS1 was not found")
    node = next(Device.parse(l).d for l in bias.body if re.match(r"^NS1\s", l, re.IGNORECASE))
    return Subckt(bias.name, bias.ports,
                  bias.body + [f"Rsc_avg {node} vss {{1/(cb_sc*cscale*{1 / TREF:.6e})}}"])


def stage1_only(ring: Subckt) -> Subckt:
    """The ring's stages 1 and 2 (stage 1 is the mux; stage 2 its load, with its band bank): every
    element on stages 3 and 4's outputs (pre_p, pre_n, fb_p, fb_n) and their bank is left out,
    so fb_p and fb_n become inputs; stage 3's input devices stay as gate loads on stage 2."""
    cut = {"pre_p", "pre_n", "fb_p", "fb_n"}
    elems = []
    for line in ring.body:
        tok = line.split()
        elems.append((line, tok))
    # bank nodes: the far plates of capacitors on a cut net
    bank = set()
    for line, tok in elems:
        if tok[0][0] in "cC" and len(tok) >= 3 and ({tok[1].lower(), tok[2].lower()} & cut):
            bank |= {tok[1].lower(), tok[2].lower()} - cut - RAILS
    gone = cut | bank
    body = []
    for line, tok in elems:
        d = Device.parse(line)
        if d is not None:
            if {d.d, d.s} & gone:
                if d.g not in gone and d.g not in RAILS:   # a gate load on a kept net
                    body.append(Device(d.name + "_ld", d.s, d.g, d.s, d.b, d.rest).line())
                continue
            body.append(line)
        elif tok[0][0] in "cC" and ({tok[1].lower(), tok[2].lower()} & gone):
            continue
        else:
            body.append(line)
    return Subckt("ring_s1", ring.ports, body)


@dataclass
class Circuits:
    """A seed's subcircuits (mismatch applied to bias, pfd, pump and loop_filter in the detector
    deck, to the ring in the stage-1 deck)."""
    seed: int
    detector: dict[str, Subckt]
    stage1: Subckt
    mux_out: tuple[str, str]
    pfd_ports: list[str]
    ring_ports: list[str]


def make_circuits(seed: int, avt: float, scale: float = 1.0) -> Circuits:
    subs = parse_subckts(netlist_source())
    missing = [b for b in BLOCKS if b not in subs]
    if missing:
        raise spice.SpiceError(f"the netlist has no subcircuit {missing}")
    ring, mux = open_ring(subs["ring"])
    det = {name: with_mismatch(subs[name], seed, avt, None, scale)
           for name in ("bias", "pfd", "pump", "loop_filter")}
    det["ring_open"] = ring
    s1 = stage1_only(with_mismatch(subs["ring"], seed, avt, None, scale))
    return Circuits(seed, det, s1, mux, subs["pfd"].ports, ring.ports)


def write_subckts(subs: list[Subckt], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(s.text() for s in subs))
    return path


# stimulus


@dataclass(frozen=True)
class Cycle:
    """One cycle of a detector run: the target offset (fb - ref at the detector's inputs, s), the
    trim code, whether it is measured (the first cycle, and the first after a code change, settle),
    whether it is long (bb read as the logic reads it), and whether it bisects bb's threshold (its
    target is then the middle of the bracket so far, set by the deck itself)."""
    target: float
    code: int = 0
    measured: bool = True
    long: bool = False
    bisect: bool = False


@dataclass(frozen=True)
class Layout:
    """Where a run's cycles lie: reference edges (at ref_in's source), fbdiv's clear, the pause
    after each cycle, for a line period."""
    period: float
    ref: tuple[float, ...]
    fbdiv: tuple[tuple[float, float], ...]
    ref_high: tuple[float, ...]
    pause: tuple[float, ...]
    start: float              # beginning of the first cycle's charge window

    @property
    def tstop(self) -> float:
        return self.pause[-1] + 20e-12

    def window(self, k: int) -> tuple[float, float]:
        return (self.start if k == 0 else self.pause[k - 1]), self.pause[k]


def short_cycle(period: float, control: bool) -> float:
    """A short cycle holds the line's lead, its discarded edge and its tail, the detector's clear
    after its pulses, and the drive's change between cycles: planned drives differ by less than
    a line period; a deck that sets its own drives (control) pauses after the clear, and its
    line's sources must be flat there for any drive from -90 to +170 ps."""
    if period > T_LINE:
        return 1.7e-9
    return 1.05e-9 if control else 0.8e-9


def clear_after(period: float) -> float:
    """fbdiv's rise after the reference edge at ref_in's source: after the pulses end. The
    reference reaches the mux input about 0.12 ns (tt) to 0.15 ns (ss) after the source, and up
    rises about as long after that; a clear at 0.25 ns came in the middle of the pulses at tt and
    before up at ss (doc/design-notes.md)."""
    return 0.5e-9 if period <= T_LINE else 0.75e-9


def layout(cycles: list[Cycle], period: float, control: bool = False) -> Layout:
    fb_rise = clear_after(period)
    short = short_cycle(period, control)
    t = T_WARM + short
    ref, fbd, high, pause = [], [], [], []
    for c in cycles:
        ref.append(t)
        if c.long:
            fbd.append((t + fb_rise, t + LONG_FBDIV[1]))
            high.append(LOGIC_READ)
            pause.append(t + LONG_FBDIV[1] + 0.05e-9)
            t += LONG_CYCLE
        else:
            fbd.append((t + fb_rise, t + fb_rise + 0.12e-9))
            high.append(REF_HIGH)
            pause.append(t + fb_rise + 0.15e-9)
            t += short
    start = ref[0] - short + (pause[0] - ref[0])
    return Layout(period, tuple(ref), tuple(fbd), tuple(high), tuple(pause), start)


@dataclass
class Timing:
    """Latencies that place the stimulus: the line's edge reaches the mux input fb_latency after
    its driver's PWL edge, the reference's ref_latency after its PWL edge, and the slot-opening
    edge reaches the pfd's set gate restore_latency after the mux input. Measured offsets never
    depend on them; shift (measured offset less drive) is learnt from the runs."""
    fb_latency: float = 51e-12
    ref_latency: float = 66e-12
    restore_latency: float = 17e-12


def pwl(points: list[tuple[float, float]], scale: str, td: float | None = None) -> str:
    body = " ".join(f"{t:.9e} {{{v}*{scale}}}" for t, v in points)
    return f"pwl({body})" + (f" td={td:.6e}" if td is not None else "")


def levels(changes: list[tuple[float, int]], scale: str, start: int = 0,
           td: float | None = None) -> str:
    """The source of an inverting kit cell whose output switches to the given levels at the
    given times (50% points of the source), with 30 ps edges."""
    pts = [(0.0, 1 - start)]
    level = start
    for t, v in sorted(changes):
        if v != level:
            pts += [(t - EDGE / 2, 1 - level), (t + EDGE / 2, 1 - v)]
            level = v
    return pwl(pts, scale, td)


def bits(code: int) -> list[int]:
    u = code & ((1 << TRIM_BITS) - 1)
    return [(u >> b) & 1 for b in range(TRIM_BITS)]


def sources(cycles: list[Cycle], lay: Layout, drives: list[float],
            timing: Timing) -> dict[str, str]:
    """The PWL sources of a detector run. Per cycle the line (fb at the mux input, high between
    cycles) runs LEAD periods before the slot-opening fall, its discarded edge at the drive
    offset, and a tail of one period after it, so that the slot's arming latch disarms on the
    tail's low phase, as in the ring; tc arms the slot. The line's and tc's sources are delayed
    by BASE + drives[0]; each cycle's own drive is placed in them."""
    T = lay.period
    ref, fbdiv, tc, line, clock = [], [], [], [], []
    ref += [(T_WARM, 1), (T_WARM + REF_HIGH, 0)]
    code_changes: list[tuple[float, int]] = []
    for k, (c, tr) in enumerate(zip(cycles, lay.ref)):
        ref += [(tr, 1), (tr + lay.ref_high[k], 0)]
        fbdiv += [(lay.fbdiv[k][0], 1), (lay.fbdiv[k][1], 0)]
        t0 = tr + timing.ref_latency - timing.fb_latency - BASE + (drives[k] - drives[0])
        for j in range(LEAD, -1, -1):
            line += [(t0 - (j + 0.5) * T, 0), (t0 - j * T, 1)]
        line += [(t0 + 0.5 * T, 0), (t0 + T, 1)]
        t_open = t0 - 0.5 * T + timing.fb_latency + timing.restore_latency
        tc += [(t_open - 0.6 * T, 1), (t_open + 0.4 * T, 0)]
        if k > 0 and c.code != cycles[k - 1].code:
            code_changes.append((lay.pause[k - 1] + 0.05e-9, c.code))
    t = T_WARM
    while t < lay.tstop:
        clock += [(t, 1), (t + TREF / 2, 0)]
        t += TREF
    td = BASE + drives[0]
    out = {"ref": levels(ref, "vdd"), "clock": levels(clock, "vdd"), "fbdiv": levels(fbdiv, "vdd"),
           "tc": levels(tc, "vdd", td=td), "drv_n": levels(line, "vline", start=1, td=td),
           "drv_p": levels([(t, 1 - v) for t, v in line], "vline", start=0, td=td)}
    for b in range(TRIM_BITS):
        ch = [(t, bits(code)[b]) for t, code in code_changes]
        out[f"trim{b}"] = levels(ch, "vdd", start=bits(cycles[0].code)[b])
    return out


def vdd_value(corner: str) -> float:
    return spice.corner_values(corner)["vdd"]


def instance(name: str, sub: str, ports: list[str], nets: dict[str, str]) -> str:
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise spice.SpiceError(f"{sub} has ports that this bench does not drive: {unknown}")
    return f"{name} {' '.join(nets[p] for p in ports)} {sub}"


SAVES = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(bb)", "v(fbdiv)", "v(up)", "v(dn)",
         "i(vhold)"] + [f"v(trim{b})" for b in range(TRIM_BITS)]


def detector_deck(corner: str, circ: Circuits, netlist: Path, rundir: Path, band: int,
                  cycles: list[Cycle], lay: Layout, drives: list[float], timing: Timing,
                  wide: int, temp: float | None = None, nodeset: dict[str, float] | None = None,
                  ic: dict[str, float] | None = None, control: list[str] | None = None,
                  op_only: bool = False) -> str:
    """The detector deck: with op_only, a deck that writes its operating point (the netlist then
    holds the bias cell with its average resistor); else a transient from the given state (uic)."""
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells([GATE, CLOCK, DRIVER], rundir)
    src = sources(cycles, lay, drives, timing)
    band_bits = {f"band{k}": ("hi" if (band >> k) & 1 else "lo") for k in range(5)}
    nets = {"vdd": "vdd", "vss": "0", "vreg": "vreg", "ref_in": "ref_in", "tc": "tc",
            "clk_int": "lo", "fbdiv": "fbdiv", "fb_p": "fb_p", "fb_n": "fb_n", "pre_p": "pre_p",
            "pre_n": "pre_n", "t1p": "t1p", "t1n": "t1n", "en_inj": "hi",
            "wide": "hi" if wide else "lo",
            "ref_p": "ref_p", "ref_n": "ref_n", "sel_p": "sel_p", "sel_n": "sel_n", "up": "up",
            "upb": "upb", "dn": "dn", "dnb": "dnb", "bb": "bb", "early": "early", "late": "late",
            "ref_ok": "ref_ok", "rst": "lo", "out_p": "out_p", "out_n": "out_n",
            "drv_out_p": "drv_p", "drv_out_n": "drv_n", **band_bits}
    nets.update({f"trim{b}": f"trim{b}" for b in range(TRIM_BITS)})
    gain = " ".join("hi" if (GAIN >> k) & 1 else "lo" for k in range(3))
    lines = [f"* pfdcp detector deck, corner {corner}, seed {circ.seed}, {len(cycles)} cycles",
             spice.header_text(corner, temp=temp), f".include {netlist}", kit,
             f".param vline={VCTRL}", "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
             "Vline vline 0 {vline}", f"Vreg vreg 0 {VCTRL}", f"Vhold vctrl 0 {VCTRL}",
             "Vhisrc hisrc 0 0", f"Xhi 0 vdrv hisrc hi {GATE}",
             "Vlosrc losrc 0 {vdd}", f"Xlo 0 vdrv losrc lo {GATE}",
             f"Vref refsrc 0 {src['ref']}", f"Xref 0 vdrv refsrc ref_in {CLOCK}",
             f"Vclock clocksrc 0 {src['clock']}", f"Xclock 0 vdrv clocksrc bias_ref {CLOCK}"]
    for name in ["tc", "fbdiv"] + [f"trim{b}" for b in range(TRIM_BITS)]:
        lines += [f"V{name} {name}_src 0 {src[name]}", f"X{name} 0 vdrv {name}_src {name} {GATE}"]
    lines += [f"Vdrv_n drv_n_src 0 {src['drv_n']}", f"Xdrv_n 0 vline drv_n_src drv_n {DRIVER}",
              f"Vdrv_p drv_p_src 0 {src['drv_p']}", f"Xdrv_p 0 vline drv_p_src drv_p {DRIVER}"]
    lines += [
        "Xbias vdd 0 bias_ref hi lo nb_cp nb_reg vc_preset bias",
        instance("Xpfd", "pfd", circ.pfd_ports, nets),
        f"Xpump vdd 0 vctrl up upb dn dnb nb_cp hi {gain} pump",
        "Xlf vdd 0 vctrl vc_preset lo loop_filter",
        instance("Xring", "ring_open", circ.ring_ports, nets)]
    lines += [f"Xld_{n} 0 vdrv {n} ld_{n} {GATE}" for n in ("bb", "early", "late", "ref_ok")]
    lines += ["Cw_ref_in ref_in 0 {5f*wire*cscale}", "Cw_bias_ref bias_ref 0 {5f*wire*cscale}"]
    for n in ["nb_cp", "nb_reg", "vc_preset", "vctrl", "vreg", "ref_p", "ref_n", "sel_p", "sel_n",
              "up", "upb", "dn", "dnb", "out_p", "out_n", "fb_p", "fb_n", "tc", "fbdiv", "bb",
              "early", "late", "ref_ok", "hi", "lo"] + [f"trim{b}" for b in range(TRIM_BITS)]:
        lines.append(f"Cw_{n} {n} 0 {{1f*wire*cscale}}")
    lines += [f".nodeset v({k})={v:.6f}" for k, v in (nodeset or {}).items()]
    if op_only:
        opts = ".option gminsteps=0 srcsteps=0\n" if nodeset else ""
        return "\n".join(lines) + "\n" + opts + "\n".join(
            [".control", "set filetype=binary", "option abstol=1e-11", "op",
             "write op.raw all", ".endc", ".end"]) + "\n"
    lines += [f".ic v({k})={v:.6f}" for k, v in (ic or {}).items()]
    lines.append(".save " + " ".join(SAVES))
    run = control if control is not None else [f"tran 1p {lay.tstop:.9e} 0 {TSTEP_MAX} uic"]
    lines += [".control", "set filetype=binary", *SIM_OPTIONS, *run,
              "write run.raw " + " ".join(SAVES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(rundir: Path) -> tuple[dict[str, float], float]:
    d = spice.read_raw(rundir / "op.raw")
    out = {k[2:-1]: float(v[0]) for k, v in d.items()
           if k.startswith("v(") and "#" not in k and "%" not in k}
    cur = d.get("i(vhold)", d.get("vhold#branch"))
    if cur is None:
        raise spice.SpiceError(f"{rundir / 'op.raw'} holds no current of vhold")
    if not all(math.isfinite(v) for v in out.values()):
        raise spice.SpiceError(f"{rundir / 'op.raw'} holds a non-finite node voltage")
    return out, float(cur[0])


def detector_op(corner: str, circ: Circuits, rundir: Path, band: int,
                nodeset: dict[str, float] | None, temp: float | None = None
                ) -> tuple[dict[str, float], float]:
    """The detector deck's operating point (the bias cell with its average resistor) and the
    current into the held vctrl there (the leakage)."""
    subs = dict(circ.detector)
    subs["bias"] = with_average_resistor(subs["bias"])
    netlist = write_subckts(list(subs.values()), rundir / "blocks_op.sp")
    cyc = [Cycle(0.0)]
    text = detector_deck(corner, circ, netlist, rundir, band, cyc, layout(cyc, T_LINE), [0.0],
                         Timing(), 0, temp=temp, nodeset=nodeset, op_only=True)
    spice.run(text, rundir, name="op", expect_raw=False)
    return read_op(rundir)


def seed_op(corner: str, seed: int, avt: float, rundir: Path, band: int,
            nominal: dict[str, float] | None) -> tuple[Circuits, dict[str, float], float]:
    """The seed's operating point: without mismatch from rest at 25 C, then at the corner's
    temperature from there (at ff, -40 C, ngspice's steppings fail from rest); with mismatch from
    the nominal point in steps of the mismatch (halves, else quarters), each from the one before."""
    if seed == 0 or nominal is None:
        circ = make_circuits(seed, avt)
        op, leak = detector_op(corner, circ, rundir / "op_25c", band, None, temp=25)
        if spice.corner_values(corner)["temp"] != 25:
            op, leak = detector_op(corner, circ, rundir / "op", band, op)
        return circ, op, leak
    last = None
    for scales in ((0.5, 1.0), (0.25, 0.5, 0.75, 1.0)):
        op = nominal
        try:
            for scale in scales:
                circ = make_circuits(seed, avt, scale)
                op, leak = detector_op(corner, circ, rundir / f"op_{scale:g}", band, op)
            return circ, op, leak
        except spice.SpiceError as exc:
            last = exc
    raise spice.SpiceError(f"seed {seed}: no operating point in quarter steps of mismatch: {last}")


def run_deck(text: str, rundir: Path, tstop: float) -> dict[str, np.ndarray]:
    """Run a deck through the project's runner. A deck that pauses between cycles (ngspice's
    stop and resume) logs "doAnalyses: pause requested", which the runner takes for an error;
    only that line is excused, and the log is checked again without it."""
    try:
        return spice.run(text, rundir, tstop=tstop)
    except spice.SpiceError as exc:
        if "pause requested" not in str(exc):
            raise
    log = (rundir / "run.log").read_text()
    rest = "\n".join(l for l in log.splitlines() if l.strip() != "doAnalyses: pause requested")
    bad = spice._FATAL.search(rest)
    if bad:
        raise spice.SpiceError(f"ngspice reported '{bad.group(0)}'; see {rundir / 'run.log'}")
    for m in spice._SINGULAR.finditer(rest):
        if not spice._STEPPED.search(rest, m.end()):
            raise spice.SpiceError(f"ngspice reported a singular matrix; see {rundir / 'run.log'}")
    raw = rundir / "run.raw"
    if not raw.exists():
        raise spice.SpiceError(f"{raw} was not written; see {rundir / 'run.log'}")
    data = spice.read_raw(raw)
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise spice.SpiceError(f"{raw} ends at {data['time'][-1]}, before {tstop}")
    return data


# detector runs


@dataclass
class RunData:
    """What a detector run measured in each cycle."""
    offset: np.ndarray       # fb - ref at the detector's inputs (s)
    drive: np.ndarray
    code: np.ndarray
    charge: np.ndarray       # net charge into vctrl a reference period (C)
    bb: np.ndarray           # bb at its decision (read as fbdiv rises)
    bb_logic: np.ndarray     # bb where the logic reads it (long cycles; -1 elsewhere)


def analyse(d: dict[str, np.ndarray], cycles: list[Cycle], lay: Layout, drives: list[float],
            vdd: float, leak: float, check_pulses: bool) -> RunData:
    t = d["time"]
    starts = np.array(lay.ref)
    ref_e, fb_e = P.detector_edges(t, d["v(ref_p)"], d["v(ref_n)"], d["v(fb_p)"], d["v(fb_n)"],
                                   starts, lay.period, 0.05 * VCTRL)
    n = len(cycles)
    bounds = np.array([lay.window(0)[0]] + list(lay.pause))
    if check_pulses:
        # the detector must answer every cycle with one up and one dn pulse
        for name in ("up", "dn"):
            count = P.edge_counts(t, d[f"v({name})"], bounds, vdd / 2, 0.1 * vdd)
            bad = np.flatnonzero(count != 1)
            if bad.size:
                raise MeasureError(f"{name} pulsed {count[bad[0]]} times in cycle {bad[0]} "
                                   f"(cycles {bad.tolist()} of {n})")
    lengths = np.diff(bounds)
    charge = P.charges(t, d["i(vhold)"], bounds) + leak * (TREF - lengths)
    rises = E.crossings(t, d["v(fbdiv)"], vdd / 2, "rise", 0.1 * vdd)
    samples = []
    for k, tr in enumerate(lay.ref):
        sel = rises[(rises >= tr) & (rises < lay.fbdiv[k][1])]
        if sel.size == 0:
            raise MeasureError(f"fbdiv does not rise in cycle {k}")
        samples.append(float(sel[0]))
    # an arbiter read at its threshold may still be resolving: read at half the swing
    bb = P.decisions(t, d["v(bb)"], samples, vdd, strict=False)
    logic = np.full(n, -1)
    longs = [k for k, c in enumerate(cycles) if c.long]
    if longs:
        at = [lay.ref[k] + LOGIC_READ for k in longs]
        logic[longs] = P.decisions(t, d["v(bb)"], at, vdd, strict=False)
    # the code each cycle ran at, read at its end (a code line is still moving at the reference
    # edge of the settling cycle after a change, at ss)
    code_bits = [P.decisions(t, d[f"v(trim{b})"], np.array(lay.pause) - 0.02e-9, vdd)
                 for b in range(TRIM_BITS)]
    u = sum(bit << b for b, bit in enumerate(code_bits))
    code = np.where(u >= 64, u - 128, u)
    want = np.array([c.code for c in cycles])
    if not np.array_equal(code, want):
        raise MeasureError(f"trim codes at the reference edges {code.tolist()}, planned "
                           f"{want.tolist()}")
    return RunData(fb_e - ref_e, np.array(drives), code, charge, bb, logic)


@dataclass
class Seed:
    """A seed's circuits, its starting state and what its runs have learnt."""
    corner: str
    circ: Circuits
    op: dict[str, float]
    leak: float
    base: Path
    band: int
    vdd: float
    shift: float = -30e-12     # measured offset less drive, updated from every run
    runs: int = 0
    cycles: int = 0
    points: dict[int, list[tuple[float, float]]] = field(default_factory=dict)  # code: (x, q)

    def netlist(self) -> Path:
        return write_subckts(list(self.circ.detector.values()), self.base / "blocks.sp")

    def simulate(self, cycles: list[Cycle], period: float, control: list[str] | None = None,
                 drives: list[float] | None = None) -> tuple[RunData, Layout]:
        lay = layout(cycles, period, control is not None)
        if drives is None:
            drives = [c.target - self.shift for c in cycles]
        rundir = self.base / f"run{self.runs:02d}"
        self.runs += 1
        self.cycles += len(cycles)
        text = detector_deck(self.corner, self.circ, self.netlist(), rundir, self.band, cycles,
                             lay, drives, Timing(), wide=1, ic=self.op,
                             control=control)
        d = run_deck(text, rundir, lay.tstop)
        if control:
            drives = logged_drives(rundir, len(cycles))
        r = analyse(d, cycles, lay, drives, self.vdd, self.leak, check_pulses=True)
        self.shift = float(np.median(r.offset - r.drive))
        for k, c in enumerate(cycles):
            if c.measured and not c.long:
                self.points.setdefault(c.code, []).append((float(r.offset[k]),
                                                           float(r.charge[k])))
        (rundir / "cycles.txt").write_text("".join(
            f"{k} code {c.code:+d} measured {int(c.measured)} long {int(c.long)} target "
            f"{c.target * 1e12:+.3f} ps offset {r.offset[k] * 1e12:+.3f} ps charge "
            f"{r.charge[k] * 1e15:+.4f} fC bb {r.bb[k]} logic {r.bb_logic[k]}\n"
            for k, c in enumerate(cycles)))
        return r, lay


def logged_drives(rundir: Path, n: int) -> list[float]:
    """The drive offsets that an arbiter run chose, from its log."""
    out = {}
    for m in re.finditer(r"^pfdcp_cycle (\d+) (\S+)", (rundir / "run.log").read_text(), re.M):
        out[int(m.group(1))] = float(m.group(2))
    if sorted(out) != list(range(n)):
        raise MeasureError(f"the log of {rundir} names cycles {sorted(out)}, not 0..{n - 1}")
    return [out[k] for k in range(n)]


def bracket_nulls(s: Seed, first: dict[int, list[float] | None]) -> dict[int, P.NullBracket]:
    """Bracket the pump null at each code: runs of the detector deck, each code's cycles after a
    settling cycle at that code, planned from the cycles so far (P.null_search), RUNS_MAX runs at
    most. first gives each code's first offsets, or None where the cycles already measured at that
    code plan them. A code that is not bracketed raises."""
    done: dict[int, P.NullBracket] = {}
    todo: dict[int, list[float]] = {}

    def plan(c: int) -> None:
        x, q = np.array(s.points[c]).T
        br, offsets = P.null_search(x, q, WIDTH, SLOPE_GUESS, 0.45 * LONG_LINE)
        if br is not None:
            done[c] = br
        else:
            todo[c] = offsets

    for c, offsets in first.items():
        if offsets is None:
            plan(c)
        else:
            todo[c] = list(offsets)
    for _ in range(RUNS_MAX):
        if not todo:
            return done
        cycles: list[Cycle] = []
        for c, offsets in todo.items():
            cycles.append(Cycle(offsets[0], c, measured=False))
            cycles += [Cycle(x, c) for x in offsets]
        period = T_LINE if max(abs(c.target) for c in cycles) <= 0.45 * T_LINE else LONG_LINE
        s.simulate(cycles, period)
        codes, todo = list(todo), {}
        for c in codes:
            plan(c)
    if not todo:
        return done
    raise MeasureError(f"the null at code {sorted(todo)} is not bracketed within "
                       f"{WIDTH * 1e12:g} ps "
                       f"after {RUNS_MAX} runs (cycles " + "; ".join(
                           f"code {c}: " + ", ".join(f"{x * 1e12:+.2f} ps {q * 1e15:+.3f} fC"
                                                     for x, q in s.points[c]) for c in todo) + ")")


@dataclass(frozen=True)
class Arbiter:
    """bb's threshold (the offset where it flips, bracketed) at its decision, and as the logic
    reads it: logic_thr where the logic's readings flip as the decisions do, else logic_const, the
    one value the logic reads."""
    thr: tuple[float, float]
    readings: tuple[tuple[float, int, int], ...]   # long cycles: offset, decision, logic's reading
    logic_thr: tuple[float, float] | None
    logic_const: int | None

    @property
    def mid(self) -> float:
        return 0.5 * (self.thr[0] + self.thr[1])


def first_program(plans: dict[int, list[float]], lo: float, hi: float) -> list[Cycle]:
    """A seed's first detector run: at code 0 a settling cycle and the planned offsets, then bb's
    bisection (BISECT cycles, each at the middle of the bracket so far) and two long cycles read
    as the logic reads bb (2 ps below and above the threshold found); then, for each other code
    planned, a settling cycle and its offsets."""
    cycles = [Cycle(plans[0][0], 0, measured=False)] + [Cycle(x, 0) for x in plans[0]]
    cycles += [Cycle(0.5 * (lo + hi), 0, bisect=True) for _ in range(BISECT)]
    cycles += [Cycle(-2e-12, 0, long=True), Cycle(2e-12, 0, long=True)]
    for c, offsets in plans.items():
        if c != 0:
            cycles.append(Cycle(offsets[0], c, measured=False))
            cycles += [Cycle(x, c) for x in offsets]
    return cycles


def control_lines(cycles: list[Cycle], lay: Layout, lo: float, hi: float, shift: float,
                  vdd: float, drive0: float) -> list[str]:
    """The first run's control: the deck pauses after each cycle, reads bb as fbdiv rises and the
    offset at the detector's inputs (and so the latency difference, shift), updates bb's bracket
    after a bisecting cycle, and sets the next cycle's drive: the planned offset, the bracket's
    middle, or (long cycles) that middle -+ 2 ps, less the shift."""
    lines = [f"let vhalf = {vdd / 2}", f"let lo_bb = {lo}", f"let hi_bb = {hi}",
             f"let shift = {shift:.6e}", f"let o0 = {drive0:.6e}",
             f"stop when time > {lay.pause[0]:.9e}",
             f"tran 1p {lay.tstop:.9e} 0 {TSTEP_MAX} uic"]
    last = len(cycles) - 1
    for k, c in enumerate(cycles):
        tr = lay.ref[k]
        if k > 0:
            if c.bisect:
                target = "0.5 * (lo_bb + hi_bb)"
            elif c.long:
                target = f"0.5 * (lo_bb + hi_bb) + {c.target:.6e}"
            else:
                target = f"{c.target:.6e}"
            lines.append("delete all")
            if k < last:
                lines.append(f"stop when time > {lay.pause[k]:.9e}")
            lines += [f"let off = ({target}) - shift",
                      "if off > 170e-12", "let off = 170e-12", "end",
                      "if off < -90e-12", "let off = -90e-12", "end",
                      f"let o{k} = off", f"let tdv = {BASE} + off",
                      "alter @vdrv_n[td] = $&tdv", "alter @vdrv_p[td] = $&tdv",
                      "alter @vtc[td] = $&tdv", "resume"]
        lines += [f"meas tran ts{k} when v(fbdiv)={vdd / 2} rise=1 from={tr:.9e} "
                  f"to={lay.fbdiv[k][1]:.9e}", f"let ts = ts{k}",
                  f"meas tran bb{k} find v(bb) at=$&ts",
                  "let dref = v(ref_p) - v(ref_n)", "let dfb = v(fb_p) - v(fb_n)",
                  f"meas tran tr{k} when dref=0 rise=1 from={tr:.9e} to={tr + 0.4e-9:.9e}",
                  f"let ta = tr{k} - {lay.period / 2}", f"let tb = tr{k} + {lay.period / 2}",
                  f"meas tran tf{k} when dfb=0 rise=1 from=$&ta to=$&tb",
                  f"let d{k} = tf{k} - tr{k}", f"let shift = d{k} - o{k}"]
        if c.bisect:
            lines += [f"if bb{k} > vhalf", f"let hi_bb = d{k}", "else", f"let lo_bb = d{k}",
                      "end"]
        lines.append(f'echo "pfdcp_cycle {k} $&o{k}"')
    return lines


def first_run(s: Seed, plans: dict[int, list[float]], centre: float) -> Arbiter:
    """The seed's first detector run (first_program); returns the arbiter's threshold and the
    logic's readings. Where bb's bisection sees one decision only, the threshold lies beyond
    centre +- BB_SPAN: one more run bisects the next span that way (from the last offset run), and
    a threshold beyond that fails the seed."""
    lo, hi = centre - BB_SPAN, centre + BB_SPAN
    for attempt in range(2):
        cycles = first_program(plans, lo, hi)
        lay = layout(cycles, T_LINE, control=True)
        drive0 = cycles[0].target - s.shift
        ctl = control_lines(cycles, lay, lo, hi, s.shift, s.vdd, drive0)
        r, _ = s.simulate(cycles, T_LINE, control=ctl, drives=[drive0] * len(cycles))
        sel = [k for k, c in enumerate(cycles) if c.bisect]
        x, dec = r.offset[sel], r.bb[sel]
        if not (dec.all() or not dec.any()):
            break
        if attempt:
            raise MeasureError(f"bb reads {int(dec[0])} at every offset from "
                               f"{x.min() * 1e12:+.1f} to {x.max() * 1e12:+.1f} ps: its threshold "
                               f"lies beyond {lo * 1e12:+.1f} ... {hi * 1e12:+.1f} ps")
        edge = float(x.min() if dec.all() else x.max())
        lo, hi = (edge - 2 * BB_SPAN, edge) if dec.all() else (edge, edge + 2 * BB_SPAN)
        plans = {0: [0.5 * (lo + hi)]}
    thr = P.threshold(x, dec, rising=True)
    longs = [k for k, c in enumerate(cycles) if c.long]
    readings = tuple((float(r.offset[k]), int(r.bb[k]), int(r.bb_logic[k])) for k in longs)
    logic = np.array([v[2] for v in readings])
    decided = np.array([v[1] for v in readings])
    if np.array_equal(logic, decided) and logic.any() and not logic.all():
        return Arbiter(thr, readings, thr, None)
    if logic.all() or not logic.any():
        return Arbiter(thr, readings, None, int(logic[0]))
    raise MeasureError("the logic's readings of bb flip, but not where its decisions do: " +
                       ", ".join(f"{o * 1e12:+.2f} ps: {a} / {b}" for o, a, b in readings))


# stage 1


def stage1_deck(corner: str, circ: Circuits, netlist: Path, rundir: Path, band: int,
                offsets: list[float], period: float, temp: float | None = None,
                nodeset: dict[str, float] | None = None, ic: dict[str, float] | None = None,
                op_only: bool = False, extra: float = 0.0) -> tuple[str, list[float]]:
    """Stage 1 (and stage 2 as its load) with every input from kit inverters on the line's level.
    Per cycle: the line's last natural edge a period before its discarded edge, the slot opened
    40 ps after the line's fall, the reference edge, the discarded edge at the given offset after
    it, the slot closed 74 ps after the reference (and at least 30 ps after the discarded edge),
    then the line's tail. Returns the deck and the reference edges' nominal times."""
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells([GATE, DRIVER], rundir)
    T = period
    fb, ref, sel = [], [], []
    refs = []
    t = 0.3e-9 + 2 * T
    for x in offsets:
        tf = t + x
        fb += [(tf - 2.5 * T, 0), (tf - 2 * T, 1), (tf - 1.5 * T, 0), (tf - T, 1),
               (tf - 0.5 * T, 0), (tf, 1), (tf + 0.5 * T, 0), (tf + T, 1)]
        ref += [(t, 1), (t + 1.5 * T, 0)]
        sel += [(tf - 0.5 * T + 40e-12, 1), (max(t + 74e-12, tf + 30e-12), 0)]
        refs.append(t)
        t += 4 * T + 0.3e-9
    tstop = t + extra
    band_bits = {f"band{k}": ("hi" if (band >> k) & 1 else "lo") for k in range(5)}
    nets = {"vreg": "vreg", "vss": "0", "ref_p": "ref_p", "ref_n": "ref_n", "sel_p": "sel_p",
            "sel_n": "sel_n", "rst": "lo", "out_p": "out_p", "out_n": "out_n", "fb_p": "fb_p",
            "fb_n": "fb_n", "pre_p": "lo", "pre_n": "lo", "t1p": "t1p", "t1n": "t1n",
            **band_bits}
    lines = [f"* pfdcp stage-1 deck, corner {corner}, seed {circ.seed}",
             spice.header_text(corner, temp=temp), f".include {netlist}", kit,
             f".param vline={VCTRL}", "Vdrv vdrv 0 {vdd}", "Vline vline 0 {vline}",
             f"Vreg vreg 0 {VCTRL}",
             "Vhisrc hisrc 0 0", f"Xhi 0 vdrv hisrc hi {GATE}",
             "Vlosrc losrc 0 {vdd}", f"Xlo 0 vdrv losrc lo {GATE}"]
    for name, ch in (("fb", fb), ("ref", ref), ("sel", sel)):
        lines += [f"V{name}_p {name}_p_src 0 {levels(ch, 'vline')}",
                  f"X{name}_p 0 vline {name}_p_src {name}_p {DRIVER}",
                  f"V{name}_n {name}_n_src 0 {levels([(t, 1 - v) for t, v in ch], 'vline', 1)}",
                  f"X{name}_n 0 vline {name}_n_src {name}_n {DRIVER}"]
    lines.append(instance("Xring", "ring_s1", circ.stage1.ports, nets))
    for n in ["ref_p", "ref_n", "fb_p", "fb_n", "sel_p", "sel_n", "out_p", "out_n", "t1p", "t1n"]:
        lines.append(f"Cw_{n} {n} 0 {{1f*wire*cscale}}")
    lines += [f".nodeset v({k})={v:.6f}" for k, v in (nodeset or {}).items()]
    if op_only:
        return "\n".join(lines + [".control", "set filetype=binary", "op", "write op.raw all",
                                  ".endc", ".end"]) + "\n", refs
    p, n = circ.mux_out
    saves = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", f"v(xring.{p})", f"v(xring.{n})"]
    lines += [f".ic v({k})={v:.6f}" for k, v in (ic or {}).items()]
    lines += [".save " + " ".join(saves), ".control", "set filetype=binary", *SIM_OPTIONS,
              f"tran 1p {tstop:.9e} 0 {TSTEP_MAX} uic", "write run.raw " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", refs


def mux_terms(corner: str, circ: Circuits, rundir: Path, band: int,
              offsets: list[float]) -> np.ndarray:
    """The mux term (stage 1's delay from its ref input less that from its fb input) with the
    line's discarded edge at each offset after the reference."""
    period = T_LINE if max(abs(x) for x in offsets) <= 0.45 * T_LINE else LONG_LINE
    netlist = write_subckts([circ.stage1], rundir / "stage1.sp")
    text, _ = stage1_deck(corner, circ, netlist, rundir / "op_25c", band, offsets, period,
                          temp=25, op_only=True)
    spice.run(text, rundir / "op_25c", name="op", expect_raw=False)
    op, _ = read_op_any(rundir / "op_25c")
    if spice.corner_values(corner)["temp"] != 25:
        text, _ = stage1_deck(corner, circ, netlist, rundir / "op", band, offsets, period,
                              nodeset=op, op_only=True)
        spice.run(text, rundir / "op", name="op", expect_raw=False)
        op, _ = read_op_any(rundir / "op")
    # ngspice stopped a few of these decks at their very last time point ("timestep too small"
    # at tstop: seeds 8 and 10 at tt, with the 400 ps period); such a deck runs once more with
    # its end 13 ps later
    for extra in (0.0, 13e-12):
        text, refs = stage1_deck(corner, circ, netlist, rundir, band, offsets, period, ic=op,
                                 extra=extra)
        tstop = refs[-1] + 4 * period + 0.3e-9
        try:
            d = spice.run(text, rundir, tstop=tstop * (1 - 1e-6))
            break
        except spice.SpiceError:
            log = (rundir / "run.log").read_text() if (rundir / "run.log").exists() else ""
            m = re.search(r"Timestep too small; time = (\S+),", log)
            if extra or m is None or abs(float(m.group(1)) - tstop) > 1e-12:
                raise
    p, n = circ.mux_out
    starts = np.array(refs) - period / 4
    e = P.cycle_edges(d["time"], d["v(ref_p)"], d["v(ref_n)"], d["v(fb_p)"], d["v(fb_n)"],
                      d[f"v(xring.{n})"], d[f"v(xring.{p})"], starts, period, 0.05 * VCTRL)
    got = e.offset
    if np.max(np.abs(got - np.array(offsets))) > 3e-12:
        raise MeasureError(f"stage-1 deck: offsets {np.round(got * 1e12, 2).tolist()} ps, "
                           f"planned {np.round(np.array(offsets) * 1e12, 2).tolist()}")
    return e.branch


def read_op_any(rundir: Path) -> tuple[dict[str, float], None]:
    d = spice.read_raw(rundir / "op.raw")
    out = {k[2:-1]: float(v[0]) for k, v in d.items()
           if k.startswith("v(") and "#" not in k and "%" not in k}
    if not out or not all(math.isfinite(v) for v in out.values()):
        raise spice.SpiceError(f"{rundir / 'op.raw'} holds no finite operating point")
    return out, None


# the trim


def trim_step(corner: str) -> float:
    pos, neg = TRIM_REACH[corner]
    return (pos - neg) * 1e-12 / 127


@dataclass
class SeedResult:
    seed: int
    null0: P.NullBracket
    arbiter: Arbiter
    trim: P.TrimResult
    nulls: dict[int, P.NullBracket]       # the codes where the search ends, bracketed
    branch0: float                        # mux term at the code-0 null
    branch: dict[int, float]              # mux term at each end code's null
    runs: int
    cycles: int
    predicted: dict[int, float]           # the search's predicted nulls (s) at codes not measured
    shift: float                          # measured offset less drive in its last run

    @property
    def spe_untrim(self) -> float:
        return self.branch0 - self.null0.null

    @property
    def spe_trim(self) -> float:
        return max((self.branch[c] - self.nulls[c].null for c in set(self.trim.codes)), key=abs)


def logic_trim(arb: Arbiter, null) -> P.TrimResult:
    """The code where the logic's sign search ends, from the logic's readings of bb. With a
    reading that never changes the search runs to the end code of its direction (bb = 0: up)."""
    if arb.logic_thr is not None:
        return P.trim_search(null, 0.5 * (arb.logic_thr[0] + arb.logic_thr[1]))
    end = 63 if arb.logic_const == 0 else -64
    return P.TrimResult((end, end), True, (0, end))


def seed_job(corner: str, seed: int, avt: float, base: Path, band: int, vdd: float,
             nominal: "SeedResult | None", nominal_op: dict[str, float] | None,
             nominal_shift: float | None) -> "SeedResult | Exception":
    """One seed's decks; a failure is returned, not raised."""
    try:
        rundir = base / f"seed{seed:02d}"
        circ, op, leak = seed_op(corner, seed, avt, rundir, band, nominal_op)
        s = Seed(corner, circ, op, leak, rundir, band, vdd)
        if nominal_shift is not None:
            s.shift = nominal_shift
        step = trim_step(corner)
        if nominal is None:
            plans = {0: [x * 1e-12 for x in (-24, -12, 0)]}
            centre = 0.0
        else:
            plans = {0: [nominal.null0.null + x * 1e-12 for x in (-5, 5)]}
            for c, n in nominal.nulls.items():
                if c:
                    plans[c] = [n.null + x * 1e-12 for x in (-5, 5)]
            centre = nominal.arbiter.mid
        arb = first_run(s, plans, centre)
        measured = bracket_nulls(s, {c: None for c in plans})
        null0 = measured[0]
        scale = 1.0
        for _ in range(3):
            far = [c for c in measured if c]
            if far:
                c = max(far, key=abs)
                scale = (measured[c].null - null0.null) / (step * c)

            def null(c: int) -> float:
                return measured[c].null if c in measured else null0.null + scale * step * c
            trim = logic_trim(arb, null)
            need = sorted(set(trim.codes) - set(measured))
            if not need:
                break
            measured.update(bracket_nulls(s, {c: None if c in s.points else
                                              [null(c) - 0.4 * WIDTH, null(c) + 0.4 * WIDTH]
                                              for c in need}))
        else:
            raise MeasureError(f"the trim search's end codes moved on every measurement "
                               f"(last {trim.codes})")
        ends = sorted(set(trim.codes))
        branch = mux_terms(corner, circ, rundir / "stage1", band,
                           [null0.null] + [measured[c].null for c in ends])
        predicted = {c: null0.null + scale * step * c for c in trim.path if c not in measured}
        return SeedResult(seed, null0, arb, trim, {c: measured[c] for c in ends}, float(branch[0]),
                          {c: float(b) for c, b in zip(ends, branch[1:])}, s.runs, s.cycles,
                          predicted, s.shift)
    except (spice.SpiceError, MeasureError) as exc:
        return exc


def seed_lines(r: SeedResult) -> list[str]:
    ps = 1e12
    a = r.arbiter
    if a.logic_thr is not None:
        logic = "the logic reads the decision"
    else:
        logic = (f"the logic reads {a.logic_const} at " + ", ".join(
            f"{o * ps:+.1f} ps (decided {d})" for o, d, _ in a.readings))
    codes = "/".join(f"{c:+d}" for c in sorted(set(r.trim.codes)))
    end = " at its end code (cal_fail)" if r.trim.at_end else ""
    tag = f"s{r.seed:02d}"
    return [
        f"# seed {r.seed:2d}: pump null {r.null0.null * ps:+.2f} ps (bracket "
        f"{r.null0.x_lo * ps:+.2f} / {r.null0.x_hi * ps:+.2f} ps, slopes "
        f"{r.null0.slope_lo * 1e6:.1f} / {r.null0.slope_hi * 1e6:.1f} uA), bb threshold "
        f"{a.mid * ps:+.2f} ps (+-{0.5 * (a.thr[1] - a.thr[0]) * ps:.2f}; {logic}), mux term "
        f"{r.branch0 * ps:+.2f} ps, trim {codes}{end} (nulls " + ", ".join(
            f"{c:+d}: {n.null * ps:+.2f} ps" for c, n in sorted(r.nulls.items())) +
        f"), after trim {r.spe_trim * ps:+.2f} ps, untrimmed {r.spe_untrim * ps:+.2f} ps; "
        f"{r.runs} detector runs, {r.cycles} cycles",
        f"null_ps_{tag} = {r.null0.null * ps:.3f}",
        f"bb_thr_ps_{tag} = {a.mid * ps:.3f}",
        f"mux_ps_{tag} = {r.branch0 * ps:.3f}",
        f"trim_code_{tag} = {min(r.trim.codes, key=lambda c: abs(r.branch[c] - r.nulls[c].null))}",
        f"spe_trim_ps_{tag} = {r.spe_trim * ps:.3f}",
        f"spe_untrim_ps_{tag} = {r.spe_untrim * ps:.3f}"]


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--jobs", type=int, default=2,
                    help="ngspice runs at a time (the seeds are independent; the figures do not "
                         "depend on this)")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--seed-list", default=None, help="comma-separated seeds instead of 1..--seeds")
    ap.add_argument("--nice", type=int, default=NICE,
                    help="priority step of this bench and its ngspice runs (default %(default)s)")
    spice.add_override_args(ap)
    a = ap.parse_args()
    spice.apply_override_args(a)
    os.nice(a.nice)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    wall0 = time.time()

    def stop(why: str) -> int:
        print(f"# {why}")
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1

    cv = spice.corner_values(a.corner)
    corner, vdd, avt = cv["corner"], cv["vdd"], cv["avt"]
    if corner not in BAND or corner not in TRIM_REACH:
        return stop(f"no band code or trim reach for corner {corner}")
    band = BAND[corner]
    base = Path(a.rundir).resolve() if a.rundir else spice.rundir_for(f"pfdcp_{corner}")
    base.mkdir(parents=True, exist_ok=True)
    ps = 1e12
    seeds = [int(x) for x in a.seed_list.split(",")] if a.seed_list else list(range(1, a.seeds + 1))
    print(f"# pfdcp bench, corner {corner}: transistors (schematic, pre-layout), band {band}, "
          f"vctrl and vreg {VCTRL} V, gain code {GAIN}, {len(seeds)} mismatch seeds "
          f"(avt {avt * 1e3:.1f} mV), {a.jobs} ngspice runs at a time, run folder {base}")
    print("# the arbiter is not chopped in this design: one phase; bb read at its decision "
          "(fbdiv's rise) and as the logic reads it (2.0 ns after the reference)")
    sys.stdout.flush()
    # seed 0 first: its null, threshold, shift and operating point start every seed's search
    nom = seed_job(corner, 0, avt, base, band, vdd, None, None, None)
    if isinstance(nom, Exception):
        return stop(f"seed 0 (no mismatch) failed: {nom}")
    for line in seed_lines(nom):
        print(line)
    sys.stdout.flush()
    nominal_op = read_op(base / "seed00" / ("op" if cv["temp"] != 25 else "op_25c"))[0]
    nominal_shift = nom.shift
    results: list[SeedResult] = []
    failed: list[tuple[int, str]] = []
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futures = [pool.submit(seed_job, corner, seed, avt, base, band, vdd, nom, nominal_op,
                               nominal_shift) for seed in seeds]
        for seed, fut in zip(seeds, futures):
            r = fut.result()
            if isinstance(r, Exception):
                print(f"# seed {seed:2d}: FAILED: {r}")
                failed.append((seed, str(r)))
            else:
                results.append(r)
                for line in seed_lines(r):
                    print(line)
            sys.stdout.flush()
    print(f"failed_seeds = {len(failed)}")
    if failed and results:
        t, st = P.worst([r.spe_trim for r in results], [r.seed for r in results])
        u, su = P.worst([r.spe_untrim for r in results], [r.seed for r in results])
        print(f"# over the {len(results)} seeds measured (not a figure): after trim worst "
              f"{t * ps:+.2f} ps (seed {st}), untrimmed worst {u * ps:+.2f} ps (seed {su})")
    if failed or not results:
        return stop(f"seeds {[s for s, _ in failed]} failed: spe_trim_ps and spe_untrim_ps are "
                    "not given")
    labels = [r.seed for r in results]
    trim, s_trim = P.worst([r.spe_trim for r in results], labels)
    untrim, s_untrim = P.worst([r.spe_untrim for r in results], labels)
    thr, s_thr = P.worst([r.arbiter.mid - nom.arbiter.mid for r in results], labels)
    mux, s_mux = P.worst([r.branch0 for r in results], labels)
    print(f"# worst seeds: after trim {s_trim} ({trim * ps:+.2f} ps), untrimmed {s_untrim} "
          f"({untrim * ps:+.2f} ps), bb threshold {s_thr} ({thr * ps:+.2f} ps from nominal), mux "
          f"term {s_mux} ({mux * ps:+.2f} ps)")
    ends = [r.seed for r in results if r.trim.at_end]
    if ends:
        print(f"# the trim ends at its end code (cal_fail) at seeds {ends}")
    if seeds != list(range(1, SEEDS + 1)):
        # the rows are the worst of the 20 seeds: a part of them gives no figure
        print(f"# over seeds {seeds} only (not the rows' 20): after trim {abs(trim) * ps:.3f} ps, "
              f"untrimmed {abs(untrim) * ps:.3f} ps")
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    print(f"spe_trim_ps = {abs(trim) * ps:.3f}")
    print(f"spe_untrim_ps = {abs(untrim) * ps:.3f}")
    print(f"thr_spread_ps = {abs(thr) * ps:.3f}")
    print(f"mux_worst_ps = {abs(mux) * ps:.3f}")
    print(f"trim_end_seeds = {len(ends)}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print(f"core_min = {spice.core_min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
