"""The band table's figures: each band code's frequency at the two ends of the lock window.

A band spans [min, max] of its two frequencies. Adjacent bands are adjacent codes (code 0 the
fastest); their overlap is the shared part of the two spans, as a share of the narrower span, and
negative for a gap. If every adjacent pair overlaps, the union of the spans has no gap whatever the
order of the codes in frequency.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, scalar, trace, vector
from .edges import diff_crossings


def band_figures(f_low, f_high, v_low: float = 0.40, v_high: float = 0.47) -> dict:
    """fmin_ghz, fmax_ghz, overlap_pct, the code pair with the least overlap, and kv per code.

    f_low[c] and f_high[c] (Hz) are code c's free-running frequencies at vreg = v_low and v_high.
    kv_per_v[c] = ln(f_high / f_low) / (v_high - v_low): the mean of (1/f) df/dv over the window,
    negative if the code runs slower at the higher supply.
    """
    lo = vector(f_low, "f_low", 2)
    hi = vector(f_high, "f_high", 2)
    if lo.size != hi.size:
        raise MeasureError(f"f_low has {lo.size} codes and f_high {hi.size}")
    if np.any(lo <= 0) or np.any(hi <= 0):
        raise MeasureError("a band frequency is zero or negative")
    v_low, v_high = scalar(v_low, "v_low"), scalar(v_high, "v_high")
    if v_low == v_high:
        raise MeasureError("the two supply points are equal")
    bottom, top = np.minimum(lo, hi), np.maximum(lo, hi)
    shared = np.minimum(top[:-1], top[1:]) - np.maximum(bottom[:-1], bottom[1:])
    narrower = np.minimum(top[:-1] - bottom[:-1], top[1:] - bottom[1:])
    if np.any(narrower <= 0):
        raise MeasureError("a band has no width: its two frequencies are equal")
    pct = 100 * shared / narrower
    worst = int(np.argmin(pct))
    return {
        "fmin_ghz": float(bottom.min() / 1e9),
        "fmax_ghz": float(top.max() / 1e9),
        "overlap_pct": float(pct[worst]),
        "worst_pair": (worst, worst + 1),
        "overlap_by_pair_pct": pct,
        "kv_per_v": np.log(hi / lo) / (v_high - v_low),
    }


def mean_between(t, v, start: float, stop: float) -> float:
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule on its grid."""
    t, v = trace(t, v)
    start, stop = scalar(start, "start"), scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4e}..{stop:.4e} s is empty or outside the record")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (stop - start))


def segment_frequency(t, vp, vn, vreg, start: float, stop: float, skip: int = 1,
                      min_periods: int = 2, hysteresis: float = 0.05) -> dict:
    """Free-running frequency of a differential line inside [start, stop] after a band change.

    The rising crossings of vp - vn inside the window are taken. The first one ends the period cut
    by the change, so with skip = 0 the count starts there; each further skip drops one whole
    period of settling. At least `min_periods` whole periods must remain. vreg's mean is taken
    over exactly the periods used.
    Returns f (Hz), vreg (V) and the periods (s).
    """
    edges = diff_crossings(t, vp, vn, "rise", hysteresis)
    e = edges[(edges >= start) & (edges <= stop)][skip:]
    if e.size - 1 < min_periods:
        raise MeasureError(f"{max(e.size - 1, 0)} whole periods in {start:.4e}..{stop:.4e} s after "
                           f"dropping {skip} edges; {min_periods} are needed")
    return {"f": float((e.size - 1) / (e[-1] - e[0])), "vreg": mean_between(t, vreg, e[0], e[-1]),
            "periods": np.diff(e)}


def window_ends(vctrl, vreg, f, ends=(0.40, 0.47), reach: float = 0.01) -> dict:
    """One band code's frequency and kv where vreg equals each end of the lock window.

    vctrl[k], vreg[k] and f[k] are three or more held points (any order). ln f is fitted by a
    quadratic in vctrl, and vreg by a line in vctrl; each end's vctrl is where that line meets the
    end. kv = (1/f) df/dvctrl is the quadratic's slope there. An end farther than `reach` outside
    the held vctrl values raises instead of extrapolating.
    """
    vc, vr, fr = vector(vctrl, "vctrl", 3), vector(vreg, "vreg", 3), vector(f, "f", 3)
    if not vc.size == vr.size == fr.size:
        raise MeasureError(f"vctrl, vreg and f have {vc.size}, {vr.size} and {fr.size} values")
    if np.any(fr <= 0):
        raise MeasureError("a frequency is zero or negative")
    if np.unique(vc).size < 3:
        raise MeasureError("three different vctrl values are needed")
    slope, offset = np.polyfit(vc, vr, 1)
    if slope <= 0:
        raise MeasureError("vreg does not rise with vctrl")
    q = np.polyfit(vc, np.log(fr), 2)
    dq = np.polyder(q)
    out = {"vctrl": [], "f": [], "kv": []}
    for end in ends:
        v = (scalar(end, "window end") - offset) / slope
        if v < vc.min() - reach or v > vc.max() + reach:
            raise MeasureError(f"vreg = {end} V needs vctrl = {v:.4f} V, outside the held "
                               f"{vc.min():.4f}..{vc.max():.4f} V by more than {reach} V")
        out["vctrl"].append(float(v))
        out["f"].append(float(np.exp(np.polyval(q, v))))
        out["kv"].append(float(np.polyval(dq, v)))
    return {k: np.array(v) for k, v in out.items()}


__all__ = ["band_figures", "mean_between", "segment_frequency", "window_ends"]
