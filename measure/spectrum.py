"""Spectral measurements: a single tone in a sampled waveform, reference spurs from edge times,
and supply rejection.

Reference spur from edges. The output's rising edges are t_k = k T + tau_k. A phase modulation
phi(t) = -2 pi f0 tau(t) whose component at m fref has amplitude a_m (seconds) puts sidebands at
f0 +- m fref of J1(b)/J0(b) ~ b/2 with b = 2 pi f0 a_m, i.e. pi f0 a_m relative to the carrier.
a_m is the DFT amplitude of tau_k over whole reference cycles. One period in N shorter by D gives a
sawtooth with a_1 ~ D / pi, so 3 ps at 5 GHz reads -36.5 dBc. The tests check this against an FFT of
a phase-modulated waveform.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, count, increasing, scalar, trace


def tone(t, x, f, detrend: bool = False) -> complex:
    """Complex amplitude c of the tone at f in x(t): x ~ x0 + Re(c exp(j 2 pi f t)) (+ slope t).

    A least-squares fit on the samples as given (uneven grids are fine). |c| is the tone's peak
    amplitude and angle(c) its phase at t = 0. Components at other frequencies leak in unless the
    record spans whole periods of each; it must span at least one period of f.
    """
    t, x = trace(t, x, "x")
    f = scalar(f, "f", positive=True)
    if (t[-1] - t[0]) * f < 1:
        raise MeasureError("the record spans less than one period of the tone")
    w = 2 * np.pi * f * t
    cols = [np.cos(w), np.sin(w), np.ones_like(t)]
    if detrend:
        cols.append(t - t.mean())
    a = np.column_stack(cols)
    if t.size < a.shape[1] + 1:
        raise MeasureError(f"{t.size} samples are too few for the fit")
    coef = np.linalg.lstsq(a, x, rcond=None)[0]
    return complex(coef[0], -coef[1])


def edge_spurs_dbc(edge_times, n, harmonics: int | None = None) -> np.ndarray:
    """Spurs at m fref (m = 1, 2, ...) from output edges, in dBc, by the relation in the module text.

    Uses the last M N + 1 edges for the largest whole number M of reference cycles (fref = f0 / N,
    N edges a reference cycle). The mean period comes from edges a whole record apart, so a pattern
    that repeats every N edges leaks into no other bin. harmonics defaults to every m below N/2.
    A pattern with no component at m fref reads -inf.
    """
    n = count(n, "N", 2)
    e = increasing(edge_times, "edge times", n + 1)
    m_cycles = (e.size - 1) // n
    length = m_cycles * n
    e = e[-(length + 1):]
    period = (e[-1] - e[0]) / length
    tau = e[:-1] - e[0] - np.arange(length) * period
    spec = np.fft.rfft(tau)
    top = (n - 1) // 2 if harmonics is None else count(harmonics, "harmonics", 1)
    if top < 1 or top > n // 2:
        raise MeasureError(f"harmonics must be from 1 to N/2 = {n // 2}")
    m = np.arange(1, top + 1)
    amp = np.abs(spec[m * m_cycles]) / length * np.where(2 * m == n, 1.0, 2.0)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.pi / period * amp)


def spur_dbc(edge_times, n) -> float:
    """The reference spur (at fref from the carrier) from output edges, in dBc."""
    return float(edge_spurs_dbc(edge_times, n, harmonics=1)[0])


def ripple_rejection_db(ripple_in, ripple_out) -> float:
    """20 log10(|ripple_in| / |ripple_out|): positive when the output moves less than the input.

    The two are the same measure of each (pk-pk, crest minus trough, or tone amplitude).
    """
    a = abs(scalar(ripple_in, "ripple_in"))
    b = abs(scalar(ripple_out, "ripple_out"))
    if a == 0:
        raise MeasureError("the input ripple is zero: no rejection can be measured")
    if b == 0:
        return float("inf")
    return float(20 * np.log10(a / b))


def tone_rejection_db(t, v_in, v_out, f) -> float:
    """Supply rejection at f from one transient: the tone at f on v_in over the tone on v_out, in dB.

    The record should span whole periods of f; a slow drift of either is fitted out.
    """
    return ripple_rejection_db(abs(tone(t, v_in, f, detrend=True)), abs(tone(t, v_out, f, detrend=True)))


__all__ = ["tone", "edge_spurs_dbc", "spur_dbc", "ripple_rejection_db", "tone_rejection_db"]
