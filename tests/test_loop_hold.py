"""The loop bench's vctrl hold for a closed run started from the state at 25 C
(benches/loop.py with_vctrl_hold): the line it adds and where, and a deck it cannot place it in."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
# the project root ahead of benches/, as benches/loop.py puts it: `model` is the package, not
# benches/model.py, whatever test ran first
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import spice  # noqa: E402

DECK = "* title\nC1 vctrl 0 4p\n.ic v(vctrl)=0.44\n.tran 2.5p 1e-8 uic\n.end\n"


def test_hold_before_tran_with_its_value_and_release():
    out = loop.with_vctrl_hold(DECK, 0.4426075, 7.5e-9)
    lines = out.splitlines()
    b = [ln for ln in lines if ln.startswith("Bhold")]
    assert len(b) == 1
    assert lines.index(b[0]) < lines.index(".tran 2.5p 1e-8 uic")
    assert "(v(vctrl)-0.4426075)" in b[0]
    # full conductance until the release, zero 30 ps after it (not before it, not a factor off)
    t_off = float(re.search(r"\(([0-9.e+-]+)-time\)", b[0]).group(1))
    assert t_off == pytest.approx(7.53e-9, abs=1e-15)
    assert "/30e-12" in b[0]
    # nothing else in the deck moves
    assert out.replace(b[0] + "\n", "").replace(
        "* bench: vctrl held at the preset until the pump turns on (uic start only)\n", "") == DECK


def test_deck_without_tran_fails():
    with pytest.raises(spice.SpiceError):
        loop.with_vctrl_hold("* title\nC1 vctrl 0 4p\n.end\n", 0.44, 7.5e-9)
