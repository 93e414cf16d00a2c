"""Edges of sampled waveforms: threshold crossings, periods, frequency, duty cycle, pulse widths.

ngspice writes transient results on an uneven time grid; every crossing here is found by linear
interpolation between the two samples that straddle the threshold, on the grid as written.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, increasing, scalar, trace


def crossings(t, v, level, edge: str = "rise", hysteresis: float = 0.0) -> np.ndarray:
    """Times at which v crosses `level` in the direction `edge` ("rise" or "fall").

    With hysteresis h, a rising edge counts only when v goes from below level - h/2 to above
    level + h/2 (a Schmitt trigger), so ringing inside that band makes one edge, not several; its
    time is the last crossing of `level` itself before v leaves the band. An edge already under way
    when the record starts is not counted. No crossing gives an empty array: the measurements that
    need edges raise on too few.
    """
    t, v = trace(t, v)
    level = scalar(level, "level")
    h = scalar(hysteresis, "hysteresis", nonneg=True) / 2
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    state = np.zeros(v.size, dtype=np.int8)
    state[v > level + h] = 1
    state[v < level - h] = -1
    known = np.flatnonzero(state)
    if known.size < 2:
        return np.empty(0)
    s = state[known]
    m = np.flatnonzero((s[:-1] == -1) & (s[1:] == 1))
    lo, hi = known[m], known[m + 1]
    j = lo.copy()
    # Where samples lie between the last low and the first high one, take the last upward
    # crossing of the level itself (always present: v[lo] < level < v[hi]).
    for q in np.flatnonzero(hi - lo > 1):
        a, b = lo[q], hi[q]
        seg = v[a:b + 1]
        up = np.flatnonzero((seg[:-1] < level) & (seg[1:] >= level))
        j[q] = a + up[-1]
    return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def diff_crossings(t, vp, vn, edge: str = "rise", hysteresis: float = 0.0) -> np.ndarray:
    """Times at which vp - vn crosses zero: a rising edge is vp rising through vn."""
    t, vp = trace(t, vp, "vp")
    _, vn = trace(t, vn, "vn")
    return crossings(t, vp - vn, 0.0, edge, hysteresis)


def periods(edge_times) -> np.ndarray:
    """Intervals between successive edges (at least one)."""
    return np.diff(increasing(edge_times, "edge times", 2))


def frequency(edge_times, min_periods: int = 2) -> float:
    """Mean frequency of an edge train: whole periods over the time they span."""
    e = increasing(edge_times, "edge times", 2)
    if e.size - 1 < min_periods:
        raise MeasureError(f"{e.size - 1} whole periods found; at least {min_periods} are needed")
    return (e.size - 1) / (e[-1] - e[0])


def duty_cycle(rise_times, fall_times) -> float:
    """Share of each period spent high, over every whole period that starts on a rising edge.

    Each period runs from one rising edge to the next and must hold exactly one falling edge.
    """
    r = increasing(rise_times, "rising edges", 2)
    f = increasing(fall_times, "falling edges", 1)
    k = np.searchsorted(f, r[:-1], side="right")
    n_fall = np.searchsorted(f, r[1:], side="left") - k
    if np.any(n_fall != 1):
        raise MeasureError("a period between two rising edges holds no falling edge, or several")
    high = f[k] - r[:-1]
    return float(high.sum() / (r[-1] - r[0]))


def pulse_widths(rise_times, fall_times) -> tuple[np.ndarray, np.ndarray]:
    """Start times and widths of the high pulses: each rise with the first fall after it.

    A rise followed by another rise before any fall is malformed and raises; a last rise whose
    fall is past the record is dropped.
    """
    r = increasing(rise_times, "rising edges", 1)
    f = increasing(fall_times, "falling edges", 0)
    k = np.searchsorted(f, r, side="right")
    done = k < f.size
    if np.any(~done[:-1]) or (r.size > 1 and np.any(f[k[:-1]] >= r[1:])):
        raise MeasureError("a rising edge is followed by another rising edge before any fall")
    r, k = r[done], k[done]
    if r.size == 0:
        raise MeasureError("no pulse ends inside the record")
    return r, f[k] - r


def kv_per_volt(v1, f1, v2, f2) -> float:
    """Oscillator gain kv = (1/f) df/dv over [v1, v2], as ln(f2/f1) / (v2 - v1), in 1/V.

    The logarithmic form is the exact mean of (1/f) df/dv over the interval and does not depend on
    the order of the two points.
    """
    v1, v2 = scalar(v1, "v1"), scalar(v2, "v2")
    f1, f2 = scalar(f1, "f1", positive=True), scalar(f2, "f2", positive=True)
    if v1 == v2:
        raise MeasureError("kv needs two different control voltages")
    return float(np.log(f2 / f1) / (v2 - v1))


__all__ = ["crossings", "diff_crossings", "periods", "frequency", "duty_cycle", "pulse_widths",
           "kv_per_volt"]
