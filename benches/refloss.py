#!/usr/bin/env python3
"""Reference-loss bench (design review R10): the whole MDLL on transistors, locked at N = 20, then
the reference stops low and the run goes on for 100 ns.

    python3 benches/refloss.py --corner tt [--rundir DIR] [--vctrl V] [--band CODE]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import spice  # noqa: E402
import deck as D  # noqa: E402
import loop as LP  # noqa: E402
from measure import edges as E  # noqa: E402
from measure import cycles as C  # noqa: E402
from measure import loop as L  # noqa: E402
from measure import startup as S  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

TREF = D.TREF
STOP_AFTER = 8         # reference cycles before the stop (the pump runs from the mid-count of 2)
SPAN = 100e-9          # run on after the last reference edge
WINDOW = 4e-9          # output edges counted per window
TRIP_LIMIT = 8e-9      # two reference periods
WINDOW_V = (0.40, 0.47)  # the lock window (architecture): vctrl_held
LOCK_CYCLES = 4        # cycles before the stop that the lock test looks at
VC_PRESET = 0.44       # vc_preset: the band search's control voltage
# starting vctrl where the loop bench has none that fits the line: tt, band 5, from the window
# bench's calibration (python3 benches/window.py --corner tt --n 20)
VCTRL_START = {"tt": 0.4134}
F_TARGET = 5e9


def controls(k_close: int = LP.K_CLOSE) -> dict:
    """The loop bench's controls and timing (benches/loop.py deck())."""
    t_count = LP.T_REF0 + 0.10e-9
    t_inj = LP.T_REF0 + 0.05e-9
    t_cp = LP.T_REF0 + k_close * TREF + TREF / 2
    return {"en": 1, "step": 0, "preset": 0,
            "rst_line": D.level_pwl([(0.5e-9, 0)], start=1),
            "rst_count": D.level_pwl([(t_count, 0)], start=1),
            "inj_en": D.level_pwl([(t_inj, 1)]),
            "cp_en": D.level_pwl([(t_cp, 1)])}


def free_ghz(corner: str, rundir: Path, band: int, ic: dict[str, float]) -> float:
    """Free-running line frequency (GHz) at vctrl held at VC_PRESET: injection and pump off."""
    ctl = {"en": 1, "step": 0, "preset": 0, "rst_line": D.level_pwl([(0.3e-9, 0)], start=1),
           "rst_count": D.level_pwl([(0.4e-9, 0)], start=1), "inj_en": 0, "cp_en": 0}
    tstop = 3e-9
    deck = D.mdll_deck(corner, rundir, band=band, n=LP.N, gain=LP.GAIN, trim=LP.TRIM,
                       ref=D.ref_pwl(LP.T_REF0, 1), controls=ctl, tstop=tstop,
                       saves=["v(xdut.out_p)", "v(xdut.out_n)", "v(vreg)"], vctrl_hold=VC_PRESET,
                       title=f"free-running line, band {band}", ic=ic)
    d = spice.run(deck, rundir, tstop=tstop)
    t = d["time"]
    vreg = float(np.median(d["v(vreg)"][t > 1e-9]))
    up = E.diff_crossings(t, d["v(xdut.out_p)"], d["v(xdut.out_n)"], "rise", hysteresis=0.1 * vreg)
    return E.frequency(up[up > 1.5e-9]) / 1e9


def find_band(corner: str, base: Path, ic: dict[str, float]) -> int:
    """Binary search (bit 4 down to bit 0) for the code nearest F_TARGET; code 0 is the fastest."""
    code, seen = 0, {}
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        seen[trial] = free_ghz(corner, base / f"band_{trial}", trial, ic)
        print(f"# band {trial}: {seen[trial]:.4f} GHz free running at vctrl {VC_PRESET} V")
        if seen[trial] * 1e9 >= F_TARGET:   # still fast enough: keep the capacitor
            code = trial
    if code not in seen:
        seen[code] = free_ghz(corner, base / f"band_{code}", code, ic)
        print(f"# band {code}: {seen[code]:.4f} GHz free running at vctrl {VC_PRESET} V")
    # the neighbour one code slower may sit nearer the target
    nxt = code + 1
    if nxt <= 31 and nxt not in seen:
        seen[nxt] = free_ghz(corner, base / f"band_{nxt}", nxt, ic)
        print(f"# band {nxt}: {seen[nxt]:.4f} GHz free running at vctrl {VC_PRESET} V")
    return min(seen, key=lambda c: abs(seen[c] * 1e9 - F_TARGET))


def refloss_deck(corner: str, rundir: Path, band: int, vctrl0: float,
                 ic: dict[str, float]) -> tuple[str, float]:
    t_last = LP.T_REF0 + (STOP_AFTER - 1) * TREF + TREF / 2
    tstop = t_last + SPAN + 1e-9
    saves = ["v(ref_in)", "v(ref_ok)", "v(out)", "v(vctrl)", "v(vreg)", "v(xdut.up)", "v(xdut.dn)",
             "v(xdut.fb_p)", "v(xdut.ref_p)", "v(xdut.sel_p)", "v(fbdiv)"]
    deck = D.mdll_deck(corner, rundir, band=band, n=LP.N, gain=LP.GAIN, trim=LP.TRIM,
                       ref=D.ref_pwl(LP.T_REF0, STOP_AFTER, stop_after=STOP_AFTER),
                       controls=controls(), tstop=tstop, saves=saves, vctrl_ic=vctrl0,
                       title="MDLL reference-loss bench (closed, ref stops low)", ic=ic)
    return deck, tstop


# Figures of the closed run: ref_ok's trip after the last reference edge (limit 8 ns); the line
# running (an output edge in every 4 ns window after the trip); up and dn off after the trip;
# vctrl's drift and extremes over the 100 ns, held inside the lock window 0.40-0.47 V; the output's
# frequency over every run of N periods after the last edge against the locked N x 250 MHz, the
# fastest (which must not exceed 0) and the slowest (the stall before the trip). The logic's lock
# and loss-of-lock flags are not in this deck.
def main() -> int:
    p = argparse.ArgumentParser()
    p.add_argument("--corner", default="tt")
    p.add_argument("--rundir", default=None)
    p.add_argument("--vctrl", type=float, default=None, help="vctrl at the start (V)")
    p.add_argument("--band", type=int, default=None, help="band code (default: loop's preset)")
    spice.add_override_args(p, temp=True)
    a = p.parse_args()
    spice.apply_override_args(a)
    wall0 = time.time()
    cv = spice.corner_values(a.corner)
    corner, vdd = cv["corner"], cv["vdd"]
    base = Path(a.rundir) if a.rundir else spice.rundir_for(f"refloss_{corner}")
    base.mkdir(parents=True, exist_ok=True)
    vctrl0 = a.vctrl if a.vctrl is not None else VCTRL_START.get(corner, VC_PRESET)
    misses = []
    try:
        # the bias cell and pump start from their settled state, as in the loop bench
        ic = D.bias_start(corner, base / "bias_start", vctrl0, LP.GAIN)
        if a.band is not None:
            band = a.band
            print(f"# band {band} from --band")
        elif corner in LP.BAND_PRESET:
            band = LP.BAND_PRESET[corner]
            print(f"# band {band}: the loop bench's preset for {corner}")
        else:
            band = find_band(corner, base, ic)
            print(f"band_found = {band}")
        print(f"# vctrl starts at {vctrl0:.4f} V; N = {LP.N}, gain {LP.GAIN}, trim {LP.TRIM}; "
              f"ref stops low after {STOP_AFTER} cycles")
        deck, tstop = refloss_deck(corner, base / "closed", band, vctrl0, ic)
        d = spice.run(deck, base / "closed", tstop=tstop)
        t = d["time"]
        # before the stop: output edges per cycle and the lock test over the last cycles
        r = LP.ref_edges(d)
        vreg = float(np.median(d["v(vreg)"]))
        fb = E.crossings(t, d["v(xdut.fb_p)"], vreg / 2, "rise", hysteresis=0.1 * vreg)
        out = E.crossings(t, d["v(out)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
        counts = C.edges_per_cycle(out, r)
        print("# output edges per reference cycle before the stop: " + " ".join(map(str, counts)))
        err = C.detector_errors(fb, r[1:])
        print("# detector error per cycle (ps): " + " ".join(f"{e * 1e12:+.2f}" for e in err))
        ls = L.lock_status(t, d["v(vctrl)"], out, r[-(LOCK_CYCLES + 1):], fb, LP.N, LOCK_CYCLES)
        print(f"locked_before = {int(ls.locked)}")
        print(f"vctrl_before_mv = {np.interp(r[-1], t, d['v(vctrl)']) * 1e3:.3f}")
        f = S.refloss_figures(t, d["v(ref_in)"], d["v(ref_ok)"], d["v(out)"], d["v(xdut.up)"],
                              d["v(xdut.dn)"], d["v(vctrl)"], vdd, span=SPAN, window=WINDOW)
        print(f"# last reference edge at {f.last_ref * 1e9:.4f} ns")
        if f.trip is None:
            print("# ref_ok did not fall")
            print("ref_ok_trip_ns = -1")
            misses.append("ref_ok never fell")
        else:
            print(f"ref_ok_trip_ns = {f.trip * 1e9:.4f}")
            if f.trip > TRIP_LIMIT:
                misses.append(f"ref_ok tripped after {f.trip * 1e9:.3f} ns (> 8 ns)")
            gaps = np.diff(out[out > f.last_ref - TREF])
            print(f"# longest gap between output edges after the last edge: "
                  f"{gaps.max() * 1e9:.4f} ns")
            print("# output edges per 4 ns window after the trip: " + " ".join(map(str, f.counts)))
            print(f"line_runs = {int(f.line_runs)}")
            if f.line_hz is not None:
                print(f"line_ghz_after = {f.line_hz / 1e9:.4f}")
            print(f"# up max {f.up_max * 1e3:.1f} mV, dn max {f.dn_max * 1e3:.1f} mV "
                  "after the trip")
            print(f"pump_off = {int(f.pump_off)}")
            print(f"vctrl_drift_after_trip_mv = {f.vctrl_drift_after_trip * 1e3:.3f}")
            if not f.line_runs:
                misses.append("an output window after the trip holds no edge")
            if not f.pump_off:
                misses.append("up or dn rose after the trip")
        print(f"vctrl_drift_mv = {f.vctrl_drift * 1e3:.3f}")
        print(f"vctrl_min_mv = {f.vctrl_min * 1e3:.3f}")
        print(f"vctrl_max_mv = {f.vctrl_max * 1e3:.3f}")
        fc = S.frequency_change(out, LP.N / TREF, f.last_ref, f.last_ref + SPAN, LP.N)
        print(f"freq_change_max_pct = {fc.fastest * 100:.4f}")
        print(f"freq_change_min_pct = {fc.slowest * 100:.4f}")
        if fc.fastest > 0:
            misses.append(f"the output ran {fc.fastest * 100:.3f}% faster than locked")
        held = WINDOW_V[0] <= f.vctrl_min and f.vctrl_max <= WINDOW_V[1]
        print(f"vctrl_held = {int(held)}")
        if not held:
            misses.append(f"vctrl left the lock window: {f.vctrl_min * 1e3:.1f} to "
                          f"{f.vctrl_max * 1e3:.1f} mV")
        ok = not misses
        print(f"refloss_ok = {int(ok)}")
    except (spice.SpiceError, MeasureError) as exc:
        print(f"refloss bench failed: {exc}", file=sys.stderr)
        print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
        print(f"core_min = {spice.core_min():.2f}")
        return 1
    print(f"wall_min = {(time.time() - wall0) / 60:.2f}")
    print(f"core_min = {spice.core_min():.2f}")
    for m in misses:
        print(f"criterion missed: {m}", file=sys.stderr)
    return 0 if ok else 2


if __name__ == "__main__":
    sys.exit(main())
