#!/usr/bin/env python3
"""Band bench: every band code of the free-running line, through the regulator, at the lock
window's ends (vreg 0.40 and 0.47 V), at one corner and temperature.

    python3 benches/band.py --corner tt --temp -40
    python3 benches/band.py --plot doc/tuning_curves.png build/band/tt_-40/table.json ...
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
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
# Each code runs for PERIODS planned periods: the one cut by the change, one dropped, one counted.
PERIODS = 3.15
MARGIN = 1.05
# At most a fiftieth of the period a time step keeps the frequency within about 0.1%; the fastest
# codes run in their own transient at that step, the rest at TMAX_SLOW (6 ps aborted in a kit
# buffer at ff, -40 C).
STEPS_A_PERIOD = 50
FAST_PERIOD = 200e-12
TMAX_SLOW = 4e-12
TMAX_PROBE = 4e-12
T_PROBE_31 = 5e-9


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


def circuit(corner: str, temp: float | None, rundir: Path, vctrl: float,
            segments: list[tuple[int, float, float]]) -> str:
    """The deck without its analysis: the corner, the five blocks, drivers, loads and wires."""
    wires = ["vreg", "nb_reg", "nb_cp", "vc_preset", "vctrl", "ref_p", "ref_n", "sel_p", "sel_n",
             "up", "upb", "dn", "dnb", "out_p", "out_n", "fb_p", "fb_n", "pre_p", "pre_n", "clk_int",
             "out", "hi", "lo",
             "rst_line", "band0", "band1", "band2", "band3", "band4", "bb", "early", "late", "ref_ok"]
    lines = [
        f"* band bench: vctrl held at {vctrl} V, band codes {[s[0] for s in segments]}",
        spice.header_text(corner, temp=temp), spice.netlist_text(BLOCKS).rstrip(),
        spice.kit_cells([KIT], rundir).rstrip(),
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
        "fb_p fb_n pre_p pre_n ring",
        "Xobuf vdd 0 vreg out_p out_n out clk_int out_buffer",
        "Xpfd vdd 0 vreg ref_in lo clk_int lo fb_p fb_n pre_p pre_n lo lo band0 band1 band2 band3 "
        "band4 lo lo lo lo lo lo lo ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd",

        "* loads: the clock-tree root, and the counter's clock input (1.7-2.3 fF) on clk_int",
        "Cout out 0 {25f*cscale}",
        "Ccnt clk_int 0 {2f*cscale}",

        "* wires between blocks",
        "Cw_ref_in ref_in 0 {5f*wire*cscale}",
        *[f"Cw_{n} {n} 0 {{1f*wire*cscale}}" for n in wires],
    ]
    return "\n".join(lines) + "\n"


def transient(circuit_text: str, ic: str, tstop: float, tmax: float, name: str) -> str:
    # xmu = 0.45 damps the trapezoidal rule slightly: with pure trap, a static kit buffer's
    # extracted network rang until the step collapsed at ff, -40 C (4 ps); the line's frequency
    # moved by at most 0.1% against 1 ps steps (doc/design-notes.md)
    return (circuit_text + ic + ".save v(out_p) v(out_n) v(vreg)\n"
            f".tran {tmax:.3e} {tstop:.6e}\n.control\nset filetype=binary\noption method=trap\n"
            f"option xmu=0.45\noption abstol=1e-11\nrun\n"
            f"write {name}.raw v(out_p) v(out_n) v(vreg)\n.endc\n.end\n")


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


def measure_segments(d: dict, segments, codes, min_periods: int = 1) -> dict[int, dict]:
    out = {}
    for code, start, stop, skip in segments:
        if code not in codes:
            continue
        if start == 0.0:
            start = T_SETTLE
        out[code] = segment_frequency(d["time"], d["v(out_p)"], d["v(out_n)"], d["v(vreg)"],
                                      start + EDGE + T_SWITCH, stop, skip=skip,
                                      min_periods=min_periods)
    return out


def replan(d: dict, segments, period: dict[int, float]) -> dict[int, float]:
    """Planned periods after a run in which some code ran slower than planned: each code's longest
    interval between edges in its segment (or its whole segment, if it held fewer than two edges)
    with a margin, never less than the old plan."""
    edges = diff_crossings(d["time"], d["v(out_p)"], d["v(out_n)"], "rise", 0.05)
    new = dict(period)
    for code, start, stop, _ in segments:
        e = edges[(edges >= start) & (edges <= stop)]
        seen = np.diff(e).max() if e.size >= 2 else stop - start
        new[code] = max(period[code], 1.1 * seen)
    return new


class Bench:
    def __init__(self, corner: str, temp: float, rundir: Path):
        self.corner, self.temp, self.rundir = corner, temp, rundir.resolve()
        self.header_temp = None if os.environ.get("SIGNOFF_HEADER") else temp
        self.ic: dict[float, str] = {}

    def start_states(self, direct: bool = False) -> None:
        if direct:
            self.ic = {v: "" for v in VCTRL}
            return
        text = circuit(self.corner, self.header_temp, self.rundir, VCTRL[0], [(0, 0.0, 1e-9, 0)])
        states = continuation_ic(text, self.rundir, self.temp, "vctrl", list(VCTRL))
        for v, s in zip(VCTRL, states):
            # vctrl's own source sets it; the band nets are the plan's
            self.ic[v] = ic_lines(s, skip=("vctrl",))

    def run(self, vctrl: float, segments, tmax: float, name: str) -> dict:
        text = circuit(self.corner, self.header_temp, self.rundir, vctrl, segments)
        tstop = segments[-1][2]
        try:
            return spice.run(transient(text, self.ic[vctrl], tstop, tmax, name), self.rundir,
                             name=name, tstop=tstop)
        except spice.SpiceError as exc:
            # at ff, -40 C a 4 ps step stopped once in a kit buffer where 3 ps ran through
            # (doc/design-notes.md): one more try at three quarters of the step
            log = self.rundir / f"{name}.log"
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            print(f"# {name}: {exc}; run again with a {0.75 * tmax * 1e12:.2f} ps step")
            return spice.run(transient(text, self.ic[vctrl], tstop, 0.75 * tmax, name),
                             self.rundir, name=name, tstop=tstop)

    def probe(self) -> dict[int, float]:
        """Periods of codes 0 and 31 at the slowest held vctrl, to plan the runs."""
        first = T_SETTLE + 0.6e-9
        segments = [(0, 0.0, first, 0), (31, first, first + T_PROBE_31, 1)]
        d = self.run(VCTRL[0], segments, TMAX_PROBE, "probe")
        m = measure_segments(d, segments, (0, 31))
        return {0: 1 / m[0]["f"], 31: 1 / m[31]["f"]}

    def sweep(self, vctrl: float, period: dict[int, float], tag: str, rescale: bool) -> dict[int, dict]:
        """Every code at one vctrl, fast codes and slow codes in their own transients.

        With rescale, the slow codes' planned periods are scaled by what the fast codes measured
        against their own plan (the line's speed-up from the last vctrl is nearly the same for
        every code)."""
        fast = [c for c in CODES if period[c] < FAST_PERIOD]
        slow = [c for c in CODES if period[c] >= FAST_PERIOD]
        result: dict[int, dict] = {}
        for group, label in ((fast, "fast"), (slow, "slow")):
            if not group:
                continue
            if label == "slow" and rescale and fast:
                ratio = max(1 / (result[c]["f"] * period[c]) for c in fast)
                period = {c: p * min(1.0, ratio * MARGIN) for c, p in period.items()}
            tmax = min(TMAX_SLOW, min(period[c] for c in group) / STEPS_A_PERIOD)
            first = T_SETTLE + (PERIODS * period[0] + EDGE if 0 in group else 0.3e-9)
            for attempt in range(2):
                segments = plan(group, period, first)
                d = self.run(vctrl, segments, tmax, f"{tag}_{label}")
                try:
                    m = measure_segments(d, segments, group)
                    break
                except MeasureError as exc:
                    if attempt == 1:
                        raise
                    print(f"# {tag} {label}: {exc}; the run is repeated with the periods it showed")
                    period = replan(d, segments, period)
            result.update({c: m[c] for c in group})
        return result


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
              ROOT / "build" / "band" / f"{corner}_{temp:g}")
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"# band bench, corner {corner} (vdd {cv['vdd']} V, {temp:g} C, cscale {cv['cscale']}, "
          f"wire {cv['wire']}), transistors: bias, regulator, ring, out_buffer, pfd; vctrl held at "
          f"{', '.join(str(v) for v in VCTRL)} V")
    try:
        bench = Bench(corner, temp, rundir)
        bench.start_states(args.direct_op)
        probe = bench.probe()
        print(f"# probe at vctrl {VCTRL[0]} V: code 0 {probe[0] * 1e12:.1f} ps, code 31 "
              f"{probe[31] * 1e12:.1f} ps")
        period = {c: MARGIN * (probe[0] + (probe[31] - probe[0]) * c / 31) for c in CODES}
        table: dict[int, list[dict]] = {c: [] for c in CODES}
        for k, v in enumerate(VCTRL):
            m = bench.sweep(v, period, f"v{round(v * 1000):03d}", rescale=k > 0)
            for c in CODES:
                table[c].append(m[c])
            # frequency rises with vreg, so this vctrl's periods bound the next one's
            period = {c: 1 / m[c]["f"] for c in CODES}
        fig = figures(table)
    except (spice.SpiceError, MeasureError, ValueError) as exc:
        print(f"# FAILED: {exc}", file=sys.stderr)
        print(f"wall_s = {time.time() - t0:.1f}")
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
    (rundir / "table.json").write_text(json.dumps({
        "corner": corner, "temp": temp, "vctrl": VCTRL, "window": WINDOW,
        "command": f"python3 benches/band.py --corner {corner} --temp {temp:g}",
        "codes": {c: {"vreg": [p["vreg"] for p in table[c]], "f": [p["f"] for p in table[c]],
                      "f_ends": ends[c]["f"].tolist(), "kv_ends": ends[c]["kv"].tolist()}
                  for c in CODES},
        "fmin_ghz": b["fmin_ghz"], "fmax_ghz": b["fmax_ghz"], "overlap_pct": b["overlap_pct"]},
        indent=1))
    return 0


def plot(tables: list[Path], out: Path) -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = [json.loads(p.read_text()) for p in tables]
    fig, axes = plt.subplots(1, len(data), figsize=(5.2 * len(data), 4.6), sharey=True, squeeze=False)
    for ax, d in zip(axes[0], data):
        cmap = plt.get_cmap("viridis")
        for c, row in d["codes"].items():
            color = cmap(int(c) / 31)
            ax.plot(np.array(row["vreg"]) * 1e3, np.array(row["f"]) / 1e9, "-o", ms=2.5, lw=0.9,
                    color=color)
        for end in d["window"]:
            ax.axvline(end * 1e3, color="0.6", lw=0.8, ls="--")
        ax.axhline(2.5, color="tab:red", lw=0.8)
        ax.axhline(5.0, color="tab:red", lw=0.8)
        ax.set_title(f"{d['corner']}, {d['temp']:g} C: fmin {d['fmin_ghz']:.2f}, fmax "
                     f"{d['fmax_ghz']:.2f} GHz, overlap {d['overlap_pct']:.0f}%", fontsize=9)
        ax.set_xlabel("vreg (mV), measured")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("line frequency (GHz)")
    cmds = "; ".join(d["command"] for d in data)
    fig.suptitle(f"Band codes 0 (top) to 31, transistors (schematic, pre-layout)\n{cmds}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"# wrote {out}")
    return 0


def main() -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", default=None, help="temperature (C); default: the corner's")
    p.add_argument("--rundir", default=None)
    p.add_argument("--plot", default=None, help="write the tuning curves of the given tables here")
    p.add_argument("--direct-op", action="store_true",
                   help="start from ngspice's own operating point (fails at ss and ff, -40 C)")
    p.add_argument("tables", nargs="*", type=Path)
    args = p.parse_args()
    if args.plot:
        if not args.tables:
            print("# FAILED: --plot needs the table.json files of band runs", file=sys.stderr)
            return 1
        return plot(args.tables, Path(args.plot))
    return main_run(args)


if __name__ == "__main__":
    sys.exit(main())
