"""The window bench's measurements (design review R1): runts, narrowest pulses, the PFD's net pulse,
output edges between injected edges.

Waveforms are ngspice's, on the uneven time grid as written; between two samples a waveform is taken
as a straight line. Line errors (t_fb - t_ref at the mux input) are cycles.detector_errors.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, increasing, scalar, trace, vector
from .edges import crossings


def _window(t: np.ndarray, t0, t1) -> tuple[float, float]:
    t0 = float(t[0]) if t0 is None else scalar(t0, "t0")
    t1 = float(t[-1]) if t1 is None else scalar(t1, "t1")
    if not t0 < t1:
        raise MeasureError("the window is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("the window reaches outside the record")
    return t0, t1


def _clip(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The waveform on [t0, t1], with points interpolated at both ends."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tt, vv


def runts(t, v, low, high, t0=None, t1=None) -> np.ndarray:
    """Times of the runt pulses in [t0, t1]: excursions that cross one of the levels low < high
    but not the other and come back.

    A pulse from below `low` that rises above it and falls below it again without passing `high`
    is a runt, and so is a dip from above `high` that does not reach `low`. Returned: the time each
    runt crosses its level on the way out. An excursion cut by the window's start or end is not
    judged. A full-swing edge never counts, however fast.
    """
    t, v = trace(t, v)
    low, high = scalar(low, "low"), scalar(high, "high")
    if not low < high:
        raise MeasureError(f"the low level {low} is not below the high level {high}")
    t0, t1 = _window(t, t0, t1)
    tt, vv = _clip(t, v, t0, t1)
    zone = np.where(vv < low, -1, np.where(vv > high, 1, 0))
    # runs of equal zone: start index and zone of each
    starts = np.flatnonzero(np.concatenate(([True], zone[1:] != zone[:-1])))
    z = zone[starts]
    out = []
    for k in range(1, z.size - 1):
        if z[k] == 0 and z[k - 1] == z[k + 1] != 0:
            i = starts[k]                      # first sample inside the band
            level = low if z[k - 1] < 0 else high
            a, b = i - 1, i                    # the level is crossed between samples a and b
            out.append(tt[a] + (level - vv[a]) * (tt[b] - tt[a]) / (vv[b] - vv[a]))
    return np.asarray(out, dtype=float)


def pulses(t, v, level, hysteresis=0.0, t0=None, t1=None) -> tuple[np.ndarray, np.ndarray]:
    """Start times and widths of the pulses, high and low, lying whole inside [t0, t1].

    Edges are crossings of `level` with hysteresis (edges.crossings); a pulse is the time between
    two successive edges. Fewer than two edges in the window raises.
    """
    t, v = trace(t, v)
    t0, t1 = _window(t, t0, t1)
    up = crossings(t, v, level, "rise", hysteresis)
    dn = crossings(t, v, level, "fall", hysteresis)
    times = np.concatenate((up, dn))
    sign = np.concatenate((np.ones(up.size), -np.ones(dn.size)))
    keep = (times >= t0) & (times <= t1)
    times, sign = times[keep], sign[keep]
    order = np.argsort(times, kind="stable")
    times, sign = times[order], sign[order]
    if times.size < 2:
        raise MeasureError(f"{times.size} edges in the window; a pulse needs two")
    if np.any(sign[1:] == sign[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return times[:-1], np.diff(times)


def narrowest_pulse(t, v, level, hysteresis=0.0, t0=None, t1=None) -> tuple[float, float]:
    """Width and start time of the narrowest pulse, high or low, lying whole inside [t0, t1]."""
    start, w = pulses(t, v, level, hysteresis, t0, t1)
    k = int(np.argmin(w))
    return float(w[k]), float(start[k])


def time_above(t, v, level, t0, t1) -> float:
    """Time that v spends above `level` in [t0, t1] (exact for straight lines between samples)."""
    t, v = trace(t, v)
    level = scalar(level, "level")
    t0, t1 = _window(t, t0, t1)
    tt, vv = _clip(t, v, t0, t1)
    ta, tb, va, vb = tt[:-1], tt[1:], vv[:-1] - level, vv[1:] - level
    dt = tb - ta
    both = (va > 0) & (vb > 0)
    cross = (va > 0) != (vb > 0)
    total = float(dt[both].sum())
    if np.any(cross):
        a, b, d = va[cross], vb[cross], dt[cross]
        frac = a / (a - b)                     # where the line meets the level, from the left
        total += float(np.sum(np.where(b > 0, (1 - frac) * d, frac * d)))
    return total


@dataclass(frozen=True)
class NetPulses:
    """The PFD around each reference edge: high times (s) of up and dn, their difference, and
    whether both were low at both ends of the window (a pulse cut by the window is not whole)."""
    up: np.ndarray
    dn: np.ndarray
    net: np.ndarray
    whole: np.ndarray


def pfd_net_pulses(t, up, dn, ref_edges, level, half_window) -> NetPulses:
    """High time of up minus high time of dn in [r - half_window, r + half_window] for each
    reference edge r (up leads when the reference leads: net > 0 = line slow)."""
    t, up = trace(t, up, "up")
    _, dn = trace(t, dn, "dn")
    r = increasing(ref_edges, "reference edges", 1)
    level = scalar(level, "level")
    hw = scalar(half_window, "half_window", positive=True)
    if r.size > 1 and np.min(np.diff(r)) < 2 * hw:
        raise MeasureError("the windows of successive reference edges overlap")
    u, d, whole = [], [], []
    for x in r:
        a, b = x - hw, x + hw
        u.append(time_above(t, up, level, a, b))
        d.append(time_above(t, dn, level, a, b))
        ends = [np.interp(y, t, s) for y in (a, b) for s in (up, dn)]
        whole.append(all(e < level for e in ends))
    u, d = np.asarray(u), np.asarray(d)
    return NetPulses(up=u, dn=d, net=u - d, whole=np.asarray(whole))


def injected_edges(out_edges, marks, ref_edges) -> np.ndarray:
    """For each reference edge: the first output edge after the first mark at or after it.

    The mark is the edge that shows where the injected edge left the mux (stage 1's output falling:
    before it the mux may be stalled, so the output edge that follows it is the injected one). A
    reference edge with no mark, or no output edge after its mark, raises.
    """
    out = increasing(out_edges, "output edges", 1)
    m = increasing(marks, "marks", 1)
    r = increasing(ref_edges, "reference edges", 1)
    i = np.searchsorted(m, r, side="left")
    if np.any(i >= m.size):
        raise MeasureError("a reference edge has no mark after it")
    j = np.searchsorted(out, m[i], side="right")
    if np.any(j >= out.size):
        raise MeasureError("a mark has no output edge after it")
    return out[j]


def edges_between(out_edges, injected) -> np.ndarray:
    """Output edges in each interval [injected[k], injected[k+1]): each reference cycle's count."""
    out = increasing(out_edges, "output edges", 1)
    inj = increasing(injected, "injected edges", 2)
    return np.diff(np.searchsorted(out, inj, side="left"))


def worst_deviation(a, b) -> float:
    """The value of a - b with the largest magnitude (its sign kept)."""
    a = vector(a, "a", 1)
    b = vector(b, "b", 1)
    if a.size != b.size:
        raise MeasureError(f"a has {a.size} values, b {b.size}")
    d = a - b
    return float(d[int(np.argmax(np.abs(d)))])


def slot_edges(selp_rise, selp_fall, seln_rise, seln_fall,
               max_skew: float = 50e-12) -> tuple[np.ndarray, np.ndarray]:
    """The select slot's openings and closings from both select lines (design review R21).

    The mux passes the reference only once sel_p is high and sel_n low, so a slot opens at the
    later of sel_p's rise and sel_n's fall and closes at the earlier of sel_p's fall and sel_n's
    rise. Each sel_p edge is paired with the nearest sel_n edge of the opposite sense; a sel_p edge
    with no partner within max_skew, or a partner taken twice, raises.
    """
    pr = increasing(selp_rise, "sel_p rising edges", 1)
    pf = increasing(selp_fall, "sel_p falling edges", 1)
    nr = increasing(seln_rise, "sel_n rising edges", 1)
    nf = increasing(seln_fall, "sel_n falling edges", 1)
    max_skew = scalar(max_skew, "max_skew", positive=True)

    def paired(a, b, pick, what):
        out, used = [], set()
        for x in a:
            i = int(np.argmin(np.abs(b - x)))
            if abs(b[i] - x) > max_skew:
                raise MeasureError(f"no {what} within {max_skew * 1e12:.1f} ps of {x:.6e} s")
            if i in used:
                raise MeasureError(f"the {what} at {b[i]:.6e} s pairs with two edges")
            used.add(i)
            out.append(pick(x, b[i]))
        return np.asarray(out)

    opens = paired(pr, nf, max, "sel_n falling edge")
    closes = paired(pf, nr, min, "sel_n rising edge")
    return opens, closes


def slot_margins(slot_open, slot_close, fb_rise, fb_fall, s1_rise, s1_fall) -> dict[str, np.ndarray]:
    """The select slot's four margins for each slot that opens (design review R2), in seconds.

    Edge lists are increasing times: the slot's opening and closing (sel_p), fb_p's rising and
    falling edges at the mux input, stage 1's output s1p rising and falling. For a slot opening at
    o and closing at c (the first close after o):
      open_after   o minus the first s1p rise after the fb_p fall that precedes o (that edge has
                   left stage 1 when the slot opens);
      open_before  the first fb_p rise after that fall minus o (the line's own edge is still to
                   come);
      close_after  c minus the first s1p fall after o (the injected edge has left stage 1);
      close_before the first fb_p fall after c minus c (the injected edge has not come back).
    A slot that never closes, or an edge that the record lacks, raises.
    """
    so = increasing(slot_open, "slot openings", 1)
    sc = increasing(slot_close, "slot closings", 1)
    fr = increasing(fb_rise, "fb rising edges", 1)
    ff = increasing(fb_fall, "fb falling edges", 1)
    s1r = increasing(s1_rise, "s1 rising edges", 1)
    s1f = increasing(s1_fall, "s1 falling edges", 1)

    def first_after(e, x, what):
        later = e[e > x]
        if later.size == 0:
            raise MeasureError(f"no {what} after {x:.6e} s")
        return float(later[0])

    out = {k: [] for k in ("open_after", "open_before", "close_after", "close_before")}
    for o in so:
        c = first_after(sc, o, "slot closing")
        before = ff[ff < o]
        if before.size == 0:
            raise MeasureError(f"no fb falling edge before the slot at {o:.6e} s")
        f = float(before[-1])
        out["open_after"].append(o - first_after(s1r, f, "s1 rising edge"))
        out["open_before"].append(first_after(fr, f, "fb rising edge") - o)
        out["close_after"].append(c - first_after(s1f, o, "s1 falling edge"))
        out["close_before"].append(first_after(ff, c, "fb falling edge") - c)
    return {k: np.asarray(v) for k, v in out.items()}


__all__ = ["runts", "pulses", "narrowest_pulse", "time_above", "NetPulses", "pfd_net_pulses",
           "injected_edges", "edges_between", "worst_deviation", "slot_edges", "slot_margins"]
