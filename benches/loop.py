#!/usr/bin/env python3
"""Loop bench: the whole MDLL on transistors, closed at N = 20 (5 GHz), at one corner.

Under signoff (a command bench) the corner comes from $SIGNOFF_HEADER and the eight blocks from
$SIGNOFF_NETLIST; standalone (`make loop`), from the corner table and analog/. Either way the deck
is analog/mdll.sp with its eight transistor blocks: no behavioural element. The reference enters
through a kit buffer (BUFx2_ASAP7_75t_L) driven by a PWL source with 30 ps edges; the controls that
change come through kit buffers, the static codes through two kit buffers (hi, lo); the kit cells have their
own supply, so power_mw is the IP's alone.

Steps:
 1. preset band code: the code chosen for this corner (BAND_PRESET, with the run that chose it); the
    bias cell and pump start from their settled state (deck.bias_start);
 2. lock vctrl: short runs with vctrl held by a source (injection and pump on) find where the pump's
    net charge per reference cycle is zero, to 50 uV or better (rounds of three runs in parallel,
    at most SEARCH_ROUNDS rounds);
 3. the closed run from that vctrl: injection on, then the pump on at a mid-count; a 40 ps reference
    phase step STEP_AT cycles after the pump is on, and 30 cycles after it;
 4. figures from the last 10 cycles (measure/): locked; spe_ps and spur_dbc only if locked;
    power_mw; the select slot's four margins (design review R2) against half a stage delay; the
    bench's wall time.

    python3 benches/loop.py [--corner tt] [--plot doc/lock_transient.png]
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
from measure import loop as L  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

N = 20
TREF = 4e-9
T_REF0 = 2e-9          # first reference rising edge
K_CLOSE = 2            # reference cycle (after T_REF0) at whose mid-count the pump turns on
STEP_AT = 5            # cycles after the pump turns on
STEP = 40e-12          # reference phase step
AFTER = 30             # cycles after the step
SEARCH_ROUNDS = 4      # most rounds of held-vctrl runs for the lock vctrl
VTOL = 50e-6           # lock vctrl found to this or better
GAIN = 3               # pump gain code (0.6 + 3/7 = 1.03 x 40 uA)
TRIM = 0               # delay trim code (signed; 0 = no offset)

# Preset band code per corner, a stated constant: tt code 5, chosen by the ring's tuning sweep
# `python3 benches/dev/ring_tb.py --corner tt --codes 4,5,6` (code 5: 4.10 / 5.32 / 6.25 GHz at vreg
# 0.40 / 0.44 / 0.47 V, so 5 GHz lies inside the lock window). VCTRL_GUESS centres the lock-vctrl
# search: 422.15 mV is where the first whole-loop run at tt locked (doc/design-notes.md). The
# corners ss and ff are not built yet: the bench stops there with a failure (signoff/pending).
BAND_PRESET = {"tt": 5}
VCTRL_GUESS = {"tt": 0.4222}


def deck(corner: str, rundir: Path, band: int, ncyc: int, vctrl0: float, held: bool,
         step_from: int | None, ic: dict[str, float], k_close: int = K_CLOSE) -> str:
    """The whole deck, closed (vctrl starts at vctrl0) or with vctrl held at vctrl0.

    The counter starts just after a reference edge, so that its first slot (19.5 line periods later)
    opens shortly before the next one; injection is on from then; the pump turns on at the
    mid-count of cycle K_CLOSE. From cycle step_from on, the reference is STEP later.
    """
    t_count = T_REF0 + 0.10e-9
    t_inj = T_REF0 + 0.05e-9
    t_cp = T_REF0 + k_close * TREF + TREF / 2
    controls = {"en": 1, "step": 0, "preset": 0,
                "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
                "rst_count": D.level_pwl([(t_count, 0)], start=1),
                "inj_en": D.level_pwl([(t_inj, 1)]),
                "cp_en": D.level_pwl([(t_cp, 1)])}
    shifts = (lambda k: STEP if k >= step_from else 0.0) if step_from is not None else None
    saves = ["v(xdut.ref_p)", "v(xdut.fb_p)", "v(xdut.sel_p)", "v(xdut.xring.s1p)", "v(out)",
             "v(vctrl)", "v(vreg)", "v(xdut.up)", "v(xdut.dn)", "i(vdd)"] + (["i(vhold)"] if held else [])
    return D.mdll_deck(corner, rundir, band=band, n=N, gain=GAIN, trim=TRIM,
                       ref=D.ref_pwl(T_REF0, ncyc + 1, shifts), controls=controls,
                       tstop=T_REF0 + ncyc * TREF - 1e-10, saves=saves,
                       vctrl_hold=vctrl0 if held else None, vctrl_ic=None if held else vctrl0,
                       title=f"MDLL loop bench ({'held vctrl' if held else 'closed'})", ic=ic)


def ref_edges(d) -> np.ndarray:
    vreg = float(np.median(d["v(vreg)"]))
    return E.crossings(d["time"], d["v(xdut.ref_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)


def held_charge(corner: str, rundir: Path, band: int, v: float, ic: dict[str, float]) -> float:
    """Mean net charge (C) that the pump puts into vctrl per reference cycle with vctrl held at v:
    the cycles of reference edges 2 and 3 (edge 1 is the first injection, which aligns the line)."""
    ncyc = 4
    d = spice.run(deck(corner, rundir, band, ncyc, v, True, None, ic, k_close=1), rundir,
                  tstop=T_REF0 + ncyc * TREF - 1e-10)
    t = d["time"]
    r = ref_edges(d)
    r = r[r > T_REF0 + 1.5 * TREF]
    q = []
    for x in r:
        t0, t1 = x - TREF / 2, x + TREF / 2
        if t1 > t[-1]:
            break
        # i(vhold) is positive into the source's + terminal: the pump's up current
        q.append(L.mean_between(t, d["i(vhold)"], t0, t1) * (t1 - t0))
    if len(q) < 2:
        raise MeasureError(f"held run at {v:.6f} V: fewer than two whole cycles after closing")
    return float(np.mean(q))


def find_lock_vctrl(corner: str, base: Path, band: int, v0: float,
                    ic: dict[str, float]) -> tuple[float, list]:
    """The vctrl where the pump's net charge per cycle is zero, to VTOL or better.

    Each round runs three held values in parallel (one ngspice thread each) and takes the root of
    the straight line through their charges; the next round brackets that root ten times closer.
    Done when two successive roots agree within VTOL; fails after SEARCH_ROUNDS rounds.
    """
    hist = []
    # +-1 mV moves the held line's error by about +-25 ps at tt, inside its capture range
    centre, span = v0, 1e-3
    prev = None
    for rnd in range(SEARCH_ROUNDS):
        vs = [centre - span, centre, centre + span]
        dirs = [base / f"held_r{rnd}_{k}" for k in range(3)]
        with ThreadPoolExecutor(3) as ex:
            qs = list(ex.map(lambda a: held_charge(corner, a[0], band, a[1], ic), zip(dirs, vs)))
        hist += list(zip(vs, qs))
        slope, icpt = np.polyfit(vs, qs, 1)
        if slope >= 0:
            raise MeasureError(f"lock vctrl search: charge does not fall with vctrl: {hist}")
        root = float(-icpt / slope)
        if not 0.30 <= root <= 0.55:
            raise MeasureError(f"lock vctrl search: root {root:.4f} V outside 0.30-0.55 V: {hist}")
        if prev is not None and abs(root - prev) < VTOL:
            return root, hist
        prev, centre, span = root, root, span / 10
    raise MeasureError(f"lock vctrl not found to {VTOL*1e6:.0f} uV in {SEARCH_ROUNDS} rounds: {hist}")


def slot_margins(d, vdd: float) -> dict[str, float]:
    """The select slot's four margins (design review R2), worst over the last 10 cycles, in ps.

    open_after:   slot opens after fb_p's falling edge has left stage 1 (s1p crossing);
    open_before:  slot opens before fb_p's N-th rising edge reaches the mux input;
    close_after:  slot closes after the injected edge has left stage 1 (s1p falling);
    close_before: slot closes before the injected edge returns to the mux input (fb_p falling).
    """
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"]))
    h = 0.1 * vreg
    sel_up = E.crossings(t, d["v(xdut.sel_p)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    sel_dn = E.crossings(t, d["v(xdut.sel_p)"], vdd / 2, "fall", hysteresis=0.1 * vdd)
    fb_up = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=h)
    fb_dn = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "fall", hysteresis=h)
    s1_up = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "rise", hysteresis=h)
    s1_dn = E.crossings(t, d["v(xdut.xring.s1p)"], vreg / 2, "fall", hysteresis=h)
    sel_up = sel_up[-10:]
    if sel_up.size < 10:
        raise MeasureError("fewer than 10 slots in the record")
    m = {k: [] for k in ("open_after", "open_before", "close_after", "close_before")}
    for so in sel_up:
        sc = sel_dn[sel_dn > so]
        if sc.size == 0:
            raise MeasureError("a slot that never closes")
        sc = sc[0]
        f_fall = fb_dn[fb_dn < so][-1]           # fb_p's falling edge that opened the slot
        s1_after_fall = s1_up[s1_up > f_fall][0]  # it leaves stage 1 (s1p rises)
        f_rise = fb_up[fb_up > f_fall][0]         # the N-th rising edge at the mux input
        s1_inj = s1_dn[s1_dn > so][0]             # the injected edge leaves stage 1 (s1p falls)
        f_ret = fb_dn[fb_dn > sc][0]              # the injected edge back at the mux input
        m["open_after"].append(so - s1_after_fall)
        m["open_before"].append(f_rise - so)
        m["close_after"].append(sc - s1_inj)
        m["close_before"].append(f_ret - sc)
    return {f"margin_{k}_ps": float(np.min(v) * 1e12) for k, v in m.items()}


def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--plot", default=None, help="write the lock transient as a PNG here")
    a = p.parse_args()
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner = cv["corner"]
    base = spice.rundir_for(f"loop_{corner}")
    if corner not in BAND_PRESET:
        print(f"no preset band code for corner {corner}: this corner is not built yet", file=sys.stderr)
        return 1
    band = BAND_PRESET[corner]
    try:
        ic = D.bias_start(corner, base / "bias_start", VCTRL_GUESS[corner], GAIN)
        v_lock, hist = find_lock_vctrl(corner, base, band, VCTRL_GUESS[corner], ic)
        for k, (v, q) in enumerate(hist):
            print(f"# held run {k}: vctrl {v*1e3:.4f} mV, net charge {q*1e15:+.4f} fC/cycle")
        print(f"lock_vctrl_mv = {v_lock*1e3:.4f}")
        ncyc = K_CLOSE + 1 + STEP_AT + AFTER
        step_from = K_CLOSE + 1 + STEP_AT
        d = spice.run(deck(corner, base / "closed", band, ncyc, v_lock, False, step_from, ic),
                      base / "closed", tstop=T_REF0 + ncyc * TREF - 1e-10)
        t = d["time"]
        vdd = cv["vdd"]
        r = ref_edges(d)
        out = E.crossings(t, d["v(out)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
        fb = E.crossings(t, d["v(xdut.fb_p)"], float(np.median(d["v(vreg)"])) / 2, "rise",
                         hysteresis=0.1 * float(np.median(d["v(vreg)"])))
        # latency from a reference edge at the mux to the output edge it injects, from this run
        lat = []
        for x in r[-11:-1]:
            nxt = out[out > x]
            if nxt.size:
                lat.append(nxt[0] - x)
        if not lat:
            raise MeasureError("no output edge after the reference edges")
        latency = float(np.median(lat))
        fig = L.locked_run_figures(t, d["v(vctrl)"], d["i(vdd)"], vdd, out, r, fb, N, latency)
        print(f"locked = {int(fig['locked'])}")
        if fig["locked"]:
            print(f"spe_ps = {fig['spe_ps']:.4f}")
            print(f"spur_dbc = {fig['spur_dbc']:.3f}")
        print(f"power_mw = {fig['power_mw']:.4f}")
        err = C.detector_errors(fb, r[r > T_REF0 + (K_CLOSE + 1) * TREF - TREF / 2][:-1])
        for k, e in enumerate(err):
            print(f"# cycle {k}: detector error {e*1e12:+.3f} ps")
        for k, v in slot_margins(d, vdd).items():
            print(f"{k} = {v:.3f}")
        print(f"half_stage_ps = {TREF / N / 16 * 1e12:.3f}")
        if a.plot:
            plot(d, r, out, vdd, v_lock, Path(a.plot), corner, step_from)
    except (spice.SpiceError, MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        return 1
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    return 0


def plot(d, r, out, vdd, v_lock, path: Path, corner: str, step_from: int) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = d["time"]
    counts = C.edges_per_cycle(out, r)
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, dpi=100)
    ax[0].plot(t * 1e9, (d["v(vctrl)"] - v_lock) * 1e3, lw=0.8)
    ax[0].axvline((T_REF0 + step_from * TREF) * 1e9, color="r", lw=0.6, ls="--")
    ax[0].set_ylabel("vctrl - %.2f mV\n(mV)" % (v_lock * 1e3))
    ax[0].set_title(f"Lock transient, transistors, corner {corner}, N = {N}: 40 ps ref step (dashed)",
                    fontsize=9)
    ax[1].step(r[:-1] * 1e9, counts, where="post")
    ax[1].set_ylabel("output edges\nper ref cycle")
    ax[1].set_xlabel("time (ns)")
    ax[1].set_ylim(0, N + 3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
