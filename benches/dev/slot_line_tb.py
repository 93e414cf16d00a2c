#!/usr/bin/env python3
"""Development deck for the select slot timed by the line: one point of the window bench (the whole
MDLL on transistors, vctrl held, pump off, injection on) at one corner and N, with the slot's four
margins at r1 to r3 and the times of tc, the arming latch's output wq and the fb window's opened
against fb_p's fall before each slot; then the detector's edge times about r2 and r3 (the restored
mux inputs, the arbiters' latched edges, the trimmed edges, up and dn, the latch's wq) against the
reference edge at the mux, and fb_p's highest level in that cycle.

    python3 benches/dev/slot_line_tb.py --corner ss --n 20 [--vctrl 0.4497] [--band 3]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
import loop  # noqa: E402
import window  # noqa: E402
from measure import edges as E  # noqa: E402

EXTRA = ["v(xdut.tc)", "v(xdut.xpfd.wq)", "v(xdut.xpfd.wq_b)", "v(xdut.xpfd.sel_r)",
         "v(xdut.xpfd.opened)", "v(xdut.xpfd.d)", "v(xdut.xpfd.od_b)", "v(xdut.pre_p)",
         "v(xdut.out_p)", "v(xdut.clk_int)", "v(xdut.t1p)", "v(xdut.xpfd.fa_p)",
         "v(xdut.xpfd.ref_r)", "v(xdut.xpfd.fb_r)", "v(xdut.xpfd.g_ref)", "v(xdut.xpfd.g_fb)",
         "v(xdut.xpfd.ref_t)", "v(xdut.xpfd.fb_t)"]
# the detector's nodes on vdd levels, and the mux side on vreg levels (name, vdd level or not)
DETECTOR = [("v(xdut.ref_p)", False), ("v(xdut.fb_p)", False), ("v(xdut.sel_p)", False),
            ("v(xdut.xring.s1p)", False), ("v(xdut.xpfd.ref_r)", True), ("v(xdut.xpfd.fb_r)", True),
            ("v(xdut.xpfd.opened)", True), ("v(xdut.xpfd.g_ref)", True), ("v(xdut.xpfd.g_fb)", True),
            ("v(xdut.xpfd.ref_t)", True), ("v(xdut.xpfd.fb_t)", True), ("v(xdut.up)", True),
            ("v(xdut.dn)", True), ("v(xdut.xpfd.wq)", False)]


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--n", type=int, default=20)
    p.add_argument("--band", type=int, default=None)
    p.add_argument("--vctrl", type=float, default=None)
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    loop.corner_setup(a.corner)
    band = a.band if a.band is not None else window.BAND[(a.corner, a.n)]
    vctrl = a.vctrl if a.vctrl is not None else window.VCTRL_GUESS[(a.corner, a.n)]
    rundir = spice.rundir_for(f"slot_line_{a.corner}_n{a.n}_b{band}_{vctrl * 1e3:.2f}")
    vdd = spice.corner_values(a.corner)["vdd"]
    ic = D.bias_start(a.corner, rundir / "bias_start", loop.VC_PRESET, window.GAIN)
    text = window.deck(a.corner, rundir, a.n, band, vctrl, ic)
    extra = " ".join(EXTRA)
    text = text.replace("\nsave ", f"\nsave {extra} ", 1).replace("\nwrite run.raw ",
                                                                  f"\nwrite run.raw {extra} ", 1)
    d = loop.run(text, rundir, tstop=window.tstop())
    fig, misses, notes = window.measure(d, a.n, vdd)
    for k, v in fig.items():
        print(f"{k} = {window.fmt(v)}")
    for s in notes + misses:
        print("#", s)
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"][t > window.T_REF0]))
    ref = E.crossings(t, d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)
    r = ref[ref > window.T_REF0 + window.TREF / 2][:window.NCYC]
    m = loop.slot_cycle_margins(d, r)
    for k, v in m.items():
        print(f"margin_{k}_ps = " + " ".join(f"{x * 1e12:.2f}" for x in v))
    ff = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "fall", hysteresis=0.1 * vreg)
    for node in ("v(xdut.tc)", "v(xdut.xpfd.wq)", "v(xdut.xpfd.opened)"):
        for sense in ("rise", "fall"):
            x = E.crossings(t, d[node], vdd / 2, sense, hysteresis=0.1 * vdd)
            rel = []
            for rr in r:
                f0 = ff[ff < rr - 20e-12]
                if f0.size and x.size:
                    k = np.argmin(np.abs(x - f0[-1]))
                    rel.append((x[k] - f0[-1]) * 1e12)
            print(f"{node}_{sense}_after_fb_fall_ps = " + " ".join(f"{v:.1f}" for v in rel))
    # the detector's edges from 250 ps before to 350 ps after r2 and r3, against that edge
    for k, rr in enumerate(r[1:]):
        near = (t > rr - 50e-12) & (t < rr + 150e-12)
        print(f"r{k + 2}_fb_p_peak_mv = {float(np.max(d['v(xdut.fb_p)'][near])) * 1e3:.1f}")
        for node, on_vdd in DETECTOR:
            level = vdd / 2 if on_vdd else vreg / 2
            for sense in ("rise", "fall"):
                x = E.crossings(t, d[node], level, sense, hysteresis=0.2 * level)
                x = x[(x > rr - 250e-12) & (x < rr + 350e-12)]
                name = node[2:-1].replace("xdut.", "").replace("xpfd.", "").replace("xring.", "")
                print(f"r{k + 2}_{name}_{sense}_ps = " + " ".join(f"{(v - rr) * 1e12:+.1f}" for v in x))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
