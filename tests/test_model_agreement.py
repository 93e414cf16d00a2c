"""measure.loop.model_agreement on records that model.zdomain.sequence_errors makes."""
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import model_agreement
from model.zdomain import sequence_errors

BETA = 0.19
LEVEL = -3.0                 # the run's locked level, ps
STEP = 40.0


def shifts(before=12, after_late=10, after_early=10):
    """The pump on `before` cycles, a late step, `after_late` cycles, an early step back, then
    `after_early` cycles; returns the reference's shift a cycle and the two step cycles."""
    late = before
    early = late + after_late + 1
    r = np.zeros(early + after_early + 1)
    r[late:early] = STEP
    return r, [late, early]


def record(beta=BETA, e_start=2.0, **spacing):
    r, steps = shifts(**spacing)
    return sequence_errors(beta, r, e_start) + LEVEL, r, steps


def test_the_models_own_record_scores_zero_with_both_steps_compared():
    tran, r, steps = record(after_late=13)
    got = model_agreement(tran, sequence_errors(BETA, r, 2.0), steps, LEVEL)
    assert got["pct"] < 1.0
    assert [s["compared"] for s in got["steps"]] == [True, True]
    assert [s["sign_ok"] for s in got["steps"]] == [True, True]
    assert [s["cycle"] for s in got["steps"]] == steps


def test_ten_cycles_after_the_late_step_leave_the_early_step_unsettled_at_beta_019():
    # the late step's tail at k = 8..10 is 40 * 0.19 * 0.81^(k-1) = 1.74, 1.41, 1.14 ps
    tran, r, steps = record()
    got = model_agreement(tran, sequence_errors(BETA, r, 2.0), steps, LEVEL)
    late, early = got["steps"]
    assert late["compared"] and not early["compared"]
    assert "not settled" in early["reason"] and "1.7" in early["reason"]
    assert got["pct"] < 1.0
    assert early["pct"] < 1.0                            # scored, but not counted


def test_the_model_at_half_beta_fails():
    tran, r, steps = record(after_late=13)
    got = model_agreement(tran, sequence_errors(BETA / 2, r, 2.0), steps, LEVEL)
    assert got["pct"] > 20.0
    assert all(s["compared"] and s["pct"] > 20.0 for s in got["steps"])


def test_the_late_step_is_scored_on_its_own_tail_only():
    # a model told the start error scores zero; one that is not told scores the start error's tail
    # at k = 1 (5 * 0.81^13 ps) over the run's first correction, tail included
    tran, r, steps = record(e_start=5.0, after_late=13)
    told = model_agreement(tran, sequence_errors(BETA, r, 5.0), steps, LEVEL)
    assert told["pct"] < 1e-9
    untold = model_agreement(tran, sequence_errors(BETA, r, 0.0), steps, LEVEL)
    tail = 5 * (1 - BETA) ** 13
    assert untold["steps"][0]["pct"] == pytest.approx(
        100 * tail / (STEP * BETA + tail), rel=1e-9)


def scaled(late_scale, early_scale):
    """The model's own record with each step's response k = 1..10 scaled: its pct is
    100 (scale - 1) / scale."""
    tran, r, steps = record(after_late=13)
    model = sequence_errors(BETA, r, 2.0)
    for s, scale in zip(steps, (late_scale, early_scale)):
        tran[s + 1:s + 11] = LEVEL + scale * model[s + 1:s + 11]
    return model_agreement(tran, model, steps, LEVEL)


@pytest.mark.parametrize("late, early", [(1.3, 1.1), (1.1, 1.3)])
def test_the_worse_step_is_the_score_in_either_order(late, early):
    got = scaled(late, early)
    assert [s["pct"] for s in got["steps"]] == pytest.approx([100 * (late - 1) / late,
                                                              100 * (early - 1) / early], rel=1e-9)
    assert got["pct"] == pytest.approx(100 * 0.3 / 1.3, rel=1e-9)


@pytest.mark.parametrize("which", [0, 1])
def test_a_first_correction_of_the_wrong_sign_scores_infinity(which):
    tran, r, steps = record(after_late=13)
    s = steps[which]
    tran[s + 1:s + 11] = LEVEL - (tran[s + 1:s + 11] - LEVEL)
    got = model_agreement(tran, sequence_errors(BETA, r, 2.0), steps, LEVEL)
    assert got["pct"] == math.inf
    assert [row["sign_ok"] for row in got["steps"]] == [which == 1, which == 0]


def test_an_unsettled_cycle_before_a_step_keeps_it_out():
    tran, r, steps = record(after_late=13)
    model = sequence_errors(BETA / 2, r, 2.0)
    both = model_agreement(tran, model, steps, LEVEL)
    tran[steps[0] - 2] += 1.5                            # one cycle 1.5 ps off, two before the step
    got = model_agreement(tran, model, steps, LEVEL)
    late, early = got["steps"]
    assert not late["compared"] and "not settled" in late["reason"]
    assert early["compared"]
    assert got["pct"] == early["pct"] == both["steps"][1]["pct"]
    tran[steps[0] - 2] -= 0.8                            # 0.7 ps off: inside +-1 ps
    assert model_agreement(tran, model, steps, LEVEL)["steps"][0]["compared"]


def test_no_step_compared_gives_no_score():
    tran, r, steps = record(after_late=13)
    tran[steps[0] - 1] += 2.0
    tran[steps[1] - 1] += 2.0
    got = model_agreement(tran, sequence_errors(BETA, r, 2.0), steps, LEVEL)
    assert math.isnan(got["pct"])


def test_a_step_cycle_without_a_step_is_not_compared():
    tran, r, steps = record(after_late=13)
    got = model_agreement(tran, sequence_errors(BETA, r, 2.0), [steps[0] - 1, steps[1]], LEVEL)
    assert not got["steps"][0]["compared"] and "no step" in got["steps"][0]["reason"]


def test_garbled_input_raises():
    tran, r, steps = record(after_late=13)
    model = sequence_errors(BETA, r, 2.0)
    bad = tran.copy()
    bad[5] = np.nan
    cases = [
        (bad, model, steps, LEVEL),
        (tran, bad, steps, LEVEL),
        (tran[:-1], model, steps, LEVEL),                 # unequal lengths
        (tran[:-1], model[:-1], steps, LEVEL),            # the early step's tail cut short
        (tran, model, [steps[0], tran.size + 2], LEVEL),  # a step beyond the record
        (tran, model, [2, steps[1]], LEVEL),              # fewer than 3 cycles before a step
        (tran, model, [steps[0], steps[0] + 5], LEVEL),   # the next step inside k = 1..10
        (tran, model, [steps[1], steps[0]], LEVEL),       # out of order
        (tran, model, [12.5], LEVEL),
        (tran, model, [], LEVEL),
        (tran, model, steps, float("nan")),
        (tran, model, steps, None),
        (None, model, steps, LEVEL),
    ]
    for args in cases:
        with pytest.raises(ValueError):
            model_agreement(*args)
    with pytest.raises(MeasureError):
        model_agreement(tran, model, steps, LEVEL, tol_ps=0.0)
    with pytest.raises(MeasureError):
        model_agreement(tran, model, steps, LEVEL, k_max=0)


# the pump with an up and a down current: beta = (beta_up, beta_dn)

PAIR = (0.26, 0.20)           # up pulses' gain, down pulses' gain


@pytest.mark.parametrize("pair", [PAIR, PAIR[::-1]])
def test_a_record_with_unequal_currents_scores_under_1_pct_with_its_own_pair(pair):
    # at an up gain of 0.20 the late step's tail needs 16 cycles to come within 1 ps
    tran, r, steps = record(beta=pair, after_late=16)
    got = model_agreement(tran, sequence_errors(pair, r, 2.0), steps, LEVEL)
    assert [s["compared"] for s in got["steps"]] == [True, True]
    assert got["pct"] < 1.0


@pytest.mark.parametrize("pair", [PAIR, PAIR[::-1]])
def test_a_record_with_unequal_currents_fails_with_the_currents_swapped(pair):
    tran, r, steps = record(beta=pair, after_late=16)
    got = model_agreement(tran, sequence_errors(pair[::-1], r, 2.0), steps, LEVEL)
    assert got["pct"] > 20.0


def test_the_pair_acts_by_the_sign_of_each_cycles_error():
    """A late step (error -40 ps at the step) is corrected first by a down pulse, so the first
    correction is beta_dn 40 ps; an early step's first correction is beta_up 40 ps (no lag)."""
    r, steps = shifts(after_late=13)
    e = sequence_errors(PAIR, r, 0.0)
    late, early = steps
    assert e[late] == pytest.approx(-STEP)
    assert e[late + 1] == pytest.approx(PAIR[1] * STEP, rel=1e-9)
    # the tail after the late step is positive: up pulses, ratio 1 - beta_up a cycle
    assert e[late + 2] / e[late + 1] == pytest.approx(1 - PAIR[0], rel=1e-9)
    # the early step meets the late step's small positive tail: the line's edge then moves by
    # -beta_up e against a reference that comes STEP back
    assert e[early] > STEP
    assert e[early + 1] == pytest.approx((1 - PAIR[0]) * e[early] - STEP, rel=1e-9)
    assert e[early + 2] / e[early + 1] == pytest.approx(1 - PAIR[1], rel=1e-9)


def test_one_beta_and_an_equal_pair_agree():
    r, _ = shifts(after_late=13)
    np.testing.assert_allclose(sequence_errors((BETA, BETA), r, 2.0, reg_pole=900e6),
                               sequence_errors(BETA, r, 2.0, reg_pole=900e6), rtol=0, atol=1e-12)


@pytest.mark.parametrize("bad", [(0.2,), (0.2, 0.2, 0.2), (0.2, -0.1), (0.2, float("nan"))])
def test_a_garbled_pair_raises(bad):
    from model.zdomain import ModelError
    r, _ = shifts()
    with pytest.raises(ModelError):
        sequence_errors(bad, r, 0.0)
