"""The whole-MDLL deck that the transistor benches share (loop, settling, window, reference loss).

It includes the corner's header and the eight blocks (spice.header_text, spice.netlist_text),
analog/mdll.sp, and the bench's drivers: the reference through a kit buffer (BUFx2_ASAP7_75t_L)
from a PWL source with 30 ps edges; each control that changes during the run through its own kit
buffer from a PWL source; the static code bits from the nets hi and lo, each a kit buffer driven
from a DC source. The kit cells run from their own supply (vdrv), so the IP's power is the current
of Vdd alone. The output drives 25 fF (the clock tree root).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
MDLL = ROOT / "analog" / "mdll.sp"
TREF = 4e-9
EDGE = 30e-12
CONTROLS = ["en", "step", "preset", "rst_line", "rst_count", "inj_en", "cp_en"]
# Controls that only newer tops have; a bench that does not name them holds them low.
OPTIONAL_CONTROLS = ["wide"]
CODES = {"band": 5, "trim": 7, "gain": 3, "n": 5}
# Static code bits: the nets hi and lo, each from a kit buffer driven by a DC source. (The kit's tie
# cells hold an internal node through a device that is barely on; with their extracted networks
# ngspice's Newton iteration failed at the first reference edge: doc/design-notes.md.)
TIES = ["Vhisrc hisrc 0 {vdd}", "Xhi 0 vdrv hisrc hi BUFx2_ASAP7_75t_L",
        "Vlosrc losrc 0 0", "Xlo 0 vdrv losrc lo BUFx2_ASAP7_75t_L"]

# transient settings of the whole-loop decks
# The maximum step and tolerances were chosen by the speed study (benches/speed.py, "Simulation:
# where the whole deck's time goes" in doc/design-notes.md); abstol 10 pA because at the default
# 1 pA the kit cells' extracted networks take 10-20 Newton iterations a time point.
TSTEP = "2p"
SIM_OPTIONS = ["option method=trap", "option abstol=1e-11", "option klu"]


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


def subckt_ports(text: str, name: str) -> list[str]:
    """The port list of subcircuit `name` in a netlist text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise spice.SpiceError(f"subcircuit {name} not found")
    return [p for p in m.group(1).split() if "=" not in p]


def mdll_ports() -> list[str]:
    if not MDLL.exists():
        raise spice.SpiceError(f"{MDLL} is missing")
    return subckt_ports(MDLL.read_text(), "mdll")


def _probed_top(rundir: Path) -> Path:
    """A copy of analog/mdll.sp whose ring takes its supply through a 0 V source."""
    lines = MDLL.read_text().splitlines()
    hits = [k for k, l in enumerate(lines) if re.match(r"^Xring\s+vreg\s", l)]
    end = [k for k, l in enumerate(lines) if l.lower().startswith(".ends")]
    if len(hits) != 1 or not end:
        raise spice.SpiceError(f"the ring's instance (Xring vreg ...) not found once in {MDLL}")
    lines[hits[0]] = re.sub(r"^Xring\s+vreg\s", "Xring vreg_ring ", lines[hits[0]])
    lines.insert(end[-1], "Vring_supply vreg vreg_ring 0")
    path = Path(rundir).resolve() / "mdll_probe.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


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
              tstep: str | None = None, ic: dict[str, float] | None = None,
              options: list[str] | None = None, behavioural: dict[str, Path] | None = None,
              rusage: bool = False, probe_ring: bool = False, uic: bool = False) -> str:
    """The deck text. controls maps each of CONTROLS (and OPTIONAL_CONTROLS the top has) to 0, 1
    or a PWL string (see level_pwl).

    tstep and options default to TSTEP and SIM_OPTIONS. behavioural maps a block name to the file
    of a subcircuit of the same name and ports that stands in for it (the settling run's fitted
    ring and counter); every other block is the transistor netlist. rusage prints ngspice's resource
    use into the log (points, iterations, rejected steps, times). probe_ring puts a 0 V source
    (v.xdut.vring_supply) between vreg and the ring's supply port, to read the ring's current.
    uic starts the transient from ic alone, with no operating point (see operating_point).
    """
    missing = set(CONTROLS) - set(controls)
    if missing:
        raise ValueError(f"controls not given: {sorted(missing)}")
    rundir.mkdir(parents=True, exist_ok=True)
    ports = mdll_ports()
    unknown = set(controls) - set(ports)
    if unknown:
        raise ValueError(f"controls {sorted(unknown)} are not ports of mdll ({MDLL})")
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_L"], rundir)
    if behavioural:
        blocks = spice.netlist_text_except(sorted(behavioural), rundir)
        blocks += "".join(f".include {Path(p).resolve()}\n" for p in behavioural.values())
    else:
        blocks = spice.netlist_text()
    lines = [f"* {title}", spice.header_text(corner), blocks,
             f".include {_probed_top(rundir) if probe_ring else MDLL}", kit,
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}",
             *TIES,
             f"Vref refsrc 0 {ref}", "Xrefbuf 0 vdrv refsrc ref_in BUFx2_ASAP7_75t_L"]
    nets = {"vdd": "vdd", "vss": "0", "ref_in": "ref_in"}
    for name in CONTROLS + [c for c in OPTIONAL_CONTROLS if c in ports]:
        c = controls.get(name, 0)
        if c in (0, 1):
            nets[name] = "hi" if c else "lo"
        else:
            lines += [f"V{name} {name}_src 0 {c}", f"X{name}_buf 0 vdrv {name}_src {name} BUFx2_ASAP7_75t_L"]
            nets[name] = name
    for code, width in CODES.items():
        for k, b in enumerate(bits({"band": band, "trim": trim, "gain": gain, "n": n}[code], width)):
            nets[f"{code}{k}"] = "hi" if b else "lo"
    for name in ("out", "vctrl", "vreg", "fbdiv", "bb", "early", "late", "ref_ok"):
        nets[name] = name
    unmapped = [p for p in ports if p not in nets]
    if unmapped:
        raise spice.SpiceError(f"mdll ports the deck does not drive: {unmapped}")
    lines.append("Xdut " + " ".join(nets[p] for p in ports) + " mdll")
    lines.append("Cload out 0 {25f*cscale}")
    if vctrl_hold is not None:
        lines.append(f"Vhold vctrl 0 {vctrl_hold}")
    if vctrl_ic is not None:
        lines.append(f".ic v(vctrl)={vctrl_ic}")
    for node, v in (ic or {}).items():
        lines.append(f".ic v({node})={v:.6f}")
    lines += extra or []
    lines += [f".tran {tstep or TSTEP} {tstop:.7e}" + (" uic" if uic else ""), ".control",
              "set filetype=binary",
              *(SIM_OPTIONS if options is None else options),
              "save " + " ".join(saves), "run"]
    if rusage:
        lines.append("rusage all")
    lines += ["write run.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(text: str, rundir: Path) -> dict[str, float]:
    """The node voltages at the start of a deck's transient (its operating point with the .ic
    nodes held), from the deck run for 2 ps; nodes inside devices (names with #) are left out.

    The settling run's deck with the behavioural ring starts from this state of the transistor
    deck, with uic: ngspice found no operating point of the whole deck once the transistor ring
    was out of it (doc/design-notes.md). A plain `op` would not do: it ignores .ic, and the bias
    cell then sits in its unsettled state (nb_cp near 0).
    """
    i = text.find("\n.tran ")
    if i < 0:
        raise spice.SpiceError("the deck has no .tran line")
    op = text[:i] + "\n" + "\n".join([".tran 1p 2p", ".control", *SIM_OPTIONS, "run",
                                       "write op.raw all", ".endc", ".end"]) + "\n"
    d = spice.run(op, rundir, name="op")
    out = {k[2:-1]: float(v[0]) for k, v in d.items() if k.startswith("v(") and "#" not in k}
    if "vreg" not in out:
        raise spice.SpiceError(f"the operating point in {rundir} has no vreg")
    return out
