"""Development bench for analog/pump.sp: currents, match and pulse charge at one corner.

The DC figures of each gain code come from the match deck at seed 0 (benches/dev/pump_match_tb.py:
the up and dn currents with pb and dump held at the idle pump's, since the matching amplifier
sets pb from the idle currents); the DC deck here checks only that en low stops the currents.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import spice  # noqa: E402
import pump_match_tb  # noqa: E402

BUF = "BUFx2_ASAP7_75t_L"
INV = "INVx2_ASAP7_75t_L"
IUNIT = 40e-6
VSWEEP = [0.35, 0.40, 0.44, 0.47, 0.50]
TRAN_CODES = [0, 3, 7]
TRAN_VCTRL = [0.35, 0.44, 0.50]
T0 = 10e-9          # first cycle start (the deck starts from its operating point)
TCYC = 4e-9         # 250 MHz
PAIRS = [None, (25e-12, 25e-12), (65e-12, 25e-12), (25e-12, 65e-12), None]
TSTOP = T0 + TCYC * len(PAIRS)


def icp_nominal(code: int) -> float:
    return IUNIT * (0.6 + code / 7)


def dc_deck(rundir: Path) -> str:
    """Four pump instances (up only, down only, both on, both to dump) on one swept vctrl, en low."""
    lines = [spice.header_text(CORNER, temp=TEMP), spice.netlist_text(["pump"]),
             spice.kit_cells([BUF], rundir)]
    lines.append(f"""
.param b0=0 b1=0 b2=0 ben=1
vddk vddk 0 {{vdd}}
vddr vddr 0 {{vdd}}
* bench reference: the bias cell's nb_cp diode fed Iunit/7
iref vddr nb_cp {IUNIT / 7:.6e}
Nref nb_cp nb_cp 0 0 nmos_lvt nfin=5 nf=1
vhi hi_s 0 {{vdd}}
vlo lo_s 0 0
vb0 b0_s 0 {{b0*vdd}}
vb1 b1_s 0 {{b1*vdd}}
vb2 b2_s 0 {{b2*vdd}}
ven en_s 0 {{ben*vdd}}
xbh 0 vddk hi_s hi {BUF}
xbl 0 vddk lo_s lo {BUF}
xb0 0 vddk b0_s g0 {BUF}
xb1 0 vddk b1_s g1 {BUF}
xb2 0 vddk b2_s g2 {BUF}
xbe 0 vddk en_s en {BUF}
vsw vs 0 0.44
* instance: vdd source, vctrl ammeter, up upb dn dnb
vdu vdu 0 {{vdd}}
vmu vcu vs 0
xu vdu 0 vcu hi lo lo hi nb_cp en g0 g1 g2 pump
vdd_ vdd_ 0 {{vdd}}
vmd vcd vs 0
xd vdd_ 0 vcd lo hi hi lo nb_cp en g0 g1 g2 pump
vdb vdb 0 {{vdd}}
vmb vcb vs 0
xb vdb 0 vcb hi lo hi lo nb_cp en g0 g1 g2 pump
vdi vdi 0 {{vdd}}
vmi vci vs 0
xi vdi 0 vci lo hi lo hi nb_cp en g0 g1 g2 pump
.option rshunt=1e12 abstol=1e-10
.control
set filetype=binary
""")
    npts = len(VSWEEP)
    lines.append("alterparam b0=1\nalterparam b1=1\nalterparam b2=1\nalterparam ben=0\nreset")
    lines.append(_sweep_block("off", npts))
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def _sweep_block(tag: str, npts: int) -> str:
    out = [f"dc vsw {VSWEEP[0]} {VSWEEP[-1]} 0.01"]
    out.append("let iup = i(vmu)\nlet idn = -i(vmd)\nlet inet = i(vmb)\nlet iidle = -i(vdi)\nlet iidlec = i(vmi)")
    out.append("let mis = (iup - idn) / (0.5 * (iup + idn))")
    out.append(f"let mis_{tag} = vecmax(abs(mis))")
    out.append(f"let netmax_{tag} = vecmax(abs(inet))")
    out.append(f"let iupmin_{tag} = vecmin(iup)\nlet iupmax_{tag} = vecmax(iup)")
    out.append(f"let idnmin_{tag} = vecmin(idn)\nlet idnmax_{tag} = vecmax(idn)")
    out.append(f"let isupply_{tag} = vecmax(iidle)")
    out.append(f"let idump_{tag} = vecmax(abs(iidlec))")
    # values at 0.35, 0.44 and 0.50 V (sweep step 10 mV from 0.35 V)
    for v, idx in ((35, 0), (44, 9), (50, 15)):
        out.append(f"let iup{v}_{tag} = iup[{idx}]\nlet idn{v}_{tag} = idn[{idx}]")
    names = [f"mis_{tag}", f"netmax_{tag}", f"iupmin_{tag}", f"iupmax_{tag}", f"idnmin_{tag}",
             f"idnmax_{tag}", f"isupply_{tag}", f"idump_{tag}"]
    names += [f"iup{v}_{tag}" for v in (35, 44, 50)] + [f"idn{v}_{tag}" for v in (35, 44, 50)]
    out.append("print " + " ".join(names))
    return "\n".join(out)


def _pwl(edges: list[tuple[float, float]], vdd_expr: str, invert: bool) -> str:
    """PWL text for a pulse train given (start, end) times at 50 %, 10 ps linear edges.

    invert=True gives the complement (the kit inverter after it restores the polarity).
    """
    lo, hi = ("{%s}" % vdd_expr, "0") if invert else ("0", "{%s}" % vdd_expr)
    pts = [f"0 {lo}"]
    for ts, te in edges:
        pts += [f"{ts - 5e-12:.4e} {lo}", f"{ts + 5e-12:.4e} {hi}", f"{te - 5e-12:.4e} {hi}", f"{te + 5e-12:.4e} {lo}"]
    return "pwl(" + " ".join(pts) + ")"


def tran_deck(rundir: Path) -> str:
    up_edges, dn_edges = [], []
    for k, pair in enumerate(PAIRS):
        if pair is None:
            continue
        wu, wd = pair
        tend = T0 + k * TCYC + 1e-9 + max(wu, wd)
        up_edges.append((tend - wu, tend))
        dn_edges.append((tend - wd, tend))
    lines = [spice.header_text(CORNER, temp=TEMP), spice.netlist_text(["pump"]),
             spice.kit_cells([BUF, INV], rundir)]
    lines.append(f"""
.param vc=0.44
vddk vddk 0 {{vdd}}
vddr vddr 0 {{vdd}}
iref vddr nb_cp {IUNIT / 7:.6e}
Nref nb_cp nb_cp 0 0 nmos_lvt nfin=5 nf=1
vhi hi_s 0 {{vdd}}
vlo lo_s 0 0
xbh 0 vddk hi_s hi {BUF}
xbl 0 vddk lo_s lo {BUF}
* complementary sources: up = INV(aup) and upb = INV(aupb), one kit inverter each
vaup aup 0 {_pwl(up_edges, 'vdd', True)}
vaupb aupb 0 {_pwl(up_edges, 'vdd', False)}
vadn adn 0 {_pwl(dn_edges, 'vdd', True)}
vadnb adnb 0 {_pwl(dn_edges, 'vdd', False)}
""")
    for code in TRAN_CODES:
        g = ["hi" if (code >> k) & 1 else "lo" for k in range(3)]
        lines.append(f"""xiu{code} 0 vddk aup up{code} {INV}
xiub{code} 0 vddk aupb upb{code} {INV}
xid{code} 0 vddk adn dn{code} {INV}
xidb{code} 0 vddk adnb dnb{code} {INV}
vd{code} vd{code} 0 {{vdd}}
vc{code} vc{code} 0 {{vc}}
xp{code} vd{code} 0 vc{code} up{code} upb{code} dn{code} dnb{code} nb_cp hi {g[0]} {g[1]} {g[2]} pump""")
    lines.append(".option rshunt=1e12 abstol=1e-10\n.control\nset filetype=binary")
    for vc in TRAN_VCTRL:
        tag = f"{int(round(vc * 100))}"
        lines.append(f"alterparam vc={vc}\nreset\ntran 0.5p {TSTOP:.4e} 0 1p")
        names = []
        for code in TRAN_CODES:
            for k, label in enumerate(["idle", "null", "ud", "du", "idle2"]):
                t1 = T0 + k * TCYC
                n = f"q_{label}_c{code}_v{tag}"
                lines.append(f"meas tran {n} integ i(vc{code}) from={t1:.4e} to={t1 + TCYC:.4e}")
                names.append(n)
            n = f"isup_c{code}_v{tag}"
            lines.append(f"meas tran {n} avg i(vd{code}) from={T0:.4e} to={T0 + TCYC:.4e}")
            # pulse widths at the pump's pins, at vdd/2: pulses 1..3 of up and dn
            for p in range(1, 4):
                for sig in ("up", "dn"):
                    n = f"w{sig}{p}_c{code}_v{tag}"
                    lines.append(f"meas tran {n} trig v({sig}{code}) val={VDD / 2:.4f} rise={p} "
                                 f"targ v({sig}{code}) val={VDD / 2:.4f} fall={p}")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def main() -> int:
    global CORNER, TEMP, VDD
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--only", choices=["dc", "tran"], default=None)
    args = ap.parse_args()
    CORNER, TEMP = args.corner, args.temp
    cv = spice.corner_values(args.corner)
    vdd = cv["vdd"]
    VDD = vdd
    tag = args.corner + ("" if args.temp is None else f"_{args.temp:g}C")
    rundir = Path(args.rundir) if args.rundir else spice.rundir_for(f"pump_tb_{tag}")
    rundir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    bad: list[str] = []
    out: dict[str, float] = {}
    try:
        if args.only in (None, "dc"):
            spice.run(dc_deck(rundir), rundir, name="dc", expect_raw=False)
            v = spice.log_values(rundir, "dc")
            seed0 = pump_match_tb.one_seed(CORNER, 0, 0.0, list(range(8)), rundir / "match")
            k35, k44, k50 = 0, 9, 15   # 0.35, 0.44 and 0.50 V on the match deck's 10 mV grid
            for code in range(8):
                col = seed0[code]
                out[f"code{code}_icp_nom_ua"] = icp_nominal(code) * 1e6
                for vv, k in ((35, k35), (44, k44), (50, k50)):
                    out[f"code{code}_iup_v{vv}_ua"] = col["iup"][k] * 1e6
                    out[f"code{code}_idn_v{vv}_ua"] = col["idn"][k] * 1e6
                m = pump_match_tb.M.match_worst(col["iup"], col["idn"], col["dv"],
                                                [0.35 + 0.01 * k for k in range(16)])
                out[f"code{code}_match_pct"] = m.ratio * 100
                out[f"code{code}_dump_mv"] = m.dump * 1e3
                out[f"code{code}_power_uw"] = max(col["psup"]) * 1e6
                out[f"code{code}_icp_err_pct"] = (0.5 * (col["iup"][k44] + col["idn"][k44])
                                                  / icp_nominal(code) - 1) * 100
                if abs(m.ratio) > 0.05:
                    bad.append(f"code {code}: up/down match {m.ratio * 100:.2f}% beyond 5% over 0.35-0.50 V")
                if max(col["psup"]) > 100e-6:
                    bad.append(f"code {code}: power {max(col['psup']) * 1e6:.1f} uW > 100 uW")
            for code in ["off"]:
                t = f"c{code}" if code != "off" else "off"
                keys = [f"mis_{t}", f"netmax_{t}", f"iup35_{t}", f"iup44_{t}", f"iup50_{t}",
                        f"idn35_{t}", f"idn44_{t}", f"idn50_{t}", f"isupply_{t}", f"idump_{t}",
                        f"iupmin_{t}", f"iupmax_{t}", f"idnmin_{t}", f"idnmax_{t}"]
                miss = [k for k in keys if k not in v]
                if miss:
                    raise spice.SpiceError(f"dc deck: missing {miss}")
                if code == "off":
                    out["off_iup_ua"] = max(abs(v[f"iupmax_{t}"]), abs(v[f"iupmin_{t}"])) * 1e6
                    out["off_idn_ua"] = max(abs(v[f"idnmax_{t}"]), abs(v[f"idnmin_{t}"])) * 1e6
                    out["off_supply_ua"] = v[f"isupply_{t}"] * 1e6
                    out["off_idle_vctrl_na"] = v[f"idump_{t}"] * 1e9
            # en low leaves only the off cells' subthreshold leakage (largest at ss, 105 C)
            if max(out["off_iup_ua"], out["off_idn_ua"]) > 0.01 * icp_nominal(7) * 1e6:
                bad.append("en low does not stop the currents (> 1% of Icp at code 7)")
        if args.only in (None, "tran"):
            spice.run(tran_deck(rundir), rundir, name="tran", expect_raw=False)
            v = spice.log_values(rundir, "tran")
            for vc in TRAN_VCTRL:
                vt = f"{int(round(vc * 100))}"
                for code in TRAN_CODES:
                    s = f"c{code}_v{vt}"
                    keys = [f"q_{l}_{s}" for l in ("idle", "null", "ud", "du", "idle2")]
                    keys += [f"w{g}{p}_{s}" for g in ("up", "dn") for p in (1, 2, 3)] + [f"isup_{s}"]
                    miss = [k for k in keys if k not in v]
                    if miss:
                        raise spice.SpiceError(f"tran deck: missing {miss}")
                    icp = IUNIT * (0.6 + code / 7)
                    for l in ("idle", "null", "ud", "du"):
                        out[f"q_{l}_{s}_fc"] = v[f"q_{l}_{s}"] * 1e15
                    for p, l in ((1, "null"), (2, "ud"), (3, "du")):
                        dt = v[f"wup{p}_{s}"] - v[f"wdn{p}_{s}"]
                        out[f"dt_{l}_{s}_ps"] = dt * 1e12
                    # expected net charge from the measured pin widths and the nominal Icp
                    for p, l in ((2, "ud"), (3, "du")):
                        exp_q = (v[f"wup{p}_{s}"] - v[f"wdn{p}_{s}"]) * icp
                        out[f"q_{l}_{s}_expected_fc"] = exp_q * 1e15
                        ratio = v[f"q_{l}_{s}"] / exp_q
                        out[f"q_{l}_{s}_ratio"] = ratio
                        if not 0.8 <= ratio <= 1.2:
                            bad.append(f"{l} {s}: charge {ratio:.2f} x (t_up - t_dn) Icp")
                    out[f"q_null_{s}_ps_equiv"] = v[f"q_null_{s}"] / icp * 1e12
                    out[f"power_tran_{s}_uw"] = -v[f"isup_{s}"] * vdd * 1e6
                    if v[f"q_ud_{s}"] <= 0 or v[f"q_du_{s}"] >= 0:
                        bad.append(f"{s}: pulse charge has the wrong sign")
    except (spice.SpiceError, pump_match_tb.MeasureError) as exc:
        print(f"# run failed: {exc}")
        return 1
    out["wall_s"] = time.time() - t0
    for k, val in out.items():
        print(f"{k} = {val:.6g}")
    for b in bad:
        print(f"# FAIL: {b}")
    return 1 if bad else 0


CORNER = "tt"
TEMP = None
VDD = 0.7

if __name__ == "__main__":
    sys.exit(main())
