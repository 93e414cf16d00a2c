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

from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
TREF = 4e-9
EDGE = 30e-12
CONTROLS = ["en", "step", "preset", "rst_line", "rst_count", "inj_en", "cp_en"]
# Static code bits: the nets hi and lo, each from a kit buffer driven by a DC source. (The kit's tie
# cells hold an internal node through a device that is barely on; with their extracted networks
# ngspice's Newton iteration failed at the first reference edge: docs/design-notes.md.)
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


def settle_bias(corner: str, rundir: Path, vctrl: float, gain: int,
                 t_settle: float = 480e-9) -> dict[str, float]:
    """Node voltages of the bias cell and the pump after t_settle of a short run of those two
    blocks alone (ref running through the kit buffer, en and the pump on, up and dn low, vctrl held).

    The bias cell's switched-capacitor reference takes a few hundred ns to settle from its
    operating point, longer than a whole-loop run can afford; the whole-loop decks start from this
    state (mdll_deck's ic). t_settle is a whole number of reference periods, so the snapshot has the
    reference phase of the whole deck's t = 0 (reference low, first rising edge 2 ns later).
    """
    rundir.mkdir(parents=True, exist_ok=True)
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir)
    g = " ".join("hi" if b else "lo" for b in bits(gain, 3))
    ncyc = int(round(t_settle / TREF)) + 1
    text = "\n".join([
        "* bias and pump settling run", spice.header_text(corner),
        spice.netlist_text(["bias", "pump"]), kit,
        "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
        *TIES,
        f"Vref refsrc 0 {ref_pwl(2e-9, ncyc)}", "Xrefbuf 0 vdrv refsrc ref_in BUFx2_ASAP7_75t_L",
        "Cw_ref_in ref_in 0 {5f*wire*cscale}",
        "Xbias vdd 0 ref_in hi lo nb_cp nb_reg vc_preset bias",
        f"Xpump vdd 0 vctrl lo hi lo hi nb_cp hi {g} pump",
        "Cw_nb_cp nb_cp 0 {1f*wire*cscale}", "Cw_nb_reg nb_reg 0 {1f*wire*cscale}",
        # the regulator's mirror input on nb_reg: its tail device gate, about 30 fins
        "Cl_nb_reg nb_reg 0 {2f*cscale}",
        f"Vhold vctrl 0 {vctrl}",
        f".tran 20p {t_settle:.7e}", ".control", "set filetype=binary", "option method=trap",
        "option abstol=1e-11", "save all", "run", "write run.raw all", ".endc", ".end"]) + "\n"
    d = spice.run(text, rundir, tstop=t_settle)
    out = {}
    for name, v in d.items():
        if not name.startswith("v(") and name != "time":
            name = f"v({name})"
        if name.startswith("v(xbias.") or name.startswith("v(xpump."):
            out["xdut." + name[2:-1]] = float(v[-1])
        elif name in ("v(nb_cp)", "v(nb_reg)", "v(vc_preset)"):
            out["xdut." + name[2:-1]] = float(v[-1])
    if "xdut.nb_cp" not in out:
        raise spice.SpiceError(f"settling run in {rundir} gave no nb_cp")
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
    lines.append(f"Xdut vdd 0 ref_in {' '.join(nets[c] for c in CONTROLS)} {code_nets} "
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
    # 10-20 Newton iterations a time point (docs/design-notes.md); every current here is >= 1 uA.
    # A 2 ps step (100 a 5 GHz period): against 1 ps it moved the held line's period by 0.045%,
    # which the closed loop takes up in vctrl (docs/design-notes.md).
    lines += [f".tran {tstep} {tstop:.7e}", ".control", "set filetype=binary", "option method=trap",
              "option abstol=1e-11",
              "run", "write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"
