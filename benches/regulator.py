#!/usr/bin/env python3
"""Regulator bench: headroom, supply rejection, closed-loop bandwidth and phase margin of
analog/regulator.sp at vreg 0.40 and 0.47 V over the line's load range, biased by the bias cell.

    python3 benches/regulator.py --corner ss
    python3 benches/regulator.py --plot doc/regulator_rejection.png build/regulator/*/rejection.json
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import ac  # noqa: E402

VREGS = (0.40, 0.47)
LOADS_MA = (0.2, 0.5, 1.0, 1.5)
LOADS_MA_FF = LOADS_MA + (2.0,)
F_PSRR = 1e6
LIMITS = {"headroom_mv": (">=", 50.0), "pm_deg": (">=", 60.0), "bw_mhz": (">=", 150.0),
          "psrr_db": (">=", 32.0), "amp_ua": ("<=", 200.0)}
# With the bias cell in the decks, the operating point at ff (-40 C) ran for over 8 minutes without
# converging; a 10 GOhm shunt on every node (at most 0.07 nA) lets it converge in seconds and is
# far below every node's own conductance (doc/design-notes.md).
SHUNT = "rshunt=1e10"
FB_DEVICE = "nfb"        # the regulator's feedback input device (its gate is vreg)
TSTEP = 1e-12


class BenchError(RuntimeError):
    """The bench could not build or read a run."""


def _netlist_lines(path: Path, seen: set[Path] | None = None) -> list[str]:
    """A netlist's lines with its .include files expanded (for finding one subcircuit)."""
    seen = seen or set()
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    out: list[str] = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if m:
            inc = Path(m.group(1))
            if not inc.is_absolute():
                inc = path.parent / inc
            if inc.exists() and inc.suffix != ".pm":
                out += _netlist_lines(inc, seen)
            continue
        out.append(line)
    return out


def regulator_open_text() -> str:
    """The regulator subcircuit as `regulator_open`, its feedback gate brought out as port `fbx`."""
    env = os.environ.get("SIGNOFF_NETLIST")
    src = Path(env) if env else ROOT / "analog" / "regulator.sp"
    if not src.exists():
        raise BenchError(f"{src} is missing")
    lines = _netlist_lines(src)
    # join continuation lines
    joined: list[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        low = line.strip().lower()
        if low.startswith(".subckt ") and low.split()[1] == "regulator":
            inside = True
            body.append(line)
            continue
        if inside:
            body.append(line)
            if low.startswith(".ends"):
                break
    if not body or not body[-1].strip().lower().startswith(".ends"):
        raise BenchError(f"no complete .subckt regulator in {src}")
    out, found = [], 0
    for line in body:
        toks = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt "):
            out.append(line.replace(toks[1], "regulator_open", 1) + " fbx")
        elif toks and toks[0].lower() == FB_DEVICE:
            if len(toks) < 6 or toks[2].lower() != "vreg":
                raise BenchError(f"{FB_DEVICE}'s gate is not vreg: {line!r}; the loop can't be broken")
            toks[2] = "fbx"
            out.append(" ".join(toks))
            found += 1
        elif low.startswith(".ends"):
            out.append(".ends regulator_open")
        else:
            out.append(line)
    if found != 1:
        raise BenchError(f"found {found} instances named {FB_DEVICE} in the regulator; expected one")
    return "\n".join(out) + "\n"


def _nodeset(tag: str, vreg: float, vdd: float, vreg_node: str | None = None) -> str:
    """A starting point for the operating point (the diode and the loop otherwise need stepping)."""
    x = f"x{tag}"
    vn = vreg_node or f"vreg_{tag}"
    return (f".nodeset v(nb_{tag})=0.3 v(en_{tag})={vdd} v({vn})={vreg} v({x}.pg)={vdd - 0.22:.3f} "
            f"v({x}.md)={vdd - 0.28:.3f} v({x}.cs)={vreg - 0.22:.3f} v({x}.td)={vreg - 0.23:.3f}\n")


def _bias_and_en(tag: str, vddnode: str) -> str:
    """The bias cell on the block's own vdd, enabled, its reference held low (nb_reg needs no
    reference); nb_reg carries its wire load."""
    return f"""Vz_{tag} zero_{tag} 0 dc 0
Vo_{tag} one_{tag} 0 dc {{vdd}}
Xen_{tag} 0 {vddnode} zero_{tag} en_{tag} INVx1_ASAP7_75t_L
Xlo_{tag} 0 {vddnode} one_{tag} lo_{tag} INVx1_ASAP7_75t_L
Xbias_{tag} {vddnode} 0 lo_{tag} en_{tag} lo_{tag} nbcp_{tag} nb_{tag} vcp_{tag} bias
Cw_nb_{tag} nb_{tag} 0 {{1f*wire*cscale}}
"""


def ac_deck(corner: str, vreg: float, loads_ma: tuple[float, ...], rundir: Path) -> str:
    """Three copies a load (the line as a DC current sink): vreg / vctrl, vreg / vdd, and the loop
    broken at the feedback device's gate, where a 1 kH inductor from vreg keeps the operating point
    and a 1 F capacitor injects the AC; T = -v(vreg) / v(port) is used only if T / (1 + T) matches
    the measured vreg / vctrl within 1 dB up to 10 GHz (loopcheck_db)."""
    vdd = spice.corner_values(corner)["vdd"]
    deck = spice.header_text(corner)
    deck += spice.netlist_text(["regulator", "bias"])
    deck += spice.kit_cells(["INVx1_ASAP7_75t_L"], rundir)
    deck += regulator_open_text()
    saves, prints = [], []
    for k, il in enumerate(loads_ma):
        a, b, c = f"a{k}", f"b{k}", f"c{k}"
        deck += f"""
* load point {k}: {il} mA
* (a) closed loop, 1 V AC on vctrl: vreg / vctrl
Vdd_{a} vdd_{a} 0 dc {{vdd}}
Vc_{a} vc_{a} 0 dc {vreg} ac 1
{_bias_and_en(a, f'vdd_{a}')}X{a} vdd_{a} 0 vc_{a} vreg_{a} nb_{a} en_{a} regulator
Il_{a} vreg_{a} 0 dc {il}m
{_nodeset(a, vreg, vdd)}* (b) closed loop, 1 V AC on vdd: vreg / vdd
Vdd_{b} vdd_{b} 0 dc {{vdd}} ac 1
Vc_{b} vc_{b} 0 dc {vreg}
{_bias_and_en(b, f'vdd_{b}')}X{b} vdd_{b} 0 vc_{b} vreg_{b} nb_{b} en_{b} regulator
Il_{b} vreg_{b} 0 dc {il}m
{_nodeset(b, vreg, vdd)}* (c) loop broken at the feedback gate: L keeps DC, C injects AC
Vdd_{c} vdd_{c} 0 dc {{vdd}}
Vc_{c} vc_{c} 0 dc {vreg}
{_bias_and_en(c, f'vdd_{c}')}X{c} vdd_{c} 0 vc_{c} vreg_{c} nb_{c} en_{c} fb_{c} regulator_open
Il_{c} vreg_{c} 0 dc {il}m
Lbrk_{c} vreg_{c} fb_{c} 1k
Cinj_{c} fb_{c} inj_{c} 1
Vinj_{c} inj_{c} 0 dc 0 ac 1
{_nodeset(c, vreg, vdd)}.nodeset v(fb_{c})={vreg}
"""
        saves += [f"v(vreg_{a})", f"v(vreg_{b})", f"v(vreg_{c})", f"v(fb_{c})"]
        prints += [
            f"let op_vreg_{k} = v(vreg_{a})",
            f"let op_vregopen_{k} = v(vreg_{c})",
            f"let op_vdsat_{k} = abs(@n.x{a}.npass[vdssat])",
            f"let op_ipass_{k} = abs(@n.x{a}.npass[ids])",
            f"let op_ivdd_{k} = -i(vdd_{a})",
            f"print op_vreg_{k} op_vregopen_{k} op_vdsat_{k} op_ipass_{k} op_ivdd_{k}",
        ]
    deck += f"\n.options method=trap {SHUNT}\n.control\nset filetype=binary\nop\n"
    deck += "\n".join(prints)
    deck += f"\nac dec 40 1k 100g\nwrite ac.raw frequency {' '.join(saves)}\n.endc\n.end\n"
    return deck


def tran_deck(corner: str, vreg: float, i_peak_avg_ma: float, rundir: Path) -> tuple[str, float]:
    """en rises at 2 ns (vreg starts from 0); at 20 ns the line steps from 0.2 mA DC to pulses."""
    period = 100e-12                       # pulses at 10 GHz: twice a 5 GHz line
    base = 50e-12                          # triangle 25 ps up, 25 ps down: mean = peak / 4
    peak = 4 * (i_peak_avg_ma - 0.2)       # pulses on top of the 0.2 mA DC part
    t_en, t_step, tstop = 2e-9, 20e-9, 50e-9
    vdd = spice.corner_values(corner)["vdd"]
    deck = spice.header_text(corner)
    deck += spice.netlist_text(["regulator", "bias"])
    deck += spice.kit_cells(["INVx1_ASAP7_75t_L"], rundir)
    deck += f"""
Vdd vdd 0 dc {{vdd}}
Vc vc 0 dc {vreg}
{_bias_and_en('b', 'vdd')}* the bias cell runs from the start; the regulator's en rises at {t_en * 1e9:g} ns (30 ps edge)
Ven eni 0 pwl(0 {{vdd}} {t_en} {{vdd}} {t_en + 30e-12} 0)
Xen_t 0 vdd eni en_t INVx1_ASAP7_75t_L
Xt vdd 0 vc vreg nb_b en_t regulator
Idc vreg 0 pwl(0 0 {t_en} 0 {t_en + 30e-12} 0.2m)
Ipul vreg 0 pulse(0 {peak:.4f}m {t_step} {base / 2} {base / 2} 0 {period})
.nodeset v(nb_b)=0.3 v(en_t)=0 v(vreg)=0 v(xt.pg)={vdd} v(xt.md)={vdd - 0.2:.3f}
.options method=trap {SHUNT}
.control
set filetype=binary
tran {TSTEP} {tstop} 0 {TSTEP}
meas tran tr_off find v(vreg) at={t_en}
meas tran tr_up when v(vreg)={0.95 * vreg} rise=1
meas tran tr_vmax max v(vreg) from={t_en} to={t_step}
meas tran tr_vmin min v(vreg) from={t_step} to={tstop}
meas tran tr_pp pp v(vreg) from={tstop - 5e-9} to={tstop}
meas tran tr_avg avg v(vreg) from={tstop - 5e-9} to={tstop}
let off_mv = tr_off * 1000
let start_ns = (tr_up - {t_en}) * 1e9
let overshoot_mv = (tr_vmax - {vreg}) * 1000
let droop_mv = ({vreg} - tr_vmin) * 1000
let ripple_mv = tr_pp * 1000
let err_mv = (tr_avg - {vreg}) * 1000
print off_mv start_ns overshoot_mv droop_mv ripple_mv err_mv
write tran.raw v(vreg) v(en_t)
.endc
.end
"""
    return deck, tstop


def ring_deck(corner: str, vreg: float, rundir: Path) -> tuple[str, float]:
    tstop = 12e-9
    vdd = spice.corner_values(corner)["vdd"]
    deck = spice.header_text(corner)
    deck += spice.netlist_text(["regulator", "bias", "ring"])
    deck += spice.kit_cells(["INVx1_ASAP7_75t_L"], rundir)
    # inverter inputs: a low input gives a high output. rst: high until 3 ns.
    deck += f"""
Vdd vdd 0 dc {{vdd}}
Vc vc 0 dc {vreg}
{_bias_and_en('r', 'vdd')}Xr vdd 0 vc vreg nb_r en_r regulator
{_nodeset('r', vreg, vdd, 'vreg')}* ammeter between the regulator and the line
Vam vreg vline 0
Vlo lo 0 dc 0
Vhi hi 0 dc {{vdd}}
Vrst rsti 0 pwl(0 0 3n 0 3.03n {{vdd}})
Xi_selp 0 vdd hi sel_p INVx1_ASAP7_75t_L
Xi_seln 0 vdd lo sel_n INVx1_ASAP7_75t_L
Xi_refp 0 vdd hi ref_p INVx1_ASAP7_75t_L
Xi_refn 0 vdd lo ref_n INVx1_ASAP7_75t_L
Xi_band 0 vdd hi band INVx1_ASAP7_75t_L
Xi_rst 0 vdd rsti rst INVx1_ASAP7_75t_L
Xring vline 0 ref_p ref_n sel_p sel_n band band band band band rst out_p out_n fb_p fb_n pre_p pre_n t1p t1n ring
.options method=trap {SHUNT}
.control
set filetype=binary
tran {TSTEP} {tstop} 0 {TSTEP}
meas tran rg_i avg i(vam) from={tstop - 4e-9} to={tstop}
meas tran rg_t1 when v(out_p)={vreg / 2} rise=1 from={tstop - 4e-9}
meas tran rg_t2 when v(out_p)={vreg / 2} rise=11 from={tstop - 4e-9}
meas tran rg_pp pp v(vreg) from={tstop - 4e-9} to={tstop}
let ring_ma = rg_i * 1000
let ring_ghz = 10 / (rg_t2 - rg_t1) / 1e9
let ring_ripple_mv = rg_pp * 1000
print ring_ma ring_ghz ring_ripple_mv
write ring.raw v(vreg) v(out_p) v(out_n)
.endc
.end
"""
    return deck, tstop


def ac_figures(corner: str, vreg: float, loads_ma, rundir: Path, vdd: float) -> tuple[list[dict], dict]:
    """The figures at each load, and the rejection (dB, positive) across frequency at each load."""
    name = f"ac_{round(vreg * 100):03d}"
    deck = ac_deck(corner, vreg, loads_ma, rundir)
    deck = deck.replace("write ac.raw", f"write {name}.raw")
    data = spice.run(deck, rundir, name=name)
    op = spice.log_values(rundir, name)
    f = data["frequency"]
    rows = []
    for k, il in enumerate(loads_ma):
        try:
            v_cl, v_ol = op[f"op_vreg_{k}"], op[f"op_vregopen_{k}"]
            vdsat, ipass, ivdd = op[f"op_vdsat_{k}"], op[f"op_ipass_{k}"], op[f"op_ivdd_{k}"]
        except KeyError as exc:
            raise BenchError(f"{name}: operating point value {exc} missing from the log") from exc
        if abs(v_cl - v_ol) > 1e-4:
            raise BenchError(f"{name} load {il} mA: open-loop copy sits at {v_ol:.4f} V, closed loop "
                             f"at {v_cl:.4f} V: the loop break moved the operating point")
        if ipass < il * 1e-3:
            raise BenchError(f"{name} load {il} mA: pass device carries only {ipass * 1e3:.3f} mA")
        t = -data[f"v(vreg_c{k})"] / data[f"v(fb_c{k})"]
        rows.append({
            "load_ma": il,
            "headroom_mv": (vdd - v_cl - vdsat) * 1e3,
            "psrr_db": ac.rejection_db(f, data[f"v(vreg_b{k})"], F_PSRR),
            "bw_mhz": ac.bandwidth_3db(f, data[f"v(vreg_a{k})"]) / 1e6,
            "pm_deg": ac.phase_margin_deg(f, t),
            "fu_mhz": ac.unity_gain_freq(f, t) / 1e6,
            "dcgain_db": ac.gain_db_at(f, t, f[0]),
            "amp_ua": (ivdd - ipass) * 1e6,
            "offset_mv": (v_cl - vreg) * 1e3,
            "bleed_ua": (ipass - il * 1e-3) * 1e6,
            # the broken loop's T / (1 + T) against the measured vreg / vctrl, up to 10 GHz
            "loopcheck_db": ac.max_db_difference(f, data[f"v(vreg_a{k})"], ac.closed_loop(t), 10e9),
        })
    curves = {"f": f.tolist()}
    for k, il in enumerate(loads_ma):
        curves[f"{il:g}"] = (-20 * np.log10(np.abs(data[f"v(vreg_b{k})"]))).tolist()
    return rows, curves


def plot(files: list[Path], out: Path, load: str = "0.5") -> int:
    """Rejection across frequency at one line load, each corner, both ends of the window."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.8, 4.6))
    colors = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    commands = []
    for path in files:
        d = json.loads(path.read_text())
        wire = float(d.get("wire", 1.0))
        commands.append(d["command"])
        for vreg, style in (("0.40", "-"), ("0.47", "--")):
            c = d["curves"][vreg]
            if load not in c:
                raise BenchError(f"{path}: no curve at {load} mA")
            ax.semilogx(c["f"], c[load], style, color=colors.get(d["corner"], "k"),
                        lw=1.6 if wire == 1 else 0.9, alpha=1.0 if wire == 1 else 0.7,
                        label=f"{d['corner']} ({d['vdd']} V, {d['temp']:g} C), wire {wire:g}, vreg {vreg} V")
    ax.axvline(F_PSRR, color="0.5", lw=0.8, ls=":")
    ax.axhline(LIMITS["psrr_db"][1], color="0.3", lw=0.8)
    ax.set_xlim(1e4, 1e11)
    ax.set_xlabel("frequency of the ripple on vdd (Hz)")
    ax.set_ylabel("rejection, vdd to vreg (dB)")
    cmds = "; ".join(commands).replace(str(ROOT) + "/", "")
    ax.set_title(f"Regulator supply rejection at a {load} mA line, transistors (schematic)\n"
                 + "\n".join(cmds[i:i + 110] for i in range(0, len(cmds), 110)), fontsize=7)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"# wrote {out}")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--rundir", default=None, help="run folder (default: signoff's, else build/regulator)")
    p.add_argument("--no-ring", action="store_true", help="skip the real-ring check")
    p.add_argument("--no-tran", action="store_true", help="skip the pulsed-load transient")
    p.add_argument("--plot", default=None, help="plot the rejection.json files given")
    p.add_argument("files", nargs="*", type=Path)
    spice.add_override_args(p)
    args = p.parse_args(argv)
    spice.apply_override_args(args)
    if args.plot:
        if not args.files:
            print("# FAILED: --plot needs the rejection.json files of regulator runs", file=sys.stderr)
            return 1
        return plot(args.files, Path(args.plot))
    t0 = time.time()
    rundir = (Path(args.rundir) if args.rundir else Path(os.environ["SIGNOFF_DIR"])
              if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "regulator" /
              (args.corner + (f"_{spice.override_tag()}" if spice.override_tag() else "")))
    rundir.mkdir(parents=True, exist_ok=True)
    cv = spice.corner_values(args.corner)
    corner = cv.get("corner", args.corner)
    vdd = cv["vdd"]
    loads = LOADS_MA_FF if corner == "ff" else LOADS_MA
    print(f"# regulator bench, corner {corner} (vdd {vdd} V, {cv['temp']} C), transistors, schematic, "
          f"pre-layout; loads {', '.join(str(x) for x in loads)} mA")
    ring_ok = not args.no_ring and bool(os.environ.get("SIGNOFF_NETLIST")
                                        or (ROOT / "analog" / "ring.sp").exists())
    misses: list[str] = []
    worst: dict[str, float] = {}
    rejection: dict[str, dict] = {}
    try:
        for vreg in VREGS:
            tag = f"{round(vreg * 100):03d}"
            rows, curves = ac_figures(args.corner, vreg, loads, rundir, vdd)
            rejection[f"{vreg:.2f}"] = curves
            for r in rows:
                print(f"# vreg {vreg:.2f} V, load {r['load_ma']:.1f} mA: "
                      + ", ".join(f"{k} {v:.2f}" for k, v in r.items() if k != "load_ma"))
            w = {
                "headroom_mv": min(r["headroom_mv"] for r in rows),
                "psrr_db": min(r["psrr_db"] for r in rows),
                "bw_mhz": min(r["bw_mhz"] for r in rows),
                "pm_deg": min(r["pm_deg"] for r in rows),
                "fu_max_mhz": max(r["fu_mhz"] for r in rows),
                "offset_mv": max((r["offset_mv"] for r in rows), key=abs),
                "loopcheck_db": max(r["loopcheck_db"] for r in rows),
            }
            for k, v in w.items():
                print(f"{k}_{tag} = {v:.2f}")
            if w["loopcheck_db"] > 1.0:
                raise BenchError(f"vreg {vreg}: the broken loop's T/(1+T) differs from the measured "
                                 f"closed loop by {w['loopcheck_db']:.2f} dB: the loop break is not sound")
            for k, v in w.items():
                if k in LIMITS:
                    op_, lim = LIMITS[k]
                    if not (v >= lim if op_ == ">=" else v <= lim):
                        misses.append(f"{k}_{tag} = {v:.2f} (limit {op_} {lim})")
            worst["amp_ua"] = max(worst.get("amp_ua", 0.0), max(r["amp_ua"] for r in rows))
            worst["bleed_ua"] = max(worst.get("bleed_ua", 0.0), max(r["bleed_ua"] for r in rows))
            if not args.no_tran:
                name = f"tran_{tag}"
                deck, tstop = tran_deck(args.corner, vreg, max(loads), rundir)
                spice.run(deck.replace("write tran.raw", f"write {name}.raw"), rundir, name=name,
                          tstop=tstop)
                vals = spice.log_values(rundir, name)
                for k in ("off_mv", "start_ns", "overshoot_mv", "droop_mv", "ripple_mv", "err_mv"):
                    if k not in vals:
                        raise BenchError(f"{name}: {k} missing from the log")
                    print(f"{k}_{tag} = {vals[k]:.2f}")
            if ring_ok:
                name = f"ring_{tag}"
                deck, tstop = ring_deck(args.corner, vreg, rundir)
                spice.run(deck.replace("write ring.raw", f"write {name}.raw"), rundir, name=name,
                          tstop=tstop)
                vals = spice.log_values(rundir, name)
                for k in ("ring_ma", "ring_ghz", "ring_ripple_mv"):
                    if k not in vals:
                        raise BenchError(f"{name}: {k} missing from the log")
                    print(f"{k}_{tag} = {vals[k]:.3f}")
        print(f"amp_ua = {worst['amp_ua']:.2f}")
        print(f"bleed_ua = {worst['bleed_ua']:.2f}")
        if worst["amp_ua"] > LIMITS["amp_ua"][1]:
            misses.append(f"amp_ua = {worst['amp_ua']:.2f} (limit <= 200)")
    except (spice.SpiceError, MeasureError, BenchError) as exc:
        print(f"# FAILED: {exc}", file=sys.stderr)
        print(f"wall_s = {time.time() - t0:.1f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"core_min = {spice.core_min():.2f}")
    (rundir / "rejection.json").write_text(json.dumps({
        "corner": corner, "vdd": vdd, "temp": cv["temp"],
        "command": " ".join(["python3", "benches/regulator.py", *(argv if argv is not None else sys.argv[1:])]),
        "wire": cv["wire"], "curves": rejection}))
    if misses:
        print("# figures that miss their limits: " + "; ".join(misses), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
