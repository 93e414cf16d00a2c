"""Development deck for the pump's up/down match over the mismatch seeds (DC, one corner).

    python3 benches/dev/pump_match_tb.py --corner tt [--seeds 20] [--codes 0,3,7] [--rundir DIR]

Each seed is one DC deck of three copies of the pump with that seed's threshold offsets (the draw
of benches/pfdcp.py, `with_mismatch`), on one swept vctrl (0.35-0.50 V):
  idle  up and dn low: both cells feed dump and the matching amplifier settles pb there;
  up    up high, dn low: the up cells feed vctrl, the down cells dump;
  dn    dn high, up low: the down cells take from vctrl, the up cells feed dump.
The up and dn copies have their pb and dump held at the idle copy's (ideal voltage copies), as
they are held through a short pulse: so I_up and I_dn are the currents a pulse would carry from
the idle operating point. Seed 0 is the pump without mismatch.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402
from measure import pump as M  # noqa: E402
from measure._checks import MeasureError  # noqa: E402
from pfdcp import Subckt, netlist_source, parse_subckts, with_mismatch  # noqa: E402

IUNIT = 40e-6
VSTART, VSTOP, VSTEP = 0.35, 0.50, 0.01
CODES = list(range(8))
BUF = "BUFx2_ASAP7_75t_L"
RATIO_LIMIT = 0.05
WARM_C, STEP_C = 25.0, 5.0
POWER_LIMIT = 100e-6


def pump_probe(seed: int, avt: float) -> str:
    """The pump with the seed's offsets, and its pb and dump brought out as ports."""
    subs = parse_subckts(netlist_source())
    if "pump" not in subs:
        raise spice.SpiceError("the pump subcircuit was not found")
    sub = with_mismatch(subs["pump"], seed, avt)
    return Subckt("pump_probe", sub.ports + ["pb", "dump"], sub.body).text()


def deck(corner: str, seed: int, avt: float, codes: list[int], rundir: Path) -> str:
    cv = spice.corner_values(corner)
    vdd_v = cv["vdd"]
    # Below 0 C ngspice finds no operating point of this deck directly (ff, -40 C): each vctrl
    # point is then reached by a continuation in temperature from 25 C (the inner sweep), and the
    # last point of each inner sweep is the corner's.
    if cv["temp"] < 0:
        n = int(math.ceil((WARM_C - cv["temp"]) / STEP_C))
        per = n + 1
        sweep = (f"dc temp {WARM_C} {cv['temp']} {(cv['temp'] - WARM_C) / n:.6g} "
                 f"vsw {VSTART} {VSTOP} {VSTEP}")
    else:
        per = 1
        sweep = f"dc vsw {VSTART} {VSTOP} {VSTEP}"
    lines = [f"* pump match deck, corner {corner}, seed {seed}", spice.header_text(corner),
             pump_probe(seed, avt), spice.kit_cells([BUF], rundir), f"""
.param b0=0 b1=0 b2=0
vddk vddk 0 {{vdd}}
vddr vddr 0 {{vdd}}
* bench reference: the bias cell's nb_cp diode fed Iunit/7
iref vddr nb_cp {IUNIT / 7:.6e}
Nref nb_cp nb_cp 0 0 nmos_lvt nfin=5 nf=1
vhi hi_s 0 {{vdd}}
vlo lo_s 0 0
vb0 b0_s 0 {{b0*vdd}}
vb1 b1_s 0 {{b1*vdd}}
vb2 b2_s 0 {{b2*vdd}}
xbh 0 vddk hi_s hi {BUF}
xbl 0 vddk lo_s lo {BUF}
xb0 0 vddk b0_s g0 {BUF}
xb1 0 vddk b1_s g1 {BUF}
xb2 0 vddk b2_s g2 {BUF}
vsw vs 0 {VSTART}
* idle copy: its own matching loop sets pb; its vdd source gives the pump's power
vdi vdi 0 {{vdd}}
vmi vci vs 0
xi vdi 0 vci lo hi lo hi nb_cp hi g0 g1 g2 pbi dumpi pump_probe
* up and dn copies, pb and dump held at the idle copy's
vdu vdu 0 {{vdd}}
vmu vcu vs 0
epu pbu 0 pbi 0 1
edu dumpu 0 dumpi 0 1
xu vdu 0 vcu hi lo lo hi nb_cp hi g0 g1 g2 pbu dumpu pump_probe
vdd_ vdd_ 0 {{vdd}}
vmd vcd vs 0
epd pbd 0 pbi 0 1
edd dumpd 0 dumpi 0 1
xd vdd_ 0 vcd lo hi hi lo nb_cp hi g0 g1 g2 pbd dumpd pump_probe
.option rshunt=1e10 abstol=1e-12
.control
set filetype=binary
"""]
    for code in codes:
        b = [(code >> k) & 1 for k in range(3)]
        lines.append(f"alterparam b0={b[0]}\nalterparam b1={b[1]}\nalterparam b2={b[2]}\nreset")
        lines.append(sweep)
        lines.append(f"let iup = i(vmu)\nlet idn = -i(vmd)\nlet ratio = iup / idn - 1\n"
                     f"let dv = v(dumpi) - v(vs)\nlet psup = -i(vdi) * {vdd_v}")
        names = []
        for k in range(round((VSTOP - VSTART) / VSTEP) + 1):
            for q in ("iup", "idn", "dv", "psup"):
                names.append(f"{q}_c{code}_{k}")
                lines.append(f"let {q}_c{code}_{k} = {q}[{k * per + per - 1}]")
        for j in range(0, len(names), 40):
            lines.append("print " + " ".join(names[j:j + 40]))
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def one_seed(corner: str, seed: int, avt: float, codes: list[int], top: Path) -> dict:
    rundir = top / f"seed{seed:02d}"
    rundir.mkdir(parents=True, exist_ok=True)
    spice.run(deck(corner, seed, avt, codes, rundir), rundir, expect_raw=False)
    v = spice.log_values(rundir)
    n = round((VSTOP - VSTART) / VSTEP) + 1
    out = {}
    for code in codes:
        cols = {}
        for q in ("iup", "idn", "dv", "psup"):
            keys = [f"{q}_c{code}_{k}" for k in range(n)]
            miss = [k for k in keys if k not in v]
            if miss:
                raise spice.SpiceError(f"seed {seed}: {len(miss)} values missing, first {miss[0]}")
            cols[q] = [v[k] for k in keys]
        out[code] = cols
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--seeds", type=int, default=20, help="seeds 1..SEEDS, with seed 0 besides")
    ap.add_argument("--codes", default=None, help="comma-separated gain codes (all 8 by default)")
    ap.add_argument("--seed-list", default=None,
                    help="comma-separated seeds to run instead of 0..SEEDS (a look at a few seeds)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--rundir", default=None)
    a = ap.parse_args()
    codes = CODES if a.codes is None else [int(c) for c in a.codes.split(",")]
    cv = spice.corner_values(a.corner)
    top = Path(a.rundir) if a.rundir else spice.rundir_for(f"pump_match_{a.corner}")
    top.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    seeds = (list(range(a.seeds + 1)) if a.seed_list is None
             else sorted({0, *(int(x) for x in a.seed_list.split(","))}))
    try:
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            res = dict(zip(seeds, ex.map(lambda s: one_seed(a.corner, s, cv["avt"], codes, top),
                                         seeds)))
        print(f"# pump match deck, {a.corner}, avt {cv['avt']} V, vctrl {VSTART}-{VSTOP} V, "
              f"transistors (schematic), seeds 1-{a.seeds} and seed 0 (no mismatch)")
        print("# seed code  ratio-1 worst %  at vctrl V  dump-vctrl worst mV  Icp(0.44) uA  "
              "power uW")
        vgrid = [VSTART + k * VSTEP for k in range(round((VSTOP - VSTART) / VSTEP) + 1)]
        k44 = vgrid.index(min(vgrid, key=lambda x: abs(x - 0.44)))
        rows = []
        for s in seeds:
            for c in codes:
                col = res[s][c]
                w = M.match_worst(col["iup"], col["idn"], col["dv"], vgrid)
                icp = 0.5 * (col["iup"][k44] + col["idn"][k44])
                pw = max(col["psup"])
                rows.append((s, c, w, icp, pw))
                print(f"# {s:4d} {c:4d} {w.ratio * 100:16.2f} {w.ratio_at:11.2f} "
                      f"{w.dump * 1e3:20.2f} {icp * 1e6:13.2f} {pw * 1e6:9.2f}")
        mism = [r for r in rows if r[0] != 0]
        worst = M.worst_signed([r[2].ratio for r in mism], [(r[0], r[1]) for r in mism])
        dworst = M.worst_signed([r[2].dump for r in mism], [(r[0], r[1]) for r in mism])
        nominal = {r[1]: r[3] for r in rows if r[0] == 0}
    except (spice.SpiceError, MeasureError) as exc:
        print(f"# run failed: {exc}")
        return 1
    print(f"ratio_worst_pct = {worst[0] * 100:.3f}")
    print(f"# at seed {worst[1][0]}, code {worst[1][1]}")
    print(f"dump_worst_mv = {dworst[0] * 1e3:.3f}")
    print(f"# at seed {dworst[1][0]}, code {dworst[1][1]}")
    for c in codes:
        print(f"icp_nominal_code{c}_ua = {nominal[c] * 1e6:.2f}")
    pmax = max(r[4] for r in rows if r[0] == 0)
    print(f"power_max_uw = {pmax * 1e6:.2f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    bad = []
    if abs(worst[0]) > RATIO_LIMIT:
        bad.append(f"worst I_up/I_dn - 1 {worst[0] * 100:.2f}% beyond +-{RATIO_LIMIT * 100:.0f}%")
    if pmax > POWER_LIMIT:
        bad.append(f"power {pmax * 1e6:.1f} uW > {POWER_LIMIT * 1e6:.0f} uW")
    for b in bad:
        print(f"# FAIL: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
