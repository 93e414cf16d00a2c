"""The pump's measurements: up/down match over a vctrl sweep, and the steering pairs' hand-over."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, vector


@dataclass
class Match:
    ratio: float      # I_up/I_dn - 1 of largest magnitude over the sweep
    ratio_at: float   # the vctrl where it is
    dump: float       # dump - vctrl of largest magnitude over the sweep, V


def worst_signed(values, labels) -> tuple[float, object]:
    """The value of largest magnitude, with its sign, and its label."""
    v = vector(values, "values")
    if len(labels) != v.size:
        raise MeasureError(f"{v.size} values but {len(labels)} labels")
    k = int(np.argmax(np.abs(v)))
    return float(v[k]), labels[k]


def match_worst(iup, idn, dump_minus_vctrl, vctrl) -> Match:
    """Worst I_up/I_dn - 1 and dump - vctrl over one sweep; both currents must be positive."""
    u = vector(iup, "iup")
    d = vector(idn, "idn", u.size)
    dv = vector(dump_minus_vctrl, "dump - vctrl", u.size)
    vc = vector(vctrl, "vctrl", u.size)
    if not (d.size == dv.size == vc.size == u.size):
        raise MeasureError(f"sweep lengths differ: {u.size}, {d.size}, {dv.size}, {vc.size}")
    if np.any(u <= 0) or np.any(d <= 0):
        raise MeasureError("a current is zero or of the wrong sign (up sources, dn sinks)")
    r = u / d - 1
    k = int(np.argmax(np.abs(r)))
    j = int(np.argmax(np.abs(dv)))
    return Match(float(r[k]), float(vc[k]), float(dv[j]))


def both_off(t, ia, ib, level: float, t0: float, t1: float, step: float = 0.05e-12) -> float:
    """Time within [t0, t1] during which both switch currents are below level in magnitude."""
    tt = vector(t, "t", 2)
    a = vector(ia, "ia", tt.size)
    b = vector(ib, "ib", tt.size)
    if not (a.size == b.size == tt.size):
        raise MeasureError(f"lengths differ: t {tt.size}, ia {a.size}, ib {b.size}")
    if np.any(np.diff(tt) <= 0):
        raise MeasureError("time is not increasing")
    if not (level > 0 and t1 > t0):
        raise MeasureError(f"bad level {level} or window [{t0}, {t1}]")
    if t0 < tt[0] or t1 > tt[-1]:
        raise MeasureError(f"window [{t0}, {t1}] is outside the waveform [{tt[0]}, {tt[-1]}]")
    g = np.arange(t0, t1, step)
    off = (np.abs(np.interp(g, tt, a)) < level) & (np.abs(np.interp(g, tt, b)) < level)
    return float(np.count_nonzero(off) * step)


def excursion(t, v, t_edge: float, before: float, after: float) -> float:
    """The signed largest move of v from its value `before` ahead of t_edge, up to `after` past it."""
    tt = vector(t, "t", 2)
    vv = vector(v, "v", tt.size)
    if vv.size != tt.size:
        raise MeasureError(f"lengths differ: t {tt.size}, v {vv.size}")
    t0, t1 = t_edge - before, t_edge + after
    if t0 < tt[0] or t1 > tt[-1] or before < 0 or after <= 0:
        raise MeasureError(f"window [{t0}, {t1}] is outside the waveform or empty")
    base = float(np.interp(t0, tt, vv))
    sel = (tt >= t0) & (tt <= t1)
    d = np.concatenate([vv[sel], [np.interp(t1, tt, vv)]]) - base
    k = int(np.argmax(np.abs(d)))
    return float(d[k])
