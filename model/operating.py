"""The operating point that the calibration reaches: band, lock vctrl, kv there, gain code and beta.

The line's frequency on a band is smooth in vctrl: ln f is taken as a polynomial of up to third
degree through the band table's points, so kv = (1/f) df/dvctrl = d(ln f)/dvctrl. The band search
and the gain code follow the logic's rules (rtl/README.md): a binary search at vc_preset that ends on
the slowest band still reaching N fref; kv counted on the final band at vc_preset and vc_step over
COUNT_CYCLES reference cycles as (count_high - count_low) / (COUNT_CYCLES STEP_NOMINAL), the slope
normalised by the count at N fref; the gain code whose counted beta, with the pump's nominal gain,
is nearest BETA_COUNTED. A count error of count_error is added to the count at vc_step, so
count_error = -1, 0, +1 covers the counter's +-1 quantisation of the kv count's difference.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .params import BAND_CODES, GAIN_CODES, Fit
from .zdomain import FREF, ModelError

COUNT_CYCLES = 176       # reference cycles a kv level is counted over
BETA_TARGET = 0.23
UNIT_CURRENT = 40e-6     # the pump's nominal unit: Icp = UNIT_CURRENT (0.6 + code / 7)
C_NOMINAL = 4e-12        # the loop capacitor's nominal value (Icp / C_lf holds over the spread)
STEP_NOMINAL = 0.03      # vc_step - vc_preset, held within +-5% by the bias cell

# The logic holds its aim for the counted beta as 400 x 7 BETA_COUNTED C_NOMINAL FREF STEP_NOMINAL /
# UNIT_CURRENT = GAIN_SCALE (rtl/sequencer.sv, GainScale).
GAIN_SCALE = 447
BETA_COUNTED = GAIN_SCALE / (400 * 7) * UNIT_CURRENT / (C_NOMINAL * FREF * STEP_NOMINAL)


def band_law(fit: Fit, band: int) -> np.poly1d:
    """ln f of a band as a polynomial in vctrl, through the band table's points."""
    if band not in BAND_CODES:
        raise ModelError(f"band code {band} is outside 0..31")
    v = np.asarray(fit.band_v, dtype=float)
    f = np.asarray(fit.band_f[band], dtype=float)
    if np.any(f <= 0):
        raise ModelError(f"band {band} has a frequency that is zero or negative")
    return np.poly1d(np.polyfit(v, np.log(f), min(3, v.size - 1)))


def _inside(fit: Fit, v: float, what: str) -> None:
    lo, hi = fit.band_v[0], fit.band_v[-1]
    if not lo - 1e-9 <= v <= hi + 1e-9:
        raise ModelError(f"{what} {v:.4f} V lies outside the band table ({lo:.3f}-{hi:.3f} V)")


def line_frequency(fit: Fit, band: int, vctrl: float) -> float:
    """The free-running line's frequency (Hz) on a band at vctrl."""
    _inside(fit, vctrl, "vctrl")
    return float(np.exp(band_law(fit, band)(vctrl)))


def kv(fit: Fit, band: int, vctrl: float) -> float:
    """kv = (1/f) df/dvctrl (1/V) on a band at vctrl."""
    _inside(fit, vctrl, "vctrl")
    return float(band_law(fit, band).deriv()(vctrl))


def lock_vctrl(fit: Fit, band: int, n: int) -> float:
    """The vctrl at which the line runs at N fref on a band (it must lie inside the band table)."""
    target = math.log(n * fit.fref)
    p = band_law(fit, band)
    lo, hi = fit.band_v[0], fit.band_v[-1]
    g_lo, g_hi = p(lo) - target, p(hi) - target
    if g_lo * g_hi > 0:
        raise ModelError(f"band {band} does not reach {n * fit.fref / 1e9:.3f} GHz inside "
                         f"{lo:.3f}-{hi:.3f} V ({math.exp(p(lo)) / 1e9:.3f}-{math.exp(p(hi)) / 1e9:.3f} GHz)")
    return float(brentq(lambda v: p(v) - target, lo, hi, xtol=1e-15))


def search_band(fit: Fit, n: int) -> int:
    """The band code that the binary search at vc_preset ends on: the highest code whose line still
    runs at or above N fref (code 0 is the fastest)."""
    target = n * fit.fref
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if line_frequency(fit, code | bit, fit.vc_preset) >= target:
            code |= bit
    return code


def counts(fit: Fit, band: int, n: int, count_error: int = 0) -> tuple[int, int]:
    """fbdiv counts over COUNT_CYCLES reference cycles at vc_preset and at vc_step (+ count_error)."""
    per = COUNT_CYCLES / (n * fit.fref)
    low = math.floor(line_frequency(fit, band, fit.vc_preset) * per)
    high = math.floor(line_frequency(fit, band, fit.vc_step) * per) + int(count_error)
    if low <= 0:
        raise ModelError(f"band {band}: the line does not run at vc_preset")
    return low, high


def gain_code(count_low: int, count_high: int) -> int:
    """The number of codes k in 0..6 whose counted beta at k + 1/2, with the pump's nominal gain, is
    at most BETA_COUNTED: the code nearest it. A count_high not above count_low gives code 7.

    With kv_counted = delta / (COUNT_CYCLES STEP_NOMINAL) the comparison is, as the logic makes it
    in integers, delta <= GAIN_SCALE COUNT_CYCLES / (400 (4.7 + k)), rounded down."""
    delta = count_high - count_low
    return sum(1 for k in GAIN_CODES[:-1]
               if delta <= GAIN_SCALE * COUNT_CYCLES // (400 * k + 1880))


def betas(fit: Fit, band: int, vctrl: float, gain: int) -> tuple[float, float]:
    """(beta_up, beta_dn) = (Icp_up, Icp_dn) kv / (C_lf fref) at the lock point: the loop gain when
    the up pulse is the wider (a positive error) and when the down pulse is."""
    if gain not in GAIN_CODES:
        raise ModelError(f"gain code {gain} is outside 0..7")
    icp_up, icp_dn = fit.pump_currents(gain)
    scale = kv(fit, band, vctrl) / (fit.c_lf * fit.fref)
    return icp_up * scale, icp_dn * scale


def beta(fit: Fit, band: int, vctrl: float, gain: int) -> float:
    """beta at the lock point for the small-signal figures (bandwidth, peaking, noise): the mean of
    beta_up and beta_dn, (Icp_up + Icp_dn) / 2 kv / (C_lf fref)."""
    return sum(betas(fit, band, vctrl, gain)) / 2


@dataclass(frozen=True)
class LockPoint:
    n: int
    band: int
    vctrl: float
    kv: float
    gain: int
    beta: float              # the mean of beta_up and beta_dn: bandwidth, peaking and noise take it
    count_error: int
    beta_up: float           # the error sequences take the pair
    beta_dn: float


def lock_point(fit: Fit, n: int, count_error: int = 0, band: int | None = None,
               gain: int | None = None) -> LockPoint:
    """The operating point at N. band and gain default to what the calibration finds; pass the
    logic's own codes to use those."""
    band = search_band(fit, n) if band is None else band
    v = lock_vctrl(fit, band, n)
    if gain is None:
        gain = gain_code(*counts(fit, band, n, count_error))
    b_up, b_dn = betas(fit, band, v, gain)
    return LockPoint(n=n, band=band, vctrl=v, kv=kv(fit, band, v), gain=gain,
                     beta=(b_up + b_dn) / 2, count_error=count_error, beta_up=b_up, beta_dn=b_dn)




def least_margin(values, low: float, high: float) -> float:
    """The value with the least margin to the window [low, high] (negative margin outside it)."""
    vals = [float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise ModelError("least_margin needs one or more finite values")
    if not low < high:
        raise ModelError("the window is empty")
    return min(vals, key=lambda v: min(v - low, high - v))


__all__ = ["band_law", "COUNT_CYCLES", "BETA_TARGET", "GAIN_SCALE", "BETA_COUNTED", "UNIT_CURRENT", "C_NOMINAL", "STEP_NOMINAL",
           "line_frequency", "kv", "lock_vctrl", "search_band", "counts", "gain_code", "beta", "betas",
           "LockPoint", "lock_point", "least_margin"]
