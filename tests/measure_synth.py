"""Synthetic signals with known answers for the measure/ tests (test code, not product code)."""
from __future__ import annotations

import numpy as np

T_REF = 4e-9          # 250 MHz reference
T0 = 1e-9             # first reference edge
LATENCY = 50e-12      # reference edge -> injected output edge


def mdll_edges(n: int, cycles: int, delta: float = 0.0, latency: float = LATENCY,
               t_ref: float = T_REF, t0: float = T0) -> tuple[np.ndarray, np.ndarray]:
    """(out_edges, ref_edges) of a locked MDLL whose injected period exceeds the others by delta.

    The other N - 1 periods are P = (T_ref - delta) / N and the injected one P + delta, so the
    signed static phase error is exactly delta. The output starts with the edge before the first
    injected one and ends on the injected edge of the last of cycles + 1 reference edges.
    """
    p = (t_ref - delta) / n
    ref = t0 + np.arange(cycles + 1) * t_ref
    k = np.arange(n)
    out = (ref[:cycles, None] + latency + k[None, :] * p).ravel()
    out = np.concatenate(([ref[0] + latency - (p + delta)], out, [ref[cycles] + latency]))
    return out, ref


def mdll_segments(n: int, segments) -> tuple[np.ndarray, np.ndarray]:
    """Locked segments (cycles, delta) one after another. The first cycle of a later segment has
    its injected period from the segment before: its error is delta_new + P_old - P_new."""
    outs, refs, t0 = [], [], T0
    for q, (cycles, delta) in enumerate(segments):
        out, ref = mdll_edges(n, cycles, delta, t0=t0)
        outs.append(out[:-1] if q == 0 else out[1:-1])
        refs.append(ref[:-1])
        t0 = ref[-1]
    outs.append(out[-1:])
    refs.append(ref[-1:])
    return np.concatenate(outs), np.concatenate(refs)


def fb_edges(ref: np.ndarray, n: int, errors=0.0, t_ref: float = T_REF) -> np.ndarray:
    """fb_p edges at the mux input: the discarded one at ref + error, the others evenly between."""
    errors = np.broadcast_to(np.asarray(errors, dtype=float), ref.shape)
    k = np.arange(1, n)
    own = (ref[:, None] + k[None, :] * t_ref / n).ravel()
    return np.sort(np.concatenate((ref + errors, own)))


def trapezoid_clock(rises, falls, t_edge: float, t_end: float, vdd: float = 0.7,
                    step: float = 0.7e-12, seed: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """A clock with linear edges of duration t_edge, whose mid-level crossings are at the given
    rising and falling times, sampled on an uneven grid (steps 0.3 to 1 x step)."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.3, 1.0, int(2.0 * t_end / step)) * step)
    t = t[t < t_end]
    rises, falls = np.atleast_1d(rises), np.atleast_1d(falls)
    start_high = falls.size and (not rises.size or falls.min() < rises.min())
    v = np.full_like(t, 1.0 if start_high else 0.0)
    for x in rises:
        v += np.clip((t - x) / t_edge + 0.5, 0, 1)
    for x in falls:
        v -= np.clip((t - x) / t_edge + 0.5, 0, 1)
    v *= vdd
    return t, v


def pm_waveform(t_of_u, u, f0: float, t_record: float, oversample: int = 32):
    """v(t) = sin(2 pi f0 u(t)), uniformly sampled over t_record, where t(u) is given on a grid
    (its inverse is taken by interpolation). Rising zero crossings sit where f0 u is an integer."""
    dt = 1 / f0 / oversample
    t = t_of_u[0] + np.arange(int(round(t_record / dt))) * dt
    return t, np.sin(2 * np.pi * f0 * np.interp(t, t_of_u, u))


def fft_sideband_dbc(v: np.ndarray, carrier_bin: int, offset_bin: int) -> float:
    """Larger of the two sidebands at carrier +- offset relative to the carrier, from an FFT."""
    x = np.abs(np.fft.rfft(v))
    return float(20 * np.log10(max(x[carrier_bin + offset_bin], x[carrier_bin - offset_bin]) / x[carrier_bin]))


def mdll_tracking_edges(beta: float, n: int, f_mod: float, amp: float, cycles: int,
                        t_ref: float = T_REF) -> tuple[np.ndarray, np.ndarray]:
    """Edge-level MDLL whose reference phase is modulated by amp sin(2 pi f_mod t).

    Each reference edge is injected; the line's period is corrected once a cycle by
    -(beta / N) x (detector error), the error being the line's own N-th edge minus the reference.
    Returns (output edge times, their deviation from the ideal grid j T_ref + k T_ref / N).
    """
    j = np.arange(cycles)
    ref = j * t_ref + amp * np.sin(2 * np.pi * f_mod * j * t_ref)
    period = np.empty(cycles)
    p = t_ref / n
    for i in range(cycles):
        if i:
            p -= beta / n * (ref[i - 1] + n * p - ref[i])
        period[i] = p
    k = np.arange(n)
    t = (ref[:, None] + k[None, :] * period[:, None]).ravel()
    ideal = (j[:, None] * t_ref + k[None, :] * t_ref / n).ravel()
    return t, t - ideal
