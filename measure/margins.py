"""Figures and their margins, for the wire-load margins study (benches/margins.py, doc/margins.md).

A bench prints its figures as lines `name = number`; a figure may be printed more than once (the
model bench prints bw_mhz once for each N). The margin of a value to a row's limits is how far it
lies inside them, in the row's unit: value - min for a lower limit, max - value for an upper limit,
the smaller of the two for a window; negative when the value is outside.
"""
from __future__ import annotations

import math
import re

from measure import MeasureError

_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def parse_figures(text: str) -> dict[str, list[float]]:
    """Every `name = value` line of a bench's output, the values of each name in their order.

    A line of that form whose value is not a finite number is an error, as is an output with no
    figure line at all."""
    out: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise MeasureError(f"figure line {line!r} has no number") from None
        if not math.isfinite(v):
            raise MeasureError(f"figure line {line!r} is not finite")
        out.setdefault(m.group(1), []).append(v)
    if not out:
        raise MeasureError("no figure line (name = number) in the bench's output")
    return out


def margin(value: float, lo: float | None, hi: float | None) -> float:
    """How far value lies inside [lo, hi] (either end may be None); negative outside."""
    if lo is None and hi is None:
        raise MeasureError("a margin needs a lower or an upper limit")
    if not math.isfinite(value):
        raise MeasureError(f"value {value} is not finite")
    ends = []
    if lo is not None:
        ends.append(value - lo)
    if hi is not None:
        ends.append(hi - value)
    return min(ends)


def worst(values: list[float], lo: float | None, hi: float | None) -> tuple[float, float]:
    """The value with the least margin, and that margin."""
    if not values:
        raise MeasureError("no value to judge")
    pairs = [(margin(v, lo, hi), v) for v in values]
    m, v = min(pairs)
    return v, m
