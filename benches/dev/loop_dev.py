#!/usr/bin/env python3
"""Development loop deck: the MDLL closed at N = 20 with any mix of behavioural stand-ins and blocks."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from measure import edges as E  # noqa: E402

TREF = 4e-9


def ref_pwl(t_start: float, ncyc: int, step_at: int | None, step: float, edge: float = 30e-12) -> str:
    """A 250 MHz reference as PWL points with 30 ps edges; from cycle step_at on, every edge is
    `step` later (a reference phase step)."""
    pts = [(0.0, 0.0)]
    for k in range(ncyc):
        shift = step if (step_at is not None and k >= step_at) else 0.0
        t0 = t_start + k * TREF + shift
        pts += [(t0, 0.0), (t0 + edge, 1.0), (t0 + TREF / 2, 1.0), (t0 + TREF / 2 + edge, 0.0)]
    out = []
    last = -1.0
    for t, v in pts:
        if t <= last:
            t = last + 1e-13
        out.append(f"{t:.6e} {{{v}*vdd}}")
        last = t
    return "pwl(" + " ".join(out) + ")"


def step_pwl(t_on: float, high_first: bool = False, edge: float = 30e-12) -> str:
    a, b = ("vdd", "0") if high_first else ("0", "vdd")
    return f"pwl(0 {{{a}}} {t_on:.6e} {{{a}}} {t_on + edge:.6e} {{{b}}})"


def build(args) -> str:
    tran = set(spice.BLOCKS) if args.tran == "all" else set(filter(None, args.tran.split(",")))
    unknown = tran - set(spice.BLOCKS)
    if unknown:
        raise SystemExit(f"unknown blocks: {sorted(unknown)}")
    inc = []
    for b in spice.BLOCKS:
        path = ROOT / "analog" / f"{b}.sp" if b in tran else ROOT / "benches" / "dev" / "behav" / f"{b}.sp"
        inc.append(f".include {path}")
    t_ref0 = args.t_ref0
    ncyc = args.cycles
    band = [(args.band >> k) & 1 for k in range(5)]
    n = [(args.n >> k) & 1 for k in range(5)]
    gain = [(args.gain >> k) & 1 for k in range(3)]
    trim = [(args.trim >> k) & 1 for k in range(7)]

    def tie(bit: int) -> str:
        return "hi" if bit else "lo"

    rundir = ROOT / "build" / "dev_loop" / args.tag
    rundir.mkdir(parents=True, exist_ok=True)
    # The XSPICE stand-ins (pfd, counter) make ngspice tighten its truncation tolerance, and with the
    # kit cells' extracted RC networks the time step then collapses (minutes a nanosecond). While
    # either stand-in is in the deck, the controls come straight from PWL sources with 30 ps edges.
    xspice = not {"pfd", "counter"} <= tran
    kit = "" if xspice else spice.kit_cells(["BUFx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"], rundir)

    def drive(src: str, node: str) -> str:
        if xspice:
            return f"R{node} {src} {node} 1"
        return f"X{node}_buf 0 vdd {src} {node} BUFx2_ASAP7_75t_L"
    t_inj = args.t_inj
    t_cp = args.t_cp
    step_at = args.step_at if args.step else None
    lines = [
        "* MDLL development loop",
        spice.header_text(args.corner),
        kit,
        *inc,
        f".include {ROOT / 'analog' / 'mdll.sp'}",
        "Vdd vdd 0 {vdd}",
        f"Vref refsrc 0 {ref_pwl(t_ref0, ncyc, step_at, args.step)}",
        drive("refsrc", "ref_in"),
        f"Ven ensrc 0 {{vdd}}",
        drive("ensrc", "en"),
        f"Vrl rlsrc 0 {step_pwl(args.t_rst, True)}",
        drive("rlsrc", "rst_line"),
        f"Vrc rcsrc 0 {step_pwl(args.t_rst + 0.3e-9, True)}",
        drive("rcsrc", "rst_count"),
        f"Vinj injsrc 0 {step_pwl(t_inj)}",
        drive("injsrc", "inj_en"),
        f"Vcp cpsrc 0 {step_pwl(t_cp)}",
        drive("cpsrc", "cp_en"),
        "Vhi hi 0 {vdd}" if xspice else "Xhi 0 vdd hi TIEHIx1_ASAP7_75t_L",
        "Vlo lo 0 0" if xspice else "Xlo 0 vdd lo TIELOx1_ASAP7_75t_L",
        "Xdut vdd 0 ref_in en lo lo rst_line rst_count inj_en cp_en "
        + " ".join(tie(b) for b in band) + " " + " ".join(tie(b) for b in trim) + " "
        + " ".join(tie(b) for b in gain) + " " + " ".join(tie(b) for b in n)
        + " out vctrl vreg fbdiv bb early late ref_ok mdll",
        "Cload out 0 {25f*cscale}",
        f".ic v(vctrl)={args.vctrl} v(vreg)={args.vctrl}",
        f".tran {args.tstep} {args.tstop:.6e}",
        ".control",
        "set filetype=binary",
        "option method=trap",
        "run",
        "write run.raw v(ref_in) v(xdut.ref_p) v(xdut.fb_p) v(xdut.sel_p) v(xdut.up) v(xdut.dn) "
        "v(out) v(vctrl) v(vreg) v(fbdiv) v(xdut.tc) v(xdut.out_p) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rundir


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--tran", default="", help="blocks from analog/ (comma list, or all)")
    p.add_argument("--corner", default="tt")
    p.add_argument("--cycles", type=int, default=40)
    p.add_argument("--band", type=int, default=6)
    p.add_argument("--n", type=int, default=20)
    p.add_argument("--gain", type=int, default=3)
    p.add_argument("--trim", type=int, default=0)
    p.add_argument("--vctrl", type=float, default=0.44)
    p.add_argument("--step", type=float, default=0.0, help="reference phase step (s)")
    p.add_argument("--step-at", type=int, default=10)
    p.add_argument("--t-ref0", type=float, default=1.0e-9)
    p.add_argument("--t-rst", type=float, default=0.5e-9)
    p.add_argument("--t-inj", type=float, default=1.5e-9)
    p.add_argument("--t-cp", type=float, default=19e-9)
    p.add_argument("--tstep", default="1p")
    p.add_argument("--tag", default="run")
    args = p.parse_args()
    args.tstop = args.t_ref0 + args.cycles * TREF
    deck, rundir = build(args)
    d = spice.run(deck, rundir, tstop=args.tstop)
    t = d["time"]
    vdd = spice.corner_values(args.corner)["vdd"]
    ref = E.crossings(t, d["v(xdut.ref_p)"], 0.5 * float(np.median(d["v(vreg)"])), "rise")
    out = E.crossings(t, d["v(out)"], vdd / 2, "rise")
    vc = d["v(vctrl)"]
    print(f"ref edges {len(ref)}, out edges {len(out)}")
    for k in range(len(ref) - 1):
        nk = np.count_nonzero((out >= ref[k]) & (out < ref[k + 1]))
        vk = float(np.interp(ref[k] + TREF / 2, t, vc))
        print(f"cycle {k:3d}: edges {nk:3d}  vctrl(mid) {vk*1e3:8.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
