"""The tracking loop in the z-domain, one update per reference cycle.

After the reference edge of cycle j the pump moves vctrl; the line's supply vreg follows vctrl through
the regulator's pole (time constant tau = 1 / (2 pi reg_pole)); the line's N edges of the cycle
accumulate the supply's deviation; the detector compares the N-th edge with the next reference edge.
In time units (c = the shift that vctrl alone would give the N-th edge, w the same for vreg at the
cycle's start):

    e[j+1] = x[j] + r[j] - r[j+1]                 detector error, fb minus ref
    x[j]   = (1 - g) c[j] + g w[j]                N-th edge shift of cycle j
    c[j+1] = c[j] - beta(e[j+1]) e[j+1]           pump
    w[j+1] = a w[j] + (1 - a) c[j]                regulator, a = exp(-T / tau)

    beta(e) = beta_up = Icp_up kv / (C_lf fref)   for e > 0: the reference first, the up pulse the wider
    beta(e) = beta_dn = Icp_dn kv / (C_lf fref)   for e < 0: the line first, the down pulse the wider

with g = (tau / T)(1 - a). Edge k of the cycle is shifted by (k / N) c[j] + h[k] (w[j] - c[j]),
h[k] = (tau / T)(1 - exp(-k T / (N tau))). Without the lag (reg_pole None) a = g = h = 0 and the loop
is H(z) = beta / (z - 1 + beta); with it H(z) = beta L(z) / (z - 1 + beta L(z)),
L(z) = (1 - g) + g (1 - a) / (z - a).

The error sequences (step_errors, sequence_errors) take beta as one number (both directions) or as
the pair (beta_up, beta_dn). The transfer functions, bandwidth, peaking and noise are small-signal
and take one beta: the lock point gives them the mean of the pair (model.operating.LockPoint).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

FREF = 250e6


class ModelError(ValueError):
    """A model input that is missing, not physical, or outside what the model covers."""


def _positive(x, name: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name} is not a number: {x!r}") from exc
    if not math.isfinite(v) or v <= 0:
        raise ModelError(f"{name} must be a positive finite number, got {x!r}")
    return v


def _beta(beta) -> float:
    b = _positive(beta, "beta")
    if b >= 2:
        raise ModelError(f"beta {b} is outside the stable range 0 < beta < 2")
    return b


def _betas(beta) -> tuple[float, float]:
    """(beta_up, beta_dn) from one beta (both directions) or from the pair."""
    if isinstance(beta, (tuple, list, np.ndarray)):
        if len(beta) != 2:
            raise ModelError(f"beta as a pair is (beta_up, beta_dn); got {len(beta)} values")
        return _beta(beta[0]), _beta(beta[1])
    b = _beta(beta)
    return b, b


def lag_constants(reg_pole, fref: float = FREF) -> tuple[float, float, float]:
    """(a, g, tau) of the regulator's pole over one reference period; zeros without a lag."""
    fref = _positive(fref, "fref")
    if reg_pole is None:
        return 0.0, 0.0, 0.0
    tau = 1 / (2 * math.pi * _positive(reg_pole, "reg_pole"))
    t_ref = 1 / fref
    a = math.exp(-t_ref / tau)
    return a, tau / t_ref * (1 - a), tau


def edge_weights(n: int, reg_pole, fref: float = FREF) -> np.ndarray:
    """h[k], k = 0..n: the share of a vreg-to-vctrl difference that edge k of a cycle still carries."""
    n = _count(n)
    a, g, tau = lag_constants(reg_pole, fref)
    if tau == 0:
        return np.zeros(n + 1)
    k = np.arange(n + 1)
    return tau * fref * (1 - np.exp(-k / (n * fref * tau)))


def _count(n) -> int:
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ModelError(f"N must be a positive integer, got {n!r}")
    return int(n)


def _errors(b_up: float, b_dn: float, a: float, g: float, r: np.ndarray, x_start: float,
            slot_open: float = math.inf) -> np.ndarray:
    """e[k] for the reference at r[k] (r[-1] = 0), from a line whose N-th edge sits x_start off
    with vreg settled on vctrl; the pump acts with b_up on a positive error and b_dn on a negative
    one; a reference more than slot_open ahead of the line's edge is injected only when the slot
    opens, which delays the next cycle by the rest."""
    e = np.empty(r.size)
    c = w = x_start
    r_last = cut = 0.0
    for k in range(r.size):
        x = (1 - g) * c + g * w
        e[k] = x + r_last - r[k] + cut
        b = b_up if e[k] > 0 else b_dn
        c, w = c - b * e[k], a * w + (1 - a) * c
        r_last = r[k]
        cut = max(0.0, e[k] - slot_open)
    return e


def step_errors(beta, e0, k_max, reg_pole=None, fref: float = FREF) -> np.ndarray:
    """Detector errors e[0..k_max] after a reference phase step; e[0] = e0 is the step itself.

    A reference that steps late by s gives e0 = -s. Without the lag and with one beta
    e[k] = -beta (1 - beta)^(k-1) e0. beta is one number or the pair (beta_up, beta_dn).
    The array's index is the reference cycle, so it can be handed to measure.loop.model_error_pct.
    """
    b_up, b_dn = _betas(beta)
    try:
        e0 = float(e0)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"e0 is not a number: {e0!r}") from exc
    if not math.isfinite(e0):
        raise ModelError("e0 is not finite")
    k_max = _count(k_max)
    a, g, _ = lag_constants(reg_pole, fref)
    return _errors(b_up, b_dn, a, g, np.full(k_max + 1, -e0), 0.0)


def sequence_errors(beta, ref_shift_ps, e_start_ps=0.0, reg_pole=None, fref: float = FREF,
                    slot_open_ps=None) -> np.ndarray:
    """Detector errors (ps) in each reference cycle of a whole reference sequence, about the locked
    level.

    ref_shift_ps[k] is the reference's cumulative shift (ps, later positive) in cycle k against the
    grid the loop was locked to before cycle 0. Cycle 0 is the first whose error the pump acts on.
    e_start_ps is the error that cycle 0 would show without a shift: a line whose N-th edge sits
    e_start_ps off at the start (vctrl off its lock point, vreg settled on it), so that
    e[0] = e_start_ps - ref_shift_ps[0]. A late step s gives -s at its cycle, as in step_errors.

    With slot_open_ps (the slot's open-before margin) a reference that comes more than that ahead
    of the line's edge (e[k] > slot_open_ps) is injected when the slot opens: the pump still sees
    e[k], and e[k+1] carries the e[k] - slot_open_ps by which the injection came late. None: the
    injection always takes the whole step.

    beta is one number (both directions) or the pair (beta_up, beta_dn): in each cycle the pump
    acts with beta_up on a positive error and with beta_dn on a negative one.
    """
    b_up, b_dn = _betas(beta)
    try:
        r = np.asarray(ref_shift_ps, dtype=float)
        e_start = float(e_start_ps)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"the reference sequence or the start error is not numeric: {exc}") from exc
    if r.ndim != 1 or r.size < 1:
        raise ModelError(f"the reference sequence has shape {r.shape}; one or more cycles are needed")
    if not np.all(np.isfinite(r)) or not math.isfinite(e_start):
        raise ModelError("the reference sequence or the start error holds NaN or infinity")
    a, g, _ = lag_constants(reg_pole, fref)
    if slot_open_ps is None:
        return _errors(b_up, b_dn, a, g, r, e_start)
    return _errors(b_up, b_dn, a, g, r, e_start, _positive(slot_open_ps, "slot_open_ps"))


def loop_shape(z, reg_pole, fref: float = FREF):
    """L(z): the regulator's lag as the loop sees it (1 without a lag)."""
    a, g, _ = lag_constants(reg_pole, fref)
    return (1 - g) + g * (1 - a) / (z - a)


def tracking_h(beta, f, reg_pole=None, fref: float = FREF):
    """H at frequency f (Hz): the line's phase over the reference's, tracking loop alone."""
    b = _beta(beta)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    bl = b * loop_shape(z, reg_pole, fref)
    return bl / (z - 1 + bl)


def bandwidth(beta, reg_pole=None, fref: float = FREF) -> float:
    """The exact -3 dB frequency of H (Hz): the lowest f where |H| falls to 1/sqrt(2).

    Raises when |H| stays above -3 dB up to fref / 2.
    """
    fref = _positive(fref, "fref")
    f = np.linspace(0, fref / 2, 4097)[1:]
    mag2 = np.abs(tracking_h(beta, f, reg_pole, fref)) ** 2
    below = np.nonzero(mag2 < 0.5)[0]
    if below.size == 0:
        raise ModelError(f"|H| stays above -3 dB up to fref/2 at beta {beta}")
    i = below[0]
    lo = f[i - 1] if i else 0.0
    return float(brentq(lambda x: abs(tracking_h(beta, x, reg_pole, fref)) ** 2 - 0.5, lo, f[i],
                        xtol=1e-9, rtol=1e-15))


def cycle_response(beta, n, fp, source: str, reg_pole=None, fref: float = FREF) -> np.ndarray:
    """Steady-state shift of edges k = 0..N-1 of cycle j for a unit input tone at fp (Hz), as a
    factor of exp(j 2 pi fp j T). Shape fp.shape + (N,).

    source "reference": the reference edge's time moves by exp(j 2 pi fp t) (sampled at the edge);
    "rate": the line's timing rate (s/s) is exp(j 2 pi fp t), accumulated from the injection;
    "error": a time error exp(j 2 pi fp t) (s/s) integrated over the cycle adds to the detector's
    error and to nothing else (the pump's charge noise over Icp).
    """
    b = _beta(beta)
    n = _count(n)
    fref = _positive(fref, "fref")
    fp = np.asarray(fp, dtype=float)[..., None]
    t_ref = 1 / fref
    k = np.arange(n)
    z = np.exp(2j * np.pi * fp * t_ref)
    a, g, _ = lag_constants(reg_pole, fref)
    h = edge_weights(n, reg_pole, fref)[:n]
    if source == "reference":
        direct = np.ones_like(z * k)
        e_in = 1 - z
    elif source in ("rate", "error"):
        if np.any(fp == 0):
            raise ModelError("a noise tone at 0 Hz has no finite response")
        jw = 2j * np.pi * fp
        accumulated = (np.exp(jw * k * t_ref / n) - 1) / jw
        e_in = (z - 1) / jw
        direct = accumulated if source == "rate" else np.zeros_like(accumulated)
    else:
        raise ModelError(f"unknown source {source!r}")
    c = -b * e_in / (z - 1 + b * loop_shape(z, reg_pole, fref))
    w = (1 - a) * c / (z - a) if a else np.zeros_like(c)
    return direct + (k / n) * c + h * (w - c)


def output_component(beta, n, f, fp, source: str, reg_pole=None, fref: float = FREF):
    """The output edges' component at f (Hz) for a unit input tone at fp = f - l fref (any integer
    l): (1/N) sum_k A_k(fp) exp(-j 2 pi f k T / N), the least-squares tone at f of the edge shifts."""
    n = _count(n)
    fref = _positive(fref, "fref")
    f = np.asarray(f, dtype=float)
    resp = cycle_response(beta, n, fp, source, reg_pole, fref)
    k = np.arange(n)
    rot = np.exp(-2j * np.pi * f[..., None] * k / (n * fref))
    return np.mean(resp * rot, axis=-1)


def jitter_transfer(beta, n, f, reg_pole=None, fref: float = FREF):
    """Reference phase to the output edges' time deviation, the component at f (complex)."""
    return output_component(beta, n, f, f, "reference", reg_pole, fref)


def peaking_db(beta, n, reg_pole=None, fref: float = FREF, f_low: float = 1e4,
               f_high: float | None = None, points: int = 2000) -> tuple[float, float]:
    """(largest 20 log10 |jitter_transfer|, its frequency) over f_low .. f_high (default fref/2)."""
    fref = _positive(fref, "fref")
    f_high = fref / 2 if f_high is None else _positive(f_high, "f_high")
    f_low = _positive(f_low, "f_low")
    if not f_low < f_high <= fref / 2:
        raise ModelError("the peaking band must lie in (0, fref/2]")
    f = np.linspace(f_low, f_high, points)
    g = 20 * np.log10(np.abs(jitter_transfer(beta, n, f, reg_pole, fref)))
    i = int(np.argmax(g))
    lo, hi = f[max(i - 1, 0)], f[min(i + 1, f.size - 1)]
    ff = np.linspace(lo, hi, 201)
    gg = 20 * np.log10(np.abs(jitter_transfer(beta, n, ff, reg_pole, fref)))
    j = int(np.argmax(gg))
    return float(gg[j]), float(ff[j])


__all__ = ["FREF", "ModelError", "lag_constants", "edge_weights", "step_errors", "sequence_errors", "loop_shape",
           "tracking_h", "bandwidth", "cycle_response", "output_component", "jitter_transfer",
           "peaking_db"]
