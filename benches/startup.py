#!/usr/bin/env python3
"""Start-up bench (review R9): the line starts differentially from power-up and fbdiv toggles."""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
from measure import startup as S  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

N = 20
RPRESET = "2k"          # bench resistor vc_preset -> vctrl: about the preset switch's on-resistance
# rst_line held after the ramp's end: the sequencer's 32 reference cycles (20 ns was too short)
SETTLE = 32 * D.TREF
COUNT_AFTER = 1e-9      # rst_count released this long after rst_line
RUN_AFTER = 25e-9       # run on after rst_line's release: > 2 fbdiv periods at code 31
WITHIN = 32 * D.TREF    # fbdiv must rise within 32 reference cycles of the release
SETTLED_MV = 10.0


@dataclass(frozen=True)
class Case:
    ramp: float
    band: int
    reset: bool

    @property
    def name(self) -> str:
        r = f"{self.ramp * 1e9:.0f}ns" if self.ramp < 1e-6 else f"{self.ramp * 1e6:.0f}us"
        return f"{'ramp' if self.reset else 'noreset_ramp'}{r}_code{self.band}"

    @property
    def t_release(self) -> float:
        return self.ramp + SETTLE

    @property
    def tstop(self) -> float:
        return self.t_release + RUN_AFTER


CASES = [Case(10e-9, 0, True), Case(10e-9, 31, True), Case(1e-6, 0, True), Case(1e-6, 31, True),
         Case(10e-9, 0, False), Case(10e-9, 31, False)]

BETWEEN = ["nb_cp", "nb_reg", "vc_preset", "vctrl", "vreg", "ref_p", "ref_n", "sel_p", "sel_n",
           "out_p", "out_n", "fb_p", "fb_n", "pre_p", "pre_n", "t1p", "t1n", "clk_int", "tc", "fbdiv", "out", "en", "step",
           "rst_line", "rst_count", "band0", "band1", "band2", "band3", "band4",
           "n0", "n1", "n2", "n3", "n4"]


def startup_deck(corner: str, rundir: Path, case: Case) -> str:
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir)
    ramp = f"pwl(0 0 {case.ramp:.7e} {{vdd}})"
    net = {"en": "hi", "step": "lo", "ref_in": "lo", "sel_p": "lo", "sel_n": "hi", "ref_p": "lo",
           "ref_n": "vreg"}
    for k, b in enumerate(D.bits(case.band, 5)):
        net[f"band{k}"] = "hi" if b else "lo"
    for k, b in enumerate(D.bits(N, 5)):
        net[f"n{k}"] = "hi" if b else "lo"
    # Stand-ins: vctrl comes from vc_preset through RPRESET (the preset switch, closed during the
    # start-up sequence); the slot is closed and ref held low; capacitors stand for the pfd's gates on
    # the line: 5 fF on fb_p and fb_n (the restorer and the slot's fb taps), 3 fF on pre_p and pre_n
    # (the arming latch) and 5 fF on the stage-1 taps t1p and t1n (the slot driver). The kit drivers' supply ramps with vdd, their inputs are at vdd from t = 0.
    lines = [f"* start-up deck (R9): {case.name}", spice.header_text(corner),
             spice.netlist_text(["bias", "regulator", "ring", "counter", "out_buffer"]), kit,
             f"Vdd vdd 0 {ramp}", f"Vdrv vdrv 0 {ramp}", *D.TIES]
    if case.reset:
        lines += [f"Vrst_line rst_line_src 0 {D.level_pwl([(case.t_release, 0)], start=1)}",
                  "Xrst_line_buf 0 vdrv rst_line_src rst_line BUFx2_ASAP7_75t_L"]
        net["rst_line"] = "rst_line"
    else:
        net["rst_line"] = "lo"
    count_pwl = D.level_pwl([(case.t_release + COUNT_AFTER, 0)], start=1)
    lines += [f"Vrst_count rst_count_src 0 {count_pwl}",
              "Xrst_count_buf 0 vdrv rst_count_src rst_count BUFx2_ASAP7_75t_L"]
    net["rst_count"] = "rst_count"

    def n(x: str) -> str:
        return net.get(x, x)

    band = " ".join(n(f"band{k}") for k in range(5))
    ncode = " ".join(n(f"n{k}") for k in range(5))
    lines += [
        f"Xbias vdd 0 {n('ref_in')} {n('en')} {n('step')} nb_cp nb_reg vc_preset bias",
        f"Xreg vdd 0 vctrl vreg nb_reg {n('en')} regulator",
        f"Xring vreg 0 {n('ref_p')} {n('ref_n')} {n('sel_p')} {n('sel_n')} {band} {n('rst_line')} "
        "out_p out_n fb_p fb_n pre_p pre_n t1p t1n ring",
        f"Xcnt vdd 0 clk_int {ncode} {n('rst_count')} tc fbdiv counter",
        "Xobuf vdd 0 vreg out_p out_n out clk_int out_buffer",
        f"Rpreset vc_preset vctrl {RPRESET}",
        "Cload out 0 {25f*cscale}",
        "Cpfd_fb_p fb_p 0 {5f*cscale}", "Cpfd_fb_n fb_n 0 {5f*cscale}",
        "Cpfd_pre_p pre_p 0 {3f*cscale}", "Cpfd_pre_n pre_n 0 {3f*cscale}",
        "Cpfd_t1p t1p 0 {5f*cscale}", "Cpfd_t1n t1n 0 {5f*cscale}",
        f"Cw_ref_in {n('ref_in')} 0 {{5f*wire*cscale}}"]
    lines += [f"Cw_{x} {n(x)} 0 {{1f*wire*cscale}}" for x in BETWEEN]
    saves = ["v(vdd)", "v(vreg)", "v(vctrl)", "v(out_p)", "v(out_n)", "v(fbdiv)", "v(clk_int)",
             "v(rst_count)", "v(xring.s1p)", "v(xring.s1n)", "v(pre_p)", "v(pre_n)",
             "v(fb_p)", "v(fb_n)"] + (["v(rst_line)"] if case.reset else [])
    # 2 ps maximum step throughout (tmax = tstep); abstol 10 pA as in benches/deck.py
    lines += [f".tran 2p {case.tstop:.7e} uic", ".control", "set filetype=binary",
              "option method=trap", "option abstol=1e-11", "run",
              "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(corner: str, base: Path, case: Case, vdd: float) -> dict:
    rundir = base / case.name
    t0 = time.time()
    d = spice.run(startup_deck(corner, rundir, case), rundir, tstop=case.tstop)
    wall = (time.time() - t0) / 60
    t = d["time"]
    vreg = d["v(vreg)"]
    vfin = float(np.median(vreg[t > case.tstop - 5e-9]))
    vrel = float(np.interp(case.t_release, t, vreg))
    i10 = np.flatnonzero(vreg >= 0.1 * vfin)
    i90 = np.flatnonzero(vreg >= 0.9 * vfin)
    if i10.size == 0 or i90.size == 0:
        raise MeasureError(f"{case.name}: vreg never reaches 90 % of {vfin:.3f} V")
    f = S.startup_figures(t, d["v(fbdiv)"], d["v(out_p)"], d["v(out_n)"], case.t_release,
                          vdd / 2, vfin, within=WITHIN)
    return {"case": case, "fig": f, "wall": wall, "vfin": vfin, "vrel": vrel,
            "rise": float(t[i90[0]] - t[i10[0]])}


def report(r: dict) -> bool:
    c, f = r["case"], r["fig"]
    p = c.name + "_"
    settled = abs(r["vrel"] - r["vfin"]) * 1e3 < SETTLED_MV
    rel = f"rst_line released at {c.t_release * 1e9:.1f} ns" if c.reset else "no line reset"
    print(f"# {c.name}: vdd ramp {c.ramp * 1e9:.0f} ns, band {c.band}, {rel}, "
          f"rst_count released at {(c.t_release + COUNT_AFTER) * 1e9:.1f} ns, run to "
          f"{c.tstop * 1e9:.1f} ns, {r['wall']:.2f} min")
    print(f"{p}vreg_rise_ns = {r['rise'] * 1e9:.3f}")
    print(f"{p}vreg_at_release_mv = {r['vrel'] * 1e3:.2f}")
    print(f"{p}vreg_final_mv = {r['vfin'] * 1e3:.2f}")
    print(f"{p}vreg_settled = {int(settled)}")
    if f.first_fbdiv is None:
        print(f"# {c.name}: no fbdiv rising edge after the release")
    else:
        print(f"{p}first_fbdiv_ns = {f.first_fbdiv * 1e9:.4f}")
    print(f"{p}fbdiv_toggles = {int(f.fbdiv_toggles)}")
    if f.edges_per_fbdiv.size:
        print(f"# {c.name}: line edges per fbdiv cycle: " + " ".join(map(str, f.edges_per_fbdiv)))
    if f.line_hz is not None:
        print(f"{p}line_ghz = {f.line_hz / 1e9:.4f}")
    print(f"{p}equal_ps = {f.equal_s * 1e12:.2f}")
    print(f"{p}differential = {int(f.differential)}")
    if not c.reset:
        print(f"{p}latched = {int(not f.differential)}")
        return True
    ok = settled and f.fbdiv_toggles and f.differential
    print(f"{p}ok = {int(ok)}")
    return ok


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--rundir", default=None)
    p.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    p.add_argument("--cases", default=None, help="comma-separated case names (default: all)")
    spice.add_override_args(p, temp=True)
    a = p.parse_args()
    spice.apply_override_args(a)
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner, vdd = cv["corner"], cv["vdd"]
    base = Path(a.rundir) if a.rundir else spice.rundir_for(f"startup_{corner}")
    cases = CASES
    if a.cases:
        want = a.cases.split(",")
        cases = [c for c in CASES if c.name in want]
        if len(cases) != len(want):
            print(f"unknown case in {want}; cases are {[c.name for c in CASES]}", file=sys.stderr)
            return 1
    failed = False
    results = []
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        futs = [ex.submit(run_case, corner, base, c, vdd) for c in cases]
        for c, fu in zip(cases, futs):
            try:
                results.append(fu.result())
            except (spice.SpiceError, MeasureError) as exc:
                print(f"{c.name}: failed: {exc}", file=sys.stderr)
                failed = True
    ok = True
    for r in results:
        ok &= report(r)
    if failed:
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        return 1
    print(f"startup_ok = {int(ok)}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    return 0 if ok else 2


if __name__ == "__main__":
    sys.exit(main())
