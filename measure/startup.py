"""Start-up (design review R9) and reference-loss (R10) measurements.

Start-up: after the line's reset is released, does the counter's fbdiv start toggling, and does the
ring run differentially? A pseudo-differential ring can instead latch in common mode: each stage's
two sides sit at the same level (1,0,1,0 with p = n) and nothing toggles, or both sides move
together. Either shows as out_p and out_n staying within `tol` of each other for longer than a line
period, which is what `longest_equal` measures.

Reference loss: when ref stops, the missing-edge detector's ref_ok must fall, the line must keep
running (edges in every window), the pump's up and dn must stay low, and the output must never run
faster than its locked frequency.

Times are seconds; edge lists are increasing times from measure.edges.crossings.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, increasing, scalar, trace
from .cycles import edges_per_cycle
from .edges import crossings, diff_crossings, periods


def first_after(edges, t0) -> float | None:
    """The first edge strictly after t0, or None when there is none."""
    e = increasing(edges, "edge times", 0)
    t0 = scalar(t0, "t0")
    later = e[e > t0]
    return float(later[0]) if later.size else None


def longest_equal(t, vp, vn, tol, t0, t1) -> tuple[float, float]:
    """Longest interval inside [t0, t1] in which |vp - vn| < tol: (duration, start).

    The interval's ends are interpolated where |vp - vn| crosses tol; an interval that reaches t0
    or t1 is cut there. (0.0, t0) when the two are never that close.
    """
    t, vp = trace(t, vp, "vp")
    _, vn = trace(t, vn, "vn")
    tol = scalar(tol, "tol", positive=True)
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if not t0 < t1:
        raise MeasureError("the window is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the window reaches outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    dv = vp - vn
    g = np.concatenate(([np.interp(t0, t, dv)], dv[inside], [np.interp(t1, t, dv)]))
    g = np.abs(g) - tol          # < 0 where the two sides are equal
    close = g < 0
    if not close.any():
        return 0.0, t0
    # boundaries of each run of close samples, interpolated to where g crosses 0
    edges = np.diff(close.astype(np.int8))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1))
    if close[0]:
        starts.insert(0, 0)
    if close[-1]:
        ends.append(close.size - 1)

    def cross(i, j):  # time where g crosses 0 between samples i and j
        return tt[i] + (0 - g[i]) * (tt[j] - tt[i]) / (g[j] - g[i])

    best, where = 0.0, t0
    for a, b in zip(starts, ends):
        ta = tt[a] if a == 0 else cross(a - 1, a)
        tb = tt[b] if b == close.size - 1 else cross(b, b + 1)
        if tb - ta > best:
            best, where = float(tb - ta), float(ta)
    return best, where


@dataclass(frozen=True)
class Startup:
    """The start-up figures of one run (see startup_figures)."""
    first_fbdiv: float | None   # first fbdiv rising edge after the release, minus the release (s)
    fbdiv_toggles: bool         # it rose within `within` of the release and fell after it
    fbdiv_rises: int            # fbdiv rising edges after the release
    line_hz: float | None       # from out_p - out_n's rising zero crossings after the release
    edges_per_fbdiv: np.ndarray  # line edges in each whole fbdiv cycle (N when the count is right)
    equal_s: float              # longest time out_p and out_n stay within tol after the release
    equal_at: float             # where that interval starts (absolute time)
    differential: bool          # the line runs (>= 3 differential edges) and equal_s < one period


def startup_figures(t, fbdiv, out_p, out_n, t_release, fbdiv_level, line_level,
                    within: float = 128e-9, tol_frac: float = 0.1, t_end=None) -> Startup:
    """Start-up figures after the line's reset is released at t_release.

    fbdiv_level: its logic threshold (vdd / 2); line_level: the line's swing (vreg), which sets
    the differential hysteresis (0.1 x) and the equal-level tolerance (tol_frac x). The latch test
    runs from t_release to t_end (the record's end by default). A line with fewer than three
    differential rising edges has no period: it is not running, so it is not differential.
    """
    t, fb = trace(t, fbdiv, "fbdiv")
    _, vp = trace(t, out_p, "out_p")
    _, vn = trace(t, out_n, "out_n")
    t_rel = scalar(t_release, "t_release")
    lvl = scalar(fbdiv_level, "fbdiv_level", positive=True)
    sw = scalar(line_level, "line_level", positive=True)
    within = scalar(within, "within", positive=True)
    t_end = t[-1] if t_end is None else scalar(t_end, "t_end")
    if not t[0] <= t_rel < t_end <= t[-1]:
        raise MeasureError("the release lies outside the record or after its end")
    rise = crossings(t, fb, lvl, "rise", hysteresis=0.1 * lvl)
    fall = crossings(t, fb, lvl, "fall", hysteresis=0.1 * lvl)
    rise = rise[(rise > t_rel) & (rise <= t_end)]
    first = first_after(rise, t_rel)
    toggles = bool(first is not None and first - t_rel <= within
                   and first_after(fall, first) is not None)
    line = diff_crossings(t, vp, vn, "rise", hysteresis=0.1 * sw)
    line = line[(line > t_rel) & (line <= t_end)]
    line_hz = None
    if line.size >= 3:
        line_hz = float(1.0 / np.median(periods(line)))
    per_fb = edges_per_cycle(line, rise) if rise.size >= 2 else np.empty(0, dtype=int)
    eq, at = longest_equal(t, vp, vn, tol_frac * sw, t_rel, t_end)
    diff = bool(line_hz is not None and eq < 1.0 / line_hz)
    return Startup(first_fbdiv=None if first is None else first - t_rel, fbdiv_toggles=toggles,
                   fbdiv_rises=int(rise.size), line_hz=line_hz, edges_per_fbdiv=per_fb,
                   equal_s=eq, equal_at=at, differential=diff)


def window_counts(edges, t0, t1, width) -> np.ndarray:
    """Edges in each whole window [t0 + k width, t0 + (k+1) width) that ends by t1."""
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    width = scalar(width, "width", positive=True)
    n = int(np.floor((t1 - t0) / width + 1e-9))
    if n < 1:
        raise MeasureError("no whole window fits between t0 and t1")
    bounds = t0 + width * np.arange(n + 1)
    return edges_per_cycle(increasing(edges, "edge times", 0), bounds)


def max_between(t, v, t0, t1) -> float:
    """Largest value of v over [t0, t1] (the ends interpolated)."""
    t, v = trace(t, v, "v")
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if not t0 < t1:
        raise MeasureError("the window is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the window reaches outside the record")
    inside = v[(t > t0) & (t < t1)]
    ends = max(np.interp(t0, t, v), np.interp(t1, t, v))
    return float(max(ends, inside.max()) if inside.size else ends)


@dataclass(frozen=True)
class RefLoss:
    """The reference-loss figures of one run (see refloss_figures)."""
    last_ref: float               # last reference edge (either direction)
    trip: float | None            # ref_ok's first fall after it, minus it (s); None: it never fell
    counts: np.ndarray            # output rising edges in each window after the trip
    line_runs: bool               # every window holds at least one edge
    line_hz: float | None         # output frequency over the windows (None: fewer than 3 edges)
    up_max: float                 # largest up and dn after the trip (+ grace)
    dn_max: float
    pump_off: bool                # both stay below half the logic level
    vctrl_drift: float            # vctrl at last_ref + span minus vctrl at last_ref (V)
    vctrl_drift_after_trip: float  # vctrl at last_ref + span minus vctrl at the trip (V)
    vctrl_min: float              # least and largest vctrl over [last_ref, last_ref + span] (V)
    vctrl_max: float


def refloss_figures(t, ref, ref_ok, out, up, dn, vctrl, logic_level, span: float = 100e-9,
                    window: float = 4e-9, grace: float = 0.1e-9) -> RefLoss:
    """Reference-loss figures. ref, ref_ok, out, up, dn are logic signals on logic_level (vdd).

    The last reference edge is its last crossing of logic_level / 2 either way; the record must
    reach span after it. Windows of `window` run from ref_ok's fall to last_ref + span; up and dn
    are watched from the fall + grace (the clear's own gate delays) to the same end.
    """
    t, ref = trace(t, ref, "ref")
    lvl = scalar(logic_level, "logic_level", positive=True)
    span = scalar(span, "span", positive=True)
    h = 0.1 * lvl
    re = np.concatenate((crossings(t, ref, lvl / 2, "rise", h),
                         crossings(t, ref, lvl / 2, "fall", h)))
    if re.size == 0:
        raise MeasureError("the reference has no edge in the record")
    last = float(re.max())
    end = last + span
    if end > t[-1]:
        raise MeasureError(f"the record ends {(end - t[-1]) * 1e9:.3f} ns before last ref + span")
    _, ok = trace(t, ref_ok, "ref_ok")
    _, o = trace(t, out, "out")
    _, u = trace(t, up, "up")
    _, d = trace(t, dn, "dn")
    _, vc = trace(t, vctrl, "vctrl")
    f = first_after(crossings(t, ok, lvl / 2, "fall", h), last)
    vc_end = float(np.interp(end, t, vc))
    drift = vc_end - float(np.interp(last, t, vc))
    vmin, vmax = -max_between(t, -vc, last, end), max_between(t, vc, last, end)
    if f is None or f >= end:
        return RefLoss(last, None, np.empty(0, dtype=int), False, None, np.nan, np.nan, False,
                       drift, np.nan, vmin, vmax)
    oe = crossings(t, o, lvl / 2, "rise", h)
    counts = window_counts(oe, f, end, window)
    runs = bool(np.all(counts > 0))
    after = oe[(oe >= f) & (oe <= end)]
    hz = float((after.size - 1) / (after[-1] - after[0])) if after.size >= 3 else None
    um = max_between(t, u, f + grace, end)
    dm = max_between(t, d, f + grace, end)
    return RefLoss(last, f - last, counts, runs, hz, um, dm, bool(um < lvl / 2 and dm < lvl / 2),
                   drift, vc_end - float(np.interp(f, t, vc)), vmin, vmax)


@dataclass(frozen=True)
class FrequencyChange:
    """The output's frequency over a reference loss, against the locked frequency (see
    frequency_change)."""
    change: np.ndarray     # relative change of each window, (f - f_locked) / f_locked
    starts: np.ndarray     # each window's first edge (s)
    fastest: float         # the largest change, signed (> 0: faster than locked)
    slowest: float         # the least change, signed


def frequency_change(edges, f_locked, t0, t1, count) -> FrequencyChange:
    """The output's frequency over every run of `count` periods whose edges lie in [t0, t1].

    Windows start at every edge: f = count / (t[k + count] - t[k]). A stalled line shows as a
    long window and so a negative change. Fewer than count + 1 edges in [t0, t1] raises.
    """
    e = increasing(edges, "edge times", 0)
    f0 = scalar(f_locked, "f_locked", positive=True)
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    if not t0 < t1:
        raise MeasureError("the window is empty")
    count = int(count)
    if count < 1:
        raise MeasureError("count must be at least one period")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < count + 1:
        raise MeasureError(f"{e.size} edges in the window; {count + 1} are needed")
    f = count / (e[count:] - e[:-count])
    change = f / f0 - 1.0
    return FrequencyChange(change, e[:-count], float(change.max()), float(change.min()))


__all__ = ["first_after", "longest_equal", "Startup", "startup_figures", "window_counts",
           "max_between", "RefLoss", "refloss_figures", "FrequencyChange", "frequency_change"]
