#!/usr/bin/env python3
"""Window bench (design review R1): the whole MDLL on transistors, loop open, injection on.

vctrl is held by a bench source, the pump is off (cp_en low) and injection is on (inj_en high).
The deck is benches/deck.py's whole-MDLL deck (analog/mdll.sp with its eight transistor blocks).
For each N the held vctrl sets the line error e = t(fb_p) - t(ref_p) at the mux input (the line's
own N-th rising edge of fb_p against ref_p's rising edge; positive = line slow); the error per
reference cycle is about N (T_line - T_ref / N), so a few calibration runs give e(vctrl) and each
target in -80..+80 ps (10 ps steps) gets its vctrl by interpolation. At each point, over the two
reference cycles after the first injection has aligned the line:

  edges    output rising edges per reference cycle (between successive injected edges): exactly N;
  runts    no pulse at the mux inputs (fb_p, fb_n, ref_p, ref_n) or at stage 1's outputs (s1p, s1n)
           that crosses one of 20% / 80% of vreg but not the other (design review R1's runt: a
           partial swing). The narrowest output pulse is printed (out_min_pulse_ps) and judged
           nowhere: an injected error e shortens the injected period by e, so a short but whole
           output pulse is the loop's correct response, not a runt;
  net      the PFD's net pulse (high time of up minus high time of dn around the reference edge, at
           vdd/2) against the line error of the same cycle: within +-2 ps.

Each run (3.9 reference cycles, about 4 minutes): the bias cell and the pump start from their
settled state (deck.bias_start, as in benches/loop.py); reference edges r0 = T_REF0, then r1, r2,
r3 R1_DELAY later than the 250 MHz grid; the line's reset is released at 0.5 ns; injection on and
the counter released just after r0 (as benches/loop.py does); the first slot opens before r1 at any
phase of the free-running line, so r1 aligns the line by a late-reference stall. The errors are
read at r2 and r3, the checks cover r1 + T/2 to the end of the record. Two calibration runs per N
(expected near -80 and +20 ps, both inside the capture range) give the line e(vctrl); the points
are interpolated (or extrapolated) from them. Each point also prints the free-running line before
the first slot (free_ghz) and its error estimate N / f_free - T_ref (err_free_ps, about 6-10 ps
above the injected line's), which stays readable where the injected line fails.

The slot margins (benches/loop.py slot_margins) are tried at each point; that function takes the
last 10 slots, so these 3-slot runs print a note instead.

    python3 benches/window.py --corner tt [--n 10,20] [--rundir DIR]
    python3 benches/window.py --corner tt --n 10 --scan-bands 17,18 [--rundir DIR]

Prints `name = number` lines; exit 0 when every point meets every criterion, 2 when a point misses
(it is printed as a miss), 1 when a simulation fails.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure import window as W  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

TREF = D.TREF
T_REF0 = 2e-9          # first reference rising edge (r0), as in benches/loop.py
NCYC = 3               # reference cycles after r0: r1 aligns, errors at r2 and r3
T_TAIL = 0.6e-9        # record kept after r3: the injected edge, the PFD's pulses and a half period
# The reference from r1 on is R1_DELAY later than a 250 MHz grid from r0, so that the first slot
# opens before r1 at any phase of the free-running line: the first injection is then a
# late-reference stall, which aligns the line cleanly. The first slot opens about
# (N - 1 + phase) T + 50 ps after the counter's release; with r1 on the grid it opened 59 ps after
# r1 in a calibration run at N = 20 (line about +110 ps slow, /tmp/w/win/n20_try1/n20/cal0): a
# truncated first injection, a pulse of 27 ps on s1p that stages 2-4 swallowed, and the line
# stalled until the reference fell. With R1_DELAY the first slot opened 0.22 to 0.65 ns before r1
# in every run of /tmp/w/win/n20 and /tmp/w/win/n10 (first_slot_before_r1_ps).
R1_DELAY = 250e-12
GAIN = 3               # pump gain code (the pump is off; as in benches/loop.py)
TRIM = 0               # delay trim code: no offset
TARGETS_PS = list(range(-80, 81, 10))
NET_TOL_PS = 2.0       # PFD net pulse against the line error
SPAN_TOL_PS = 5.0      # the reached errors must come within this of -80 and +80 ps
JOBS = 2               # ngspice runs at a time (one thread each)

# Band code per (corner, N). N = 20: benches/loop.py's preset at tt. N = 10 at tt: code 18, whose
# free-running line in this deck is 2.500 GHz at vctrl 0.440 V (vreg 0.4416 V), from
#   python3 benches/window.py --corner tt --n 10 --scan-bands 17,18 --rundir /tmp/w/win/scan
# (code 17: 2.611 GHz; code 16, in an earlier run of this deck at 0.440 V: 2.722 GHz).
BAND = {("tt", 20): 5, ("tt", 10): 18}
# First guess of the vctrl of zero error, and of de/dvctrl (ps per V) for the calibration runs:
# de/dv = -T_ref kv, about -25 ps/mV (kv about 6.3/V at 0.42 V in this deck).
# From the first runs: N = 20, band 5: -131.5 ps (free-running) at 0.427 V, +113.3 ps at 0.4173 V;
# N = 10, band 18: -10 ps at 0.440 V (the scan above).
VCTRL_GUESS = {("tt", 20): 0.4215, ("tt", 10): 0.4396}
SLOPE_GUESS = -25e-12 / 1e-3


def deck(corner: str, rundir: Path, n: int, band: int, vctrl: float,
         ic: dict[str, float] | None) -> str:
    """The whole deck with vctrl held, the pump off and injection on from just after r0; the bias
    cell and the pump start from ic (deck.bias_start) when given."""
    t_count = T_REF0 + 0.10e-9
    t_inj = T_REF0 + 0.05e-9
    # cp_en is held low through its own kit buffer: when deck.py's static codes came from the kit's
    # tie cells, cp_en on the TIELO cell failed the operating point at N = 20, band 5, 0.427 V
    # ("trouble with node xhi.n_m0_g", run /tmp/w/win/e20_a_opfail).
    controls = {"en": 1, "step": 0, "preset": 0,
                "cp_en": D.level_pwl([(tstop() + 1e-9, 0)]),
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(t_count, 0)], start=1),
                "inj_en": D.level_pwl([(t_inj, 1)])}
    saves = ["v(xdut.ref_p)", "v(xdut.ref_n)", "v(xdut.fb_p)", "v(xdut.fb_n)", "v(xdut.sel_p)",
             "v(xdut.xring.s1p)", "v(xdut.xring.s1n)", "v(out)", "v(vreg)", "v(xdut.up)",
             "v(xdut.dn)"]
    return D.mdll_deck(corner, rundir, band=band, n=n, gain=GAIN, trim=TRIM,
                       ref=D.ref_pwl(T_REF0, NCYC + 2, lambda k: R1_DELAY if k >= 1 else 0.0),
                       controls=controls, tstop=tstop(),
                       saves=saves, vctrl_hold=vctrl, extra=[
                           # No gmin stepping: in every run of this deck it failed and source
                           # stepping found the operating point; at 0.4207 V (N = 20) its
                           # "singular matrix" warnings voided a run under the runner of then
                           # (/tmp/w/win/n20_try1/n20/cal1).
                           ".option gminsteps=0"], ic=ic,
                       title=f"MDLL window bench, N = {n}, band {band}, "
                             f"vctrl held at {vctrl:.6f} V")


def tstop() -> float:
    return T_REF0 + NCYC * TREF + R1_DELAY + T_TAIL


def simulate(corner: str, rundir: Path, n: int, band: int, vctrl: float,
             ic: dict[str, float] | None = None) -> dict:
    return spice.run(deck(corner, rundir, n, band, vctrl, ic), rundir, tstop=tstop())


MUX_NODES = ["v(xdut.fb_p)", "v(xdut.fb_n)", "v(xdut.ref_p)", "v(xdut.ref_n)",
             "v(xdut.xring.s1p)", "v(xdut.xring.s1n)"]


def measure(d: dict, n: int, vdd: float) -> tuple[dict, list[str], list[str]]:
    """One run's figures (name suffix -> value), the criteria it misses, and notes (comments).

    A criterion that can't be measured in this record is a miss, with its reason; a record with
    fewer than three reference edges after r0 at the mux, or no free-running line, raises
    MeasureError."""
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"][t > T_REF0]))
    h = 0.1 * vreg
    T = TREF / n
    ref = E.crossings(t, d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=h)
    r = ref[ref > T_REF0 + TREF / 2][:NCYC]
    if r.size < NCYC:
        raise MeasureError(f"{r.size} reference edges at the mux after r0; {NCYC} are needed")
    fb = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=h)
    sel = E.crossings(t, d["v(xdut.sel_p)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    fig: dict[str, float] = {"vreg_mv": vreg * 1e3}
    notes: list[str] = []
    misses: list[str] = []
    # free-running line from 1 ns to half a period before the first slot opens
    first_slot = sel[0] if sel.size else r[0]
    f_free = E.frequency(fb[(fb > 1e-9) & (fb < first_slot - T / 2)])
    fig["free_ghz"] = f_free / 1e9
    fig["err_free_ps"] = (n / f_free - TREF) * 1e12
    fig["first_slot_before_r1_ps"] = (r[0] - first_slot) * 1e12
    # line error at r2 and r3 (the line's own N-th fb_p edge against ref_p, at the mux input)
    err = None
    try:
        err = C.detector_errors(fb, r[1:])
        for k, e in enumerate(err):
            fig[f"err_r{k + 2}_ps"] = e * 1e12
        fig["err_ps"] = float(np.mean(err)) * 1e12
    except MeasureError as exc:
        misses.append(f"line error not measured: {exc}")
    # output edges between injected edges: cycles [r1, r2) and [r2, r3)
    out = d["v(out)"]
    out_up = E.crossings(t, out, vdd / 2, "rise", hysteresis=0.1 * vdd)
    s1_dn = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "fall", hysteresis=h)
    t_first = r[0]
    try:
        inj = W.injected_edges(out_up, s1_dn, r)
        counts = W.edges_between(out_up, inj)
        fig["latency_ps"] = float(np.median(inj - r)) * 1e12
        t_first = inj[0]
    except MeasureError as exc:
        counts = C.edges_per_cycle(out_up, r)
        misses.append(f"injected edges not found ({exc}); edges counted between reference edges")
    fig["edges_min"], fig["edges_max"] = int(counts.min()), int(counts.max())
    if np.any(counts != n):
        misses.append(f"edges per cycle {counts.tolist()}, not {n}")
    # runts at the mux inputs and stage 1, from half a period after r1 to the end
    t0, t1 = r[0] + T / 2, float(t[-1])
    n_runt = 0
    for node in MUX_NODES:
        rt = W.runts(t, d[node], 0.2 * vreg, 0.8 * vreg, t0, t1)
        n_runt += rt.size
        if rt.size:
            notes.append(f"runt on {node} at " + ", ".join(f"{x * 1e9:.4f} ns" for x in rt))
    # output pulses (high and low) from the first injected edge on
    try:
        start, width = W.pulses(t, out, vdd / 2, 0.1 * vdd, t_first - 1e-13, t1)
        fig["out_min_pulse_ps"] = float(width.min()) * 1e12
    except MeasureError as exc:
        misses.append(f"output pulses not measured: {exc}")
    fig["runts"] = n_runt
    if fig["runts"]:
        misses.append(f"{n_runt} runt(s) at the mux inputs or stage 1")
    # the PFD's net pulse around r2 and r3 against the same cycle's line error
    p = W.pfd_net_pulses(t, d["v(xdut.up)"], d["v(xdut.dn)"], r[1:], vdd / 2, TREF / 8)
    for k in range(p.net.size):
        fig[f"net_r{k + 2}_ps"] = p.net[k] * 1e12
    if not p.whole.all():
        misses.append("an up or dn pulse is still high at the end of its window "
                      f"(+-{TREF / 8 * 1e12:.0f} ps around the reference edge)")
    if err is not None:
        fig["net_minus_err_ps"] = W.worst_deviation(p.net, err) * 1e12
        if abs(fig["net_minus_err_ps"]) > NET_TOL_PS:
            misses.append(f"PFD net pulse off the line error by {fig['net_minus_err_ps']:+.2f} ps")
    return fig, misses, notes


def run_point(corner: str, rundir: Path, n: int, band: int, vctrl: float, vdd: float,
              ic: dict[str, float] | None = None):
    """Simulate and measure one point: (figures, misses, notes, error) where error is None, or
    ('sim', text) for a failed simulation, or ('measure', text) for a record that can't be
    measured."""
    try:
        d = simulate(corner, rundir, n, band, vctrl, ic)
    except spice.SpiceError as exc:
        return {}, [], [], ("sim", str(exc))
    try:
        fig, misses, notes = measure(d, n, vdd)
    except MeasureError as exc:
        return {}, [], [], ("measure", str(exc))
    try:
        from loop import slot_margins
        fig.update(slot_margins(d, vdd))
    except MeasureError as exc:
        notes.append(f"slot margins not measured (benches/loop.py slot_margins): {exc}")
    return fig, misses, notes, None


def fmt(v: float) -> str:
    return str(v) if isinstance(v, int) else f"{v:.3f}"


class Report:
    def __init__(self) -> None:
        self.sim_failed = False
        self.missed = False

    def point(self, name: str, vctrl: float, res) -> dict | None:
        fig, misses, notes, error = res
        print(f"{name}_vctrl_mv = {vctrl * 1e3:.4f}")
        if error is not None:
            kind, text = error
            if kind == "sim":
                self.sim_failed = True
                print(f"# {name}: SIMULATION FAILED: {text}")
                print(f"{name}_sim_failed = 1")
            else:
                self.missed = True
                print(f"# {name}: MISS: can't be measured: {text}")
                print(f"{name}_measured = 0")
            sys.stdout.flush()
            return None
        for k, v in fig.items():
            print(f"{name}_{k} = {fmt(v)}")
        for s in notes:
            print(f"# {name}: {s}")
        if misses:
            self.missed = True
            for s in misses:
                print(f"# {name}: MISS: {s}")
        print(f"{name}_ok = {0 if misses else 1}")
        sys.stdout.flush()
        return fig


def run_many(jobs: list[tuple], corner: str, vdd: float, ic: dict[str, float] | None):
    """jobs: (rundir, n, band, vctrl); yields the results in order as they come, JOBS at a time."""
    with ThreadPoolExecutor(JOBS) as ex:
        yield from ex.map(lambda j: run_point(corner, j[0], j[1], j[2], j[3], vdd, ic), jobs)


def window_n(corner: str, base: Path, n: int, vdd: float, rep: Report) -> None:
    band = BAND[(corner, n)]
    pre = f"n{n}"
    print(f"# N = {n}: band {band}, whole transistor deck, vctrl held, pump off, injection on")
    # calibration: two held values expected near -80 and +20 ps, both inside the capture range (at
    # N = 20 the line fails from about +40 ps slow: runs /tmp/w/win/n20 and /tmp/w/win/n20_ic, and
    # a calibration run at about +110 ps could not be measured, /tmp/w/win/n20_try1/n20/cal0)
    v0 = VCTRL_GUESS[(corner, n)]
    vs = [v0 - 80e-12 / SLOPE_GUESS, v0 + 20e-12 / SLOPE_GUESS]
    cal = [(base / pre / f"cal{k}", n, band, v) for k, v in enumerate(vs)]
    # the bias cell and the pump start settled (deck.bias_start, as in benches/loop.py); the pump
    # is off, so one start at v0 serves every held value
    ic = D.bias_start(corner, base / pre / "bias_start", v0, GAIN)
    res = list(run_many(cal, corner, vdd, ic))
    errs = []
    for k, (v, r) in enumerate(zip(vs, res)):
        fig = rep.point(f"{pre}_cal{k}", v, r)
        if fig is None:
            print(f"# {pre}: calibration run {k} failed; no points run")
            return
        if "err_ps" not in fig:
            print(f"# {pre}: calibration run {k} has no line error; no points run")
            return
        errs.append(fig["err_ps"] * 1e-12)
    slope = (errs[1] - errs[0]) / (vs[1] - vs[0])
    print(f"{pre}_slope_ps_per_mv = {slope * 1e12 * 1e-3:.3f}")
    if not slope < 0:
        rep.missed = True
        print(f"# {pre}: MISS: the line error does not fall as vctrl rises; no points run")
        return
    targets = [(tg, vs[0] + (tg * 1e-12 - errs[0]) / slope) for tg in TARGETS_PS]
    jobs = [(base / pre / f"e{tg:+d}", n, band, v) for tg, v in targets]
    res = run_many(jobs, corner, vdd, ic)
    reached, free, edges_ok, runts, worst = [], [], True, 0, 0.0
    n_ok = 0
    for (tg, v), r in zip(targets, res):
        name = f"{pre}_e{tg:+d}"
        print(f"{name}_target_ps = {tg}")
        fig = rep.point(name, v, r)
        if fig is None:
            edges_ok = False
            continue
        n_ok += 1
        free.append(fig["err_free_ps"])
        if "err_ps" in fig and fig["edges_min"] == n and fig["edges_max"] == n:
            reached.append(fig["err_ps"])      # a line error read from a line that kept N edges
        edges_ok &= fig["edges_min"] == n and fig["edges_max"] == n
        runts += fig["runts"]
        if "net_minus_err_ps" not in fig:
            worst = float("nan")
        elif abs(fig["net_minus_err_ps"]) > abs(worst):
            worst = fig["net_minus_err_ps"]
    print(f"{pre}_points_measured = {n_ok}")
    print(f"{pre}_edges_ok = {int(edges_ok and n_ok == len(targets))}")
    print(f"{pre}_runts = {runts}")
    print(f"{pre}_worst_net_err_ps = {worst:.3f}")
    if free:
        # the free-running estimate N / f_free - T_ref, at every point that ran
        print(f"{pre}_err_free_min_ps = {min(free):.3f}")
        print(f"{pre}_err_free_max_ps = {max(free):.3f}")
    lo, hi = (min(reached), max(reached)) if reached else (float("nan"), float("nan"))
    # the line errors reached, at the points whose line kept N edges a cycle
    print(f"{pre}_err_min_ps = {lo:.3f}")
    print(f"{pre}_err_max_ps = {hi:.3f}")
    if not (lo <= TARGETS_PS[0] + SPAN_TOL_PS and hi >= TARGETS_PS[-1] - SPAN_TOL_PS):
        rep.missed = True
        print(f"# {pre}: MISS: the line errors reached with N edges a cycle do not span "
              f"{TARGETS_PS[0]}..{TARGETS_PS[-1]} ps")


def scan(corner: str, base: Path, n: int, codes: list[int], vctrl: float, vdd: float,
         rep: Report) -> None:
    """Band codes at one held vctrl: the free-running line and the error, to choose N's band."""
    ic = D.bias_start(corner, base / f"scan_n{n}_bias_start", vctrl, GAIN)
    res = run_many([(base / f"scan_n{n}_b{c}", n, c, vctrl) for c in codes], corner, vdd, ic)
    for c, r in zip(codes, res):
        rep.point(f"scan_n{n}_b{c}", vctrl, r)


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--n", default="20,10", help="N values, comma separated")
    p.add_argument("--rundir", default=None, help="run folder (default build/window/)")
    p.add_argument("--scan-bands", default=None,
                   help="band codes to run at --scan-vctrl instead of the window "
                        "(choosing N's band)")
    p.add_argument("--scan-vctrl", type=float, default=0.44)
    a = p.parse_args()
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner, vdd = cv["corner"], cv["vdd"]
    base = Path(a.rundir) if a.rundir else spice.rundir_for("window")
    base.mkdir(parents=True, exist_ok=True)
    ns = [int(x) for x in a.n.split(",")]
    rep = Report()
    print(f"# window bench, corner {corner}: transistors (schematic, pre-layout), "
          f"run folder {base}")
    if a.scan_bands:
        for n in ns:
            scan(corner, base, n, [int(x) for x in a.scan_bands.split(",")], a.scan_vctrl, vdd, rep)
    else:
        for n in ns:
            if (corner, n) not in BAND:
                print(f"no band code for N = {n} at corner {corner}: not built yet",
                      file=sys.stderr)
                rep.sim_failed = True
                continue
            window_n(corner, base, n, vdd, rep)
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    if rep.sim_failed:
        return 1
    return 2 if rep.missed else 0


if __name__ == "__main__":
    sys.exit(main())
