#!/usr/bin/env python3
"""Development bench for analog/ring.sp alone: free-running frequency and current per band code and vreg."""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
from measure import edges as E  # noqa: E402


def one(corner: str, temp: float, vreg: float, code: int, wire: float, rundir: Path):
    rundir.mkdir(parents=True, exist_ok=True)
    band = " ".join("hi" if b else "lo" for b in D.bits(code, 5))
    ties = "\n".join(D.TIES)
    deck = (
        "* ring free running\n"
        + spice.header_text(corner, temp=temp, wire=wire)
        + spice.netlist_text(["ring"])
        + spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir)
        + f"""Vdrv vdrv 0 {{vdd}}
{ties}
Vreg vreg 0 {vreg}
* slot closed, reference low
Vrp ref_p 0 0
Vrn ref_n 0 {vreg}
* line reset released at 100 ps
Vrst rst_src 0 {D.level_pwl([(100e-12, 0)], start=1)}
Xrst 0 vdrv rst_src rst BUFx2_ASAP7_75t_L
Xr vreg 0 ref_p ref_n lo hi {band} rst out_p out_n fb_p fb_n pre_p pre_n t1p t1n ring
* out_buffer input and the pfd's gates on the line (restorer, arming latch, slot driver), with the routes
Cl1 out_p 0 {{(1f+1f*wire)*cscale}}
Cl2 out_n 0 {{(1f+1f*wire)*cscale}}
Cl3 fb_p 0 {{(3f+1f*wire)*cscale}}
Cl4 fb_n 0 {{(3f+1f*wire)*cscale}}
Cl5 pre_p 0 {{(3f+1f*wire)*cscale}}
Cl6 pre_n 0 {{(3f+1f*wire)*cscale}}
Cl7 t1p 0 {{(5f+1f*wire)*cscale}}
Cl8 t1n 0 {{(5f+1f*wire)*cscale}}
.tran 0.5p 3n
.control
set filetype=binary
option method=trap
option abstol=1e-11
run
write run.raw v(out_p) i(vreg)
.endc
.end
"""
    )
    d = spice.run(deck, rundir, tstop=3e-9)
    t = d["time"]
    up = E.crossings(t, d["v(out_p)"], vreg / 2, "rise")
    up = up[up > 1e-9]
    f = E.frequency(up)
    m = t > 1e-9
    i = -np.trapezoid(d["i(vreg)"][m], t[m]) / (t[m][-1] - t[m][0])
    return f, i


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", type=float, default=None)
    p.add_argument("--vreg", default="0.40,0.44,0.47")
    p.add_argument("--codes", default="0,4,8,12,16,20,24,31")
    p.add_argument("--wire", type=float, default=1.0)
    p.add_argument("--jobs", type=int, default=2)
    a = p.parse_args()
    temp = a.temp if a.temp is not None else spice.corner_values(a.corner)["temp"]
    vregs = [float(x) for x in a.vreg.split(",")]
    codes = [int(x) for x in a.codes.split(",")]
    base = ROOT / "build" / "ring_tb" / f"{a.corner}_{temp:g}_w{a.wire:g}"
    jobs = [(v, c) for c in codes for v in vregs]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda vc: one(a.corner, temp, vc[0], vc[1], a.wire,
                                         base / f"v{vc[0]}_c{vc[1]}"), jobs))
    table = {}
    for (v, c), (f, i) in zip(jobs, res):
        table[(c, v)] = f
        print(f"code {c:2d} vreg {v:.3f}: f_ghz = {f/1e9:.4f}  i_ma = {i*1e3:.4f}")
    if len(vregs) >= 3:
        for c in codes:
            lo, mid, hi = vregs[0], vregs[len(vregs) // 2], vregs[-1]
            kv = (table[(c, hi)] - table[(c, lo)]) / (hi - lo) / table[(c, mid)]
            print(f"code {c:2d}: kv_per_v = {kv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
