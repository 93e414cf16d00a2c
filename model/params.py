"""The fitted parameters that the model bench measures at one corner and the model reads.

Times in seconds, frequencies in hertz, voltages in volts, currents in amperes, capacitance in farads.
A Fit is written to and read from JSON so that one bench run can hand it to the logic's simulator.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

TRIM_CODES = tuple(range(-64, 64))
BAND_CODES = tuple(range(32))
GAIN_CODES = tuple(range(8))

# The slot's open-before and close-before margins (ps) that the loop bench prints at each corner
# (margin_open_before_ps, margin_close_before_ps, the worst cycle of its transistor run from lock
# through both steps, N = 20, wire = 2, with the select slot timed by the line).
# A Fit that carries no slot offsets of its own takes these.
SLOT_MARGINS_PS = {"tt": (57.172, 30.854), "ss": (53.657, 19.242), "ff": (61.545, 22.826)}
SLOT_MARGINS_N = 20


class FitError(ValueError):
    """A fit that is incomplete or not physical."""


@dataclass(frozen=True)
class Fit:
    corner: str
    fref: float                              # reference frequency
    c_lf: float                              # loop capacitor, as built at the corner
    icp: tuple[float, ...]                   # pump current at gain codes 0..7 (DC, up and down's mean)
    vc_preset: float                         # preset level with step low
    vc_step: float                           # preset level with step high
    band_v: tuple[float, ...]                # vctrl points of the band table, rising
    band_f: tuple[tuple[float, ...], ...]    # line frequency at each band code (32) and band_v point
    reg_pole: float                          # regulator's closed-loop -3 dB frequency (vctrl to vreg)
    t_preset: float                          # vctrl settling to vc_preset from power-up, preset on
    t_step: float                            # vctrl settling after step rises, preset on
    offset: float                            # untrimmed static error, fb minus ref at the mux input
    trim_delay: tuple[float, ...]            # added ref delay at trim codes -64..63
    arbiter_offset: float = 0.0              # bb threshold, fb minus ref
    window: float = 20e-12                   # early/late half-width
    window_wide: float = 40e-12              # lock judged in this half-width until the trim converges
    noise: dict = field(default_factory=dict)  # noise terms by source (model bench's own keys)
    slot_open: float | None = None           # line periods the slot opens before the line's N-th edge
    slot_close: float | None = None          # line periods it closes before the injected edge returns
    # The pump's charge per second of detector error when the up pulse is the wider (reference
    # first) and when the down pulse is, at gain codes 0..7, from detector-driven pulses; None: icp
    # for both.
    icp_up: tuple[float, ...] | None = None
    icp_dn: tuple[float, ...] | None = None

    def __post_init__(self):
        if len(self.icp) != len(GAIN_CODES):
            raise FitError(f"icp needs {len(GAIN_CODES)} values, has {len(self.icp)}")
        for name in ("icp_up", "icp_dn"):
            v = getattr(self, name)
            if v is not None and len(v) != len(GAIN_CODES):
                raise FitError(f"{name} needs {len(GAIN_CODES)} values, has {len(v)}")
        if (self.icp_up is None) != (self.icp_dn is None):
            raise FitError("icp_up and icp_dn come together: give both or neither")
        if len(self.band_f) != len(BAND_CODES):
            raise FitError(f"band_f needs {len(BAND_CODES)} rows, has {len(self.band_f)}")
        if any(len(row) != len(self.band_v) for row in self.band_f):
            raise FitError("every band_f row needs one value per band_v point")
        if list(self.band_v) != sorted(self.band_v) or len(self.band_v) < 2:
            raise FitError("band_v must hold two or more rising points")
        if len(self.trim_delay) != len(TRIM_CODES):
            raise FitError(f"trim_delay needs {len(TRIM_CODES)} values, has {len(self.trim_delay)}")
        for f in fields(self):
            v = getattr(self, f.name)
            vals = v if isinstance(v, tuple) else (v,)
            for x in vals:
                flat = x if isinstance(x, tuple) else (x,)
                for y in flat:
                    if isinstance(y, float) and not math.isfinite(y):
                        raise FitError(f"{f.name} holds a non-finite value")
        for name in ("fref", "c_lf", "reg_pole", "t_preset", "t_step"):
            if getattr(self, name) <= 0:
                raise FitError(f"{name} must be positive")
        for name in ("icp", "icp_up", "icp_dn"):
            if any(x <= 0 for x in getattr(self, name) or ()):
                raise FitError(f"{name} holds a current that is zero or negative")
        if self.slot_open is not None and not 0 < self.slot_open < 1:
            raise FitError(f"slot_open {self.slot_open} must lie between 0 and 1 line period")
        if self.slot_close is not None and not -0.5 < self.slot_close < 0.5:
            raise FitError(f"slot_close {self.slot_close} must lie between -0.5 and 0.5 line periods")

    def pump_currents(self, gain: int) -> tuple[float, float]:
        """(Icp_up, Icp_dn) at a gain code: the pump's charge per second of detector error when the
        up pulse is the wider and when the down pulse is; icp for both when the fit has no pair."""
        if gain not in GAIN_CODES:
            raise FitError(f"gain code {gain} is outside 0..7")
        if self.icp_up is None:
            return self.icp[gain], self.icp[gain]
        return self.icp_up[gain], self.icp_dn[gain]

    def slot_offsets(self) -> tuple[float, float]:
        """(open, close) of the select slot in line periods: the Fit's own, else the corner's margins
        at N = 20 over that line period."""
        if self.slot_open is not None and self.slot_close is not None:
            return self.slot_open, self.slot_close
        if self.corner not in SLOT_MARGINS_PS:
            raise FitError(f"no slot margins are recorded for corner {self.corner!r}: give slot_open "
                           "and slot_close")
        period_ps = 1e12 / (SLOT_MARGINS_N * self.fref)
        measured = [m / period_ps for m in SLOT_MARGINS_PS[self.corner]]
        return (self.slot_open if self.slot_open is not None else measured[0],
                self.slot_close if self.slot_close is not None else measured[1])

    def to_json(self, path: Path | str) -> None:
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path: Path | str) -> "Fit":
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as exc:
            raise FitError(f"{path}: {exc}") from exc
        names = {f.name for f in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise FitError(f"{path}: unknown keys {sorted(unknown)}")
        for key in ("icp", "band_v", "trim_delay", "icp_up", "icp_dn"):
            if data.get(key) is not None:
                data[key] = tuple(data[key])
        if "band_f" in data:
            data["band_f"] = tuple(tuple(row) for row in data["band_f"])
        try:
            return cls(**data)
        except TypeError as exc:
            raise FitError(f"{path}: {exc}") from exc
