"""The whole-MDLL deck that the transistor benches share (loop, window, reference loss).

It includes the corner's header and the eight blocks (spice.header_text, spice.netlist_text),
analog/mdll.sp, and the bench's drivers: the reference through a kit buffer (BUFx2_ASAP7_75t_L)
from a PWL source with 30 ps edges; each control that changes during the run through its own kit
buffer from a PWL source; the static code bits from the nets hi and lo, each a kit buffer driven
from a DC source. The kit cells run from their own
supply (vdrv), so the IP's power is the current of Vdd alone. The output drives 25 fF (the clock
tree root).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np

import spice

ROOT = Path(__file__).resolve().parent.parent
TREF = 4e-9
EDGE = 30e-12
CONTROLS = ["en", "step", "preset", "rst_line", "rst_count", "inj_en", "cp_en"]
# Static code bits: the nets hi and lo, each from a kit buffer driven by a DC source. (The kit's tie
# cells hold an internal node through a device that is barely on; with their extracted networks
# ngspice's Newton iteration failed at the first reference edge: doc/design-notes.md.)
TIES = ["Vhisrc hisrc 0 {vdd}", "Xhi 0 vdrv hisrc hi BUFx2_ASAP7_75t_L",
        "Vlosrc losrc 0 0", "Xlo 0 vdrv losrc lo BUFx2_ASAP7_75t_L"]


def bits(value: int, width: int) -> list[int]:
    """Little-endian bits of value (two's complement for negative values)."""
    value &= (1 << width) - 1
    return [(value >> k) & 1 for k in range(width)]


def ref_pwl(t0: float, ncyc: int, shifts=None, stop_after: int | None = None) -> str:
    """A 250 MHz reference from t0 as PWL points with 30 ps edges, in units of vdd.

    shifts(k) gives the extra delay of cycle k's edges (a phase step); with stop_after = k the
    reference stays low from cycle k on (reference loss).
    """
    pts = [(0.0, 0.0)]
    for k in range(ncyc):
        if stop_after is not None and k >= stop_after:
            break
        s = shifts(k) if shifts else 0.0
        a = t0 + k * TREF + s
        pts += [(a, 0.0), (a + EDGE, 1.0), (a + TREF / 2, 1.0), (a + TREF / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.7e} {{{v}*vdd}}" for t, v in pts) + ")"


def level_pwl(changes: list[tuple[float, int]], start: int = 0) -> str:
    """A control level (0 or 1, in units of vdd) that switches at the given times with 30 ps edges."""
    pts = [(0.0, start)]
    level = start
    for t, v in changes:
        pts += [(t, level), (t + EDGE, v)]
        level = v
    return "pwl(" + " ".join(f"{t:.7e} {{{v}*vdd}}" for t, v in pts) + ")"


def _bias_with_average_resistor() -> str:
    """The bias cell's subcircuit with its switched-capacitor resistor (NS1, NS2, CB) replaced by
    the resistance it averages to, 1/(CB fref). Used only to compute a starting point."""
    env = os.environ.get("SIGNOFF_NETLIST")
    text = Path(env).read_text() if env else (ROOT / "analog" / "bias.sp").read_text()
    m = re.search(r"^\.subckt bias\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise spice.SpiceError("the bias subcircuit is not in the netlist")
    lines = m.group(0).splitlines()
    kept = [l for l in lines if not re.match(r"^(NS1|NS2|CB)\s", l)]
    if len(lines) - len(kept) != 3:
        raise spice.SpiceError("the bias cell's switched-capacitor resistor (NS1, NS2, CB) was not found")
    kept.insert(len(kept) - 1, "Rsc_avg x vss {1/(cb_sc*cscale*250meg)}")
    return "\n".join(kept).replace(".subckt bias", ".subckt bias_avg", 1).replace(
        ".ends bias", ".ends bias_avg") + "\n"


def bias_start(corner: str, rundir: Path, vctrl: float, gain: int) -> dict[str, float]:
    """Starting node voltages for the bias cell and the pump: those two blocks after 3 us from rest,
    with the bias cell's switched-capacitor resistor replaced by its average resistance.

    The real bias cell settles over about a microsecond from its own operating point (its loop is
    slow and slews from rest), far longer than a whole-loop run can afford; the whole-loop decks start
    from this state instead (mdll_deck's ic), and the transient then runs the real circuit.
    """
    rundir.mkdir(parents=True, exist_ok=True)
    g = " ".join(f"{{{b}*vdd}}" for b in bits(gain, 3))
    text = "\n".join([
        "* bias and pump starting point (DC, average switched-capacitor resistance)",
        spice.header_text(corner), spice.netlist_text(["pump"]), _bias_with_average_resistor(),
        "Vdd vdd 0 {vdd}", "Vref ref_in 0 0", "Ven en 0 {vdd}", "Vstep step 0 0",
        "Xbias vdd 0 ref_in en step nb_cp nb_reg vc_preset bias_avg",
        f"Vg0 g0 0 {g.split()[0]}", f"Vg1 g1 0 {g.split()[1]}", f"Vg2 g2 0 {g.split()[2]}",
        "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
        "Xpump vdd 0 vctrl up upb dn dnb nb_cp en g0 g1 g2 pump",
        f"Vhold vctrl 0 {vctrl}",
        # From rest (uic) with vdd on: the start-up branch starts the bias as it does on the chip.
        # No clock runs in this deck, so large steps serve; 3 us covers the slowest loop.
        ".tran 200p 3u uic", ".control", "set filetype=binary", "option method=gear",
        "option abstol=1e-11", "save all", "run", "write start.raw all", ".endc", ".end"]) + "\n"
    d = spice.run(text, rundir, name="start", tstop=3e-6)
    out = {}
    for name, v in d.items():
        key = name[2:-1] if name.startswith("v(") else name
        if key.startswith(("xbias.", "xpump.")) or key in ("nb_cp", "nb_reg", "vc_preset"):
            if "#" not in key:
                out["xdut." + key] = float(v[-1])
    if "xdut.nb_cp" not in out:
        raise spice.SpiceError(f"the starting point in {rundir} gave no nb_cp")
    return out


def mdll_deck(corner: str, rundir: Path, *, band: int, n: int, gain: int, trim: int,
              ref: str, controls: dict[str, int | str], tstop: float, saves: list[str],
              vctrl_hold: float | None = None, vctrl_ic: float | None = None,
              title: str = "MDLL bench", extra: list[str] | None = None,
              tstep: str = "2p", ic: dict[str, float] | None = None) -> str:
    """The deck text. controls maps each of CONTROLS to 0, 1 or a PWL string (see level_pwl)."""
    missing = set(CONTROLS) - set(controls)
    if missing:
        raise ValueError(f"controls not given: {sorted(missing)}")
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir)
    lines = [f"* {title}", spice.header_text(corner), spice.netlist_text(),
             f".include {ROOT / 'analog' / 'mdll.sp'}", kit,
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
             *TIES,
             f"Vref refsrc 0 {ref}", "Xrefbuf 0 vdrv refsrc ref_in BUFx2_ASAP7_75t_L"]
    nets = {}
    for name in CONTROLS:
        c = controls[name]
        if c in (0, 1):
            nets[name] = "hi" if c else "lo"
        else:
            lines += [f"V{name} {name}_src 0 {c}", f"X{name}_buf 0 vdrv {name}_src {name} BUFx2_ASAP7_75t_L"]
            nets[name] = name
    codes = bits(band, 5) + bits(trim, 7) + bits(gain, 3) + bits(n, 5)
    code_nets = " ".join("hi" if b else "lo" for b in codes)
    lines.append(f"Xdut vdd 0 ref_in {' '.join(nets[c] for c in CONTROLS)} lo {code_nets} "
                 "out vctrl vreg fbdiv bb early late ref_ok mdll")
    lines.append("Cload out 0 {25f*cscale}")
    if vctrl_hold is not None:
        lines.append(f"Vhold vctrl 0 {vctrl_hold}")
    if vctrl_ic is not None:
        lines.append(f".ic v(vctrl)={vctrl_ic}")
    for node, v in (ic or {}).items():
        lines.append(f".ic v({node})={v:.6f}")
    lines += extra or []
    # abstol 10 pA: at the default 1 pA the kit cells' extracted netlists (milliohm resistors) take
    # 10-20 Newton iterations a time point (doc/design-notes.md); every current here is >= 1 uA.
    # A 2 ps step (100 a 5 GHz period): against 1 ps it moved the held line's period by 0.045%,
    # which the closed loop takes up in vctrl (doc/design-notes.md).
    lines += [f".tran {tstep} {tstop:.7e}", ".control", "set filetype=binary", "option method=trap",
              "option abstol=1e-11",
              "run", "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"
