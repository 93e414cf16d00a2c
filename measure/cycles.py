"""Measurements made once per reference cycle of the MDLL.

Edge lists are times of rising edges (seconds), from one run:
  ref_edges  the reference edge that is injected, at the point the bench taps (ref_p at the mux
             input, or the reference buffer's input);
  fb_edges   fb_p at the mux input: the line's own edge, the N-th of which the mux discards;
  out_edges  the output clock (ring out_p or out_buffer out).
`latency` is the time from a reference edge to the output edge it injects (two stage delays, plus
the output buffer for `out`), and the bench must know it to within a quarter of a line period. A
guess off by a quarter to three quarters of a period raises; one off by a whole period picks the
neighbouring edge, which the edges alone can't reveal (the static phase error then reads about
1/(N - 1) of its value), so the bench takes the latency from its own deck, not from a guess.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, count, flat, increasing, scalar, trace, vector


def ref_period(ref_edges) -> float:
    """Mean reference period over the edges given."""
    r = increasing(ref_edges, "reference edges", 2)
    return float((r[-1] - r[0]) / (r.size - 1))


def edges_per_cycle(out_edges, ref_edges) -> np.ndarray:
    """Number of output rising edges in each reference cycle [r_j, r_j+1)."""
    out = increasing(out_edges, "output edges", 0)
    r = increasing(ref_edges, "reference edges", 2)
    return np.diff(np.searchsorted(out, r, side="left"))


def edges_per_injection(out_edges, ref_edges, latency, period) -> np.ndarray:
    """Number of output rising edges in each reference cycle, the cycles split half a line period
    before each injected edge (at ref + latency - period / 2).

    Split at ref + latency itself, an injected edge that comes a fraction of a picosecond early
    falls in the cycle before, which then reads N + 1 and its own N - 1 with no edge lost.
    """
    lat = scalar(latency, "latency", nonneg=True)
    per = scalar(period, "line period", positive=True)
    r = increasing(ref_edges, "reference edges", 2)
    return edges_per_cycle(out_edges, r + lat - 0.5 * per)


def detector_errors(fb_edges, ref_edges) -> np.ndarray:
    """Detector error at each reference edge: t(fb_p) - t(ref), with the fb_p edge nearest to it.

    Positive when the line's own edge comes after the reference edge (the line is slow; the pump
    raises vctrl). A reference edge more than half a line period outside the fb_p record raises.
    """
    fb = increasing(fb_edges, "fb edges", 2)
    r = increasing(ref_edges, "reference edges", 1)
    half = 0.5 * float(np.median(np.diff(fb)))
    if r[0] < fb[0] - half or r[-1] > fb[-1] + half:
        raise MeasureError("a reference edge lies outside the fb edge record")
    i = np.clip(np.searchsorted(fb, r), 1, fb.size - 1)
    before, after = fb[i - 1], fb[i]
    nearest = np.where(r - before <= after - r, before, after)
    return nearest - r


@dataclass(frozen=True)
class Cycles:
    """Reference cycles located in the output edge train.

    ref[j] injects out_edges[inj[j]]; cycle j holds out_edges[inj[j]:inj[j+1]], so there is one
    cycle fewer than reference edges. `n_edges[j]` counts the output edges of cycle j.
    """
    ref: np.ndarray
    inj: np.ndarray
    n_edges: np.ndarray


def locate_cycles(out_edges, ref_edges, n, latency) -> Cycles:
    """Find the injected output edge of each reference edge: the one nearest to t_ref + latency.

    Reference edges whose injected edge would fall outside the output record are left out. An
    injected edge farther than a quarter of the line period (T_ref / N) from t_ref + latency
    raises: the latency is wrong or the line is not injected.
    """
    out = increasing(out_edges, "output edges", 2)
    r = increasing(ref_edges, "reference edges", 2)
    n = count(n, "N", 1)
    latency = scalar(latency, "latency")
    quarter = ref_period(r) / n / 4
    target = r + latency
    keep = (target >= out[0] - quarter) & (target <= out[-1] + quarter)
    r, target = r[keep], target[keep]
    if r.size < 2:
        raise MeasureError("fewer than two reference edges inject an edge inside the output record")
    i = np.clip(np.searchsorted(out, target), 1, out.size - 1)
    inj = np.where(target - out[i - 1] <= out[i] - target, i - 1, i)
    miss = np.abs(out[inj] - target)
    if np.any(miss > quarter):
        raise MeasureError(f"no output edge within T/4 of t_ref + latency (worst {miss.max():.3e} s)")
    return Cycles(ref=r, inj=inj, n_edges=np.diff(inj))


def _whole_cycles(c: Cycles, n: int, cycles: int | None, need_previous: bool) -> np.ndarray:
    """Indices j of the cycles to use: the last `cycles` (or all), each holding exactly N edges."""
    js = np.arange(c.n_edges.size)
    if need_previous:
        js = js[c.inj[js] >= 1]
    if cycles is not None:
        cycles = count(cycles, "cycles", 1)
        if js.size < cycles:
            raise MeasureError(f"{js.size} whole reference cycles found; {cycles} are needed")
        js = js[-cycles:]
    if js.size == 0:
        raise MeasureError("no whole reference cycle in the record")
    _check_counts(c, js, n)
    return js


def _check_counts(c: Cycles, js: np.ndarray, n: int) -> None:
    bad = js[c.n_edges[js] != n]
    if bad.size:
        raise MeasureError(f"reference cycle {bad[0]} holds {c.n_edges[bad[0]]} output edges, not N = {n}")


@dataclass(frozen=True)
class StaticPhaseError:
    spe_ps: float           # mean over the cycles of |injected period - mean of the other N - 1|
    signed_ps: float        # mean of (injected period - mean of the others): negative = ref early
    per_cycle_ps: np.ndarray


def static_phase_error(out_edges, ref_edges, n, latency, cycles: int | None = None) -> StaticPhaseError:
    """Static phase error from the output edges: |injected period - mean of the other N - 1 periods|.

    The injected period ends on the injected edge; the other N - 1 are the periods between the
    injected edge and the last edge before the next one. Averaged over the last `cycles` whole
    reference cycles (all when None). It is the locked run's figure only when the run is locked.
    """
    n = count(n, "N", 2)
    out = increasing(out_edges, "output edges", 2)
    c = locate_cycles(out, ref_edges, n, latency)
    return _spe(out, c, _whole_cycles(c, n, cycles, need_previous=True), n)


def _spe(out: np.ndarray, c: Cycles, js: np.ndarray, n: int) -> StaticPhaseError:
    _check_counts(c, js, n)
    d = np.empty(js.size)
    for q, j in enumerate(js):
        i0 = c.inj[j]
        p_inj = out[i0] - out[i0 - 1]
        others = np.diff(out[i0:i0 + n])
        d[q] = p_inj - others.mean()
    return StaticPhaseError(spe_ps=float(np.abs(d).mean() * 1e12), signed_ps=float(d.mean() * 1e12),
                            per_cycle_ps=d * 1e12)


def grid_errors(out_edges, ref_edges, n, latency, t_ref=None, cycles: int | None = None) -> np.ndarray:
    """Each output edge's error against the ideal grid anchored to its reference edge.

    For the k-th edge of cycle j (k = 0 the injected edge): t - (t_ref,j + latency + k T_ref / N),
    with T_ref the nominal reference period if given, else the mean of the reference edges. Returns
    an array (cycles x N). Runs compared with each other must use the same latency and T_ref.
    """
    n = count(n, "N", 1)
    out = increasing(out_edges, "output edges", 2)
    c = locate_cycles(out, ref_edges, n, latency)
    js = _whole_cycles(c, n, cycles, need_previous=False)
    tr = ref_period(ref_edges) if t_ref is None else scalar(t_ref, "t_ref", positive=True)
    k = np.arange(n)
    idx = c.inj[js][:, None] + k[None, :]
    return out[idx] - (c.ref[js][:, None] + scalar(latency, "latency") + k[None, :] * tr / n)


def dj_pp_ps(*error_sets) -> float:
    """Peak-to-peak of the edge errors of all the sets together (e.g. crest and trough), in ps."""
    if not error_sets:
        raise MeasureError("no edge errors given")
    parts = []
    for q, e in enumerate(error_sets):
        parts.append(flat(e, f"edge error set {q}", 1))
    a = np.concatenate(parts)
    return float((a.max() - a.min()) * 1e12)


def injected_period_errors(out_edges, ref_edges, n, latency) -> np.ndarray:
    """For each reference edge after the first: the injected period that ends on its injected edge
    less the mean of the N - 1 periods of the cycle before it (s, signed; negative = ref early).

    The same quantity as static_phase_error's, paired the other way round, so that a record that
    ends just after an injected edge yields it. Every cycle used must hold exactly N edges.
    """
    n = count(n, "N", 2)
    out = increasing(out_edges, "output edges", 2)
    c = locate_cycles(out, ref_edges, n, latency)
    js = np.arange(c.n_edges.size)
    _check_counts(c, js, n)
    d = np.empty(js.size)
    for q, j in enumerate(js):
        i1 = c.inj[j + 1]
        d[q] = (out[i1] - out[i1 - 1]) - np.diff(out[c.inj[j]:i1]).mean()
    return d


def high_in_windows(t, v, starts, ends, level) -> np.ndarray:
    """1 for each window [starts[j], ends[j]] in which v rises above level at any sample, else 0.

    Reads a digital decision that is valid only for part of a cycle (an arbiter's output that the
    detector clears again), one value a window. A window outside the record raises.
    """
    t, v = trace(t, v)
    a = vector(starts, "window starts", 1)
    b = vector(ends, "window ends", 1)
    level = scalar(level, "level")
    if a.size != b.size:
        raise MeasureError(f"{a.size} window starts but {b.size} ends")
    if np.any(b <= a):
        raise MeasureError("a window ends before it starts")
    if a.min() < t[0] or b.max() > t[-1]:
        raise MeasureError("a window reaches outside the record")
    out = np.empty(a.size, dtype=int)
    for j, (x, y) in enumerate(zip(a, b)):
        inside = (t >= x) & (t <= y)
        out[j] = int(np.any(v[inside] > level))
    return out


def edge_delays(from_edges, to_edges, max_delay) -> np.ndarray:
    """For each edge of from_edges, the delay to the first edge of to_edges after it, for those
    whose next edge comes within max_delay (a latency from a clock edge to an output it sets).

    No such pair raises.
    """
    a = increasing(from_edges, "edges", 1)
    b = increasing(to_edges, "following edges", 1)
    max_delay = scalar(max_delay, "max_delay", positive=True)
    i = np.searchsorted(b, a, side="right")
    ok = i < b.size
    d = b[i[ok]] - a[ok]
    d = d[d <= max_delay]
    if d.size == 0:
        raise MeasureError(f"no edge follows another within {max_delay:.3e} s")
    return d


def paired_difference_ps(errors_a, errors_b) -> float:
    """Largest |a - b| between two sets of edge errors taken edge by edge (same shape), in ps:
    the same edges at the ripple's crest and trough, or two cycles of one window."""
    if errors_a is None or errors_b is None:
        raise MeasureError("an edge error set is missing")
    a, b = np.asarray(errors_a), np.asarray(errors_b)
    if a.shape != b.shape:
        raise MeasureError(f"edge error sets of shapes {a.shape} and {b.shape} can't be paired")
    a, b = flat(a, "edge errors a", 1), flat(b, "edge errors b", 1)
    return float(np.abs(a - b).max() * 1e12)


__all__ = ["ref_period", "edges_per_cycle", "edges_per_injection", "detector_errors", "Cycles", "locate_cycles",
           "StaticPhaseError", "static_phase_error", "grid_errors", "dj_pp_ps",
           "injected_period_errors", "high_in_windows", "edge_delays", "paired_difference_ps"]
