#!/usr/bin/env python3
"""Speed study of the whole-loop deck: one held-vctrl run of the loop bench under each transient
setting, against a 1 ps reference, with ngspice's own count of points, iterations and times.

    python3 benches/speed.py [--corner tt] [--jobs 2] [--only s2,s3]
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
import deck as D  # noqa: E402
import loop as LP  # noqa: E402

TRAP = ["option method=trap", "option abstol=1e-11", "option klu"]
GEAR = ["option method=gear", "option abstol=1e-11", "option klu"]
# name: (maximum step, options, vctrl offset from the reference point in V)
VARIANTS = {
    "ref": ("1p", TRAP, 0.0),
    "ref_up": ("1p", TRAP, 0.2e-3),
    "s2": ("2p", TRAP, 0.0),
    "s2_sparse": ("2p", ["option method=trap", "option abstol=1e-11"], 0.0),
    "s3": ("3p", TRAP, 0.0),
    "gear2": ("2p", GEAR, 0.0),
    "gear3": ("3p", GEAR, 0.0),
    "s2_reltol2m": ("2p", TRAP + ["option reltol=2e-3"], 0.0),
    "s2_saveall": ("2p", TRAP, 0.0),
}
RUSAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
          "iterations": "Transient iterations", "total_s": "Total analysis time (seconds)",
          "tran_s": "Transient analysis time", "load_s": "Transient load time",
          "op_iterations": "Total iterations"}


def rusage(log: str) -> dict[str, float]:
    out = {}
    for key, label in RUSAGE.items():
        m = re.search(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not m:
            raise spice.SpiceError(f"'{label}' missing from the run's resource report")
        out[key] = float(m.group(1))
    return out


def one(corner, base, name, band, v, ic, vdd):
    tstep, options, dv = VARIANTS[name]
    rundir = base / name
    text = LP.held_deck(corner, rundir, band, LP.TRIM, v + dv, ic, tstep=tstep, options=options,
                        rusage=True)
    if name.endswith("saveall"):
        text = text.replace("\nsave v(", "\nsave all\n* save v(")
    t0 = time.time()
    try:
        d = spice.run(text, rundir, tstop=LP.HELD_TSTOP)
    except spice.SpiceError as exc:
        return name, None, str(exc), time.time() - t0
    wall = time.time() - t0
    h = LP.held_measure(d, v + dv, LP.TRIM, vdd)
    u = rusage((rundir / "run.log").read_text())
    return name, h, u, wall


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--band", type=int, default=None)
    p.add_argument("--vctrl", type=float, default=None)
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--only", default="")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    cv = spice.corner_values(a.corner)
    corner, vdd = cv["corner"], cv["vdd"]
    band = a.band if a.band is not None else LP.BAND_PRESET[corner]
    v = a.vctrl if a.vctrl is not None else LP.VCTRL_GUESS[corner]
    base = spice.rundir_for(f"speed_{corner}")
    names = [n for n in a.only.split(",") if n] or list(VARIANTS)
    ic = D.bias_start(corner, base / "bias_start", v, LP.GAIN)
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda n: one(corner, base, n, band, v, ic, vdd), names))
    span = LP.HELD_TSTOP - 0.0
    print(f"# held run of {span*1e9:.2f} ns at {corner}, band {band}, vctrl {v*1e3:.3f} mV; "
          "figures read in the cycle of r2")
    print("# name          wall_s  tran_s  load%  points  rej  iter/pt  ns/min   period_ps   "
          "error_ps  spe_ps  charge_fC  bb")
    failed = [r for r in res if r[1] is None]
    res = [r for r in res if r[1] is not None]
    for name, _, why, wall in failed:
        print(f"# {name:13s} {wall:6.0f}  run failed: {why}")
    for name, h, u, wall in res:
        print(f"# {name:13s} {wall:6.0f} {u['tran_s']:7.0f} {100*u['load_s']/u['tran_s']:5.0f} "
              f"{u['points']:7.0f} {u['rejected']:4.0f} {u['iterations']/u['points']:7.2f} "
              f"{span*1e9/(u['tran_s']/60):7.2f} {h.period*1e12:11.4f} {h.error*1e12:9.3f} "
              f"{h.spe*1e12:7.3f} {h.charge*1e15:9.4f} {h.bb:3d}")
    byname = {r[0]: r for r in res}
    if "ref" in byname and "ref_up" in byname:
        a0, a1 = byname["ref"][1], byname["ref_up"][1]
        dv = a1.vctrl - a0.vctrl
        dq, de, ds = (a1.charge - a0.charge) / dv, (a1.error - a0.error) / dv, (a1.spe - a0.spe) / dv
        print(f"# reference slopes: {dq*1e15*1e-3:+.4f} fC/mV, {de*1e12*1e-3:+.3f} ps/mV (error), "
              f"{ds*1e12*1e-3:+.3f} ps/mV (spe)")
        print("# at the vctrl where each setting's net charge is zero (held-vctrl lock point):")
        for name, h, u, wall in res:
            if name == "ref_up":
                continue
            shift = -h.charge / dq
            print(f"# {name:13s} lock vctrl {(h.vctrl + shift)*1e3:.4f} mV, error "
                  f"{(h.error + de*shift)*1e12:+.3f} ps, spe {(h.spe + ds*shift)*1e12:+.3f} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
