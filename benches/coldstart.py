"""Operating points that ngspice can't find directly: a DC continuation in temperature.

At ss and ff, -40 C, ngspice's operating point of the whole-line decks ends in NaN (direct Newton,
gmin stepping, source stepping and the transient operating point all fail) while every block's
transient runs once started. The DC solution is reached instead by sweeping the temperature from
WARM_C to the run's temperature with a 10 GOhm shunt on every node (0.07 nA at 0.7 V), and the
transient then starts from it through `.ic` on every node (doc/design-notes.md).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

import spice

WARM_C = 25.0
STEP_C = 5.0
RSHUNT = "1e10"


def continuation_ic(circuit: str, rundir: Path, temp: float, source: str | None = None,
                    values: list[float] | None = None, name: str = "start") -> list[dict[str, float]]:
    """Node voltages of `circuit` at `temp`, one dict for each value of the DC source `source`.

    circuit holds the header, the netlist and the bench's instances and sources, no analysis. The
    sweep runs in STEP_C steps from WARM_C; with a source, that source is the outer sweep.
    Internal device nodes (names with '#') are left out: .ic can't name them.
    """
    n = int(np.ceil(abs(temp - WARM_C) / STEP_C))
    step = (temp - WARM_C) / n if n else 1.0
    sweep = f"dc temp {WARM_C} {temp} {step:.6g}"
    if source:
        if not values or len(values) < 2:
            raise ValueError("an outer sweep needs two or more values")
        span = np.diff(values)
        if np.any(np.abs(span - span[0]) > 1e-9):
            raise ValueError("the outer sweep's values must be evenly spaced")
        sweep += f" {source} {values[0]} {values[-1]} {span[0]:.6g}"
    deck = "\n".join([
        "* DC continuation in temperature to the run's operating point",
        circuit, f".option rshunt={RSHUNT}",
        ".control", "set filetype=binary", sweep, f"write {name}.raw all", ".endc", ".end"]) + "\n"
    d = spice.run(deck, rundir, name=name)
    temps = d.get("temp-sweep")
    if temps is None:
        raise spice.SpiceError(f"{rundir / name}.raw holds no temperature sweep")
    per = n + 1
    count = len(values) if source else 1
    if temps.size != per * count or abs(temps[-1] - temp) > 1e-6:
        raise spice.SpiceError(f"the continuation in {rundir} stopped at {temps[-1]:.1f} C "
                               f"({temps.size} of {per * count} points)")
    states = []
    for k in range(count):
        i = (k + 1) * per - 1
        state = {}
        for key, v in d.items():
            if key.startswith("v(") and "#" not in key:
                state[key[2:-1]] = float(v[i])
        states.append(state)
    return states


def ic_lines(state: dict[str, float], skip: tuple[str, ...] = ()) -> str:
    """`.ic` lines for a state from continuation_ic, leaving out nodes that start with `skip`."""
    return "".join(f".ic v({node})={value:.7g}\n" for node, value in state.items()
                   if not node.startswith(skip))
