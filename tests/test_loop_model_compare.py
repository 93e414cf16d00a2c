"""The loop bench's model comparison (benches/loop.py model_compare): a record that the model itself
makes about a locked level away from zero scores near 0%, and the model at half its beta does not."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
# the project root ahead of benches/, as benches/loop.py puts it: `model` is the package, not
# benches/model.py, whatever test ran first
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model.zdomain import sequence_errors  # noqa: E402

BETA, LEVEL = 0.19, -8.3


def record(beta, level=LEVEL, cycles=loop.CLOSED_CYCLES):
    """The closed run's detector errors (ps) per reference edge as the model makes them, about
    `level`, with the run's own reference shifts."""
    first = loop.PUMP_ON_AT
    n = cycles - first
    shifts = np.array([loop.ref_shift(i + 1) * 1e12 for i in range(first, first + n)])
    e = level + np.asarray(sequence_errors(beta, shifts, e_start_ps=0.0), dtype=float)
    return np.r_[np.full(first, level), e]


def test_the_models_own_record_about_a_level_scores_near_zero():
    res = loop.model_compare({"beta": BETA}, record(BETA), LEVEL)
    compared = [s for s in res["steps"] if s["compared"]]
    assert compared and res["pct"] < 1.0
    assert all(s["sign_ok"] for s in compared)


def test_the_model_at_half_beta_misses():
    res = loop.model_compare({"beta": BETA / 2}, record(BETA), LEVEL)
    assert res["pct"] > 20.0


def test_the_level_does_not_move_the_score():
    a = loop.model_compare({"beta": BETA}, record(BETA, level=0.0), 0.0)["pct"]
    b = loop.model_compare({"beta": BETA}, record(BETA, level=+12.0), +12.0)["pct"]
    assert abs(a - b) < 1e-6


PAIR = (0.26, 0.20)


def test_the_bench_takes_the_fits_up_and_down_gains():
    """A record made with unequal up and down gains scores near 0% with that pair in the fit, and
    fails with the pair swapped or with their mean alone."""
    rec = record(PAIR)
    own = loop.model_compare({"beta": sum(PAIR) / 2, "beta_up": PAIR[0], "beta_dn": PAIR[1]}, rec, LEVEL)
    swapped = loop.model_compare({"beta": sum(PAIR) / 2, "beta_up": PAIR[1], "beta_dn": PAIR[0]}, rec, LEVEL)
    mean = loop.model_compare({"beta": sum(PAIR) / 2}, rec, LEVEL)
    assert own["pct"] < 1.0
    assert swapped["pct"] > 20.0
    assert mean["pct"] > 5.0
