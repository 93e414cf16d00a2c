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

# trim: equal unit cells (design review R15); 0.2 ps a step at tt is assumed (step <= 0.3 ps)
TRIM_STEP = 0.2e-12


def line_frequency(code: int, v: float) -> float:
    return A * (v - V0) / (1 + R * code)


def typical() -> Fit:
    return Fit(
        corner="tt",
        fref=250e6,
        c_lf=4e-12,                                      # design notes: C_lf = 4 pF
        icp=tuple(40e-6 * (0.6 + k / 7) for k in GAIN_CODES),  # pump gain code, architecture
        vc_preset=0.44,
        vc_step=0.47,
        band_v=BAND_V,
        band_f=tuple(tuple(line_frequency(code, v) for v in BAND_V) for code in BAND_CODES),
        reg_pole=341e6,     # lowest closed-loop bandwidth of the regulator bench (make regulator)
        t_preset=231e-9,    # vc_preset from power-up with 4 pF at tt (bias bench, design notes)
        t_step=58e-9,       # the 0.44 -> 0.47 V step at tt (bias bench, design notes)
        offset=-6e-12,      # assumed, inside the budget's 10 ps untrimmed; fb leads ref
        trim_delay=tuple(code * TRIM_STEP for code in TRIM_CODES),
        arbiter_offset=1e-12,  # the budget's arbiter figure
        window=20e-12,
        window_wide=40e-12,
    )


if __name__ == "__main__":
    typical().to_json(Path(__file__).with_suffix(".json"))
