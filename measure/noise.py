"""Noise measurements: integrating a noise density, rms jitter from phase noise, and the impulse
sensitivity function (ISF) of the line from charge kicks.

ngspice's transient devices are silent: a jitter figure built from these is an estimate from
simulated sensitivities and device noise, and is reported as one.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, increasing, scalar, vector


def _powerlaw_at(f: np.ndarray, s: np.ndarray, x: float) -> float:
    i = int(np.clip(np.searchsorted(f, x), 1, f.size - 1))
    fa, fb, sa, sb = f[i - 1], f[i], s[i - 1], s[i]
    if sa > 0 and sb > 0:
        return float(sa * (x / fa) ** (np.log(sb / sa) / np.log(fb / fa)))
    return float(sa + (sb - sa) * (x - fa) / (fb - fa))


def integrate_psd(f, s, f1, f2) -> float:
    """Integral of a one-sided density s(f) from f1 to f2, taking s as a power law between points.

    A power law between points integrates 1/f^k slopes exactly from a few points a decade; a
    segment with a zero end falls back to a trapezoid. f1 and f2 must lie inside the data.
    """
    f = increasing(f, "f", 2)
    s = vector(s, "s", 2)
    if s.size != f.size:
        raise MeasureError(f"s has {s.size} points but f has {f.size}")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if np.any(s < 0):
        raise MeasureError("a noise density is negative")
    f1, f2 = scalar(f1, "f1", positive=True), scalar(f2, "f2", positive=True)
    if not f1 < f2:
        raise MeasureError("f1 must be below f2")
    if f1 < f[0] * (1 - 1e-12) or f2 > f[-1] * (1 + 1e-12):
        raise MeasureError(f"[{f1:g}, {f2:g}] Hz reaches outside the data [{f[0]:g}, {f[-1]:g}] Hz")
    f1, f2 = max(f1, f[0]), min(f2, f[-1])
    inside = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inside], [f2]))
    ss = np.concatenate(([_powerlaw_at(f, s, f1)], s[inside], [_powerlaw_at(f, s, f2)]))
    fa, fb, sa, sb = ff[:-1], ff[1:], ss[:-1], ss[1:]
    total = 0.0
    for a, b, ya, yb in zip(fa, fb, sa, sb):
        if ya > 0 and yb > 0:
            r = np.log(b / a)
            k = np.log(yb / ya) / r + 1          # exponent of f in the integral
            total += ya * a * (r if abs(k) < 1e-9 else ((b / a) ** k - 1) / k)
        else:
            total += 0.5 * (ya + yb) * (b - a)
    return float(total)


def jitter_rms_s(f, l_dbc_hz, f0, f1, f2) -> float:
    """Integrated rms jitter (seconds) from single-sideband phase noise L(f) in dBc/Hz.

    sigma_phi^2 = 2 int_f1^f2 10^(L/10) df (both sidebands), sigma_t = sigma_phi / (2 pi f0).
    """
    l_dbc_hz = vector(l_dbc_hz, "L(f)", 2)
    f0 = scalar(f0, "f0", positive=True)
    var = 2 * integrate_psd(f, 10 ** (l_dbc_hz / 10), f1, f2)
    return float(np.sqrt(var) / (2 * np.pi * f0))


def kick_phase_shift(kicked_edges, free_edges, t_after) -> float:
    """Phase shift (rad) that a charge kick left on the line: -2 pi <t_kicked - t_free> / T.

    Compares the two runs' edges after t_after (the kick plus its settling), each kicked edge with
    the nearest free-running one; a kick that delays the edges is a negative phase shift. T is the
    free run's mean period.
    """
    k = increasing(kicked_edges, "kicked edges", 1)
    fr = increasing(free_edges, "free-running edges", 3)
    t_after = scalar(t_after, "t_after")
    period = float(np.median(np.diff(fr)))
    k = k[(k > t_after) & (k <= fr[-1] + period / 2)]
    if k.size == 0:
        raise MeasureError("no kicked edge after t_after inside the free-running record")
    i = np.clip(np.searchsorted(fr, k), 1, fr.size - 1)
    nearest = np.where(k - fr[i - 1] <= fr[i] - k, fr[i - 1], fr[i])
    dt = k - nearest
    if np.any(np.abs(dt) >= period / 2):
        raise MeasureError("a kicked edge is half a period or more from every free-running edge")
    return float(-2 * np.pi * dt.mean() / period)


def isf(phase_shift, dq, q_max):
    """ISF value(s) from kicks: Gamma = dphi q_max / dq (dphi in rad, dq the kick's charge)."""
    dq = scalar(dq, "dq")
    if dq == 0:
        raise MeasureError("the kick's charge is zero")
    q_max = scalar(q_max, "q_max", positive=True)
    if np.ndim(phase_shift) == 0:
        return scalar(phase_shift, "phase shift") * q_max / dq
    return vector(phase_shift, "phase shifts", 1) * q_max / dq


def isf_stats(x, gamma) -> tuple[float, float]:
    """(rms, dc) of an ISF sampled at phases x in [0, 1) of one period (uneven spacing allowed).

    rms includes the dc part: Gamma_rms^2 = mean of Gamma^2 over the period (trapezoids, wrapped).
    """
    x = increasing(x, "phase positions", 3)
    g = vector(gamma, "gamma", 3)
    if g.size != x.size:
        raise MeasureError(f"gamma has {g.size} values but x has {x.size}")
    if x[0] < 0 or x[-1] >= 1:
        raise MeasureError("phase positions must lie in [0, 1)")
    xx = np.append(x, x[0] + 1)
    gg = np.append(g, g[0])
    w = np.diff(xx)
    dc = float(np.sum(0.5 * (gg[1:] + gg[:-1]) * w))
    ms = float(np.sum(0.5 * (gg[1:] ** 2 + gg[:-1] ** 2) * w))
    return float(np.sqrt(ms)), dc


def kick_phase_shifts(kicked_edges, free_edges, kick_times, settle) -> np.ndarray:
    """Phase shift (rad) of each of several kicks in one run, against a run without kicks.

    Kick i's shift is the total shift after it (edges from kick_times[i] + settle up to the next
    kick) minus the total after the kick before; the total before the first kick (the edges in the
    three periods before it) is the zero. Each window must hold an edge.
    """
    k = increasing(kicked_edges, "kicked edges", 2)
    fr = increasing(free_edges, "free-running edges", 3)
    times = increasing(kick_times, "kick times", 1)
    settle = scalar(settle, "settle", nonneg=True)
    period = float(np.median(np.diff(fr)))
    if times[0] - 3 * period < fr[0]:
        raise MeasureError("the first kick comes less than three periods after the record starts")
    bounds = np.append(times, np.inf)
    base = k[(k > times[0] - 3 * period) & (k < times[0])]
    if base.size == 0:
        raise MeasureError("no edge before the first kick")
    totals = [kick_phase_shift(base, fr, times[0] - 3 * period)]
    for i, t in enumerate(times):
        win = k[(k > t + settle) & (k < bounds[i + 1])]
        if win.size == 0:
            raise MeasureError(f"no edge between kick {i} (+ settle) and the next kick")
        totals.append(kick_phase_shift(win, fr, t + settle))
    return np.diff(np.array(totals))


def phase_positions(times, edges) -> np.ndarray:
    """Where each time falls in its period of an edge train, as a fraction in [0, 1)."""
    t = vector(times, "times", 1)
    e = increasing(edges, "edges", 2)
    i = np.searchsorted(e, t, side="right")
    if np.any(i == 0) or np.any(i == e.size):
        raise MeasureError("a time lies outside the edge train")
    return (t - e[i - 1]) / (e[i] - e[i - 1])


def white_flicker(f, s, white_band=(1e8, 1e9), flicker_top: float = 1e4) -> tuple[float, float]:
    """(white, K) of a noise density s(f) = white + K / f: white is the median over white_band,
    K the median of (s - white) f over frequencies up to flicker_top (K is 0 where s is white)."""
    f = increasing(f, "f", 3)
    s = vector(s, "s", 3)
    if s.size != f.size:
        raise MeasureError(f"s has {s.size} points but f has {f.size}")
    if np.any(s < 0):
        raise MeasureError("a noise density is negative")
    band = (f >= white_band[0]) & (f <= white_band[1])
    low = f <= flicker_top
    if not band.any() or not low.any():
        raise MeasureError("the data do not reach the white band and the flicker region")
    white = float(np.median(s[band]))
    return white, float(max(0.0, np.median((s[low] - white) * f[low])))


def isf_noise_sums(x, sensitivity, white, flicker) -> tuple[float, float]:
    """A node's share of the line's phase noise from its ISF and its noise at the same phases.

    sensitivity = dphi/dq (rad/C) at phases x; the node's noise current there is white(x) + K(x)/f.
    Returns (mean of sensitivity^2 white, (mean of sensitivity sqrt(K))^2): the white part goes
    into dphi/dt as white noise; flicker, slow beside the period, only through the mean.
    """
    x = increasing(x, "phase positions", 3)
    g = vector(sensitivity, "sensitivity", 3)
    w = vector(white, "white", 3)
    k = vector(flicker, "flicker", 3)
    if not g.size == w.size == k.size == x.size:
        raise MeasureError("phases, sensitivities and noise must have one value each")
    if np.any(w < 0) or np.any(k < 0):
        raise MeasureError("a noise coefficient is negative")
    rms, _ = isf_stats(x, g * np.sqrt(w))
    _, dc = isf_stats(x, g * np.sqrt(k))
    return rms ** 2, dc ** 2


__all__ = ["integrate_psd", "jitter_rms_s", "kick_phase_shift", "isf", "isf_stats", "kick_phase_shifts",
           "phase_positions", "white_flicker", "isf_noise_sums"]
