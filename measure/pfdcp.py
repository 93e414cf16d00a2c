"""Detector-and-pump measurements: edges at the mux and at the detector's inputs, decisions,
charges, thresholds, pump nulls and the search that brackets them, the trim search and the static
phase error.

Offsets are fb - ref at the mux inputs (positive: the line's edge after the reference edge).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, increasing, scalar, trace, vector
from .edges import crossings


@dataclass(frozen=True)
class CycleEdges:
    """Edges of each measured cycle: the reference edge and the line's edge that the mux discards
    (both at the mux inputs), the line's last natural edge before them, and the mux output edges
    that the reference edge and the natural edge make."""
    ref: np.ndarray
    fb: np.ndarray
    natural: np.ndarray
    ref_out: np.ndarray
    natural_out: np.ndarray

    @property
    def offset(self) -> np.ndarray:
        return self.fb - self.ref

    @property
    def ref_delay(self) -> np.ndarray:
        return self.ref_out - self.ref

    @property
    def fb_delay(self) -> np.ndarray:
        return self.natural_out - self.natural

    @property
    def branch(self) -> np.ndarray:
        """Delay through the mux's reference branch less that through its fb branch."""
        return self.ref_delay - self.fb_delay


def _first(edges: np.ndarray, t0: float, t1: float, what: str) -> float:
    sel = edges[(edges >= t0) & (edges < t1)]
    if sel.size == 0:
        raise MeasureError(f"no {what} between {t0 * 1e9:.4f} and {t1 * 1e9:.4f} ns")
    return float(sel[0])


def cycle_edges(t, ref_p, ref_n, fb_p, fb_n, out_p, out_n, starts, period,
                hysteresis: float) -> CycleEdges:
    """Find each cycle's edges. Edge times are differential crossings (p - n rising through 0);
    out_p is the mux output that rises as its inputs' p side rises.

    starts: a time before each cycle's reference edge, at most half a line period before it;
    period: the line period. A cycle whose edges are missing raises.
    """
    t, ref_p = trace(t, ref_p, "ref_p")
    period = scalar(period, "period", positive=True)
    starts = increasing(starts, "cycle starts", 1)
    names = ("ref_n", "fb_p", "fb_n", "out_p", "out_n")
    waves = [trace(t, w, n)[1] for w, n in zip((ref_n, fb_p, fb_n, out_p, out_n), names)]
    ref_n, fb_p, fb_n, out_p, out_n = waves
    ref_e = crossings(t, ref_p - ref_n, 0.0, "rise", hysteresis)
    fb_e = crossings(t, fb_p - fb_n, 0.0, "rise", hysteresis)
    out_e = crossings(t, out_p - out_n, 0.0, "rise", hysteresis)
    cols: list[list[float]] = [[], [], [], [], []]
    for k, s in enumerate(starts):
        r = _first(ref_e, s, s + period, f"reference edge in cycle {k}")
        near = fb_e[np.abs(fb_e - r) < period / 2]
        if near.size != 1:
            raise MeasureError(f"cycle {k}: {near.size} line edges within half a period of the "
                               "reference edge, one is needed")
        f = float(near[0])
        nat = _first(fb_e, f - 1.5 * period, f - 0.5 * period, f"natural line edge in cycle {k}")
        r_out = _first(out_e, r, r + period / 2, f"mux output edge after the reference in cycle {k}")
        n_out = _first(out_e, nat, nat + period / 2, f"mux output edge after the line in cycle {k}")
        for col, v in zip(cols, (r, f, nat, r_out, n_out)):
            col.append(v)
    return CycleEdges(*(np.array(c) for c in cols))


def edge_delays(t, a, b, starts, span, level: float, hysteresis: float) -> np.ndarray:
    """For each start: the delay from a's first rising edge in [start, start + span) to b's next
    rising edge."""
    t, a = trace(t, a, "a")
    _, b = trace(t, b, "b")
    starts = increasing(starts, "starts", 1)
    span = scalar(span, "span", positive=True)
    ea = crossings(t, a, level, "rise", hysteresis)
    eb = crossings(t, b, level, "rise", hysteresis)
    out = []
    for s in starts:
        x = _first(ea, s, s + span, "edge of a")
        out.append(_first(eb, x, x + span, "edge of b") - x)
    return np.array(out)


def edge_counts(t, v, bounds, level: float, hysteresis: float) -> np.ndarray:
    """Rising edges of v in each window [bounds[k], bounds[k + 1])."""
    t, v = trace(t, v)
    b = increasing(bounds, "window bounds", 2)
    e = crossings(t, v, level, "rise", hysteresis)
    return np.diff(np.searchsorted(e, b))


def decisions(t, v, times, high: float, strict: bool = True) -> np.ndarray:
    """Logic levels of v at the given times: 1 above 80% of high, 0 below 20%. A level between
    raises, or with strict false (an arbiter read at its threshold) counts as 1 above half."""
    t, v = trace(t, v)
    times = vector(times, "sample times", 1)
    high = scalar(high, "logic high", positive=True)
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a sample time lies outside the record")
    x = np.interp(times, t, v) / high
    bad = np.flatnonzero((x > 0.2) & (x < 0.8))
    if bad.size and strict:
        raise MeasureError(f"undecided level {x[bad[0]]:.2f} of high at {times[bad[0]] * 1e9:.4f} ns")
    return (x >= 0.5).astype(int)


def charges(t, i, bounds) -> np.ndarray:
    """Integral of i over each window [bounds[k], bounds[k + 1])."""
    t, i = trace(t, i, "current")
    b = increasing(bounds, "window bounds", 2)
    if b[0] < t[0] or b[-1] > t[-1]:
        raise MeasureError("a charge window lies outside the record")
    grid = np.union1d(t, b)
    ig = np.interp(grid, t, i)
    cum = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (ig[1:] + ig[:-1]) / 2)])
    return np.diff(np.interp(b, grid, cum))


def threshold(x, decision, rising: bool = True) -> tuple[float, float]:
    """Bracket (lo, hi) of the offset where a decision flips: 0 below and 1 above it (rising),
    or 1 below and 0 above (not rising). Both sides must be seen, and no decision may contradict
    another."""
    x = vector(x, "offsets", 2)
    dec = vector(decision, "decisions", 2)
    if x.size != dec.size:
        raise MeasureError("offsets and decisions differ in length")
    if not np.all((dec == 0) | (dec == 1)):
        raise MeasureError("decisions must be 0 or 1")
    one = dec == (1 if rising else 0)
    if one.all() or not one.any():
        raise MeasureError("every decision is the same: the threshold is not bracketed")
    lo, hi = float(x[~one].max()), float(x[one].min())
    if lo >= hi:
        raise MeasureError(f"decisions contradict each other between {lo * 1e12:.3f} and "
                           f"{hi * 1e12:.3f} ps")
    return lo, hi


def null_offset(x, q) -> tuple[float, float]:
    """The offset where a straight line through (x, q) crosses zero, and its slope (> 0)."""
    x = vector(x, "offsets", 2)
    q = vector(q, "charges", 2)
    if x.size != q.size:
        raise MeasureError("offsets and charges differ in length")
    if np.ptp(x) <= 0:
        raise MeasureError("the offsets are all equal: no slope")
    slope, icpt = np.polyfit(x, q, 1)
    if not slope > 0:
        raise MeasureError(f"the charge does not rise with the offset (slope {slope:.3e})")
    return float(-icpt / slope), float(slope)


@dataclass(frozen=True)
class TrimResult:
    """Where the sign search on bb ends: it steps from `start` towards the arbiter's threshold
    and, once its step reverses, dithers between `codes` (two neighbours). `at_end` means it ran
    into an end code instead."""
    codes: tuple[int, int]
    at_end: bool
    path: tuple[int, ...]


def trim_search(null, thr: float, start: int = 0, lowest: int = -64, highest: int = 63) -> TrimResult:
    """The trim as the sign search finds it: with the loop locked at null(code), bb is 1 (the
    reference first) when null(code) > thr, which steps the code down, else up."""
    thr = scalar(thr, "threshold")
    code = start
    path = [code]
    last = 0
    for _ in range(highest - lowest + 2):
        n = scalar(null(code), f"null at code {code}")
        step = -1 if n > thr else 1
        if last and step != last:
            pair = sorted((code, path[-2]))
            return TrimResult((pair[0], pair[1]), False, tuple(path))
        nxt = code + step
        if nxt < lowest or nxt > highest:
            return TrimResult((code, code), True, tuple(path))
        last = step
        code = nxt
        path.append(code)
    raise MeasureError("the trim search did not end")


def worst(values, labels) -> tuple[float, object]:
    """The value of largest magnitude (sign kept) and its label."""
    v = vector(values, "values", 1)
    if len(labels) != v.size:
        raise MeasureError("values and labels differ in length")
    k = int(np.argmax(np.abs(v)))
    return float(v[k]), labels[k]


def detector_edges(t, ref_p, ref_n, fb_p, fb_n, starts, period,
                   hysteresis: float) -> tuple[np.ndarray, np.ndarray]:
    """The reference edge and the line's edge at the detector's inputs in each cycle: the first
    reference edge (ref_p - ref_n rising through 0) within a line period after the cycle's start,
    and the one line edge (fb_p - fb_n rising) within half a line period of it. A cycle without
    them, or with two line edges that near, raises."""
    t, ref_p = trace(t, ref_p, "ref_p")
    period = scalar(period, "period", positive=True)
    starts = increasing(starts, "cycle starts", 1)
    ref_n, fb_p, fb_n = (trace(t, w, n)[1] for w, n in zip((ref_n, fb_p, fb_n),
                                                           ("ref_n", "fb_p", "fb_n")))
    ref_e = crossings(t, ref_p - ref_n, 0.0, "rise", hysteresis)
    fb_e = crossings(t, fb_p - fb_n, 0.0, "rise", hysteresis)
    refs, fbs = [], []
    for k, s in enumerate(starts):
        r = _first(ref_e, s, s + period, f"reference edge in cycle {k}")
        near = fb_e[np.abs(fb_e - r) < period / 2]
        if near.size != 1:
            raise MeasureError(f"cycle {k}: {near.size} line edges within half a period of the "
                               "reference edge, one is needed")
        refs.append(r)
        fbs.append(float(near[0]))
    return np.array(refs), np.array(fbs)


@dataclass(frozen=True)
class NullBracket:
    """The pump's null bracketed by two measured cycles, one on each side: (x_lo, q_lo) with a
    negative charge and (x_hi, q_hi) with a positive one. null is where each side's own secant
    (slope_lo, slope_hi) crosses zero, the mean of the two, kept between the two cycles. Two
    cycles whose charges contradict each other by less than half the bracket width (a negative
    charge up to that far beyond a positive one: the charge's repeatability) bracket the null
    between them too (x_lo > x_hi then)."""
    x_lo: float
    q_lo: float
    x_hi: float
    q_hi: float
    slope_lo: float
    slope_hi: float
    null: float

    @property
    def width(self) -> float:
        return abs(self.x_hi - self.x_lo)


def _side_slope(x: np.ndarray, q: np.ndarray, inner: float, apart: float) -> float | None:
    """The secant through the point of one side nearest the other side (x nearest `inner`) and
    the next nearest at least `apart` from it in offset (cycles closer than that differ by little
    more than their repeatability), or None where the side has no such pair."""
    if x.size == 0:
        return None
    order = np.argsort(np.abs(x - inner))
    a = order[0]
    for b in order[1:]:
        dx = x[a] - x[b]
        if abs(dx) >= apart:
            return float((q[a] - q[b]) / dx)
    return None


def null_search(x, q, width: float, slope_guess: float,
                limit: float) -> tuple[NullBracket | None, list[float]]:
    """One step of the search for the offset where the charge a cycle is zero (the charge rises
    with the offset). From the cycles measured so far (offsets x, charges q, in any order):
    either the bracket, once a cycle on each side lies within `width` of the other, or the
    offsets to run next. Each side extrapolates to zero along its own slope (the secant through
    its point nearest the other side and the next at least width/2 from it), so unequal slopes on
    the two sides do not bias the search; where the two sides' estimates differ by more than
    width/2 (a curve steeper or flatter at the null than on its sides), the next cycles go where
    the secant across the bracket crosses zero. A side slope that does not rise is not used.
    Raises where the charge falls with the offset (one side only), where the cycles contradict
    each other by more than width/2 (a negative charge beyond a positive one), or where the null
    lies beyond +-limit."""
    x = vector(x, "offsets", 1)
    q = vector(q, "charges", 1)
    if x.size != q.size:
        raise MeasureError("offsets and charges differ in length")
    width = scalar(width, "bracket width", positive=True)
    slope_guess = scalar(slope_guess, "slope guess", positive=True)
    limit = scalar(limit, "offset limit", positive=True)
    neg, pos = q < 0, q >= 0
    xn, qn, xp, qp = x[neg], q[neg], x[pos], q[pos]
    if xn.size and xp.size:
        i, j = int(np.argmax(xn)), int(np.argmin(xp))
        a, b = float(xn[i]), float(xp[j])
        if a >= b:
            if a - b > width / 2:
                raise MeasureError(f"the charge is not monotonic: negative at {a * 1e12:.2f} ps, "
                                   f"positive at {b * 1e12:.2f} ps")
            across = float((qp[j] - qn[i]) / (b - a)) if b != a else slope_guess
            return NullBracket(a, float(qn[i]), b, float(qp[j]), abs(across), abs(across),
                               0.5 * (a + b)), []
        across = float((qp[j] - qn[i]) / (b - a))
        s_lo = _side_slope(xn, qn, b, width / 2)
        s_hi = _side_slope(xp, qp, a, width / 2)
        s_lo = s_lo if s_lo is not None and s_lo > 0 else None
        s_hi = s_hi if s_hi is not None and s_hi > 0 else None
        s_lo = s_lo or s_hi or across
        s_hi = s_hi or s_lo
        e_lo = min(max(a - qn[i] / s_lo, a), b)
        e_hi = min(max(b - qp[j] / s_hi, a), b)
        if b - a <= width:
            return NullBracket(a, float(qn[i]), b, float(qp[j]), s_lo, s_hi,
                               0.5 * (e_lo + e_hi)), []
        m = 0.5 * (e_lo + e_hi) if abs(e_lo - e_hi) <= width / 2 else a - qn[i] / across
        m = min(max(m, a + width / 2), b - width / 2)
        return None, [m - 0.4 * width, m + 0.4 * width]
    # one side only: extrapolate from the point nearest the null along that side's slope, and
    # run a point beyond the estimate as well, so that the next run crosses
    if xn.size:
        i = int(np.argmax(xn))
        s1 = _side_slope(xn, qn, xn[i], width / 2)
        x1, q1, step = float(xn[i]), float(qn[i]), 1.0
    else:
        i = int(np.argmin(xp))
        s1 = _side_slope(xp, qp, xp[i], width / 2)
        x1, q1, step = float(xp[i]), float(qp[i]), -1.0
    if s1 is not None and not s1 > 0:
        # a flat or noisy stretch next to the null: the side's slope from its farthest cycle
        k = int(np.argmax(np.abs((xn if xn.size else xp) - x1)))
        xf, qf = (xn[k], qn[k]) if xn.size else (xp[k], qp[k])
        s1 = float((q1 - qf) / (x1 - xf))
        if not s1 > 0:
            raise MeasureError(f"the charge does not rise with the offset (slope {s1:.3e} A) "
                               f"and does not cross zero")
    e = x1 - q1 / (s1 or slope_guess)
    if abs(e) > limit:
        raise MeasureError(f"the null lies beyond +-{limit * 1e12:.0f} ps (estimated at "
                           f"{e * 1e12:.1f} ps): it cannot be bracketed")
    return None, [e - 0.4 * step * width, e + 0.4 * step * width, e + step * 3 * width]
