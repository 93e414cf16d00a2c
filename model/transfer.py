"""The tracking loop of model.zdomain as python-control transfer functions at T = 1 / fref.

The pump integrates the detector's error once a reference cycle, the regulator's lag L(z) follows it,
and the loop closes on the detector:

    H(z) = beta L(z) / (z - 1) closed on unit feedback       line over reference phase
    C(z) = beta closed on L(z) / (z - 1)                      vctrl's shift of the N-th edge
    W(z) = (1 - a) / (z - a) C(z)                             vreg's share at the cycle's start
    L(z) = (1 - g) + g (1 - a) / (z - a)                      1 without the lag

Edge k of a cycle moves by 1 + (k / N) C + h[k] (W - C) for a unit reference shift (the injection
passes the reference straight on), and the jitter transfer at f is the mean over the N edges of
that shift rotated by exp(-j 2 pi f k T / N).
"""
from __future__ import annotations

import control as ct
import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .zdomain import FREF, ModelError, _beta, _count, _positive, edge_weights, lag_constants


def loop_transfers(beta, reg_pole=None, fref: float = FREF) -> dict[str, ct.TransferFunction]:
    """{"open", "h", "c", "w"}: the open loop beta L / (z - 1), H, C and W (module text)."""
    b = _beta(beta)
    t_ref = 1 / _positive(fref, "fref")
    a, g, _ = lag_constants(reg_pole, fref)
    z = ct.tf([1, 0], [1], t_ref)
    lag = ct.tf([1], [1], t_ref) if reg_pole is None else (1 - g) + g * (1 - a) / (z - a)
    pump = 1 / (z - 1)
    c = ct.feedback(ct.tf([b], [1], t_ref), lag * pump)
    return {"open": b * lag * pump, "h": ct.feedback(b * lag * pump, 1), "c": c,
            "w": (1 - a) / (z - a) * c if reg_pole is not None else ct.tf([0], [1], t_ref)}


def _response(sys: ct.TransferFunction, f) -> np.ndarray:
    """sys at z = exp(j 2 pi f T), in the order of f (frequency_response would sort f)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return np.asarray(sys(np.exp(2j * np.pi * f * sys.dt))).reshape(f.shape)


def tracking_h(beta, f, reg_pole=None, fref: float = FREF) -> np.ndarray:
    """H at frequencies f (Hz), from its transfer function."""
    return _response(loop_transfers(beta, reg_pole, fref)["h"], f)


def bandwidth(beta, reg_pole=None, fref: float = FREF) -> float:
    """The lowest f (Hz) where |H| falls to 1/sqrt(2), bracketed on a grid up to fref / 2.

    control.bandwidth is not used: in control 0.10.2 it evaluates a discrete-time system at
    z = j omega instead of exp(j omega T) and fails to bracket.
    """
    fref = _positive(fref, "fref")
    h = loop_transfers(beta, reg_pole, fref)["h"]
    f = np.linspace(0, fref / 2, 4097)[1:]
    below = np.nonzero(np.abs(_response(h, f)) ** 2 < 0.5)[0]
    if below.size == 0:
        raise ModelError(f"|H| stays above -3 dB up to fref/2 at beta {beta}")
    i = below[0]
    lo = f[i - 1] if i else 0.0
    return float(brentq(lambda x: abs(_response(h, x)[0]) ** 2 - 0.5, lo, f[i], xtol=1e-9, rtol=1e-15))


def jitter_transfer(beta, n, f, reg_pole=None, fref: float = FREF) -> np.ndarray:
    """Reference phase to the output edges' time deviation, the component at f (complex)."""
    n = _count(n)
    sys = loop_transfers(beta, reg_pole, fref)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    c, w = _response(sys["c"], f)[..., None], _response(sys["w"], f)[..., None]
    k = np.arange(n)
    h = edge_weights(n, reg_pole, fref)[:n]
    shift = 1 + (k / n) * c + h * (w - c)
    return np.mean(shift * np.exp(-2j * np.pi * f[..., None] * k / (n * fref)), axis=-1)


def peaking_db(beta, n, reg_pole=None, fref: float = FREF, f_low: float = 1e4,
               f_high: float | None = None, points: int = 2000) -> tuple[float, float]:
    """(largest 20 log10 |jitter_transfer|, its frequency) over f_low .. f_high (default fref/2):
    the grid's highest point, then the maximum between its neighbours."""
    fref = _positive(fref, "fref")
    f_high = fref / 2 if f_high is None else _positive(f_high, "f_high")
    f_low = _positive(f_low, "f_low")
    if not f_low < f_high <= fref / 2:
        raise ModelError("the peaking band must lie in (0, fref/2]")

    def gain_db(x):
        return 20 * np.log10(np.abs(jitter_transfer(beta, n, x, reg_pole, fref)))

    f = np.linspace(f_low, f_high, _count(points))
    g = gain_db(f)
    i = int(np.argmax(g))
    lo, hi = f[max(i - 1, 0)], f[min(i + 1, f.size - 1)]
    if hi == lo:
        return float(g[i]), float(f[i])
    best = minimize_scalar(lambda x: -gain_db(x)[0], bounds=(lo, hi), method="bounded",
                           options={"xatol": 1.0})
    if -best.fun < g[i]:
        return float(g[i]), float(f[i])
    return float(-best.fun), float(best.x)


__all__ = ["loop_transfers", "tracking_h", "bandwidth", "jitter_transfer", "peaking_db"]
