"""Development deck for the pump's null: the pfd drives the pump, the loop filter loads it.

    python3 benches/dev/pump_null_tb.py --corner tt [--vctrl 0.44] [--gain 3] [--offsets ...]

fb_p and fb_n (and pre_p, pre_n) come through a copy of the pfd's own reference buffer (its level
stage and its banked copies of stages 3 and 4, taken from analog/pfd.sp), so the line's edge at the
mux input has the reference's shape and the pfd's part of the null is its own. Each steering
switch of the pump gets a 0 V ammeter in its drain; for every edge at the pump's pins the deck
prints how long both switches of that pair carried under a tenth of the unit current (both off)
and how far su or sd moved.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from coldstart import continuation_ic, ic_lines  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import pfdcp as P  # noqa: E402
from measure import pump as M  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

TREF = 4e-9
T_LINE = TREF / 20
EDGE = 30e-12
T_FIRST = 0.5e-9          # first reference edge: it only charges the missing-edge detector
PRE_LEAD = 25e-12         # pre_p rises about one stage before fb_p
FB_AIM = 80e-12           # fb's PWL edge this long after ref's puts the two near each other at the mux
FBDIV = (0.4e-9, 2.0e-9)  # the detector is cleared while fbdiv is high (until mid-count)
WINDOW = (-2.1e-9, 1.9e-9)  # a cycle's charge window about its reference edge, clear of ref's edges
BAND = {"tt": 6, "ss": 3, "ff": 11}
KIT_START = 190e-12    # kit drive: dn's rising edge after ref, near the pfd's at tt
KIT_OVERLAP = 68e-12   # and its width, the pfd's reset overlap at tt
SWITCHES = ("NSU_ON", "NSU_OFF", "NSD_ON", "NSD_OFF")
TRAIL = 3                      # line periods after the compared edge
EDGE_SPAN = (15e-12, 45e-12)   # an edge's window at the pump's pins: before, after
OFFSETS = [-24e-12, -16e-12, -8e-12, 0.0, 8e-12, 16e-12]
GATE = "INVx1_ASAP7_75t_L"
CLOCK = "INVx2_ASAP7_75t_L"
DRIVER = "INVx4_ASAP7_75t_L"
SAVES = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(up)", "v(upb)", "v(dn)", "v(dnb)",
         "i(vhold)", "i(vpump)", "v(nb_cp)", "v(xpump.su)", "v(xpump.sd)", "v(xpump.dump)",
         "v(xpump.pb)"] + [f"i(v.xpump.vm_{n.lower()})" for n in SWITCHES]


def inverted(changes: list[tuple[float, int]], start: int, td: float = 0.0) -> str:
    """The source of an inverting kit cell whose output takes the given levels (0 or 1, in
    units of the cell's supply) at the given times, with 30 ps edges."""
    pts = [(0.0, 1 - start)]
    level = start
    for t, v in sorted(changes):
        if v != level:
            pts += [(t + td - EDGE / 2, 1 - level), (t + td + EDGE / 2, 1 - v)]
            level = v
    return pts


def pwl(pts: list[tuple[float, float]], scale: str) -> str:
    return "pwl(" + " ".join(f"{t:.9e} {{{v}*{scale}}}" for t, v in pts) + ")"


def ref_time(k: int) -> float:
    return T_FIRST + k * TREF


def bias_started(rundir: Path) -> str:
    """The bias cell with a resistor of the switched capacitor's average resistance beside it
    for the first picosecond, so the operating point is the settled one."""
    text = spice.block_text("bias")
    m = re.search(r"^NS1\s+(\S+)\s", text, re.MULTILINE)
    if not m:
        raise spice.SpiceError("the bias cell's switched-capacitor switch NS1 was not found")
    start = (f"Rstart {m.group(1)} vss r = 'time > 1p ? 1e15 : "
             f"{{1/(cb_sc*cscale*{1 / TREF:.6e})}}'\n")
    text = re.sub(r"^\.ends", start + ".ends", text, count=1, flags=re.MULTILINE)
    path = rundir.resolve() / "bias_started.sp"
    path.write_text(text)
    return f".include {path}\n"


REF_BUFFER = re.compile(r"^(Nr1|Nr2|Nlv|Nrep|Nrp|Nrn|Nrx|Cb\d_re[pf]_|Nsw\d_re[pf]_|Crt_rep_|"
                        r"Cw_(r1|r2|r2t|lvl_p|lvl_n|rep_p|rep_n)\s)", re.IGNORECASE)
I_OFF = 0.1 * 40e-6 / 35     # a switch is off below a tenth of one unit (iunit/35)


def fb_copy(rundir: Path) -> str:
    """A subcircuit made of the pfd's reference-buffer lines: fb_in -> pre_p/pre_n, fb_p/fb_n."""
    body = [l for l in spice.block_text("pfd").splitlines() if REF_BUFFER.match(l)]
    if len(body) < 60:
        raise spice.SpiceError(f"only {len(body)} reference-buffer lines found in the pfd")
    text = ("\n".join([".subckt fbcopy vdd vss vreg ref_in band0 band1 band2 band3 band4 rep_p "
                       "rep_n ref_p ref_n", *body, ".ends fbcopy"]) + "\n")
    path = rundir.resolve() / "fbcopy.sp"
    path.write_text(text)
    return f".include {path}\n"


def pump_probed(rundir: Path) -> str:
    """The pump with a 0 V ammeter in each steering switch's drain."""
    text = spice.block_text("pump")
    for name in SWITCHES:
        m = re.search(rf"^{name}\s+(\S+)\s", text, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise spice.SpiceError(f"the pump's switch {name} was not found")
        node = m.group(1)
        text = (text[:m.start(1)] + f"{name.lower()}_d" + text[m.end(1):])
        text = re.sub(r"^\.ends", f"Vm_{name.lower()} {name.lower()}_d {node} 0\n.ends", text,
                      count=1, flags=re.MULTILINE)
    path = rundir.resolve() / "pump_probed.sp"
    path.write_text(text)
    return f".include {path}\n"


def op_nodeset(circuit: str, rundir: Path) -> str:
    """`.nodeset` lines from the circuit's own operating point, found by an op run alone (the
    transient's operating point of this deck stopped at source stepping where a plain op ran)."""
    text = "\n".join(["* operating point for the nodeset", circuit, ".control",
                      "set filetype=binary", "option klu", "op", "write start.raw all", ".endc",
                      ".end"]) + "\n"
    d = spice.run(text, rundir, name="start")
    lines = [f".nodeset v({k[2:-1]})={float(v[0]):.7g}" for k, v in d.items()
             if k.startswith("v(") and "#" not in k]
    if not lines:
        raise spice.SpiceError(f"{rundir / 'start.raw'} holds no node voltages")
    return "\n".join(lines) + "\n"


def deck(corner: str, rundir: Path, vctrl: float, gain: int, offsets: list[float],
         band: int, tstep: str, extra: list[str] = (), period: float = T_LINE,
         kit: bool = False) -> tuple[str, float]:
    cycles = len(offsets) + 1
    saves = SAVES + [f"v({n})" for n in extra]
    # A stop time on the 2 ps grid ended some runs with "timestep too small" at the last point.
    tstop = ref_time(cycles - 1) + WINDOW[1] + 17.3e-12
    ref, fbdiv, tc, line, pre = [], [], [], [], []
    for k in range(cycles):
        tr = ref_time(k)
        ref += [(tr, 1), (tr + TREF / 2, 0)]
        if k == 0:
            continue
        fbdiv += [(tr - TREF + FBDIV[0], 1), (tr - TREF + FBDIV[1], 0)]
        t0 = tr + FB_AIM + offsets[k - 1]
        # the line's last two periods before the compared edge: the falling edge at -T/2 opens
        # the slot (tc high), the rising edge at 0 is the one the mux discards
        for j in (2, 1, 0):
            line += [(t0 - (j + 0.5) * period, 0), (t0 - j * period, 1)]
        # the line runs on past the compared edge until the detector is cleared, as in the loop: the
        # arming latch is transparent only while pre_p is low, and with the line stopped high it
        # kept the armed state to the next cycle and opened that cycle's window a period early
        for j in range(1, TRAIL + 1):
            line += [(t0 + (j - 0.5) * period, 0), (t0 + j * period, 1)]
        tc += [(t0 - period, 1), (t0, 0)]
    pre = [(t - PRE_LEAD, v) for t, v in line]
    # kit drive: the pump's inputs come from kit cells, dn at KIT_START and up offset from it, both
    # ending KIT_OVERLAP later; upb and dnb are complements of equal delay, as the pfd makes them
    up_w, dn_w = [], []
    for k in range(1, cycles):
        t1 = ref_time(k) + KIT_START
        up_w += [(t1 - offsets[k - 1], 1), (t1 + KIT_OVERLAP, 0)]
        dn_w += [(t1, 1), (t1 + KIT_OVERLAP, 0)]
    lines = [f"* pump null deck, corner {corner}, vctrl {vctrl} V, gain {gain}",
             spice.header_text(corner),
             spice.netlist_text(["pfd", "loop_filter"]), pump_probed(rundir), fb_copy(rundir),
             bias_started(rundir),
             spice.kit_cells([GATE, CLOCK, DRIVER], rundir),
             f".param vline={vctrl}",
             "Vdd vdd 0 {vdd}", "Vpump vddp 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vline vline 0 {vline}",
             f"Vreg vreg 0 {vctrl}", f"Vhold vctrl 0 {vctrl}",
             "Vhisrc hisrc 0 0", f"Xhi 0 vdrv hisrc hi {GATE}",
             "Vlosrc losrc 0 {vdd}", f"Xlo 0 vdrv losrc lo {GATE}",
             f"Vref refsrc 0 {pwl(inverted(ref, 0), 'vdd')}", f"Xref 0 vdrv refsrc ref_in {CLOCK}",
             f"Vtc tcsrc 0 {pwl(inverted(tc, 0), 'vdd')}", f"Xtc 0 vdrv tcsrc tc {GATE}",
             f"Vfbdiv fbdivsrc 0 {pwl(inverted(fbdiv, 0), 'vdd')}",
             f"Xfbdiv 0 vdrv fbdivsrc fbdiv {GATE}"]
    band_bits = " ".join("hi" if (band >> b) & 1 else "lo" for b in range(5))
    # the line's edge: a kit clock inverter into a copy of the reference buffer, so fb_p and pre_p
    # have ref_p's and rep_p's edges; the copy's latency is the reference's, so no aim is added
    # (it starts low, as ref_in does, and rises before the first reference edge: the operating
    # point with the copy high and the reference low was not found)
    fbin = [(0.2e-9, 1)] + [(t - FB_AIM, v) for t, v in line]
    lines += [f"Vfbin fbin_src 0 {pwl(inverted(fbin, 0), 'vdd')}",
              f"Xfbin 0 vdrv fbin_src fb_in {CLOCK}",
              "Cw_fb_in fb_in 0 {5f*wire*cscale}",
              f"Xfbcopy vdd 0 vreg fb_in {band_bits} pre_p pre_n fb_p fb_n fbcopy"]
    pins = "pup pupb pdn pdnb" if kit else "up upb dn dnb"
    if kit:
        lines += [f"Vup up_src 0 {pwl(inverted(up_w, 0), 'vdd')}", f"Xup 0 vdrv up_src up {CLOCK}",
                  f"Vdn dn_src 0 {pwl(inverted(dn_w, 0), 'vdd')}", f"Xdn 0 vdrv dn_src dn {CLOCK}",
                  f"Vupb upb_src 0 {pwl(inverted([(t, 1 - v) for t, v in up_w], 1), 'vdd')}",
                  f"Xupb 0 vdrv upb_src upb {CLOCK}",
                  f"Vdnb dnb_src 0 {pwl(inverted([(t, 1 - v) for t, v in dn_w], 1), 'vdd')}",
                  f"Xdnb 0 vdrv dnb_src dnb {CLOCK}"]
        lines += [f"Cw_{n} {n} 0 {{1f*wire*cscale}}" for n in ("pup", "pupb", "pdn", "pdnb")]
    gain_bits = " ".join("hi" if (gain >> b) & 1 else "lo" for b in range(3))
    lines += [
        "Xbias vdd 0 ref_in hi lo nb_cp nb_reg vc_preset bias",
        "Xpfd vdd 0 vreg ref_in tc lo fbdiv fb_p fb_n pre_p pre_n fb_p fb_n hi lo "
        f"{band_bits} lo lo lo lo lo lo lo ref_p ref_n sel_p sel_n {pins} bb early late "
        "ref_ok pfd",
        f"Xpump vddp 0 vctrl up upb dn dnb nb_cp hi {gain_bits} pump",
        "Xlf vdd 0 vctrl vc_preset lo loop_filter"]
    lines += [f"Xld_{n} 0 vdrv {n} ld_{n} {GATE}" for n in ("bb", "early", "late", "ref_ok")]
    lines.append("Cw_ref_in ref_in 0 {5f*wire*cscale}")
    for n in ["nb_cp", "nb_reg", "vc_preset", "vctrl", "ref_p", "ref_n", "sel_p", "sel_n", "up",
              "upb", "dn", "dnb", "fb_p", "fb_n", "pre_p", "pre_n", "tc", "fbdiv", "bb", "early",
              "late", "ref_ok"]:
        lines.append(f"Cw_{n} {n} 0 {{1f*wire*cscale}}")
    lines += [".control", "set filetype=binary", "option method=trap", "option abstol=1e-11",
              "option klu", "save " + " ".join(saves), f"tran 1p {tstop:.9e} 0 {tstep}",
              "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


def analyse(d: dict[str, np.ndarray], n: int, vdd: float, vctrl: float,
            period: float = T_LINE) -> dict[str, np.ndarray]:
    t = d["time"]
    ref_e = E.diff_crossings(t, d["v(ref_p)"], d["v(ref_n)"], "rise", 0.05 * vctrl)
    fb_e = E.diff_crossings(t, d["v(fb_p)"], d["v(fb_n)"], "rise", 0.05 * vctrl)
    up_r = E.crossings(t, d["v(up)"], vdd / 2, "rise", 0.1 * vdd)
    up_f = E.crossings(t, d["v(up)"], vdd / 2, "fall", 0.1 * vdd)
    dn_r = E.crossings(t, d["v(dn)"], vdd / 2, "rise", 0.1 * vdd)
    dn_f = E.crossings(t, d["v(dn)"], vdd / 2, "fall", 0.1 * vdd)
    out = {k: [] for k in ("offset", "wup", "wdn", "charge", "off", "exc")}
    isw = {n: d[f"i(v.xpump.vm_{n.lower()})"] for n in SWITCHES}
    for k in range(1, n + 1):
        tr = ref_time(k)
        lo, hi = tr + WINDOW[0], tr + WINDOW[1]

        def one(edges, a, b, what):
            sel = edges[(edges >= a) & (edges < b)]
            if sel.size != 1:
                raise MeasureError(f"cycle {k}: {sel.size} {what} edges, one is needed")
            return float(sel[0])

        r = one(ref_e, tr, tr + 0.3e-9, "ref_p")
        f = one(fb_e, r - period / 2, r + period / 2, "fb_p")
        u0, u1 = one(up_r, lo, hi, "up rising"), one(up_f, lo, hi, "up falling")
        d0, d1 = one(dn_r, lo, hi, "dn rising"), one(dn_f, lo, hi, "dn falling")
        # each pin edge: both switches of its pair off, and su or sd's move
        offs, excs = [], []
        for te, pair, node in ((u0, "SU", "su"), (u1, "SU", "su"), (d0, "SD", "sd"),
                               (d1, "SD", "sd")):
            offs.append(M.both_off(t, isw[f"N{pair}_ON"], isw[f"N{pair}_OFF"], I_OFF,
                                   te - EDGE_SPAN[0], te + EDGE_SPAN[1]))
            excs.append(M.excursion(t, d[f"v(xpump.{node})"], te, *EDGE_SPAN))
        out["off"].append(offs)
        out["exc"].append(excs)
        out["offset"].append(f - r)
        out["wup"].append(u1 - u0)
        out["wdn"].append(d1 - d0)
    bounds = np.array([ref_time(k) + WINDOW[0] for k in range(1, n + 2)])
    out["charge"] = P.charges(t, d["i(vhold)"], bounds)
    res = {k: np.asarray(v, dtype=float) for k, v in out.items()}
    res["supply"] = -P.charges(t, d["i(vpump)"], bounds) / TREF
    return res


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--vctrl", type=float, default=0.44)
    ap.add_argument("--gain", type=int, default=3)
    ap.add_argument("--offsets", default=None, help="comma-separated fb - ref targets in ps")
    ap.add_argument("--tstep", default="2p")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--save", default="", help="comma-separated nodes to save as well")
    ap.add_argument("--coldstart", action="store_true",
                    help="start from a DC continuation in temperature (ff, -40 C has no direct operating point)")
    ap.add_argument("--kit", action="store_true",
                    help="drive the pump from kit cells with the pfd's overlap (its edges, not its logic)")
    ap.add_argument("--period", type=float, default=T_LINE * 1e12,
                    help="line period in ps (a longer one gives the dn flop its precharge at ss)")
    a = ap.parse_args()
    extra = [n for n in a.save.split(",") if n]
    offsets = OFFSETS if a.offsets is None else [float(x) * 1e-12 for x in a.offsets.split(",")]
    cv = spice.corner_values(a.corner)
    vdd = cv["vdd"]
    tag = f"{a.corner}_v{a.vctrl * 1000:.0f}_g{a.gain}"
    rundir = Path(a.rundir) if a.rundir else spice.rundir_for(f"pump_null_{tag}")
    rundir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    text, tstop = deck(a.corner, rundir, a.vctrl, a.gain, offsets, BAND[a.corner], a.tstep, extra,
                         a.period * 1e-12, a.kit)
    ic = ""
    try:
        circuit = text.split("\n.control", 1)[0]
        if a.coldstart:
            ic = ic_lines(continuation_ic(circuit, rundir, cv["temp"])[0], skip=("vctrl",))
        else:
            ic = op_nodeset(circuit, rundir)
        # KLU stops with "out of memory" on .nodeset and .ic lines: the default solver here
        text = text.replace("\n.control", "\n" + ic + ".control", 1).replace("option klu\n", "")
        try:
            d = spice.run(text, rundir, tstop=tstop)
        except spice.SpiceError as exc:
            # ngspice's trapezoidal rule now and then stops at a kit cell or latch edge; a
            # slightly smaller step passes it
            if "timestep too small" not in (rundir / "run.log").read_text().lower():
                raise
            print(f"# {exc}; run again with a 1.5 ps step")
            text, tstop = deck(a.corner, rundir, a.vctrl, a.gain, offsets, BAND[a.corner], "1.5p", extra,
                             a.period * 1e-12, a.kit)
            text = text.replace("\n.control", "\n" + ic + ".control", 1).replace("option klu\n", "")
            d = spice.run(text, rundir, tstop=tstop)
        r = analyse(d, len(offsets), vdd, a.vctrl, a.period * 1e-12)
        null, slope = P.null_offset(r["offset"], r["charge"])
        dw = r["wup"] - r["wdn"]
        pump_null, _ = P.null_offset(dw, r["charge"])
    except (spice.SpiceError, MeasureError) as exc:
        print(f"# run failed: {exc}")
        return 1
    ps, fc = 1e12, 1e15
    print(f"# pump null deck, {a.corner}, vctrl {a.vctrl} V, gain {a.gain}, band {BAND[a.corner]}, "
          f"line period {a.period:g} ps: "
          + ("pump driven by kit cells, the pfd's outputs unloaded: the fb - ref column does not "
             "set the pulses" if a.kit else
             "transistors (schematic); fb through a copy of the reference buffer"))
    print("# cycle  fb-ref ps  up ps  dn ps  up-dn ps  charge fC")
    for k in range(len(offsets)):
        print(f"# {k + 1:5d} {r['offset'][k] * ps:10.3f} {r['wup'][k] * ps:6.2f} "
              f"{r['wdn'][k] * ps:6.2f} {dw[k] * ps:9.3f} {r['charge'][k] * fc:10.4f}")
    print("# cycle  both off ps: up rise  up fall  dn rise  dn fall   su mV: rise  fall   "
          "sd mV: rise  fall")
    for k in range(len(offsets)):
        o, x = r["off"][k] * ps, r["exc"][k] * 1e3
        print(f"# {k + 1:5d} {o[0]:22.2f} {o[1]:8.2f} {o[2]:8.2f} {o[3]:8.2f} {x[0]:12.1f} "
              f"{x[1]:5.1f} {x[2]:12.1f} {x[3]:5.1f}")
    print(f"both_off_max_ps = {np.max(r['off']) * ps:.2f}")
    print(f"su_excursion_max_mv = {np.max(np.abs(r['exc'][:, :2])) * 1e3:.1f}")
    print(f"sd_excursion_max_mv = {np.max(np.abs(r['exc'][:, 2:])) * 1e3:.1f}")
    resid = r["charge"] - slope * (r["offset"] - null)
    if not a.kit:
        print(f"null_ps = {null * ps:.3f}")
    print(f"pump_null_ps = {pump_null * ps:.3f}")
    if not a.kit:
        print(f"pfd_zero_ps = {(null - pump_null) * ps:.3f}")
    print(f"slope_ua = {slope * 1e6:.3f}")
    print(f"fit_resid_fc = {np.max(np.abs(resid)) * fc:.4f}")
    print(f"pump_power_uw = {np.mean(r['supply']) * vdd * 1e6:.2f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
