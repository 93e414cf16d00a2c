"""The loop bench's slot margins per reference cycle (benches/loop.py slot_cycle_margins)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure._checks import MeasureError  # noqa: E402

VREG, VDD, RAMP = 0.44, 0.7, 5e-12
REFS = np.array([6e-9, 10e-9])
T = np.arange(0, 15e-9, 0.5e-12)


def wave(edges, start, high):
    """Levels 0 / high switching at each time of edges (alternating from start), 5 ps ramps."""
    v = np.full(T.size, float(start) * high)
    level = start
    for x in sorted(edges):
        level = 1 - level
        ramp = np.clip((T - (x - RAMP / 2)) / RAMP, 0, 1)
        v = v + (level - (1 - level)) * high * ramp
    return v


def record(open_p=-60e-12, open_n=-55e-12, close_p=70e-12, close_n=65e-12, flat_n=False):
    """Per reference edge r: fb_p falls at r - 150 ps and rises at r - 5 ps, falls again at
    r + 120 ps; s1p rises at r - 130 ps and falls at r + 30 ps; the select lines as given."""
    p = lambda offs: [r + o for r in REFS for o in offs]  # noqa: E731
    return {"time": T, "v(vreg)": np.full(T.size, VREG),
            "v(xdut.fb_p)": wave(p([-150e-12, -5e-12, 120e-12, 1000e-12]), 1, VREG),
            "v(xdut.xring.s1p)": wave(p([-130e-12, 30e-12]), 0, VREG),
            "v(xdut.sel_p)": wave(p([open_p, close_p]), 0, VDD),
            "v(xdut.sel_n)": np.full(T.size, VDD) if flat_n else wave(p([open_n, close_n]), 1, VDD)}


def test_margins_in_each_cycle():
    ref = np.r_[REFS, 14e-9]
    m = loop.slot_cycle_margins(record(), ref)
    want = {"open_after": 75e-12, "open_before": 50e-12, "close_after": 35e-12, "close_before": 55e-12}
    for k, v in want.items():
        assert m[k][:2] == pytest.approx([v, v], abs=0.3e-12), k
        assert np.isnan(m[k][2])


def test_the_later_open_and_the_earlier_close_in_both_orders():
    a = loop.slot_cycle_margins(record(-60e-12, -55e-12, 70e-12, 65e-12), REFS)
    b = loop.slot_cycle_margins(record(-55e-12, -60e-12, 65e-12, 70e-12), REFS)
    for m in (a, b):
        assert m["open_before"] == pytest.approx([50e-12] * 2, abs=0.3e-12)
        assert m["close_after"] == pytest.approx([35e-12] * 2, abs=0.3e-12)


def test_a_select_line_that_does_not_switch_fails():
    with pytest.raises(MeasureError):
        loop.slot_cycle_margins(record(flat_n=True), REFS)


def test_a_missing_node_fails():
    d = record()
    del d["v(xdut.sel_n)"]
    with pytest.raises(KeyError):
        loop.slot_cycle_margins(d, REFS)
