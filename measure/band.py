"""The band table's figures: each band code's frequency at the two ends of the lock window.

A band spans [min, max] of its two frequencies. Adjacent bands are adjacent codes (code 0 the
fastest); their overlap is the shared part of the two spans, as a share of the narrower span, and
negative for a gap. If every adjacent pair overlaps, the union of the spans has no gap whatever the
order of the codes in frequency.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, scalar, vector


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


__all__ = ["band_figures"]
