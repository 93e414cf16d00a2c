#!/usr/bin/env python3
"""Regulator bench (design review R6): analog/regulator.sp on transistors (schematic, pre-layout).

At one corner, with vctrl at 0.40 V and at 0.47 V, for each DC line current of the sweep
(0.2, 0.5, 1.0, 1.5 mA; 2.0 mA added at ff, at both vctrl values), it measures:

  headroom   |Vds| - |Vdsat| of the pass device at the operating point (Vdsat is BSIM-CMG's vdssat)
  psrr       rejection of vdd ripple at 1 MHz, -20 log10 |vreg / vdd|, as a positive number of dB
  bw         closed-loop -3 dB bandwidth of vreg / vctrl
  pm         phase margin of the regulator loop (fu: its unity-gain frequency)
  amp        the amplifier's current: vdd current minus the pass device's current
  bleed      the pass device's current minus the line current (the block's own least load)
  offset     vreg - vctrl at the operating point

and prints the worst over the sweep (least headroom, rejection, bandwidth, margin; most current,
offset and fu) as `name = number` lines: headroom_mv_040, psrr_db_040, bw_mhz_040, pm_deg_040,
fu_max_mhz_040, offset_mv_040, loopcheck_db_040, the same for 047, then amp_ua and bleed_ua (worst
over both vctrl values). Every load point's values are printed above them as comments.

How the loop is broken: the bench makes an open-loop copy of the regulator subcircuit in which the
feedback device's gate (instance Nfb, gate vreg) is brought out to an extra port. A 1 kH inductor from
vreg to that port keeps the DC operating point (closed loop at DC); a 1 F capacitor injects 1 V AC at
the port. The return ratio is T = -v(vreg) / v(port). The bench checks that the open copy's operating
point equals the closed one's (vreg within 0.1 mV), and that T / (1 + T) matches the measured
vreg / vctrl within 1 dB up to 10 GHz (printed as loopcheck_db), before it uses T.

Stand-ins (the bench's own, ideal): vdd and vctrl are ideal sources; the line is an ideal DC current
sink (the sweep above) for the AC figures; nb_reg is the gate of a diode-connected nmos_lvt (nfin=2,
nf=1) fed by an ideal 5 uA, standing in for the bias cell's start-up branch; en comes from a kit
inverter (INVx1_ASAP7_75t_L) on vdd driven by a DC or PWL source (30 ps edges).

Transient (one run per vctrl value): en low until 2 ns, then high; the line is 0 until then, 0.2 mA
DC after, and from 20 ns adds triangular pulses at 10 GHz (twice a 5 GHz line, 25 ps up, 25 ps down)
so that its mean is the sweep's largest current. ngspice's own measurements give off_mv (vreg at
2 ns, en low), start_ns (en rising to vreg at 95% of vctrl), overshoot_mv (most vreg above vctrl
before the step), droop_mv (vctrl minus the least vreg after the step), ripple_mv (peak-to-peak vreg
over the last 5 ns) and err_mv (mean vreg over the last 5 ns minus vctrl).

When analog/ring.sp exists (or under signoff), the real ring is the load too: free running, band code
0, sel_p low, sel_n high, ref_p low, ref_n high, rst high for the first 3 ns then low (all through kit
inverters on vdd). It prints ring_ma (mean current into the ring through an ammeter between the
regulator and the ring, over the last 4 ns), ring_ghz (frequency at out_p over 10 periods) and
ring_ripple_mv (peak-to-peak vreg over the last 4 ns).

Exit status 1 when any simulation or measurement fails, and 2 when any figure misses its limit
(headroom >= 50 mV, pm >= 60 deg, bw >= 150 MHz, psrr >= 32 dB, amp <= 200 uA).

Usage (from the project root): python3 benches/regulator.py --corner tt [--rundir DIR] [--no-ring]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import ac  # noqa: E402

VREGS = (0.40, 0.47)
LOADS_MA = (0.2, 0.5, 1.0, 1.5)
LOADS_MA_FF = LOADS_MA + (2.0,)
F_PSRR = 1e6
LIMITS = {"headroom_mv": (">=", 50.0), "pm_deg": (">=", 60.0), "bw_mhz": (">=", 150.0),
          "psrr_db": (">=", 32.0), "amp_ua": ("<=", 200.0)}
FB_DEVICE = "nfb"        # the regulator's feedback input device (its gate is vreg)
TSTEP = 1e-12


class BenchError(RuntimeError):
    """The bench could not build or read a run."""


# ---------------------------------------------------------------- the regulator's own text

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


# ---------------------------------------------------------------- decks

def _nodeset(tag: str, vreg: float, vdd: float, vreg_node: str | None = None) -> str:
    """A starting point for the operating point (the diode and the loop otherwise need stepping)."""
    x = f"x{tag}"
    vn = vreg_node or f"vreg_{tag}"
    return (f".nodeset v(nb_{tag})=0.3 v(en_{tag})={vdd} v({vn})={vreg} v({x}.pg)={vdd - 0.22:.3f} "
            f"v({x}.md)={vdd - 0.28:.3f} v({x}.cs)={vreg - 0.22:.3f} v({x}.td)={vreg - 0.23:.3f}\n")


def _bias_and_en(tag: str, vddnode: str) -> str:
    return f"""Ib_{tag} 0 nb_{tag} dc 5u
Nbias_{tag} nb_{tag} nb_{tag} 0 0 nmos_lvt nfin=2 nf=1
Xen_{tag} 0 {vddnode} zero_{tag} en_{tag} INVx1_ASAP7_75t_L
Vz_{tag} zero_{tag} 0 dc 0
"""


def ac_deck(corner: str, vreg: float, loads_ma: tuple[float, ...], rundir: Path) -> str:
    vdd = spice.corner_values(corner)["vdd"]
    deck = spice.header_text(corner)
    deck += spice.netlist_text(["regulator"])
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
    deck += "\n.options method=trap\n.control\nset filetype=binary\nop\n"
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
    deck += spice.netlist_text(["regulator"])
    deck += spice.kit_cells(["INVx1_ASAP7_75t_L"], rundir)
    deck += f"""
Vdd vdd 0 dc {{vdd}}
Vc vc 0 dc {vreg}
Ib_t 0 nb_t dc 5u
Nbias_t nb_t nb_t 0 0 nmos_lvt nfin=2 nf=1
* en from a kit inverter: its input is high (en low) until {t_en * 1e9:g} ns, then falls in 30 ps
Ven eni 0 pwl(0 {{vdd}} {t_en} {{vdd}} {t_en + 30e-12} 0)
Xen_t 0 vdd eni en_t INVx1_ASAP7_75t_L
Xt vdd 0 vc vreg nb_t en_t regulator
Idc vreg 0 pwl(0 0 {t_en} 0 {t_en + 30e-12} 0.2m)
Ipul vreg 0 pulse(0 {peak:.4f}m {t_step} {base / 2} {base / 2} 0 {period})
.nodeset v(nb_t)=0.3 v(en_t)=0 v(vreg)=0 v(xt.pg)={vdd} v(xt.md)={vdd - 0.2:.3f}
.options method=trap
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
    deck += spice.netlist_text(["regulator", "ring"])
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
Xring vline 0 ref_p ref_n sel_p sel_n band band band band band rst out_p out_n fb_p fb_n ring
.options method=trap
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


# ---------------------------------------------------------------- figures

def ac_figures(corner: str, vreg: float, loads_ma, rundir: Path, vdd: float) -> list[dict]:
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
    return rows


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--rundir", default=None, help="run folder (default: signoff's, else build/regulator)")
    p.add_argument("--no-ring", action="store_true", help="skip the real-ring check")
    p.add_argument("--no-tran", action="store_true", help="skip the pulsed-load transient")
    args = p.parse_args(argv)
    t0 = time.time()
    rundir = Path(args.rundir) if args.rundir else spice.rundir_for("regulator")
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
    try:
        for vreg in VREGS:
            tag = f"{round(vreg * 100):03d}"
            rows = ac_figures(args.corner, vreg, loads, rundir, vdd)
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
        return 1
    print(f"wall_s = {time.time() - t0:.1f}")
    if misses:
        print("# figures that miss their limits: " + "; ".join(misses), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
