"""Figures that the model bench takes from block runs: input charge, capacitance from an AC current,
settling time, and the band table's fit.

Band table. A band bit switches a capacitor onto every stage node; an off bit still leaves part of
its capacitor through the off switch, so the bits do not weigh exactly 1, 2, 4, 8, 16. The line's
period at one vctrl is taken as a polynomial in the bank's effective load X:

    T(code) = t0 + a X + g X^2,   X(code) = sum_k bit_k(code) x_k

The unit weights x_k (in seconds, a = 1) come from many codes at one vctrl; at every other vctrl a
few codes give t0, a and g for the same x_k. The fit's error is the largest relative difference
between fitted and measured periods.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ._checks import MeasureError, count, increasing, scalar, trace, vector
from .loop import mean_between

BITS = 5


def edge_charges(t, i, window_up, window_down) -> tuple[float, float]:
    """Charge (C) that current i delivers in each of two time windows (t0, t1)."""
    t, i = trace(t, i, "current")
    out = []
    for w in (window_up, window_down):
        t0, t1 = scalar(w[0], "window start"), scalar(w[1], "window end")
        out.append(mean_between(t, i, t0, t1) * (t1 - t0))
    return out[0], out[1]


def charge_capacitance(q_up, q_down, swing) -> float:
    """Charge over swing (F) of an input swung up and back down: the mean of the two charges.

    The two must have opposite signs (the input takes charge going up and returns it going down)
    and agree within a factor of 1.5; anything else is not a capacitive input.
    """
    q_up, q_down = scalar(q_up, "q_up"), scalar(q_down, "q_down")
    swing = scalar(swing, "swing", positive=True)
    if q_up <= 0 or q_down >= 0:
        raise MeasureError(f"charges {q_up:.3e} C up and {q_down:.3e} C down are not a capacitive load")
    if max(q_up, -q_down) > 1.5 * min(q_up, -q_down):
        raise MeasureError(f"charges up {q_up:.3e} C and down {-q_down:.3e} C differ by more than 1.5x")
    return 0.5 * (q_up - q_down) / swing


def capacitance_from_ac(freq, current, f0, volts: float = 1.0) -> float:
    """C = Im(I) / (2 pi f0 V) at f0 from an AC current into a node driven by V volts AC.

    ngspice's i(V) of the driving source is the current into its + terminal, so a capacitive load
    reads with a negative imaginary part; the sign is taken as it comes from the load's side.
    """
    f = increasing(freq, "frequency", 2)
    z = np.asarray(current)
    if z.shape != f.shape or not np.iscomplexobj(z) or not np.all(np.isfinite(z)):
        raise MeasureError("the AC current must be complex, finite and as long as the frequency axis")
    f0 = scalar(f0, "f0", positive=True)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the AC sweep")
    im = np.interp(np.log(f0), np.log(f), -z.imag)
    c = im / (2 * np.pi * f0 * scalar(volts, "volts", positive=True))
    if c <= 0:
        raise MeasureError(f"the node reads {c:.3e} F: not a capacitive load")
    return float(c)


def settling_time(t, v, t0, t1, final, tol) -> float:
    """Time from t0 until v stays within tol of final up to t1 (s).

    Raises when v is outside the band at t1 (it has not settled in the record).
    """
    t, v = trace(t, v, "v")
    t0, t1 = scalar(t0, "t0"), scalar(t1, "t1")
    final, tol = scalar(final, "final"), scalar(tol, "tol", positive=True)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("the settling window reaches outside the record")
    inside = (t >= t0) & (t <= t1)
    tt, err = t[inside], np.abs(v[inside] - final)
    if np.interp(t1, t, np.abs(v - final)) > tol:
        raise MeasureError(f"v is still {np.interp(t1, t, v) - final:+.3e} from its final value at the window's end")
    out = np.flatnonzero(err > tol)
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i + 1 >= tt.size:
        raise MeasureError("v leaves the band at the window's end")
    # interpolate where |v - final| comes back to tol
    a, b = err[i], err[i + 1]
    return float(tt[i] + (a - tol) / (a - b) * (tt[i + 1] - tt[i]) - t0)


def _bits(codes: np.ndarray) -> np.ndarray:
    return ((codes[:, None] >> np.arange(BITS)[None, :]) & 1).astype(float)


@dataclass(frozen=True)
class BandFit:
    units: np.ndarray                  # x_k (s), bits 0..4
    levels: np.ndarray                 # vctrl of each fitted level, rising
    coefs: np.ndarray                  # (t0, a, g) at each level
    error: float                       # largest |T_fit - T| / T over every measured point

    def period(self, code: int, level_index: int) -> float:
        x = float((_bits(np.array([code])) @ self.units)[0])
        t0, a, g = self.coefs[level_index]
        return t0 + a * x + g * x * x

    def table(self, codes=range(32)) -> np.ndarray:
        """Frequency (Hz) at every code (rows) and level (columns)."""
        return np.array([[1 / self.period(c, j) for j in range(self.levels.size)] for c in codes])


def _codes(codes, name: str) -> np.ndarray:
    c = vector(codes, name, 1)
    if np.any(c != np.round(c)) or np.any(c < 0) or np.any(c > 2 ** BITS - 1):
        raise MeasureError(f"{name} must be integers 0..{2 ** BITS - 1}")
    return c.astype(int)


def fit_band_table(dense_level, dense_codes, dense_periods, sparse, iterations: int = 300) -> BandFit:
    """Fit the band table (see the module text).

    dense_codes/dense_periods: many codes at dense_level, every bit set alone at least once and code 0;
    sparse: {level: (codes, periods)} with three or more distinct codes each.
    """
    dense_level = scalar(dense_level, "dense level")
    dc = _codes(dense_codes, "dense codes")
    dp = vector(dense_periods, "dense periods", 1)
    if dp.size != dc.size:
        raise MeasureError("dense codes and periods differ in length")
    if np.any(dp <= 0):
        raise MeasureError("a period is zero or negative")
    if 0 not in dc or any((1 << k) not in dc for k in range(BITS)):
        raise MeasureError("the dense codes must hold 0 and every single bit")
    if np.unique(dc).size < BITS + 3:
        raise MeasureError(f"the dense codes must hold at least {BITS + 3} distinct codes")
    b = _bits(dc)
    unit = dp[dc == 0].mean()
    y = dp / unit

    def residual(p):
        xs = b @ p[1:1 + BITS]
        return p[0] + xs + p[-1] * xs ** 2 - y

    p = np.concatenate(([1.0], [y[dc == (1 << k)].mean() - 1 for k in range(BITS)], [0.0]))
    damping = 1e-3
    cost = np.sum(residual(p) ** 2)
    for _ in range(count(iterations, "iterations")):
        xs = b @ p[1:1 + BITS]
        jac = np.column_stack([np.ones_like(xs), b * (1 + 2 * p[-1] * xs)[:, None], xs ** 2])
        a_mat = jac.T @ jac
        step = np.linalg.solve(a_mat + damping * np.diag(np.diag(a_mat)), -jac.T @ residual(p))
        trial = np.sum(residual(p + step) ** 2)
        if trial < cost:
            p, cost, damping = p + step, trial, damping / 3
        else:
            damping *= 5
        if damping > 1e12:
            break
    x = p[1:1 + BITS] * unit
    levels = {dense_level: (dc, dp)}
    for lv, (codes, periods) in sparse.items():
        c = _codes(codes, f"codes at {lv}")
        p = vector(periods, f"periods at {lv}", 1)
        if p.size != c.size or np.unique(c).size < 3:
            raise MeasureError(f"the level {lv} needs three or more distinct codes with a period each")
        if np.any(p <= 0):
            raise MeasureError("a period is zero or negative")
        levels[scalar(lv, "level")] = (c, p)
    order = sorted(levels)
    coefs, worst = [], 0.0
    for lv in order:
        c, p = levels[lv]
        xs = _bits(c) @ x / unit
        a_mat = np.column_stack([np.ones_like(xs), xs, xs ** 2])
        cf = np.linalg.lstsq(a_mat, p / unit, rcond=None)[0]
        worst = max(worst, float(np.max(np.abs(a_mat @ cf - p / unit) / (p / unit))))
        coefs.append(cf * np.array([unit, 1.0, 1 / unit]))
    coefs = np.array(coefs)
    if np.any(coefs[:, 0] <= 0) or np.any(coefs[:, 1] <= 0):
        raise MeasureError("the fitted band table has a non-physical period law")
    return BandFit(units=x, levels=np.array(order), coefs=coefs, error=worst)


__all__ = ["mean_between", "edge_charges", "charge_capacitance", "capacitance_from_ac",
           "settling_time", "BandFit", "fit_band_table"]
