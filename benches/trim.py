#!/usr/bin/env python3
"""Runs benches/trim.sp at one corner and wire load, which a plain deck can't take by itself.

    python3 benches/trim.py --corner ss --wire 2
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

STEP_MAX_PS = 0.3
REACH_PS = 10.0
FIGURES = ["trim_code0_ps", "trim_step_max_ps", "trim_step_min_ps", "trim_rise_min_ps",
           "trim_reach_pos_ps",
           "trim_reach_neg_ps", "window_early_ps", "window_late_ps", "window_early_wide_ps",
           "window_late_wide_ps"]


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    wire = cv["wire"]
    rundir = spice.rundir_for(f"trim_{cv['corner']}")
    try:
        text = "\n".join(["* pfd delay trim and arbiter windows",
                          spice.header_text(a.corner), spice.netlist_text(["pfd"]),
                          spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir),
                          (ROOT / "benches" / "trim.sp").read_text().split("\n", 1)[1]])
        spice.run(text, rundir, expect_raw=False)
    except spice.SpiceError as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        return 1
    log = (rundir / "run.log").read_text()
    print(f"# corner {cv['corner']}, wire {wire:g}: pfd on transistors (schematic, pre-layout)")
    table = re.findall(r"^trim_table\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if len(table) != 36:
        print(f"trim bench failed: {len(table)} table rows in {rundir / 'run.log'}", file=sys.stderr)
        return 1
    for code, d in table:
        print(f"# code {int(float(code)):+4d}: {float(d):+8.3f} ps")
    values = spice.log_values(rundir)
    missing = [f for f in FIGURES if f not in values]
    if missing:
        print(f"trim bench failed: {missing} not in {rundir / 'run.log'}", file=sys.stderr)
        return 1
    for f in FIGURES:
        print(f"{f} = {values[f]:.4f}")
    misses = []
    if min(values["trim_step_min_ps"], values["trim_rise_min_ps"]) <= 0:
        misses.append("not monotonic")
    if values["trim_step_max_ps"] > STEP_MAX_PS:
        misses.append(f"a step of {values['trim_step_max_ps']:.3f} ps")
    if min(values["trim_reach_pos_ps"], -values["trim_reach_neg_ps"]) < REACH_PS:
        misses.append("reach below +-10 ps")
    print(f"trim_monotonic = {int(min(values['trim_step_min_ps'], values['trim_rise_min_ps']) > 0)}")
    print(f"trim_ok = {int(not misses)}")
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    for m in misses:
        print(f"criterion missed: {m}", file=sys.stderr)
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
