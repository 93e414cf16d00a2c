"""Small-signal figures from AC traces: gain or rejection at a frequency, -3 dB bandwidth,
unity-gain frequency and phase margin.

A trace is a strictly increasing, positive frequency axis (Hz) and a complex response at each
frequency, as ngspice's .ac writes them. Between samples, magnitude in dB and unwrapped phase are
interpolated linearly in log frequency; a crossing is found the same way.

Loop gain convention: `loop` is the return ratio T of a negative-feedback loop, the closed loop
being T / (1 + T). A loop broken at a non-inverting point and driven with 1 V returns
T = -v_back / v_in. Its phase at the lowest frequency must lie within 95 degrees of zero; a trace
that starts near +-180 degrees is a loop of the wrong sign and raises.
"""
from __future__ import annotations

import numpy as np

from ._checks import MeasureError, complex_vector, increasing, scalar

_MIN_POINTS = 3


def _trace(freq, h, name: str) -> tuple[np.ndarray, np.ndarray]:
    f = increasing(freq, "frequency", _MIN_POINTS)
    if f[0] <= 0:
        raise MeasureError("frequency must be positive (a log axis is used)")
    z = complex_vector(h, name, _MIN_POINTS)
    if z.size != f.size:
        raise MeasureError(f"{name} has {z.size} points but frequency has {f.size}")
    if np.any(z == 0):
        raise MeasureError(f"{name} is exactly zero somewhere: no magnitude in dB")
    return f, z


def _db(z: np.ndarray) -> np.ndarray:
    return 20.0 * np.log10(np.abs(z))


def _down_crossings(f: np.ndarray, y: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Where y falls through level (from >= level to < level): frequencies, and fractional indices.

    The crossing is interpolated with y linear in log f.
    """
    idx = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    lf = np.log10(f)
    frac = (y[idx] - level) / (y[idx] - y[idx + 1])
    return 10.0 ** (lf[idx] + frac * (lf[idx + 1] - lf[idx])), idx + frac


def gain_db_at(freq, h, f0) -> float:
    """20 log10 |h| at frequency f0 (interpolated in log f); f0 must lie inside the trace."""
    f, z = _trace(freq, h, "response")
    f0 = scalar(f0, "f0", positive=True)
    if f0 < f[0] or f0 > f[-1]:
        raise MeasureError(f"f0 = {f0:g} Hz is outside the trace ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log10(f0), np.log10(f), _db(z)))


def rejection_db(freq, h, f0) -> float:
    """Rejection at f0 as a positive number of dB, -20 log10 |h(f0)|, h = output / disturbance."""
    return -gain_db_at(freq, h, f0)


def bandwidth_3db(freq, h) -> float:
    """First frequency (Hz) at which |h| has fallen 3.0103 dB below its value at the lowest frequency.

    Peaking before the fall is not a crossing; only a fall below that level is. Raises when the trace
    never falls that far.
    """
    f, z = _trace(freq, h, "response")
    y = _db(z)
    fc, _ = _down_crossings(f, y, y[0] - 10.0 * np.log10(2.0))
    if fc.size == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency value in the trace")
    return float(fc[0])


def unity_gain_freqs(freq, loop) -> np.ndarray:
    """Every frequency (Hz) where |loop| falls through 1, lowest first; empty if none."""
    f, z = _trace(freq, loop, "loop gain")
    fc, _ = _down_crossings(f, _db(z), 0.0)
    return fc


def unity_gain_freq(freq, loop) -> float:
    """The first frequency (Hz) where |loop| falls through 1; raises if it starts below 1 or never does."""
    f, z = _trace(freq, loop, "loop gain")
    if abs(z[0]) < 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    fc = unity_gain_freqs(f, z)
    if fc.size == 0:
        raise MeasureError("loop gain never falls through 1 inside the trace")
    return float(fc[0])


def phase_margin_deg(freq, loop) -> float:
    """Phase margin in degrees: 180 + phase of the loop gain where |loop| falls through 1.

    The phase is unwrapped from the lowest frequency, whose phase must be within 95 degrees of zero
    (negative feedback). Where |loop| falls through 1 more than once, the smallest margin is returned.
    Raises when the loop gain starts below 1 or never falls through 1 inside the trace.
    """
    if not np.iscomplexobj(np.asarray(loop)):
        raise MeasureError("loop gain must be complex: a phase margin needs the phase")
    f, z = _trace(freq, loop, "loop gain")
    ph = np.degrees(np.unwrap(np.angle(z)))
    if abs(ph[0]) > 95.0:
        raise MeasureError(f"loop gain starts at {ph[0]:.1f} deg: not a negative-feedback return ratio")
    if abs(z[0]) < 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    _, pos = _down_crossings(f, _db(z), 0.0)
    if pos.size == 0:
        raise MeasureError("loop gain never falls through 1 inside the trace")
    i = np.floor(pos).astype(int)
    ph_c = ph[i] + (pos - i) * (ph[i + 1] - ph[i])
    return float(np.min(180.0 + ph_c))




def closed_loop(loop) -> np.ndarray:
    """The closed loop T / (1 + T) of a return ratio T (unity feedback)."""
    z = complex_vector(loop, "loop gain", 1)
    if np.any(z == -1):
        raise MeasureError("loop gain is exactly -1 somewhere: the closed loop is infinite there")
    return z / (1 + z)


def max_db_difference(freq, h1, h2, f_max) -> float:
    """Largest |20 log10 |h1 / h2|| over the trace's frequencies up to f_max (Hz)."""
    f, a = _trace(freq, h1, "h1")
    _, b = _trace(f, h2, "h2")
    f_max = scalar(f_max, "f_max", positive=True)
    m = f <= f_max
    if not np.any(m):
        raise MeasureError(f"no frequency of the trace is at or below f_max = {f_max:g} Hz")
    return float(np.max(np.abs(_db(a[m]) - _db(b[m]))))


__all__ = ["gain_db_at", "rejection_db", "bandwidth_3db", "unity_gain_freqs", "unity_gain_freq",
           "phase_margin_deg", "closed_loop", "max_db_difference"]
