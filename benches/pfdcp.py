#!/usr/bin/env python3
"""Detector-and-pump bench: pfd, pump, loop_filter, bias and the ring's mux stage over fixed
mismatch seeds, at one corner.

Each pass is one ngspice run of 0.8 ns cycles (about 11 s a cycle at ss: the 2 ps step limit sets
most of its 470 time points). Seed 0 runs in three passes from one operating point: the pump null
and the bb threshold with the single-bit trim codes (10 cycles), the windows (15) and the wide
windows (15); each seed is one pass of 7 cycles from its own operating point. The passes run
--jobs at a time (2 by default) and the seeds start once the first two passes are measured; no
pass depends on another's timing, so the figures do not depend on the order or on --jobs.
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
N = 20
T_LINE = TREF / N
EDGE = 30e-12
# The bench steps its offsets every CYCLE. The bias cell keeps its own 250 MHz clock (its
# switched-capacitor resistor sets the pump current), and the leakage into vctrl over the rest of
# a reference period is added to each cycle's charge.
CYCLE = 0.80e-9
T_WARM = 0.1e-9        # a first reference edge that charges the missing-edge detector
T_FIRST = T_WARM + CYCLE
PAUSE = 0.40e-9        # after each reference edge: decisions read, next cycle's stimulus set
# The arbiters' outputs are read as fbdiv (at the pfd) rises through half the supply: the detector
# holds its decisions until fbdiv clears it, some gates after that. A fixed time 0.22 ns after the
# reference edge came before the late decision in wide mode (0.222 ns at tt and later the further
# the line's edge lags, while the clear comes at 0.30 ns at tt and 0.32 ns at ss).
FBDIV = (0.25e-9, 0.37e-9)   # the detector is cleared while fbdiv is high
REF_HIGH = 0.33e-9
LEAD = 1               # line periods before the slot-opening edge
BASE = 100e-12         # the line's PWL sources run BASE early and are delayed by BASE + offset
# A target (the offset at the mux inputs) stays within TARGET_MAX, where the deck and cycle_edges
# still find one line edge within half a line period of the reference edge. The drive offset is
# the target less the latency difference (shift, -45 ps at ss, -26 ps at tt), so it runs from
# DRIVE_MIN to DRIVE_MAX: at the pause where the deck changes the delay BASE + drive, the line's
# and tc's sources are flat for any delay from 0 to 0.42 ns, so no source jumps.
TARGET_MAX = 0.45 * T_LINE
DRIVE_MIN = -80e-12
DRIVE_MAX = 200e-12
VCTRL = 0.44           # vctrl and vreg held at vc_preset, the middle of the lock window
GAIN = 3               # pump gain code, as in the loop bench
TRIM_BITS = 7
SIM_OPTIONS = ["option method=trap", "option abstol=1e-11"]
TSTEP_MAX = "2p"       # at 3 ps and more the transient stops with "timestep too small"
# Band code per corner: the loop bench's preset band (benches/presets.toml, make presets: the code
# whose free-running line at vc_preset is nearest 5 GHz), with the select slot timed by the line.
BAND = {"tt": 5, "ss": 3, "ff": 10}
# Kit inverters drive every input; their sources are the complements of the nets they make.
DRIVER = "INVx4_ASAP7_75t_L"      # the line's drivers, on the line's level
CLOCK = "INVx2_ASAP7_75t_L"       # reference and bias clock into their routes
GATE = "INVx1_ASAP7_75t_L"        # controls and codes; also the logic's input load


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


def sc_node(bias: Subckt) -> str:
    """The node that the bias cell's switched-capacitor resistor (NS1 to CB) discharges."""
    for line in bias.body:
        d = Device.parse(line)
        if d is not None and d.name.lower() == "ns1":
            return d.d
    raise spice.SpiceError("the bias cell's switched-capacitor switch NS1 was not found")


def bias_started(bias: Subckt) -> Subckt:
    """The bias cell with a starting resistor beside its switched-capacitor resistor.

    The resistor has the average resistance 1/(CB fref) at the operating point and opens 1 ps into
    the transient, so the switched capacitor starts from its settled state: a DC operating point
    can't find that state, because the switched capacitor carries no DC current.
    """
    line = (f"Rstart {sc_node(bias)} vss r = 'time > 1p ? 1e15 : "
            f"{{1/(cb_sc*cscale*{1 / TREF:.6e})}}'")
    return Subckt(bias.name, bias.ports, bias.body + [line])


@dataclass
class Bench:
    """The bench's circuits at one seed."""
    corner: str
    seed: int
    subs: dict[str, Subckt]
    mux_out: tuple[str, str]
    has_trim_nodes: bool
    pfd_ports: list[str]
    ring_ports: list[str]


def make_bench(corner: str, seed: int, avt: float, only: str | None = None,
               scale: float = 1.0) -> Bench:
    subs = parse_subckts(netlist_source())
    missing = [b for b in BLOCKS if b not in subs]
    if missing:
        raise spice.SpiceError(f"the netlist has no subcircuit {missing}")
    ring, mux = open_ring(subs["ring"])
    out = {}
    for name in ("bias", "pfd", "pump", "loop_filter"):
        out[name] = with_mismatch(subs[name], seed, avt, only, scale)
    out["ring_open"] = with_mismatch(ring, seed, avt, only, scale)
    out["bias"] = bias_started(out["bias"])
    pfd_nets = {n for l in subs["pfd"].body for n in l.split()[1:4]}
    return Bench(corner, seed, out, mux, {"ref_r", "ref_t"} <= pfd_nets,
                 subs["pfd"].ports, ring.ports)


def write_netlist(bench: Bench, rundir: Path) -> Path:
    rundir.mkdir(parents=True, exist_ok=True)
    path = rundir / f"blocks_seed{bench.seed:02d}.sp"
    path.write_text("".join(s.text() for s in bench.subs.values()))
    return path


# stimulus


@dataclass
class Timing:
    """Latencies that place the stimulus: the line's edge reaches the mux input fb_latency after
    its driver's PWL edge, the reference's ref_latency after its PWL edge, and the slot-opening
    edge reaches the pfd's set gate restore_latency after the mux input. Measured offsets never
    depend on them."""
    fb_latency: float = 51e-12
    ref_latency: float = 66e-12
    restore_latency: float = 17e-12


@dataclass
class Step:
    """One measured cycle of a pass. target (fb - ref at the mux inputs, s) and code are
    control-language expressions that the deck evaluates at the pause before the cycle (the first
    step's must be numbers); after holds control lines run once the cycle's decisions, charge and
    offset d<k> are measured. The deck turns a target into a drive offset with the latency
    difference measured so far (shift)."""
    target: str
    code: str = "0"
    after: list[str] = field(default_factory=list)


def ref_time(k: int) -> float:
    return T_FIRST + k * CYCLE


def pause_time(k: int) -> float:
    """End of cycle k's charge window, where the deck pauses to set cycle k + 1."""
    return ref_time(k) + PAUSE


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


def sources(n_cycles: int, timing: Timing, offset0: float, code0: int) -> dict[str, str]:
    """The PWL sources of a pass: reference, bias clock and fbdiv fixed; the line's drivers and
    tc are delayed by BASE + offset (the deck changes that delay between cycles); trim bits start
    at code0."""
    tstop = pause_time(n_cycles - 1)
    ref = [(T_WARM, 1), (T_WARM + REF_HIGH, 0)]
    fbdiv = [(T_WARM + FBDIV[0], 1), (T_WARM + FBDIV[1], 0)]
    tc: list[tuple[float, int]] = []
    line: list[tuple[float, int]] = []
    for k in range(n_cycles):
        tr = ref_time(k)
        ref += [(tr, 1), (tr + REF_HIGH, 0)]
        fbdiv += [(tr + FBDIV[0], 1), (tr + FBDIV[1], 0)]
        # fb at the mux input (high between cycles) runs LEAD periods at the line's rate: the
        # last natural rising edge comes at -T, the falling edge at -T/2 opens the slot, and the
        # rising edge at 0 is the one that the mux discards
        t0 = tr + timing.ref_latency - timing.fb_latency - BASE
        for j in range(LEAD, -1, -1):
            line += [(t0 - (j + 0.5) * T_LINE, 0), (t0 - j * T_LINE, 1)]
        t_open = t0 - 0.5 * T_LINE + timing.fb_latency + timing.restore_latency
        tc += [(t_open - 0.6 * T_LINE, 1), (t_open + 0.4 * T_LINE, 0)]
    clock = []
    t = T_WARM
    while t < tstop:
        clock += [(t, 1), (t + TREF / 2, 0)]
        t += TREF
    td = BASE + offset0
    out = {"ref": levels(ref, "vdd"), "clock": levels(clock, "vdd"), "fbdiv": levels(fbdiv, "vdd"),
           "tc": levels(tc, "vdd", td=td), "drv_n": levels(line, "vline", start=1, td=td),
           "drv_p": levels([(t, 1 - v) for t, v in line], "vline", start=0, td=td)}
    for b, v in enumerate(bits(code0)):
        out[f"trim{b}"] = levels([], "vdd", start=v)
    return out


def control(steps: list[Step], vdd: float, preamble: list[str], shift: float,
            uic: bool = False) -> list[str]:
    """The deck's control lines: run cycle by cycle, pausing after each one's decisions to set
    the next cycle's offset and code from what the cycles so far have measured."""
    lines = ["set filetype=binary", *SIM_OPTIONS, f"let vhalf = {vdd / 2}",
             f"let shift = {shift:.6e}"]
    lines += [f"let lb{b} = {(1 - v) * vdd}" for b, v in enumerate(bits(int(float(steps[0].code))))]
    last = len(steps) - 1
    lines += [f"let o0 = {float(steps[0].target) - shift:.6e}",
              f"let c0 = {int(float(steps[0].code))}"]
    lines += preamble
    if last > 0:
        lines.append(f"stop when time > {pause_time(0):.9e}")
    lines.append(f"tran 1p {tstop_of(len(steps)):.9e} 0 {TSTEP_MAX}" + (" uic" if uic else ""))
    for k, step in enumerate(steps):
        tr = ref_time(k)
        if k > 0:
            lines.append("delete all")
            if k < last:
                lines.append(f"stop when time > {pause_time(k):.9e}")
            lines += [f"let off = ({step.target})",
                      f"if off > {TARGET_MAX}", f"let off = {TARGET_MAX}", "end",
                      f"if off < {-TARGET_MAX}", f"let off = {-TARGET_MAX}", "end",
                      "let off = off - shift",
                      f"if off > {DRIVE_MAX}", f"let off = {DRIVE_MAX}", "end",
                      f"if off < {DRIVE_MIN}", f"let off = {DRIVE_MIN}", "end",
                      f"let o{k} = off", f"let tdv = {BASE} + off",
                      "alter @vdrv_n[td] = $&tdv", "alter @vdrv_p[td] = $&tdv",
                      "alter @vtc[td] = $&tdv"]
            lines += [f"let c = floor({step.code} + 0.5)",
                      "if c > 63", "let c = 63", "end", "if c < -64", "let c = -64", "end",
                      f"let c{k} = c", "let u = c", "if u < 0", "let u = u + 128", "end"]
            t1 = pause_time(k - 1) + 0.05e-9
            for b in range(TRIM_BITS):
                lines += [f"let nb{b} = (1 - floor(u / {2 ** b}) + 2 * floor(u / {2 ** (b + 1)})) "
                          f"* {vdd}",
                          f"alter @vtrim{b}[pwl] = [ 0 $&lb{b} {t1:.9e} $&lb{b} "
                          f"{t1 + EDGE:.9e} $&nb{b} ]",
                          f"let lb{b} = nb{b}"]
            lines.append("resume")
        t0 = pause_time(k - 1) if k > 0 else pause_time(-1)
        lines += [f"meas tran ts{k} when v(fbdiv)={vdd / 2} rise=1 from={tr:.9e} "
                  f"to={tr + CYCLE / 2:.9e}", f"let ts = ts{k}",
                  f"meas tran bb{k} find v(bb) at=$&ts",
                  f"meas tran early{k} find v(early) at=$&ts",
                  f"meas tran late{k} find v(late) at=$&ts",
                  f"meas tran q{k} integ i(vhold) from={t0:.9e} to={pause_time(k):.9e}",
                  # the offset at the mux inputs, and with it the latency difference
                  "let dref = v(ref_p) - v(ref_n)", "let dfb = v(fb_p) - v(fb_n)",
                  f"meas tran tr{k} when dref=0 rise=1 from={tr:.9e} to={tr + CYCLE / 2:.9e}",
                  f"let ta = tr{k} - {T_LINE / 2}", f"let tb = tr{k} + {T_LINE / 2}",
                  f"meas tran tf{k} when dfb=0 rise=1 from=$&ta to=$&tb",
                  f"let d{k} = tf{k} - tr{k}", f"let shift = d{k} - o{k}"]
        lines += step.after
        lines.append(f'echo "pfdcp_cycle {k} $&o{k} $&c{k}"')
    return lines


def tstop_of(n_cycles: int) -> float:
    return pause_time(n_cycles - 1) + 20e-12


def vdd_value(corner: str) -> float:
    return spice.corner_values(corner)["vdd"]


def instance(name: str, sub: str, ports: list[str], nets: dict[str, str]) -> str:
    unknown = [p for p in ports if p not in nets]
    if unknown:
        raise spice.SpiceError(f"{sub} has ports that this bench does not drive: {unknown}")
    return f"{name} {' '.join(nets[p] for p in ports)} {sub}"


SAVES = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(bb)", "v(early)", "v(late)",
         "v(fbdiv)", "v(sel_p)", "v(up)", "v(dn)", "i(vhold)"] + [
             f"v(trim{b})" for b in range(TRIM_BITS)]


def deck(bench: Bench, rundir: Path, netlist: Path, steps: list[Step], timing: Timing,
         band: int, wide: int = 0, nodeset: dict[str, float] | None = None,
         op_only: bool = False, preamble: list[str] | None = None, shift: float = 0.0,
         temp: float | None = None, ic: dict[str, float] | None = None) -> str:
    """A pass deck; with op_only, a deck that writes its operating point."""
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells([GATE, CLOCK, DRIVER], rundir)
    vdd = vdd_value(bench.corner)
    src = sources(len(steps), timing, float(steps[0].target) - shift, int(float(steps[0].code)))
    band_bits = {f"band{k}": ("hi" if (band >> k) & 1 else "lo") for k in range(5)}
    nets = {"vdd": "vdd", "vss": "0", "vreg": "vreg", "ref_in": "ref_in", "tc": "tc",
            "clk_int": "lo", "fbdiv": "fbdiv", "fb_p": "fb_p", "fb_n": "fb_n", "pre_p": "pre_p",
            "pre_n": "pre_n", "t1p": "t1p", "t1n": "t1n", "en_inj": "hi", "wide": "hi" if wide else "lo",
            "ref_p": "ref_p", "ref_n": "ref_n", "sel_p": "sel_p", "sel_n": "sel_n", "up": "up",
            "upb": "upb", "dn": "dn", "dnb": "dnb", "bb": "bb", "early": "early", "late": "late",
            "ref_ok": "ref_ok", "rst": "lo", "out_p": "out_p", "out_n": "out_n",
            "drv_out_p": "drv_p", "drv_out_n": "drv_n", **band_bits}
    nets.update({f"trim{b}": f"trim{b}" for b in range(TRIM_BITS)})
    gain = " ".join("hi" if (GAIN >> k) & 1 else "lo" for k in range(3))
    lines = [f"* pfdcp bench, corner {bench.corner}, seed {bench.seed}, {len(steps)} cycles",
             spice.header_text(bench.corner, temp=temp), f".include {netlist}", kit,
             f".param vline={VCTRL}", "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
             "Vline vline 0 {vline}", f"Vreg vreg 0 {VCTRL}", f"Vhold vctrl 0 {VCTRL}",
             "Vhisrc hisrc 0 0", f"Xhi 0 vdrv hisrc hi {GATE}",
             "Vlosrc losrc 0 {vdd}", f"Xlo 0 vdrv losrc lo {GATE}",
             f"Vref refsrc 0 {src['ref']}", f"Xref 0 vdrv refsrc ref_in {CLOCK}",
             f"Vclock clocksrc 0 {src['clock']}", f"Xclock 0 vdrv clocksrc bias_ref {CLOCK}"]
    for name in ["tc", "fbdiv"] + [f"trim{b}" for b in range(TRIM_BITS)]:
        lines += [f"V{name} {name}_src 0 {src[name]}", f"X{name} 0 vdrv {name}_src {name} {GATE}"]
    # the line's drivers run from the line's level; drv_n rises with fb_p
    lines += [f"Vdrv_n drv_n_src 0 {src['drv_n']}", f"Xdrv_n 0 vline drv_n_src drv_n {DRIVER}",
              f"Vdrv_p drv_p_src 0 {src['drv_p']}", f"Xdrv_p 0 vline drv_p_src drv_p {DRIVER}"]
    lines += [
        "Xbias vdd 0 bias_ref hi lo nb_cp nb_reg vc_preset bias",
        instance("Xpfd", "pfd", bench.pfd_ports, nets),
        f"Xpump vdd 0 vctrl up upb dn dnb nb_cp hi {gain} pump",
        "Xlf vdd 0 vctrl vc_preset lo loop_filter",
        instance("Xring", "ring_open", bench.ring_ports, nets)]
    # the logic's inputs load the detector's outputs
    lines += [f"Xld_{n} 0 vdrv {n} ld_{n} {GATE}" for n in ("bb", "early", "late", "ref_ok")]
    lines += ["Cw_ref_in ref_in 0 {5f*wire*cscale}", "Cw_bias_ref bias_ref 0 {5f*wire*cscale}"]
    for n in ["nb_cp", "nb_reg", "vc_preset", "vctrl", "vreg", "ref_p", "ref_n", "sel_p", "sel_n",
              "up", "upb", "dn", "dnb", "out_p", "out_n", "fb_p", "fb_n", "tc", "fbdiv", "bb",
              "early", "late", "ref_ok", "hi", "lo"] + [f"trim{b}" for b in range(TRIM_BITS)]:
        lines.append(f"Cw_{n} {n} 0 {{1f*wire*cscale}}")
    lines += [f".nodeset v({k})={v:.6f}" for k, v in (nodeset or {}).items()]
    lines += [f".ic v({k})={v:.6f}" for k, v in (ic or {}).items()]
    if op_only:
        lines += [".control", "set filetype=binary", "option abstol=1e-11", "op",
                  "write op.raw all", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    p, n = bench.mux_out
    saves = SAVES + [f"v(xring.{p})", f"v(xring.{n})"]
    if bench.has_trim_nodes:
        saves += ["v(xpfd.ref_r)", "v(xpfd.ref_t)"]
    lines.append(".save " + " ".join(saves))
    lines += [".control", *control(steps, vdd, preamble or [], shift, ic is not None),
              "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(bench: Bench, rundir: Path, netlist: Path, band: int,
                    nodeset: dict[str, float] | None = None,
                    temp: float | None = None) -> tuple[dict[str, float], float]:
    """Node voltages at the bench's operating point, and the current into vctrl there (its
    leakage). From a
    starting guess, Newton's method alone must converge (gmin and source stepping, which take
    minutes to fail here, are left out)."""
    text = deck(bench, rundir, netlist, [Step("0")], Timing(), band, nodeset=nodeset, op_only=True,
                temp=temp)
    if nodeset is not None:
        text = text.replace(".control\n", ".option gminsteps=0 srcsteps=0\n.control\n", 1)
    spice.run(text, rundir, name="op", expect_raw=False)
    d = spice.read_raw(rundir / "op.raw")
    out = {k[2:-1]: float(v[0]) for k, v in d.items()
           if k.startswith("v(") and "#" not in k and "%" not in k}
    if "i(vhold)" not in d and "vhold#branch" not in d:
        raise spice.SpiceError(f"{rundir / 'op.raw'} holds no current of vhold")
    return out, float(d.get("i(vhold)", d.get("vhold#branch"))[0])


def run_pass(text: str, rundir: Path, n_cycles: int) -> dict[str, np.ndarray]:
    """Run a pass deck through the project's runner.

    The deck pauses after every cycle (ngspice's stop and resume), and ngspice logs each pause as
    "doAnalyses: pause requested", which the runner takes for an error. Only that line is
    excused here: the log is checked again without it, with the runner's own patterns.
    """
    tstop = tstop_of(n_cycles)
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


# programs

SLOPE_GUESS = 40e-6    # C/s: the pump's charge per cycle against the offset (Icp about 41 uA)
BISECT = {"bb": (-12e-12, 12e-12)}
WINDOWS = {"early": (-55e-12, -5e-12), "late": (5e-12, 55e-12)}
WINDOWS_WIDE = {"early": (-75e-12, -15e-12), "late": (15e-12, 75e-12)}
# single-bit codes: the trim's code-to-delay table is their sum (the bank's bits are separate)
TABLE_CODES = [1, 2, 4, 8, 16, 32, -64]


def bisect_lines(name: str, k: int) -> list[str]:
    """Update the bracket (lo_name, hi_name) with cycle k's offset and decision. bb and late are
    1 above their threshold, early below it."""
    above = name != "early"
    if_one = f"let hi_{name} = d{k}" if above else f"let lo_{name} = d{k}"
    if_zero = f"let lo_{name} = d{k}" if above else f"let hi_{name} = d{k}"
    return [f"if {name}{k} > vhalf", if_one, "else", if_zero, "end"]


def newton_lines(k: int, name: str) -> list[str]:
    """name = the offset that cycle k's charge points to along the slope, at most 15 ps away."""
    return [f"let dx = q{k} / slope", "if dx > 15e-12", "let dx = 15e-12", "end",
            "if dx < -15e-12", "let dx = -15e-12", "end", f"let {name} = d{k} - dx"]


def nominal_program(n_bisect: int) -> tuple[list[Step], list[str]]:
    """Seed 0: the pump null at code 0 (three cycles, each aimed by the charge of the one
    before), then the bb threshold by bisection, with the single-bit trim codes riding on those
    cycles (near the null, where their charges place their nulls)."""
    lo, hi = BISECT["bb"]
    pre = [f"let slope = {SLOPE_GUESS}", f"let lo_bb = {lo}", f"let hi_bb = {hi}"]
    steps = [Step("0", "0", newton_lines(0, "n1")),
             Step("n1", "0", newton_lines(1, "n2")),
             Step("n2", "0")]
    codes = list(TABLE_CODES)
    for _ in range(n_bisect):
        k = len(steps)
        code = str(codes.pop(0)) if codes else "0"
        steps.append(Step("0.5 * (lo_bb + hi_bb)", code, bisect_lines("bb", k)))
    return steps, pre


def window_program(brackets: dict[str, tuple[float, float]], n_bisect: int,
                   codes: list[int] | None = None) -> tuple[list[Step], list[str]]:
    """Seed 0: a settling cycle, then each window's threshold by bisection from its bracket, with
    the given trim codes riding on the first cycles."""
    pre = [f"let slope = {SLOPE_GUESS}"]
    for name, (lo, hi) in brackets.items():
        pre += [f"let lo_{name} = {lo}", f"let hi_{name} = {hi}"]
    steps = [Step("0", "0")]
    codes = list(codes or [])
    for name in brackets:
        for _ in range(n_bisect):
            k = len(steps)
            code = str(codes.pop(0)) if codes else "0"
            steps.append(Step(f"0.5 * (lo_{name} + hi_{name})", code, bisect_lines(name, k)))
    return steps, pre


def seed_program(nominal: "NominalResult", n_bisect: int) -> tuple[list[Step], list[str]]:
    """One seed: the pump null at code 0 (two cycles), then the bb threshold by bisection, each
    of those cycles at the trim code that the nulls so far put nearest to the bracket's middle
    (alternating sides), which measures the nulls where the sign search ends."""
    lo, hi = nominal.thr - nominal.bracket, nominal.thr + nominal.bracket
    pre = [f"let slope = {nominal.slope}", f"let step = {nominal.step}",
           f"let lo_bb = {lo}", f"let hi_bb = {hi}"]
    start = nominal.null0 if math.isfinite(nominal.null0) else nominal.thr
    steps = [Step(f"{start}", "0", newton_lines(0, "n1")),
             Step("n1", "0",
                  ["let dd = d1 - d0", "if abs(dd) > 1e-12", "let s1 = (q1 - q0) / dd",
                   f"if s1 > {0.5 * nominal.slope}", f"if s1 < {2 * nominal.slope}",
                   "let slope = s1", "end", "end", "end",
                   "let null0 = d1 - q1 / slope"])]
    for j in range(n_bisect):
        k = len(steps)
        side = "+ 1" if j % 2 else ""
        code = f"floor((0.5 * (lo_bb + hi_bb) - null0) / step) {side}"
        after = bisect_lines("bb", k) + [
            f"if abs(c{k}) > 1.5", f"let s1 = (d{k} - q{k} / slope - null0) / c{k}",
            f"if s1 > {0.25 * nominal.step}", "let step = s1", "end", "end"]
        steps.append(Step("0.5 * (lo_bb + hi_bb)", code, after))
    return steps, pre


# analysis


@dataclass
class PassData:
    """What one pass measured, cycle by cycle."""
    edges: P.CycleEdges
    drive: np.ndarray
    code: np.ndarray
    bb: np.ndarray
    early: np.ndarray
    late: np.ndarray
    charge: np.ndarray
    leak: float
    trim_delay: np.ndarray | None
    fault: str | None


def logged_cycles(rundir: Path, n: int) -> np.ndarray:
    """The drive offsets that the deck chose, from its log."""
    out = {}
    for m in re.finditer(r"^pfdcp_cycle (\d+) (\S+) (\S+)", (rundir / "run.log").read_text(), re.M):
        out[int(m.group(1))] = float(m.group(2))
    if sorted(out) != list(range(n)):
        raise MeasureError(f"the log names cycles {sorted(out)}, not 0..{n - 1}")
    return np.array([out[k] for k in range(n)])


def sample_times(t: np.ndarray, fbdiv: np.ndarray, starts: np.ndarray, vdd: float) -> np.ndarray:
    """Where the deck reads each cycle's decisions: fbdiv's first rise through half the supply
    within half a cycle of the cycle's reference edge."""
    rises = E.crossings(t, fbdiv, vdd / 2, "rise", 0.1 * vdd)
    out = []
    for k, s in enumerate(starts):
        sel = rises[(rises >= s) & (rises < s + CYCLE / 2)]
        if sel.size == 0:
            raise MeasureError(f"fbdiv does not rise in cycle {k}")
        out.append(float(sel[0]))
    return np.array(out)


def analyse(d: dict[str, np.ndarray], rundir: Path, bench: Bench, n: int, vdd: float,
            leak: float) -> PassData:
    t = d["time"]
    starts = np.array([ref_time(k) for k in range(n)])
    p, m = bench.mux_out
    edges = P.cycle_edges(t, d["v(ref_p)"], d["v(ref_n)"], d["v(fb_p)"], d["v(fb_n)"],
                          d[f"v(xring.{m})"], d[f"v(xring.{p})"], starts, T_LINE, 0.05 * VCTRL)
    samples = sample_times(t, d["v(fbdiv)"], starts, vdd)
    code_bits = [P.decisions(t, d[f"v(trim{b})"], starts, vdd) for b in range(TRIM_BITS)]
    u = sum(bit << b for b, bit in enumerate(code_bits))
    code = np.where(u >= 64, u - 128, u)
    bounds = np.array([pause_time(k) for k in range(-1, n)])
    # the detector must answer every cycle with one up and one dn pulse
    fault = None
    for name in ("up", "dn"):
        count = P.edge_counts(t, d[f"v({name})"], bounds, vdd / 2, 0.1 * vdd)
        bad = np.flatnonzero(count != 1)
        if bad.size and fault is None:
            fault = (f"{name} pulsed {count[bad[0]]} times in cycle {bad[0]} (cycles "
                     f"{bad.tolist()} of {n} miss)")
    charge = P.charges(t, d["i(vhold)"], bounds) + leak * (TREF - CYCLE)
    delay = None
    if "v(xpfd.ref_r)" in d:
        delay = P.edge_delays(t, d["v(xpfd.ref_r)"], d["v(xpfd.ref_t)"], starts, CYCLE, vdd / 2,
                              0.1 * vdd)
    # an arbiter sampled at its threshold may still be resolving: read at half the swing, as
    # the deck's own search does
    return PassData(edges, logged_cycles(rundir, n), code,
                    P.decisions(t, d["v(bb)"], samples, vdd, strict=False),
                    P.decisions(t, d["v(early)"], samples, vdd, strict=False),
                    P.decisions(t, d["v(late)"], samples, vdd, strict=False), charge, leak, delay,
                    fault)


@dataclass
class NominalResult:
    """Seed 0 (no mismatch): where the searches of every seed start, and the window widths."""
    shift: float           # measured offset less drive offset
    thr: float
    null0: float
    slope: float
    weights: np.ndarray | None   # trim delay of each code bit (s), from the single-bit codes
    null_scale: float            # the pump null's shift over the trim delay's
    bracket: float = 6e-12

    @property
    def step(self) -> float:
        """The pump null's mean shift a trim code (s)."""
        if self.weights is None:
            return 0.15e-12
        return float(self.null_scale * (self.table(63) - self.table(-64)) / 127)

    def table(self, code: int) -> float:
        """The trim's delay at a code less that at code 0, as the sum of its bits' delays."""
        if self.weights is None:
            raise MeasureError("the trim's code-to-delay table was not measured")
        return float(np.dot(bits(code), self.weights))


def null_at_code0(p: PassData, slope: float | None = None) -> tuple[float, float]:
    """Null and slope at code 0 from the code-0 cycles. The slope is a straight line's through
    those within 15 ps of the null (or the given slope where they span less than 1 ps, or where
    the line's slope is not within a factor of two of the given one, the deck's own rule for its
    Newton step: two cycles 1.5 ps apart, one of them the first, whose edges are up to 1.5 ps off,
    gave -1.7 uA at tt); the null is interpolated between the nearest cycles on either side where
    they bracket it, else taken from the nearest one along the slope."""
    idx = np.flatnonzero(p.code == 0)
    if idx.size == 0:
        raise MeasureError("no cycle at code 0")
    x, q = p.edges.offset[idx], p.charge[idx]
    near = int(np.argmin(np.abs(q)))
    guess = x[near] - q[near] / (slope or SLOPE_GUESS)
    keep = np.abs(x - guess) < 15e-12
    if keep.sum() >= 2 and np.ptp(x[keep]) > 1e-12:
        if slope is None:
            _, slope = P.null_offset(x[keep], q[keep])
        else:
            fit = float(np.polyfit(x[keep], q[keep], 1)[0])
            if 0.5 * slope < fit < 2 * slope:
                slope = fit
    elif slope is None:
        raise MeasureError("the code-0 cycles give no slope")
    below, above = np.flatnonzero(q < 0), np.flatnonzero(q >= 0)
    if below.size and above.size:
        lo, hi = below[np.argmax(q[below])], above[np.argmin(q[above])]
        if abs(x[hi] - x[lo]) < 5e-12:
            return P.null_offset(x[[lo, hi]], q[[lo, hi]])[0], float(slope)
    return float(x[near] - q[near] / slope), float(slope)


def nominal_result(p: PassData, p_null: PassData | None = None) -> NominalResult:
    """The first cycle settles the bench (its edges differ from the later cycles' by up to a few
    ps at the arbiters), so thresholds leave it out. The pump null and slope come from p_null
    (default p): the pass whose code-0 cycles aim at the null. (Window cycles at code 0 that
    happen to lie within 15 ps of it would decide whether a slope is fitted at all: at ss one at
    -28.8 ps gives 50.9 uA, one at -30.4 ps none.)"""
    shift = float(np.median(p.edges.offset - p.drive))
    try:
        if p.fault:
            raise MeasureError(f"detector fault without mismatch: {p.fault}")
        null0, slope = null_at_code0(p if p_null is None else p_null)
    except MeasureError as exc:
        # the seeds' searches then start from the threshold; their nulls are judged on their own
        print(f"# nominal pump null not measured: {exc}")
        null0, slope = float("nan"), SLOPE_GUESS
    x = p.edges.offset[1:]
    lo, hi = P.threshold(x, p.bb[1:], rising=True)
    weights = None
    scale = 1.0
    if p.trim_delay is not None:
        zero = float(np.median(p.trim_delay[p.code == 0]))
        w = []
        for c in TABLE_CODES:
            sel = p.trim_delay[p.code == c]
            if sel.size == 0:
                raise MeasureError(f"the single-bit code {c} was not run")
            w.append(float(sel[0]) - zero)
        weights = np.array(w)
        # the null moves more than the trim's delay at half swing: scale by the large code
        # whose cycle lies nearest its null
        big = [k for k in range(len(p.code)) if abs(int(p.code[k])) >= 8]
        if big and math.isfinite(null0):
            k = min(big, key=lambda k: abs(p.charge[k]))
            c = int(p.code[k])
            scale = float((p.edges.offset[k] - p.charge[k] / slope - null0) /
                          float(np.dot(bits(c), weights)))
    return NominalResult(shift, 0.5 * (lo + hi), null0, slope, weights, scale)


def joined(a: PassData, b: PassData) -> PassData:
    """Pass a followed by the cycles of pass b after its settling cycle, as one pass (two runs of
    the same circuit from the same operating point)."""
    cat = lambda u, v: np.concatenate([u, v[1:]])  # noqa: E731
    edges = P.CycleEdges(*(cat(getattr(a.edges, f), getattr(b.edges, f))
                           for f in ("ref", "fb", "natural", "ref_out", "natural_out")))
    delay = None
    if a.trim_delay is not None and b.trim_delay is not None:
        delay = cat(a.trim_delay, b.trim_delay)
    return PassData(edges, cat(a.drive, b.drive), cat(a.code, b.code), cat(a.bb, b.bb),
                    cat(a.early, b.early), cat(a.late, b.late), cat(a.charge, b.charge), a.leak,
                    delay, a.fault or b.fault)


# Where a window's bisection sees one decision only, its threshold lies beyond the bracket: the
# bracket moves that way by its width (from the last offset measured), at most this many times
# and never past TARGET_MAX, each time in a pass of its own.
WIDEN_MAX = 2


def window_decisions(passes: list[PassData], name: str) -> tuple[np.ndarray, np.ndarray]:
    """Offsets and decisions of a window's arbiter over the passes, settling cycles left out."""
    x = np.concatenate([p.edges.offset[1:] for p in passes])
    dec = np.concatenate([getattr(p, name)[1:] for p in passes])
    return x, dec


def widened(x: np.ndarray, dec: np.ndarray, name: str,
            bracket: tuple[float, float]) -> tuple[float, float] | None:
    """The next bracket where every decision is the same, else None. late is 1 above its
    threshold, early below it."""
    one = dec == (0 if name == "early" else 1)   # the decision that lies above the threshold
    if one.any() and not one.all():
        return None
    width = bracket[1] - bracket[0]
    if one.all():                                # the threshold lies below every offset run
        hi = float(x.min())
        lo = max(hi - width, -TARGET_MAX)
        if hi - lo < 0.1 * width:
            raise MeasureError(f"{name}: every decision is the same from {hi * 1e12:.1f} ps up, "
                               f"and the bench can run no offset below {-TARGET_MAX * 1e12:.0f} ps")
    else:
        lo = float(x.max())
        hi = min(lo + width, TARGET_MAX)
        if hi - lo < 0.1 * width:
            raise MeasureError(f"{name}: every decision is the same up to {lo * 1e12:.1f} ps, "
                               f"and the bench can run no offset above {TARGET_MAX * 1e12:.0f} ps")
    return lo, hi


@dataclass
class SeedResult:
    seed: int
    thr: tuple[float, float]
    branch: float
    fault: str | None = None
    null0: float = float("nan")
    slope: float = float("nan")
    trim: P.TrimResult | None = None
    nulls: dict[int, tuple[float, bool]] = field(default_factory=dict)  # code: (null, measured)
    leak: float = float("nan")

    @property
    def spe_untrim(self) -> float:
        if self.fault:
            raise MeasureError(self.fault)
        return self.branch - self.null0

    @property
    def spe_trim(self) -> float:
        if self.fault or self.trim is None:
            raise MeasureError(self.fault or "no trim result")
        return max((self.branch - self.nulls[c][0] for c in self.trim.codes), key=abs)


def seed_result(seed: int, p: PassData, nominal: NominalResult) -> SeedResult:
    lo, hi = P.threshold(p.edges.offset[1:], p.bb[1:], rising=True)
    thr = 0.5 * (lo + hi)
    branch = float(np.mean(p.edges.branch[1:]))
    if p.fault:
        return SeedResult(seed, (lo, hi), branch, fault=p.fault)
    try:
        null0, slope = null_at_code0(p, nominal.slope)
    except MeasureError as exc:
        return SeedResult(seed, (lo, hi), branch, fault=f"pump null not measured: {exc}")
    measured: dict[int, list[float]] = {}
    for k in range(len(p.code)):
        c = int(p.code[k])
        x = p.edges.offset[k] - p.charge[k] / slope
        if c != 0 and abs(x - p.edges.offset[k]) < 5e-12:
            measured.setdefault(c, []).append(x)
    nulls = {c: (float(np.mean(v)), True) for c, v in measured.items()}
    nulls[0] = (null0, True)
    # codes that no cycle ran: the nominal table, scaled to the nulls measured at other codes
    scale = nominal.null_scale
    if measured and nominal.weights is not None:
        a = np.array([(nominal.table(c), nulls[c][0] - null0) for c in measured])
        if np.dot(a[:, 0], a[:, 0]) > 0:
            scale = float(np.dot(a[:, 0], a[:, 1]) / np.dot(a[:, 0], a[:, 0]))

    def null(c: int) -> float:
        if c not in nulls:
            nulls[c] = (null0 + scale * nominal.table(c), False)
        return nulls[c][0]

    trim = P.trim_search(null, thr)
    return SeedResult(seed, (lo, hi), branch, None, null0, slope, trim, nulls,
                      p.leak * TREF / slope)


def seed_line(r: SeedResult) -> str:
    ps = 1e12
    head = (f"# seed {r.seed:2d}: bb threshold {0.5 * (r.thr[0] + r.thr[1]) * ps:+.2f} ps "
            f"(+-{0.5 * (r.thr[1] - r.thr[0]) * ps:.2f}), mux branches {r.branch * ps:+.2f} ps, ")
    if r.fault:
        return head + f"detector fault: {r.fault}"
    codes = " / ".join(f"{c:+d} ({r.nulls[c][0] * ps:+.2f} ps{'' if r.nulls[c][1] else ', table'})"
                       for c in r.trim.codes)
    end = ", trim at its end code (cal_fail)" if r.trim.at_end else ""
    return head + (f"pump null at code 0 {r.null0 * ps:+.2f} ps, trim codes {codes}{end}, "
                   f"after trim {r.spe_trim * ps:+.2f} ps, untrimmed {r.spe_untrim * ps:+.2f} ps, "
                   f"leakage {r.leak * ps:+.3f} ps")


# the bench


def seed_operating_point(corner: str, seed: int, avt: float, only: str | None, rundir: Path,
                         band: int, nominal: dict[str, float]) -> tuple[dict[str, float], float]:
    """The seed's operating point, reached from the nominal one in steps of its mismatch, each
    from the one before: in halves, else in quarters. (A direct step that fails costs minutes in
    ngspice's own fallbacks; two steps that converge cost under a second.)"""
    last = None
    for scales in ((0.5, 1.0), (0.25, 0.5, 0.75, 1.0)):
        op = nominal
        try:
            for scale in scales:
                part = make_bench(corner, seed, avt, only, scale)
                folder = rundir / f"op_{scale:g}"
                op, leak = operating_point(part, folder, write_netlist(part, folder), band,
                                           nodeset=op)
            return op, leak
        except spice.SpiceError as exc:
            last = exc
    raise spice.SpiceError(f"seed {seed}: no operating point in quarter steps of mismatch: {last}")


def simulate(bench: Bench, rundir: Path, steps: list[Step], pre: list[str], band: int,
             vdd: float, op: dict[str, float], leak: float, wide: int = 0,
             shift: float = 0.0) -> PassData:
    """Run and measure one pass from the given operating point.

    The transient starts from that operating point as it is (uic): its own operating point,
    found again from the same start, failed at ff (nan) where the plain one had converged.
    The devices' internal nodes start at 0 and settle within the first cycle, which no
    threshold uses."""
    netlist = write_netlist(bench, rundir)
    text = deck(bench, rundir, netlist, steps, Timing(), band, wide=wide, preamble=pre,
                shift=shift, ic=op)
    d = run_pass(text, rundir, len(steps))
    return analyse(d, rundir, bench, len(steps), vdd, leak)


def nominal_operating_point(corner: str, bench: Bench, rundir: Path,
                            band: int) -> tuple[dict[str, float], float]:
    """From rest at 25 C, then from there at the corner's temperature: at ff, -40 C, every
    stepping of ngspice's fails from rest (the node voltages turn to nan)."""
    netlist = write_netlist(bench, rundir)
    op, leak = operating_point(bench, rundir / "op_25c", netlist, band, temp=25)
    if spice.corner_values(corner)["temp"] != 25:
        op, leak = operating_point(bench, rundir / "op", netlist, band, nodeset=op)
    return op, leak


def window_job(bench: Bench, base: Path, name: str, brackets: dict[str, tuple[float, float]],
               codes: list[int], n_bisect: int, band: int, vdd: float, op: dict[str, float],
               leak: float, wide: int) -> tuple[PassData, dict[str, tuple[float, float]],
                                                dict[str, str], list[str]]:
    """The windows' thresholds at seed 0: one pass bisects every bracket; a bracket that holds
    no threshold (every decision the same) moves by its width and is bisected again, the moved
    brackets together in a pass of their own (WIDEN_MAX passes at most). Returns the first pass,
    the thresholds' brackets, why a window has none, and a note for each move."""
    steps, pre = window_program(brackets, n_bisect, codes)
    first = simulate(bench, base / name, steps, pre, band, vdd, op, leak, wide=wide)
    shift = float(np.median(first.edges.offset - first.drive))
    passes = {w: [first] for w in brackets}
    current = dict(brackets)
    found: dict[str, tuple[float, float]] = {}
    missing: dict[str, str] = {}
    notes: list[str] = []
    for n in range(WIDEN_MAX + 1):
        moves = {}
        for w in brackets:
            if w in found or w in missing:
                continue
            x, dec = window_decisions(passes[w], w)
            try:
                nxt = widened(x, dec, w, current[w])
            except MeasureError as exc:
                missing[w] = str(exc)
                continue
            if nxt is None:
                found[w] = P.threshold(x, dec, rising=w != "early")
            elif n == WIDEN_MAX:
                missing[w] = (f"every {w} decision is the same after {WIDEN_MAX} moves of its "
                              f"bracket, the last to {current[w][0] * 1e12:.1f} ... "
                              f"{current[w][1] * 1e12:.1f} ps")
            else:
                moves[w] = nxt
                notes.append(f"# {name}: no {w} threshold within {current[w][0] * 1e12:.1f} ... "
                             f"{current[w][1] * 1e12:.1f} ps; bisected again within "
                             f"{nxt[0] * 1e12:.1f} ... {nxt[1] * 1e12:.1f} ps")
        if not moves:
            break
        current.update(moves)
        steps, pre = window_program(moves, n_bisect)
        more = simulate(bench, base / f"{name}_{n + 1}", steps, pre, band, vdd, op, leak,
                        wide=wide, shift=shift)
        for w in moves:
            passes[w].append(more)
    return first, found, missing, notes


def seed_job(corner: str, seed: int, avt: float, base: Path, nom: "NominalResult", n_bisect: int,
             band: int, vdd: float, op0: dict[str, float],
             only: str | None) -> SeedResult | spice.SpiceError | MeasureError:
    """One seed's pass, from its own operating point; a failure is returned, not raised."""
    try:
        bench = make_bench(corner, seed, avt, only)
        rundir = base / f"seed{seed:02d}"
        write_netlist(bench, rundir)
        op, leak = seed_operating_point(corner, seed, avt, only, rundir, band, op0)
        steps, pre = seed_program(nom, n_bisect)
        p = simulate(bench, rundir, steps, pre, band, vdd, op, leak, shift=nom.shift)
        return seed_result(seed, p, nom)
    except (spice.SpiceError, MeasureError) as exc:
        return exc


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", type=int, default=SEEDS)
    ap.add_argument("--bisect", type=int, default=5, help="bisection cycles a seed")
    ap.add_argument("--jobs", type=int, default=2,
                    help="ngspice runs at a time (the passes are independent; the figures do not "
                         "depend on this)")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--only", default=None,
                    help="mismatch only on devices whose subckt/name matches this pattern "
                         "(to find which devices set a figure)")
    ap.add_argument("--seed-list", default=None, help="comma-separated seeds instead of 1..--seeds")
    ap.add_argument("--nice", type=int, default=NICE,
                    help="priority step of this bench and its ngspice runs (default %(default)s)")
    spice.add_override_args(ap)
    a = ap.parse_args()
    spice.apply_override_args(a)
    # In the sign-off run this bench yields the processor to the loop bench, whose transistor runs
    # are the run's longest chain; its ngspice runs inherit the step.
    os.nice(a.nice)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner, vdd, avt = cv["corner"], cv["vdd"], cv["avt"]
    if corner not in BAND:
        print(f"no band code for corner {corner}", file=sys.stderr)
        return 1
    band = BAND[corner]
    base = Path(a.rundir).resolve() if a.rundir else spice.rundir_for(f"pfdcp_{corner}")
    base.mkdir(parents=True, exist_ok=True)
    ps = 1e12
    seeds = [int(x) for x in a.seed_list.split(",")] if a.seed_list else list(range(1, a.seeds + 1))
    print(f"# pfdcp bench, corner {corner}: transistors (schematic, pre-layout), band {band}, "
          f"vctrl and vreg {VCTRL} V, gain code {GAIN}, {len(seeds)} mismatch seeds "
          f"(avt {avt * 1e3:.1f} mV), {a.jobs} ngspice runs at a time, run folder {base}")
    sys.stdout.flush()
    # Seed 0 runs in three passes from one operating point: the pump null and the bb threshold
    # (with the single-bit trim codes), the windows, the wide windows. The seeds start once the
    # first two are measured; every pass and seed is independent of the others' timing.
    pool = ThreadPoolExecutor(max_workers=a.jobs)
    try:
        bench0 = make_bench(corner, 0, avt)
        op0, leak0 = nominal_operating_point(corner, bench0, base / "nominal", band)
        steps, pre = nominal_program(7)
        f_null = pool.submit(simulate, bench0, base / "nominal", steps, pre, band, vdd, op0,
                             leak0)
        f_win = pool.submit(window_job, bench0, base, "nominal_windows", WINDOWS, [], 7, band,
                            vdd, op0, leak0, 0)
        f_wide = None
        if "wide" in bench0.pfd_ports:
            f_wide = pool.submit(window_job, bench0, base, "nominal_wide", WINDOWS_WIDE,
                                 TABLE_CODES, 7, band, vdd, op0, leak0, 1)
        p_win, windows, missing, notes = f_win.result()
        # the code-0 trim delay, the shift and the mux branches take the windows' cycles too
        p_null = f_null.result()
        p0 = joined(p_null, p_win)
        nom = nominal_result(p0, p_null)
        futures = [pool.submit(seed_job, corner, seed, avt, base, nom, a.bisect, band, vdd, op0,
                               a.only) for seed in seeds]
        wide = None
        if f_wide is not None:
            _, wide, wide_missing, wide_notes = f_wide.result()
            notes += wide_notes
            missing.update({f"{w}_wide": why for w, why in wide_missing.items()})
    except (spice.SpiceError, MeasureError) as exc:
        print(f"# nominal run failed: {exc}")
        pool.shutdown(wait=False, cancel_futures=True)
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    for line in notes:
        print(line)
    print(f"# nominal (no mismatch): bb threshold {nom.thr * ps:+.2f} ps, pump null at code 0 "
          f"{nom.null0 * ps:+.2f} ps, pump slope {nom.slope * 1e6:.1f} uA, mux branches "
          f"{float(np.mean(p0.edges.branch[1:])) * ps:+.2f} ps")
    if nom.weights is not None:
        print("# trim bit delays at half swing " + ", ".join(
            f"{c:+d}: {w * ps:+.3f} ps" for c, w in zip(TABLE_CODES, nom.weights)) +
            f"; the pump null moves {nom.null_scale:.2f} times as far")
    branch0 = float(np.mean(p0.edges.branch[1:]))
    print(f"nominal_thr_ps = {nom.thr * ps:.3f}")
    if math.isfinite(nom.null0):
        print(f"nominal_null_ps = {nom.null0 * ps:.3f}")
    print(f"nominal_branch_ps = {branch0 * ps:.3f}")
    print(f"nominal_spe_trim_ps = {(branch0 - nom.thr) * ps:.3f}")
    if math.isfinite(nom.null0):
        print(f"nominal_spe_untrim_ps = {(branch0 - nom.null0) * ps:.3f}")
    print(f"trim_step_mean_ps = {nom.step * ps:.3f}")
    for tag, win in (("", windows), ("_wide", wide)):
        for w, sign in (("early", -1), ("late", 1)):
            if win is not None and w in win:
                print(f"window_{w}{tag}_ps = {sign * 0.5 * (win[w][0] + win[w][1]) * ps:.3f}")
    for w, why in missing.items():
        # beyond the offsets that the bench can run: no figure, and the reason
        print(f"# window_{w}_ps not measured: {why}")
    sys.stdout.flush()
    results: list[SeedResult] = []
    failed: list[int] = []
    sim_failed: list[int] = []
    if a.only:
        print(f"# mismatch only on devices matching {a.only!r}: an attribution run, not the row")
    for seed, fut in zip(seeds, futures):
        r = fut.result()
        if isinstance(r, spice.SpiceError):
            print(f"# seed {seed:2d}: SIMULATION FAILED: {r}")
            sim_failed.append(seed)
        elif isinstance(r, MeasureError):
            print(f"# seed {seed:2d}: not measured: {r}")
            failed.append(seed)
        else:
            results.append(r)
            print(seed_line(r))
        sys.stdout.flush()
    pool.shutdown()
    if failed or sim_failed or not results:
        print(f"# seeds not simulated: {sim_failed}, not measured: {failed}; no figure is given")
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1 if sim_failed else 0
    labels = [r.seed for r in results]
    thr, s_thr = P.worst([0.5 * sum(r.thr) - nom.thr for r in results], labels)
    branch, s_branch = P.worst([r.branch for r in results], labels)
    print(f"# worst seeds: bb threshold {s_thr} ({thr * ps:+.2f} ps from nominal), mux branches "
          f"{s_branch} ({branch * ps:+.2f} ps)")
    print(f"thr_spread_ps = {abs(thr) * ps:.3f}")
    print(f"branch_worst_ps = {abs(branch) * ps:.3f}")
    arb, s_arb = P.worst([r.branch - 0.5 * sum(r.thr) for r in results], labels)
    # the error that the trim leaves from the arbiter and the mux alone (quantisation and leakage
    # aside), over every seed, also those whose detector or pump fails
    print(f"spe_arbiter_mux_ps = {abs(arb) * ps:.3f}")
    print(f"# worst seed for the arbiter and mux terms: {s_arb} ({arb * ps:+.2f} ps)")
    faults = [r.seed for r in results if r.fault]
    good = [r for r in results if not r.fault]
    print(f"failed_seeds = {len(faults)}")
    if good:
        glabels = [r.seed for r in good]
        trim, s_trim = P.worst([r.spe_trim for r in good], glabels)
        untrim, s_untrim = P.worst([r.spe_untrim for r in good], glabels)
        if faults:
            # a seed whose detector fails has no static error at all, so the rows get no figure
            print(f"# the detector or the pump null fails at seeds {faults}: no static phase error "
                  f"is given. Over "
                  f"the {len(good)} seeds that work: after trim {abs(trim) * ps:.2f} ps (seed "
                  f"{s_trim}), untrimmed {abs(untrim) * ps:.2f} ps (seed {s_untrim})")
        else:
            print(f"spe_trim_ps = {abs(trim) * ps:.3f}")
            print(f"spe_untrim_ps = {abs(untrim) * ps:.3f}")
            print(f"# worst seeds: after trim {s_trim} ({trim * ps:+.2f} ps), untrimmed "
                  f"{s_untrim} ({untrim * ps:+.2f} ps)")
        print(f"leak_ps = {max(abs(r.leak) for r in good) * ps:.4f}")
        print(f"trim_end_seeds = {sum(r.trim.at_end for r in good)}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print(f"core_min = {spice.core_min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
