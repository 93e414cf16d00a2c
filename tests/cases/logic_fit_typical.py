"""Writes logic_fit_typical.json, the typical-corner Fit that the logic's bench closes its loops
around (python3 tests/cases/logic_fit_typical.py). The model bench's own fit replaces it in
benches/logic.py's cold_start."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model.params import BAND_CODES, GAIN_CODES, TRIM_CODES, Fit  # noqa: E402

# line: f = A (v - V0) / (1 + R code). V0 gives kv = 1 / (v - V0) = 5.8/V at 0.44 V (the ring's
# tuning sweep, benches/dev/ring_tb.py); A puts band 5 at 5 GHz with vctrl 0.422 V (make loop);
# R, an assumed band step, gives 2.1 GHz at code 31 and 0.40 V, inside the ring's 2.25 GHz budget.
A = 40.58e9
V0 = 0.268
R = 0.05
BAND_V = (0.40, 0.44, 0.47)

# pump: 1.04 of its nominal current at every code (make model, tt: 42.80 uA at code 3)
ICP_SCALE = 1.04

# trim: code +63 adds 13.25 ps and code -64 takes 12.66 ps off (make trim CORNER=tt, wire = 1)
TRIM_UP = 13.25e-12 / 63
TRIM_DOWN = 12.66e-12 / 64


def line_frequency(code: int, v: float) -> float:
    return A * (v - V0) / (1 + R * code)


def trim_delay(code: int) -> float:
    return code * (TRIM_UP if code > 0 else TRIM_DOWN)


def typical() -> Fit:
    return Fit(
        corner="tt",
        fref=250e6,
        c_lf=4e-12,                                      # design notes: C_lf = 4 pF
        icp=tuple(ICP_SCALE * 40e-6 * (0.6 + k / 7) for k in GAIN_CODES),
        vc_preset=0.439,    # make model, tt: 438.86 mV
        vc_step=0.469,      # make model, tt: 469.01 mV
        band_v=BAND_V,
        band_f=tuple(tuple(line_frequency(code, v) for v in BAND_V) for code in BAND_CODES),
        reg_pole=856e6,     # make model, tt: vctrl to vreg -3 dB with the line's load
        t_preset=403e-9,    # make model, tt: vc_preset within 1 mV from power-up
        t_step=176e-9,      # make model, tt: the step to vc_step within 1 mV
        offset=-6e-12,      # assumed, inside the budget's 10 ps untrimmed; fb leads ref
        trim_delay=tuple(trim_delay(code) for code in TRIM_CODES),
        arbiter_offset=1e-12,  # the budget's arbiter figure
        window=20.3e-12,       # make trim CORNER=tt, wire = 1: narrow window
        window_wide=56.4e-12,  # the same run: wide window
        # The slot as the logic's cases were written around: open 3/8 of a line period before the
        # N-th edge. The measured margin at tt, wire = 2 (28.1 ps, 0.14 of a period) lets
        # manual_band_too_slow pull band 31 in on this fit's straight extension of the band table
        # (signoff/pending: logic_case_band_too_slow), so that case's premise rests on this slot.
        slot_open=3 / 8,
        slot_close=32.16e-12 / 200e-12,  # the loop bench's close-before margin at tt, wire = 2
    )


if __name__ == "__main__":
    typical().to_json(Path(__file__).with_suffix(".json"))
