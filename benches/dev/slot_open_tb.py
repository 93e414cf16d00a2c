#!/usr/bin/env python3
"""Development deck for the select slot's opening delay: the pfd alone, its fb inputs taken from its
own reference buffer (a copy of ring stages 3 and 4 on vreg, so fb_p has the line's edge), tc high.
Prints the delay from fb_p's fall (fb_n's rise at vreg/2) to each node of the slot's set path and
to sel_p, at one corner (with the margins study's and crossings' overrides).

    python3 benches/dev/slot_open_tb.py --corner ss [--wire 2] [--pfd FILE]

--pfd runs another pfd subcircuit file in place of analog/pfd.sp; --variant no_open_delay runs a
study variant made from analog/pfd.sp in the run folder: the set path without its two open-delay
inverters (fbo1, fbo and Cfo1), fb_nr driving the set NAND3 and the pulse chain directly.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

# (node, its edge after fb_p falls, its supply): the set path in order
NODES = [("fb_nr", "rise"), ("fbo1", "fall"), ("fbo", "rise"), ("set_b", "fall"), ("slot", "rise"),
         ("sel_p", "rise")]
BUF = "BUFx2_ASAP7_75t_L"
PERIOD = 0.6e-9
T_MEAS = 1.5e-9          # a ref_n rise after the first two periods (latches settled)


def deck(corner: str, pfd: Path, rundir: Path, nodes) -> str:
    meas = []
    for node, edge in nodes:
        lvl = "vdd/2"
        meas.append(f"meas tran d_{node} trig v(ref_n) val=$&hreg rise=1 td={T_MEAS:.4e} "
                    f"targ v({'xdut.' + node if node != 'sel_p' else 'sel_p'}) val=$&hvdd {edge}=1 "
                    f"td={T_MEAS:.4e}")
    return "\n".join([
        "* slot opening delay (pfd alone)", spice.header_text(corner), f".include {pfd}",
        spice.kit_cells([BUF], rundir),
        "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vreg vreg 0 0.44",
        f"Vref refsrc 0 pulse(0 {{vdd}} 0.27n 30p 30p {PERIOD / 2 - 30e-12:.4e} {PERIOD:.4e})",
        f"Xref 0 vdrv refsrc ref_in {BUF}",
        "Vhi hisrc 0 {vdd}", f"Xhi 0 vdrv hisrc hi {BUF}", "Vlo losrc 0 0", f"Xlo 0 vdrv losrc lo {BUF}",
        # the pfd as in trim.sp: fb_p/fb_n and pre_p/pre_n from ref_p/ref_n, tc and en_inj high
        "Xdut vdd 0 vreg ref_in hi lo lo ref_p ref_n ref_p ref_n hi lo lo lo lo lo lo",
        "+ lo lo lo lo lo lo lo ref_p ref_n sel_p sel_n up upb dn dnb bb early late ref_ok pfd",
        "Cref ref_in 0 {5f*wire*cscale}", "Cp ref_p 0 {3f*wire*cscale}", "Cn ref_n 0 {3f*wire*cscale}",
        "Cup up 0 {1f*wire*cscale}", "Cdn dn 0 {1f*wire*cscale}", "Csp sel_p 0 {1f*wire*cscale}",
        "Csn sel_n 0 {1f*wire*cscale}",
        f".tran 1p {T_MEAS + PERIOD:.4e} uic",
        ".control", "option method=trap", "run",
        "let hreg = 0.22", "let hvdd = 0.5*v(vdd)[0]",
        *meas,
        ".endc", ".end", ""])


def no_open_delay(text: str) -> str:
    """analog/pfd.sp without the slot's open-delay inverters: fb_nr drives fbo's loads."""
    for name in ("Nfo1n", "Nfo1p", "Cfo1", "Nfo2n", "Nfo2p", "Cw_fbo1", "Cw_fbo"):
        text, n = re.subn(rf"^{name} .*\n", "", text, flags=re.MULTILINE)
        if n != 1:
            raise SystemExit(f"variant: {name} found {n} times in the pfd")
    for dev in ("Nfd1n", "Nfd1p", "Nss1", "Nss4"):
        text, n = re.subn(rf"^({dev} \S+) fbo ", r"\1 fb_nr ", text, flags=re.MULTILINE)
        if n != 1:
            raise SystemExit(f"variant: {dev}'s gate fbo found {n} times")
    return text


def main() -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--pfd", type=Path, default=ROOT / "analog" / "pfd.sp")
    p.add_argument("--nodes", default=None, help="comma-separated nodes of the set path (default all)")
    p.add_argument("--variant", choices=["no_open_delay"], default=None)
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    nodes = NODES if not a.nodes else [x for x in NODES if x[0] in a.nodes.split(",")]
    tag = a.variant or ("" if a.pfd.name == "pfd.sp" else a.pfd.stem)
    rundir = spice.rundir_for(f"slot_open_tb_{a.corner}" + (f"_{tag}" if tag else ""))
    if a.variant:
        a.pfd = rundir / "pfd_variant.sp"
        a.pfd.write_text(no_open_delay((ROOT / "analog" / "pfd.sp").read_text()))
        nodes = [x for x in nodes if x[0] not in ("fbo1", "fbo")]
    try:
        spice.run(deck(a.corner, a.pfd.resolve(), rundir, nodes), rundir, expect_raw=False)
        v = spice.log_values(rundir)
    except spice.SpiceError as exc:
        print(f"slot deck failed: {exc}", file=sys.stderr)
        return 1
    missing = [n for n, _ in nodes if f"d_{n}" not in v]
    if missing:
        print(f"slot deck failed: no delay for {missing} in {rundir / 'run.log'}", file=sys.stderr)
        return 1
    cv = spice.corner_values(a.corner)
    print(f"# corner {a.corner} ({cv['vdd']} V, {cv['temp']:g} C, wire {cv['wire']:g}), pfd {a.pfd}: "
          "transistors (schematic)")
    for n, _ in nodes:
        print(f"open_{n}_ps = {v[f'd_{n}'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
