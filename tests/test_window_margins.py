"""The window bench's slot margins (benches/window.py margins): the slot from both select lines,
judged at r2 and r3 only."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import window  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

import test_loop_slot_cycles as SC  # noqa: E402  (the same waveform builder and time grid)

VREG, VDD, PS = SC.VREG, SC.VDD, 1e-12
REFS = np.array([6.25e-9, 10.25e-9, 14.25e-9])       # r1, r2, r3 as the bench places them
T = SC.T
wave = SC.wave


def record(open_p=-60 * PS, open_n=-55 * PS, close_p=70 * PS, close_n=65 * PS, r1_shift=0.0,
           flat_n=False):
    """Per reference edge r: fb_p falls at r - 150 ps, rises at r - 5 ps, falls at r + 120 ps and
    rises at r + 1000 ps; s1p rises at r - 130 ps and falls at r + 30 ps; the select lines as
    given (r1's slot opens r1_shift later on both lines)."""
    def sel(a, b, k):
        return [a + (r1_shift if k == 0 else 0.0), b]

    fb = [r + o for r in REFS for o in (-150 * PS, -5 * PS, 120 * PS, 1000 * PS)]
    s1 = [r + o for r in REFS for o in (-130 * PS, 30 * PS)]
    sp = [r + o for k, r in enumerate(REFS) for o in sel(open_p, close_p, k)]
    sn = [r + o for k, r in enumerate(REFS) for o in sel(open_n, close_n, k)]
    ref = [r + o for r in np.r_[2e-9, REFS] for o in (0.0, 2e-9)]
    return {"time": T, "v(vreg)": np.full(T.size, VREG),
            "v(xdut.ref_p)": wave(ref, 0, VREG),
            "v(xdut.fb_p)": wave(fb, 1, VREG),
            "v(xdut.xring.s1p)": wave(s1, 0, VREG),
            "v(xdut.sel_p)": wave(sp, 0, VDD),
            "v(xdut.sel_n)": np.full(T.size, VDD) if flat_n else wave(sn, 1, VDD)}


def test_the_slot_opens_at_the_later_line_and_closes_at_the_earlier():
    want = {"open_after": 75, "open_before": 50, "close_after": 35, "close_before": 55}
    for rec in (record(-60 * PS, -55 * PS, 70 * PS, 65 * PS),
                record(-55 * PS, -60 * PS, 65 * PS, 70 * PS)):
        m = window.margins(rec, 20, VDD)
        for k, v in want.items():
            assert m[f"margin_{k}_ps"] == pytest.approx(v, abs=0.3), k


def test_the_aligning_slot_at_r1_is_not_judged():
    # r1's slot opens 40 ps later: open_after would be 35 ps there, open_before 10 ps
    m = window.margins(record(r1_shift=40 * PS), 20, VDD)
    assert m["margin_open_after_ps"] == pytest.approx(75, abs=0.3)
    assert m["margin_open_before_ps"] == pytest.approx(50, abs=0.3)


def test_a_select_line_that_does_not_switch_fails():
    with pytest.raises(MeasureError):
        window.margins(record(flat_n=True), 20, VDD)
