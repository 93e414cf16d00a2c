"""The locked run's figures, supply power, and the model's agreement on a reference phase step.

Definitions (the project's architecture):
  locked      over the last 10 reference cycles every cycle holds exactly N output rising edges,
              the detector error stays within +-1 ps of its mean, and vctrl moves by less than
              0.5 mV (sampled once a cycle, mid-way between reference edges, away from the pump's
              pulses);
  spe_ps      |injected period - mean of the other N - 1|, averaged over those cycles, only from a
              locked run;
  spur_dbc    from the output edges of those cycles (spectrum.spur_dbc), only from a locked run;
  power_mw    vdd x mean supply current over those cycles;
  model_error_pct  100 max_{k=1..30} |e_tran[k] - e_model[k]| / max_{k>=1} |e_tran[k]|, where
              e[0] is the step itself (step_response gives e_tran from a run's detector errors);
  model_agreement  the same step by step through a whole reference sequence, about the run's
              locked level, for the steps whose cycles before them sit at that level.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, count, increasing, scalar, trace, vector
from .cycles import _spe, detector_errors, edges_per_cycle, locate_cycles
from .spectrum import spur_dbc


@dataclass(frozen=True)
class LockStatus:
    locked: bool
    counts: np.ndarray        # output edges in each cycle
    errors_ps: np.ndarray     # detector error at each cycle's reference edge
    error_dev_ps: float       # largest |error - mean error|
    vctrl_move_mv: float      # max - min of vctrl sampled mid-cycle


def lock_status(t, vctrl, out_edges, ref_edges, fb_edges, n, cycles: int = 10,
                error_tol: float = 1e-12, vctrl_tol: float = 0.5e-3) -> LockStatus:
    """Lock over the last `cycles` reference cycles of ref_edges (see the module text)."""
    t, vctrl = trace(t, vctrl, "vctrl")
    n = count(n, "N", 1)
    cycles = count(cycles, "cycles", 1)
    r = increasing(ref_edges, "reference edges", 2)
    if r.size < cycles + 1:
        raise MeasureError(f"{r.size - 1} reference cycles given; {cycles} are needed")
    r = r[-(cycles + 1):]
    if r[0] < t[0] or r[-1] > t[-1]:
        raise MeasureError("the reference cycles reach outside the vctrl record")
    counts = edges_per_cycle(out_edges, r)
    err = detector_errors(fb_edges, r[:-1])
    dev = float(np.max(np.abs(err - err.mean())))
    mid = np.interp(0.5 * (r[:-1] + r[1:]), t, vctrl)
    move = float(mid.max() - mid.min())
    ok = bool(np.all(counts == n) and dev <= scalar(error_tol, "error_tol", nonneg=True)
              and move < scalar(vctrl_tol, "vctrl_tol", positive=True))
    return LockStatus(locked=ok, counts=counts, errors_ps=err * 1e12, error_dev_ps=dev * 1e12,
                      vctrl_move_mv=move * 1e3)


def mean_between(t, y, t0, t1) -> float:
    """Time average of y over [t0, t1] on an uneven grid (trapezoids, interpolated at the ends)."""
    t, y = trace(t, y, "y")
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if not t0 < t1:
        raise MeasureError("the averaging window is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the averaging window reaches outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def power_mw(t, i_branch, vdd, t0, t1) -> float:
    """Supply power vdd x mean drawn current over [t0, t1], in mW.

    i_branch is ngspice's branch current of the voltage source that supplies vdd: positive into its
    + terminal, so negative while it supplies. A source that absorbs power on average raises (the
    current's sign or the source is wrong).
    """
    vdd = scalar(vdd, "vdd", positive=True)
    drawn = -mean_between(t, i_branch, t0, t1)
    if drawn <= 0:
        raise MeasureError(f"the supply absorbs {-drawn:.3e} A on average: wrong sign or wrong source")
    return vdd * drawn * 1e3


def model_error_pct(e_tran, e_model, k_max: int = 30) -> float:
    """100 max_{k=1..k_max} |e_tran[k] - e_model[k]| / max_{k>=1} |e_tran[k]|.

    Both sequences are detector errors per reference cycle, k = 0 the cycle of the step. The
    normaliser is the loop's own response, not the step that injection passes straight through.
    """
    k_max = count(k_max, "k_max", 1)
    a = vector(e_tran, "e_tran", k_max + 1)
    b = vector(e_model, "e_model", k_max + 1)
    norm = np.max(np.abs(a[1:]))
    if norm == 0:
        raise MeasureError("the transistor run shows no response after the step")
    return float(100 * np.max(np.abs(a[1:k_max + 1] - b[1:k_max + 1])) / norm)


def model_agreement(e_tran_ps, e_model_ps, step_cycles, level_ps, tol_ps=1.0, before=3,
                    k_max=10) -> dict:
    """The model against a run through a whole reference sequence, step by step.

    e_tran_ps holds the run's detector error (ps) in each reference cycle and level_ps its locked
    level; e_model_ps holds the model's errors (ps) about its own lock in the same cycles, driven
    through the same reference sequence (model.zdomain.sequence_errors). step_cycles are the cycles
    in which the reference steps. A step is compared only when the `before` cycles ahead of it sit
    within +-tol_ps of level_ps. Its percentage is model_error_pct over k = 1..k_max after it, with
    the run taken about level_ps, and infinite when the run's first correction (k = 1) does not
    have the opposite sign of the step as the detector sees it (k = 0).

    Returns "pct", the worst over the compared steps (NaN when none is compared), and "steps", one
    dict a step: cycle, compared, reason, pct and sign_ok (pct and sign_ok are given for a step that
    is not compared too, as long as the run shows the step).
    """
    tran = vector(e_tran_ps, "run's detector errors", 2)
    model = vector(e_model_ps, "model's detector errors", 2)
    if model.size != tran.size:
        raise MeasureError(f"the model has {model.size} cycles and the run {tran.size}")
    level = scalar(level_ps, "level_ps")
    tol = scalar(tol_ps, "tol_ps", positive=True)
    before = count(before, "before", 1)
    k_max = count(k_max, "k_max", 1)
    cycles = vector(step_cycles, "step cycles", 1)
    if np.any(cycles != np.round(cycles)) or np.any(np.diff(cycles) <= 0):
        raise MeasureError(f"the step cycles must be whole and rising: {list(cycles)}")
    cycles = cycles.astype(int)
    ends = np.r_[cycles[1:], tran.size]
    for s, end in zip(cycles, ends):
        if s < before:
            raise MeasureError(f"the step at cycle {s} has fewer than {before} cycles before it")
        if s + k_max >= end:
            what = "the record ends" if end == tran.size else f"the next step (cycle {end}) comes"
            raise MeasureError(f"the step at cycle {s} needs {k_max} cycles after it; {what} first")

    steps = []
    for s in cycles:
        seen = tran[s:s + k_max + 1] - level
        off = np.abs(tran[s - before:s] - level)
        row = {"cycle": int(s), "compared": False, "reason": "", "pct": None, "sign_ok": None}
        if abs(seen[0]) <= tol:
            row["reason"] = f"no step seen: {seen[0]:+.3f} ps from the level at the step"
            steps.append(row)
            continue
        row["sign_ok"] = bool(np.sign(seen[1]) == -np.sign(seen[0]))
        row["pct"] = (model_error_pct(seen, model[s:s + k_max + 1], k_max) if row["sign_ok"]
                      else float("inf"))
        if np.any(off > tol):
            row["reason"] = (f"not settled: cycle {s - before + int(np.argmax(off))} sits "
                             f"{off.max():.3f} ps off the level (tolerance {tol:g} ps)")
        else:
            row["compared"] = True
            row["reason"] = "compared"
        steps.append(row)

    compared = [r["pct"] for r in steps if r["compared"]]
    return {"pct": max(compared) if compared else float("nan"), "steps": steps}


def locked_run_figures(t, vctrl, i_branch, vdd, out_edges, ref_edges, fb_edges, n, latency,
                       cycles: int = 10) -> dict[str, float]:
    """locked, power_mw, and (only when locked) spe_ps and spur_dbc, over the same last cycles.

    The cycles are the last `cycles` whole reference cycles whose injected edges, at both ends, are
    in the output record.
    """
    n = count(n, "N", 2)
    cycles = count(cycles, "cycles", 1)
    out = increasing(out_edges, "output edges", 2)
    c = locate_cycles(out, ref_edges, n, latency)
    js = np.arange(c.n_edges.size)
    js = js[c.inj[js] >= 1]
    if js.size < cycles:
        raise MeasureError(f"{js.size} whole reference cycles found; {cycles} are needed")
    js = js[-cycles:]
    r = c.ref[js[0]:js[-1] + 2]
    status = lock_status(t, vctrl, out, r, fb_edges, n, cycles)
    fig = {"locked": 1.0 if status.locked else 0.0,
           "power_mw": power_mw(t, i_branch, vdd, r[0], r[-1])}
    if status.locked:
        fig["spe_ps"] = _spe(out, c, js, n).spe_ps
        i0 = c.inj[js[0]]
        fig["spur_dbc"] = spur_dbc(out[i0:i0 + cycles * n + 1], n)
    return fig


def charge_per_cycle(t, i_branch, centres, period) -> np.ndarray:
    """Charge that a branch current carries in each window [c - period/2, c + period/2], in C.

    With vctrl held by a source, that source's branch current (positive into its + terminal) is
    the pump's net current into vctrl, so each value is the pump's net charge in one reference
    cycle (positive = net up).
    """
    t, i_branch = trace(t, i_branch, "current")
    c = increasing(centres, "window centres", 1)
    period = scalar(period, "period", positive=True)
    return np.array([mean_between(t, i_branch, x - period / 2, x + period / 2) * period for x in c])


def direction_currents(lock, up, down, lock_tol: float = 0.15) -> tuple[float, float]:
    """(Icp_up, Icp_dn): the pump's net charge per second of detector error when the up pulse is the
    wider and when the down pulse is, from three held runs, each an (error s, net charge C) pair:
    one at the lock point, one whose error lies above it (the reference first) and one below it.

        Icp_up = (Q_up - Q_lock) / (e_up - e_lock)      Icp_dn = (Q_lock - Q_down) / (e_lock - e_down)

    The lock run's net charge must lie within lock_tol of the smaller of the two charge steps from
    it (else it is not at the lock point); each current must be positive (the net charge rises with
    the error). A swapped pair (up's error not above the lock's, or down's not below) raises.
    """
    pts = {}
    for name, pair in (("lock", lock), ("up", up), ("down", down)):
        if pair is None:
            raise MeasureError(f"the {name} run is missing")
        try:
            e, q = pair
        except (TypeError, ValueError) as exc:
            raise MeasureError(f"the {name} run is not an (error, charge) pair: {pair!r}") from exc
        pts[name] = (scalar(e, f"{name} run's error"), scalar(q, f"{name} run's charge"))
    tol = scalar(lock_tol, "lock_tol", positive=True)
    (e0, q0), (eu, qu), (ed, qd) = pts["lock"], pts["up"], pts["down"]
    if not eu > e0:
        raise MeasureError(f"the up run's error {eu:.4e} s is not above the lock run's {e0:.4e} s")
    if not ed < e0:
        raise MeasureError(f"the down run's error {ed:.4e} s is not below the lock run's {e0:.4e} s")
    icp_up = (qu - q0) / (eu - e0)
    icp_dn = (q0 - qd) / (e0 - ed)
    if icp_up <= 0 or icp_dn <= 0:
        raise MeasureError(f"the net charge does not rise with the error (up {icp_up:.4e} A, "
                           f"down {icp_dn:.4e} A)")
    if abs(q0) > tol * min(abs(qu - q0), abs(q0 - qd)):
        raise MeasureError(f"the lock run's net charge {q0:.4e} C is not near zero against the "
                           f"steps to either side ({qu - q0:.4e}, {q0 - qd:.4e} C)")
    return float(icp_up), float(icp_dn)


def step_response(errors, k_step: int, before: int = 2, level=None) -> np.ndarray:
    """Detector errors from the cycle of a step on, less the locked level: `level` when given
    (the run's own locked error, e.g. its last cycles'), else their mean over the `before` cycles
    ahead of the step. e[0] is the step as the detector sees it, e[1:] the loop's own response."""
    e = vector(errors, "detector errors", 2)
    k_step = count(k_step, "k_step", 1)
    before = count(before, "before", 1)
    if k_step + 1 >= e.size:
        raise MeasureError("no cycle after the step")
    if level is not None:
        return e[k_step:] - scalar(level, "level")
    if k_step < before:
        raise MeasureError(f"{k_step} cycles before the step; {before} are needed")
    return e[k_step:] - e[k_step - before:k_step].mean()


def settled_cycle(t, vctrl, out_edges, ref_edges, fb_edges, n, cycles: int = 10) -> int | None:
    """The first reference cycle s from which the lock definition holds over cycles s ... s +
    cycles - 1 and over every later window of `cycles` cycles to the end of ref_edges; None when
    the last window is not locked."""
    r = increasing(ref_edges, "reference edges", 2)
    cycles = count(cycles, "cycles", 1)
    if r.size < cycles + 1:
        raise MeasureError(f"{r.size - 1} reference cycles given; {cycles} are needed")
    first = None
    for j in range(r.size - cycles - 1, -1, -1):
        if not lock_status(t, vctrl, out_edges, r[:j + cycles + 1], fb_edges, n, cycles).locked:
            break
        first = j
    return first


__all__ = ["LockStatus", "lock_status", "mean_between", "power_mw", "model_error_pct",
           "model_agreement", "locked_run_figures", "charge_per_cycle", "direction_currents", "step_response",
           "settled_cycle"]
