#!/usr/bin/env python3
"""Window bench (design review R1): the whole MDLL on transistors, loop open, injection on.

    python3 benches/window.py --corner tt [--n 10,20] [--targets=-40,0,40] [--rundir DIR] [--jobs 3]
    python3 benches/window.py --corner tt --n 10 --scan-bands 17,18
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
import loop  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure import window as W  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

TREF = D.TREF
T_REF0 = 2e-9          # first reference rising edge (r0), as in benches/loop.py
NCYC = 3               # reference cycles after r0: r1 aligns, errors at r2 and r3
T_TAIL = 0.8e-9        # record kept after r3: the injected edge, the PFD's pulses and a half period
# The reference from r1 on is R1_DELAY later than a 250 MHz grid from r0, so that the first slot
# opens before r1 at any phase of the free-running line: the first injection is then a
# late-reference stall, which aligns the line cleanly. With r1 on the grid the first slot could open
# after r1, truncate the first injection and stall the line until the reference fell.
R1_DELAY = 250e-12
GAIN = 3               # pump gain code (the pump is off; as in benches/loop.py)
TRIM = 0               # delay trim code: no offset
TARGETS_PS = list(range(-80, 81, 10))
NET_TOL_PS = 2.0       # PFD net pulse against the line error
SPAN_TOL_PS = 5.0      # the reached errors must come within this of -80 and +80 ps
JOBS = 3               # ngspice runs at a time (one thread each); --jobs sets another count
JOBS_RUN = JOBS

# Band code and a first guess of the vctrl of zero error per (corner, N), at the corner's own
# wire loads (wire = 2). The band is the code whose free-running line error (err_free_ps) at
# 0.44 V, the lock window's middle, lies nearest zero, from the scans
#   tt, N = 20: python3 benches/window.py --corner tt --n 20 --scan-bands 3,4,5,6 --scan-vctrl 0.44
#   ss, N = 20: python3 benches/window.py --corner ss --n 20 --scan-bands 0,1,2,3 --scan-vctrl 0.44
#   ff, N = 20: python3 benches/window.py --corner ff --n 20 --scan-bands 7,8,9,10,11 --scan-vctrl 0.44
# (run on an earlier sizing of the select slot timed by the line; make presets found the same codes at
# N = 20 on the netlist as it stands; doc/design-notes.md). At N = 10 the codes are those
# of the scans before it (tt 17, 18; ss 10, 11, 12; ff 29, 30, 31 at 0.44 V), whose zero-error
# points still lie inside the lock window. Each guess is the zero of the line error from the
# calibration runs of an earlier run at that corner and N, moved by the line error that the pfd's
# 20-fin restorers and its arming latch's doubled disarm side add (about +40 ps at N = 20 at the
# same vctrl, from the bench's points before and after; +25 ps estimated at N = 10); at ss, N = 20
# the band is the presets' new code 2 and the guess its trim-0 lock vctrl (make presets). The
# bench's two calibration runs then fit the slope again.
BAND = {("tt", 20): 5, ("tt", 10): 18, ("ss", 20): 2, ("ss", 10): 12, ("ff", 20): 10,
        ("ff", 10): 30}
VCTRL_GUESS = {("tt", 20): 0.4401, ("tt", 10): 0.4446, ("ss", 20): 0.4334, ("ss", 10): 0.4498,
               ("ff", 20): 0.4427, ("ff", 10): 0.4434}
SLOPE_GUESS = -25e-12 / 1e-3


def deck(corner: str, rundir: Path, n: int, band: int, vctrl: float,
         ic: dict[str, float] | None) -> str:
    """The whole deck with vctrl held, the pump off and injection on from just after r0; the bias
    cell and the pump start from ic (deck.bias_start) when given."""
    t_count = T_REF0 + 0.10e-9
    t_inj = T_REF0 + 0.05e-9
    # cp_en is held low through its own kit buffer (a tie cell there failed the operating point)
    controls = {"en": 1, "step": 0, "preset": 0,
                "cp_en": D.level_pwl([(tstop() + 1e-9, 0)]),
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(t_count, 0)], start=1),
                "inj_en": D.level_pwl([(t_inj, 1)])}
    saves = ["v(xdut.ref_p)", "v(xdut.ref_n)", "v(xdut.fb_p)", "v(xdut.fb_n)", "v(xdut.sel_p)",
             "v(xdut.sel_n)",
             "v(xdut.xring.s1p)", "v(xdut.xring.s1n)", "v(out)", "v(vreg)", "v(xdut.up)",
             "v(xdut.dn)"]
    return D.mdll_deck(corner, rundir, band=band, n=n, gain=GAIN, trim=TRIM,
                       ref=D.ref_pwl(T_REF0, NCYC + 2, lambda k: R1_DELAY if k >= 1 else 0.0),
                       controls=controls, tstop=tstop(),
                       saves=saves, vctrl_hold=vctrl, extra=[
                           # No gmin stepping: it fails in this deck and source stepping
                           # finds the operating point.
                           ".option gminsteps=0"], ic=ic,
                       title=f"MDLL window bench, N = {n}, band {band}, "
                             f"vctrl held at {vctrl:.6f} V")


def tstop() -> float:
    return T_REF0 + NCYC * TREF + R1_DELAY + T_TAIL


def simulate(corner: str, rundir: Path, n: int, band: int, vctrl: float,
             ic: dict[str, float] | None = None) -> dict:
    """The run through the loop bench's starts (benches/loop.py run): a deck with no operating
    point starts (uic) from its own state at 25 C, and at ff every deck does so from the start
    (loop.corner_setup, called in main); a collapsed time step runs again at the fallback step.
    Each fallback is printed."""
    return loop.run(deck(corner, rundir, n, band, vctrl, ic), rundir, tstop=tstop())


MUX_NODES = ["v(xdut.fb_p)", "v(xdut.fb_n)", "v(xdut.ref_p)", "v(xdut.ref_n)",
             "v(xdut.xring.s1p)", "v(xdut.xring.s1n)"]


def measure(d: dict, n: int, vdd: float) -> tuple[dict, list[str], list[str]]:
    """One run's figures (name suffix -> value), the criteria it misses, and notes (comments).

    Over the two reference cycles after r1 has aligned the line: exactly N output rising edges
    between successive injected edges; no runt (a swing that crosses one of 20% / 80% of vreg but
    not the other) at the mux inputs or stage 1; the PFD's net pulse (up's high time minus dn's)
    within NET_TOL_PS of the line error e = t(fb_p) - t(ref_p) of the same cycle. A short but whole
    output pulse is the loop's correct response to an error and is only printed.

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
    # sel_p swings on the line's supply (the slot's driver runs from vreg)
    sel = E.crossings(t, d["v(xdut.sel_p)"], vreg / 2, "rise", hysteresis=h)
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
        fig.update(margins(d, n, vdd))
    except MeasureError as exc:
        notes.append(f"slot margins not measured: {exc}")
    return fig, misses, notes, None


def margins(d: dict, n: int, vdd: float) -> dict[str, float]:
    """The slot's four margins (ps), the least over the slots of r2 and r3 (the first slot, at r1,
    aligns the line and is not judged).

    The slot opens at the later of sel_p's rise and sel_n's fall and closes at the earlier of
    sel_p's fall and sel_n's rise: the loop bench's measure (benches/loop.py slot_cycle_margins).
    A judged cycle with no slot raises."""
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"][t > T_REF0]))
    ref = E.crossings(t, d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)
    r = ref[ref > T_REF0 + TREF / 2][:NCYC]
    if r.size < NCYC:
        raise MeasureError(f"{r.size} reference edges at the mux after r0; {NCYC} are needed")
    m = loop.slot_cycle_margins(d, r[1:])
    out = {}
    for k, v in m.items():
        if np.any(np.isnan(v)):
            k0 = int(np.flatnonzero(np.isnan(v))[0])
            raise MeasureError(f"no slot opens within half a reference period of r{k0 + 2}")
        out[f"margin_{k}_ps"] = float(np.min(v)) * 1e12
    return out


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
    with ThreadPoolExecutor(JOBS_RUN) as ex:
        yield from ex.map(lambda j: run_point(corner, j[0], j[1], j[2], j[3], vdd, ic), jobs)


def window_n(corner: str, base: Path, n: int, vdd: float, rep: Report,
             targets: list[int] = TARGETS_PS) -> None:
    band = BAND[(corner, n)]
    pre = f"n{n}"
    print(f"# N = {n}: band {band}, whole transistor deck, vctrl held, pump off, injection on")
    # calibration: two held values expected near -80 and +20 ps, both inside the capture range
    v0 = VCTRL_GUESS[(corner, n)]
    vs = [v0 - 80e-12 / SLOPE_GUESS, v0 + 20e-12 / SLOPE_GUESS]
    cal = [(base / pre / f"cal{k}", n, band, v) for k, v in enumerate(vs)]
    # the bias cell and the pump start settled (deck.bias_start at the loop bench's VC_PRESET, as
    # in benches/loop.py); the pump is off, so one start serves every held value. (At ss the start
    # at the held value of zero error, 436.4 mV, collapsed its time step in the bias cell.)
    try:
        ic = D.bias_start(corner, base / pre / "bias_start", loop.VC_PRESET, GAIN)
    except spice.SpiceError as exc:
        rep.sim_failed = True
        print(f"# {pre}: SIMULATION FAILED: bias start: {exc}; no points run")
        return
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
    targets = [(tg, vs[0] + (tg * 1e-12 - errs[0]) / slope) for tg in targets]
    jobs = [(base / pre / f"e{tg:+d}", n, band, v) for tg, v in targets]
    res = run_many(jobs, corner, vdd, ic)
    reached, free, edges_ok, runts, worst = [], [], True, 0, 0.0
    at_zero = None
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
        if tg == 0:
            at_zero = fig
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
    # the slot's margins in lock (the point at zero error) against half a stage delay, T/16
    half_stage = TREF / n / 16 * 1e12
    names = ["margin_open_after_ps", "margin_open_before_ps", "margin_close_after_ps",
             "margin_close_before_ps"]
    print(f"{pre}_half_stage_ps = {half_stage:.3f}")
    if at_zero is None or any(k not in at_zero for k in names):
        rep.missed = True
        print(f"# {pre}: MISS: the slot margins at zero error were not measured")
    else:
        least = min(at_zero[k] for k in names)
        print(f"{pre}_margin_min_ps = {least:.3f}")
        if least < half_stage:
            rep.missed = True
            print(f"# {pre}: MISS: a slot margin at zero error is below T/16 ({least:.2f} ps)")
    lo, hi = (min(reached), max(reached)) if reached else (float("nan"), float("nan"))
    # the line errors reached, at the points whose line kept N edges a cycle
    print(f"{pre}_err_min_ps = {lo:.3f}")
    print(f"{pre}_err_max_ps = {hi:.3f}")
    if not (lo <= min(targets)[0] + SPAN_TOL_PS and hi >= max(targets)[0] - SPAN_TOL_PS):
        rep.missed = True
        print(f"# {pre}: MISS: the line errors reached with N edges a cycle do not span "
              f"{min(targets)[0]}..{max(targets)[0]} ps")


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
    p.add_argument("--targets", default=None,
                   help="line errors in ps, comma separated (default -80..80 in 10 ps steps)")
    p.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
    spice.add_override_args(p)
    a = p.parse_args()
    spice.apply_override_args(a)
    global JOBS_RUN
    if a.jobs < 1:
        p.error("--jobs must be at least 1")
    JOBS_RUN = a.jobs
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner, vdd = cv["corner"], cv["vdd"]
    base = Path(a.rundir) if a.rundir else spice.rundir_for("window")
    loop.corner_setup(corner)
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
            tg = [int(x) for x in a.targets.split(",")] if a.targets else TARGETS_PS
            window_n(corner, base, n, vdd, rep, tg)
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print(f"core_min = {spice.core_min():.2f}")
    if rep.sim_failed:
        return 1
    return 2 if rep.missed else 0


if __name__ == "__main__":
    sys.exit(main())
