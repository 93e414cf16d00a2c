"""Random jitter of the output, an estimate from simulated sensitivities and device noise.

Each source is a tone-by-tone input to the loop of model.zdomain. The output's edges are sampled once
a line period, so an input tone at fp reaches the output at every f = fp + l fref; the output's
two-sided density of edge time deviation at f (|f| < fref / 2) is

    S_tau(f) = sum_l |c_l(f)|^2 S_in(f - l fref),   c_l(f) = output_component(f, f - l fref)

for a continuous source (the line's timing rate, the regulator's output through kv, the pump's
current over Icp), and |c_0(f)|^2 sigma^2 / fref for one white sample a reference cycle (the
reference path). Integrated from f1 to f2 on both sides, sigma_tau^2 = 2 int S_tau df. The phase
noise of the output at f0 is L(f) = (2 pi f0)^2 S_tau(f).

Source densities are one-sided in the inputs (as .noise gives them) and halved here.
"""
from __future__ import annotations

import math

import numpy as np

from measure.noise import integrate_psd

from .zdomain import FREF, ModelError, output_component

ALIASES = 200          # aliases l = -ALIASES N .. ALIASES N; the rest is added as a 1/l^2 tail


def powerlaw_density(white: float, flicker: float = 0.0):
    """One-sided density white + flicker / f as a function of f."""
    if white < 0 or flicker < 0 or not (math.isfinite(white) and math.isfinite(flicker)):
        raise ModelError("noise coefficients must be finite and not negative")
    return lambda f: white + flicker / np.abs(f)


def table_density(f_table, s_table):
    """One-sided density from a table (log-log interpolation, end values held outside the table)."""
    f = np.asarray(f_table, dtype=float)
    s = np.asarray(s_table, dtype=float)
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape:
        raise ModelError("a density table needs two or more (f, S) points of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("a density table needs rising positive frequencies and finite values")
    if np.any(s <= 0):
        raise ModelError("a density table needs positive densities")
    lf, ls = np.log(f), np.log(s)
    return lambda x: np.exp(np.interp(np.log(np.abs(x)), lf, ls))


def output_density(beta, n, f, source: str, density, reg_pole=None, fref: float = FREF,
                   aliases: int = ALIASES) -> np.ndarray:
    """Two-sided density (s^2/Hz) of the output edges' time deviation at each f in (0, N fref/2],
    for a continuous source of one-sided density `density(f)` entering as `source` (see
    zdomain.cycle_response: "rate" or "error")."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f <= 0) or np.any(f > n * fref / 2 * (1 + 1e-12)):
        raise ModelError("output frequencies must lie in (0, N fref/2]")
    top = aliases * n
    ls = np.arange(-top, top + 1)
    out = np.empty(f.size)
    for i, fi in enumerate(f):
        fp = fi - ls * fref
        c = output_component(beta, n, fi, fp, source, reg_pole, fref)
        terms = np.abs(c) ** 2 * 0.5 * density(fp)
        edge = np.concatenate((terms[:n], terms[-n:]))
        edge_l = np.concatenate((ls[:n], ls[-n:])).astype(float)
        tail = np.mean(edge * edge_l ** 2) * 2 / (top + 0.5)
        out[i] = terms.sum() + tail
    return out


def reference_density(beta, n, f, sigma: float, reg_pole=None, fref: float = FREF) -> np.ndarray:
    """Two-sided output density (s^2/Hz) for a white time error of rms sigma (s) on each injected
    reference edge (the reference path: buffer, trim and mux)."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError("sigma must be finite and not negative")
    f = np.atleast_1d(np.asarray(f, dtype=float))
    c = output_component(beta, n, f, f, "reference", reg_pole, fref)
    return np.abs(c) ** 2 * sigma ** 2 / fref


def rms_jitter(f, s_tau, f1: float = 1e4, f2: float = 125e6) -> float:
    """rms time jitter (s) from a two-sided output density: sqrt(2 int_f1^f2 S_tau df)."""
    return math.sqrt(2 * integrate_psd(f, s_tau, f1, f2))


def phase_noise_dbc(s_tau, f0: float) -> np.ndarray:
    """L(f) in dBc/Hz of the output at f0 from its two-sided time-deviation density."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * np.asarray(s_tau, dtype=float))


def line_rate_density(white_sens, flicker_sens, f0: float):
    """One-sided density of the line's timing rate (1/Hz) from the ISF sums.

    white_sens = sum over nodes of mean_x((dphi/dq)^2 S_white(x))  (rad^2/s^2/Hz),
    flicker_sens = sum over nodes of (mean_x(dphi/dq sqrt(K_flicker(x))))^2 (rad^2/s^2),
    with the node's noise current S(x, f) = S_white(x) + K_flicker(x) / f; the timing rate is
    -(dphi/dt) / (2 pi f0).
    """
    scale = (2 * math.pi * f0) ** 2
    return powerlaw_density(white_sens / scale, flicker_sens / scale)


__all__ = ["ALIASES", "powerlaw_density", "table_density", "output_density", "reference_density",
           "rms_jitter", "phase_noise_dbc", "line_rate_density"]
