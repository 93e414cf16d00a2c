"""Development bench for analog/bias.sp and analog/loop_filter.sp at one corner."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

BUF = "BUFx2_ASAP7_75t_L"
TSTOP = {"ref": 1.2e-6, "noref": 1.35e-6}
# 5 ps maximum step: ASAP7 with larger steps stops at ref edges ("timestep too small");
# abstol 1e-10 A: at the default 1e-12 A BSIM-CMG needs ~10 Newton iterations a point.
# rshunt 1e11 ohm on every node (10 pA at 1 V): with en low at t = 0 the operating point at ff/-40 C
# does not converge with 1e12.
OPTIONS = ".option rshunt=1e11 abstol=1e-10"

COMMON = """
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vddk vddk 0 {vdd}
xben 0 vddk en_s en %(buf)s
xbst 0 vddk stp_s step %(buf)s
xbpr 0 vddk pre_s preset %(buf)s
xbrf 0 vddk ref_s ref %(buf)s
xbias vddb 0 ref en step nb_cp nb_reg vc_preset bias
xlf vddl 0 vctrl vc_preset preset loop_filter
Nprobe_cp dcp nb_cp 0 0 nmos_lvt nfin=5 nf=1
vprobe_cp dcp 0 0.30
Nprobe_reg dreg nb_reg 0 0 nmos_lvt nfin=2 nf=1
vprobe_reg dreg 0 0.30
"""

REF = """
ven  en_s 0 pwl(0 0 5n 0 5.03n {vdd})
vstp stp_s 0 0
vpre pre_s 0 0
* 275 periods of 4 ns from 1 ns: ref stops (low) after 1101 ns
vref ref_s 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n 275)
%(options)s
.control
set filetype=binary
tran 0.5p %(tstop)g 0 5p
let icp = -i(vprobe_cp)
let ireg = -i(vprobe_reg)
let ibias = -i(vddb)
meas tran vcp_ref avg v(vc_preset) from=1000n to=1100n
meas tran ireg_ref avg ireg from=1000n to=1100n
meas tran icp_ref avg icp from=1000n to=1100n
meas tran icp_early avg icp from=900n to=1000n
meas tran ibias_ref avg ibias from=1000n to=1100n
meas tran ncp_max max v(nb_cp) from=1000n to=1100n
meas tran ncp_min min v(nb_cp) from=1000n to=1100n
meas tran icp_max max icp from=1000n to=1100n
meas tran icp_min min icp from=1000n to=1100n
meas tran x_avg avg v(xbias.x) from=1000n to=1100n
meas tran x_max max v(xbias.x) from=1000n to=1100n
meas tran x_min min v(xbias.x) from=1000n to=1100n
meas tran vg_avg avg v(xbias.vg) from=1000n to=1100n
meas tran vcp_stop avg v(vc_preset) from=1150n to=1200n
meas tran ireg_stop avg ireg from=1150n to=1200n
meas tran icp_stop avg icp from=1150n to=1200n
meas tran ibias_stop avg ibias from=1150n to=1200n
.endc
.end
"""

NOREF = """
ven  en_s 0 pwl(0 0 5n 0 5.03n {vdd} 1.3u {vdd} 1.30003u 0)
vstp stp_s 0 pwl(0 0 600n 0 600.03n {vdd} 1.0u {vdd} 1.00003u 0)
vpre pre_s 0 pwl(0 0 300n 0 300.03n {vdd} 900n {vdd} 900.03n 0)
vref ref_s 0 0
* bench-only hold of vctrl at 0.30 V, released 1 ns before preset rises
vhold vh 0 0.30
vhctl hctl 0 pwl(0 1 299n 1 299.03n 0)
shold vctrl vh hctl 0 shold_m
.model shold_m sw vt=0.5 vh=0.1 ron=100 roff=1e14
%(options)s
.control
set filetype=binary
tran 0.5p %(tstop)g 0 5p
let icp = -i(vprobe_cp)
let ireg = -i(vprobe_reg)
let ibias = -i(vddb)
meas tran vcp_lo_open avg v(vc_preset) from=250n to=300n
meas tran ireg_noref avg ireg from=250n to=300n
meas tran icp_noref avg icp from=250n to=300n
meas tran ibias_noref avg ibias from=250n to=300n
meas tran vcp_lo avg v(vc_preset) from=550n to=600n
meas tran vcp_hi avg v(vc_preset) from=850n to=900n
meas tran vcp_lo2 avg v(vc_preset) from=1.25u to=1.3u
meas tran vctrl_start find v(vctrl) at=300n
let err1 = abs(v(vctrl) - vcp_lo)
meas tran tset_pre when err1=1m cross=last from=300n to=600n
let err2 = abs(v(vctrl) - vcp_hi)
meas tran tset_step when err2=1m cross=last from=600n to=900n
meas tran vctrl_before avg v(vctrl) from=890n to=900n
meas tran vctrl_after avg v(vctrl) from=910n to=920n
meas tran ireg_off avg ireg from=1.33u to=1.35u
meas tran ibias_off avg ibias from=1.33u to=1.35u
.endc
.end
"""


RON = """
vddl vddl 0 {vdd}
vddk vddk 0 {vdd}
vpre pre_s 0 {vdd}
xbpr 0 vddk pre_s preset %(buf)s
xlf vddl 0 vctrl vcp preset loop_filter
vcp vcp 0 0.44
vct vctrl 0 0.441
%(options)s
.control
op
let ron_lo = 1m / abs(i(vct))
print ron_lo
alter vcp dc=0.47
alter vct dc=0.471
op
let ron_hi = 1m / abs(i(vct))
print ron_hi
alter vpre dc=0
alter vcp dc=0.44
alter vct dc=0.49
op
let leak_up = abs(i(vct))
print leak_up
alter vct dc=0.39
op
let leak_dn = abs(i(vct))
print leak_dn
let clf = @c.xlf.c_lf[capacitance]
print clf
.endc
.end
"""


def deck(which: str, corner: str, temp: float | None, rundir: Path) -> str:
    head = spice.header_text(corner, temp=temp)
    cells = spice.kit_cells([BUF], rundir)
    if which == "ron":
        return head + spice.netlist_text(["loop_filter"]) + cells + RON % {"buf": BUF, "options": OPTIONS}
    body = COMMON % {"buf": BUF} + (REF if which == "ref" else NOREF) % {
        "options": OPTIONS, "tstop": TSTOP[which]}
    return head + spice.netlist_text(["bias", "loop_filter"]) + cells + body


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--only", nargs="+", choices=["ref", "noref", "ron"], default=["ref", "noref", "ron"],
                    help="decks to run (default all three)")
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at a time")
    args = ap.parse_args()
    tag = args.corner + ("" if args.temp is None else f"_{args.temp:g}C")
    base = Path(args.rundir) if args.rundir else spice.rundir_for(f"bias_tb_{tag}")
    t0 = time.time()

    def one(which: str) -> dict[str, float]:
        rundir = base / which
        rundir.mkdir(parents=True, exist_ok=True)
        spice.run(deck(which, args.corner, args.temp, rundir), rundir, name="run",
                  tstop=TSTOP.get(which), expect_raw=False)
        return spice.log_values(rundir, "run")

    res: dict[str, dict[str, float]] = {}
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futs = {w: pool.submit(one, w) for w in ("ref", "noref") if w in args.only}
            res = {w: f.result() for w, f in futs.items()}
        if "ron" in args.only:
            res["ron"] = one("ron")
    except spice.SpiceError as exc:
        print(f"# run failed: {exc}")
        return 1
    need = {"ref": ["vcp_ref", "ireg_ref", "icp_ref", "icp_early", "ibias_ref", "ncp_max", "ncp_min",
                    "icp_max", "icp_min", "x_avg", "x_max", "x_min", "vg_avg", "vcp_stop",
                    "ireg_stop", "icp_stop", "ibias_stop"],
            "noref": ["vcp_lo_open", "ireg_noref", "icp_noref", "ibias_noref", "vcp_lo", "vcp_hi",
                      "vcp_lo2", "vctrl_start", "tset_pre", "tset_step", "vctrl_before",
                      "vctrl_after", "ireg_off", "ibias_off"],
            "ron": ["ron_lo", "ron_hi", "leak_up", "leak_dn", "clf"]}
    missing = [k for w in res for k in need[w] if k not in res[w]]
    if missing:
        print(f"# measurements missing from the logs: {missing}")
        return 1
    out: dict[str, float] = {}
    checks: list[tuple[str, bool]] = []
    if "ref" in res:
        r = res["ref"]
        out.update({
            "vc_preset_lo_ref_v": r["vcp_ref"],
            "vc_preset_lo_after_ref_stop_v": r["vcp_stop"],
            "nb_reg_ref_ua": r["ireg_ref"] * 1e6,
            "nb_reg_after_ref_stop_ua": r["ireg_stop"] * 1e6,
            "nb_cp_ua": r["icp_ref"] * 1e6,
            "nb_cp_ua_per_iunit_over_7": r["icp_ref"] / (40e-6 / 7),
            "nb_cp_drift_pct_last_100ns": (r["icp_ref"] - r["icp_early"]) / r["icp_ref"] * 100,
            "nb_cp_after_ref_stop_ua": r["icp_stop"] * 1e6,
            "nb_cp_ripple_mv_pp": (r["ncp_max"] - r["ncp_min"]) * 1e3,
            "nb_cp_ripple_current_pct_pp": (r["icp_max"] - r["icp_min"]) / r["icp_ref"] * 100,
            "sc_node_x_avg_v": r["x_avg"],
            "sc_node_x_ripple_mv_pp": (r["x_max"] - r["x_min"]) * 1e3,
            "sc_vb_v": r["vg_avg"],
            "ibias_ref_ua": r["ibias_ref"] * 1e6,
            "ibias_after_ref_stop_ua": r["ibias_stop"] * 1e6,
        })
        checks += [
            ("vc_preset 0.44 V +-10 mV, ref running", abs(out["vc_preset_lo_ref_v"] - 0.44) <= 0.010),
            ("vc_preset 0.44 V +-10 mV, after ref stops",
             abs(out["vc_preset_lo_after_ref_stop_v"] - 0.44) <= 0.010),
            ("nb_reg 5 uA +-30%, ref running", 3.5 <= out["nb_reg_ref_ua"] <= 6.5),
            ("nb_reg 5 uA +-30%, after ref stops", 3.5 <= out["nb_reg_after_ref_stop_ua"] <= 6.5),
            ("bias total <= 40 uA, ref running", out["ibias_ref_ua"] <= 40),
            ("nb_cp current present with ref", out["nb_cp_ua"] > 1.0),
            ("nb_cp settled (drift < 1% in the last 100 ns)", abs(out["nb_cp_drift_pct_last_100ns"]) < 1.0),
        ]
    if "noref" in res:
        n = res["noref"]
        out.update({
            "vc_preset_lo_noref_v": n["vcp_lo"],
            "vc_preset_hi_noref_v": n["vcp_hi"],
            "vc_preset_lo_noref_unloaded_v": n["vcp_lo_open"],
            "vc_preset_lo_after_step_v": n["vcp_lo2"],
            "nb_reg_noref_ua": n["ireg_noref"] * 1e6,
            "ibias_noref_ua": n["ibias_noref"] * 1e6,
            "ibias_off_ua": n["ibias_off"] * 1e6,
            "nb_reg_off_ua": n["ireg_off"] * 1e6,
            "vctrl_start_v": n["vctrl_start"],
            "preset_settle_0p30_to_1mv_ns": (n["tset_pre"] - 300e-9) * 1e9,
            "step_settle_to_1mv_ns": (n["tset_step"] - 600e-9) * 1e9,
            "preset_release_dv_mv": (n["vctrl_after"] - n["vctrl_before"]) * 1e3,
        })
        if "ron" in res:
            # C_LF as the deck has it (c_lf x cscale)
            out["preset_release_q_fc"] = (n["vctrl_after"] - n["vctrl_before"]) * res["ron"]["clf"] * 1e15
        checks += [
            ("vc_preset 0.44 V +-10 mV, no ref", abs(out["vc_preset_lo_noref_v"] - 0.44) <= 0.010),
            ("vc_preset 0.47 V +-10 mV, no ref", abs(out["vc_preset_hi_noref_v"] - 0.47) <= 0.010),
            ("nb_reg 5 uA +-30%, no ref", 3.5 <= out["nb_reg_noref_ua"] <= 6.5),
            ("bias total <= 40 uA, no ref", out["ibias_noref_ua"] <= 40),
            ("en low: bias off (< 0.5 uA)", out["ibias_off_ua"] < 0.5 and out["nb_reg_off_ua"] < 0.05),
        ]
    if "ron" in res:
        o = res["ron"]
        out.update({
            "c_lf_pf": o["clf"] * 1e12,
            "preset_ron_0p44_kohm": o["ron_lo"] / 1e3,
            "preset_ron_0p47_kohm": o["ron_hi"] / 1e3,
            "preset_off_leak_50mv_na": max(o["leak_up"], o["leak_dn"]) * 1e9,
        })
    out["wall_s"] = time.time() - t0
    for k, val in out.items():
        print(f"{k} = {val:.6g}")
    bad = [name for name, ok in checks if not ok]
    for name in bad:
        print(f"# FAIL: {name}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
