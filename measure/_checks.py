"""Input checks shared by the measurements. Anything malformed raises MeasureError."""
from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made from the input it was given."""


def vector(x, name: str, min_len: int = 1) -> np.ndarray:
    """A 1-D, real, finite float array of at least min_len values."""
    if x is None:
        raise MeasureError(f"{name} is missing")
    try:
        a = np.asarray(x)
    except Exception as exc:  # ragged lists and the like
        raise MeasureError(f"{name} is not an array: {exc}") from exc
    if a.dtype == object or not (np.issubdtype(a.dtype, np.number) or a.dtype == bool):
        raise MeasureError(f"{name} is not numeric (dtype {a.dtype})")
    if np.iscomplexobj(a):
        raise MeasureError(f"{name} is complex; a real waveform is needed")
    if a.ndim != 1:
        raise MeasureError(f"{name} has shape {a.shape}; one dimension is needed")
    if a.size < min_len:
        raise MeasureError(f"{name} has {a.size} values; at least {min_len} are needed")
    a = a.astype(float)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return a


def flat(x, name: str, min_len: int = 1) -> np.ndarray:
    """Any real, finite array of at least min_len values, flattened."""
    if x is None:
        raise MeasureError(f"{name} is missing")
    try:
        a = np.asarray(x)
    except Exception as exc:
        raise MeasureError(f"{name} is not an array: {exc}") from exc
    return vector(a.ravel() if a.dtype != object else a, name, min_len)


def complex_vector(x, name: str, min_len: int = 1) -> np.ndarray:
    """A 1-D finite array that may be complex (AC analysis results)."""
    if x is None:
        raise MeasureError(f"{name} is missing")
    a = np.asarray(x)
    if a.dtype == object or not np.issubdtype(a.dtype, np.number):
        raise MeasureError(f"{name} is not numeric (dtype {a.dtype})")
    if a.ndim != 1 or a.size < min_len:
        raise MeasureError(f"{name} has shape {a.shape}; at least {min_len} values in one dimension are needed")
    a = a.astype(complex)
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return a


def increasing(x, name: str, min_len: int = 1) -> np.ndarray:
    """A vector whose values strictly increase (time axes, edge lists, frequency axes)."""
    a = vector(x, name, min_len)
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name} does not strictly increase")
    return a


def trace(t, v, name: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """A sampled waveform: strictly increasing time and a value for each time point."""
    t = increasing(t, "time", 2)
    v = vector(v, name, 2)
    if v.size != t.size:
        raise MeasureError(f"{name} has {v.size} points but time has {t.size}")
    return t, v


def scalar(x, name: str, positive: bool = False, nonneg: bool = False) -> float:
    if x is None:
        raise MeasureError(f"{name} is missing")
    try:
        f = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {x!r}") from exc
    if isinstance(x, complex) or not np.isfinite(f):
        raise MeasureError(f"{name} is not a finite real number: {x!r}")
    if positive and f <= 0:
        raise MeasureError(f"{name} must be positive, got {f}")
    if nonneg and f < 0:
        raise MeasureError(f"{name} must not be negative, got {f}")
    return f


def count(x, name: str, low: int = 1) -> int:
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {x!r}")
    if x < low:
        raise MeasureError(f"{name} must be at least {low}, got {x}")
    return int(x)
