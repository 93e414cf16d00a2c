"""model.zdomain: step response, bandwidth with and without the regulator's lag, peaking."""
import math

import numpy as np
import pytest

from measure.spectrum import tone
from measure_synth import T_REF, mdll_tracking_edges
from model.zdomain import (ModelError, bandwidth, jitter_transfer, lag_constants, peaking_db,
                           sequence_errors, step_errors, tracking_h)

FREF = 1 / T_REF


def simulate_loop(beta, r, reg_pole, substeps=2000, n=20):
    """Period errors x[j] of the loop against reference edges r[j], and the shifts of the n edges
    of each cycle, with vreg a first-order lag of vctrl integrated in small time steps: an
    independent check of the model's a, g, h and L(z)."""
    tau = 1 / (2 * math.pi * reg_pole)
    dt = T_REF / substeps
    k = 1 - math.exp(-dt / tau)
    c = w = 0.0
    x = np.zeros(r.size)
    edges = np.zeros((r.size, n))
    for j in range(r.size - 1):
        acc = 0.0
        for i in range(substeps):
            if i % (substeps // n) == 0:
                edges[j, i // (substeps // n)] = acc / T_REF
            w_next = w + k * (c - w)
            acc += 0.5 * (w + w_next) * dt
            w = w_next
        x[j] = acc / T_REF
        c -= beta * (x[j] + r[j] - r[j + 1])
    return x, edges


@pytest.mark.parametrize("beta, mhz", [(0.2, 8.9), (0.35, 17.4), (0.55, 33.6)])
def test_bandwidth_is_the_exact_minus_3db_point(beta, mhz):
    bw = bandwidth(beta)
    assert bw / 1e6 == pytest.approx(mhz, abs=0.05)
    assert abs(tracking_h(beta, bw)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_bandwidth_with_the_lag_matches_a_time_step_simulation():
    beta, pole = 0.25, 150e6
    bw = bandwidth(beta, pole)
    assert bw / 1e6 == pytest.approx(12.51, abs=0.05)
    assert bw > bandwidth(beta) * 1.05                     # the lag raises it (11.53 MHz without)
    j = np.arange(600)
    r = 1e-12 * np.sin(2 * np.pi * bw * j * T_REF)
    x, _ = simulate_loop(beta, r, pole, substeps=400)
    d = r[1:] - r[:-1]
    keep = j[:-1] > 200
    t = j[:-1][keep] * T_REF
    gain = abs(tone(t, x[:-1][keep], bw)) / abs(tone(t, d[keep], bw))
    assert gain == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_step_errors_without_lag_follow_the_geometric_law():
    e = step_errors(0.25, -40e-12, 30)
    k = np.arange(1, 31)
    np.testing.assert_allclose(e[1:], 0.25 * 0.75 ** (k - 1) * 40e-12, rtol=1e-12)
    assert e[0] == -40e-12
    assert e.size == 31


def test_step_errors_with_lag_match_a_time_step_simulation():
    beta, pole = 0.3, 300e6
    r = np.zeros(40)
    r[5:] = 40e-12                                          # the reference steps 40 ps late
    x, _ = simulate_loop(beta, r, pole)
    e_sim = x[:-1] + r[:-1] - r[1:]
    e = step_errors(beta, -40e-12, 30, reg_pole=pole)
    np.testing.assert_allclose(e, e_sim[4:35], atol=2e-15)
    a, g, _ = lag_constants(pole, FREF)
    assert e[1] == pytest.approx((1 - g) * beta * 40e-12, rel=1e-12)
    assert e[1] < 0.95 * beta * 40e-12                      # the lag takes about 13% from the first cycle


@pytest.mark.parametrize("pole", [None, 300e6])
def test_a_sequence_with_one_step_is_the_step_response(pole):
    r = np.r_[np.zeros(4), np.full(31, 40.0)]
    e = sequence_errors(0.3, r, reg_pole=pole)
    np.testing.assert_array_equal(e[:4], 0.0)
    np.testing.assert_allclose(e[4:], step_errors(0.3, -40e-12, 30, reg_pole=pole) * 1e12,
                               rtol=1e-9, atol=1e-9)


def test_a_late_then_early_sequence_adds_the_two_responses():
    beta = 0.19
    r = np.zeros(30)
    r[5:16] = 40.0
    e = sequence_errors(beta, r, e_start_ps=5.0)
    k = np.arange(30)
    late = np.where(k > 5, beta * 40 * (1 - beta) ** (k - 6.0), 0.0)
    early = np.where(k > 16, -beta * 40 * (1 - beta) ** (k - 17.0), 0.0)
    want = 5.0 * (1 - beta) ** k + late + early
    want[5] -= 40.0
    want[16] += 40.0
    np.testing.assert_allclose(e, want, rtol=1e-12, atol=1e-12)
    assert e[5] < -30 and e[6] > 0 and e[16] > 30 and e[17] < 0


def test_a_sequence_with_the_lag_matches_a_time_step_simulation():
    beta, pole = 0.23, 200e6
    r = np.zeros(40)
    r[13:24] = 40e-12                                       # late, then early 11 cycles on
    x, _ = simulate_loop(beta, r, pole)
    e_sim = x[:-1] + r[:-1] - r[1:]
    e = sequence_errors(beta, r[1:] * 1e12, reg_pole=pole) * 1e-12
    np.testing.assert_allclose(e, e_sim, atol=2e-15)


def test_an_early_step_beyond_the_slot_is_injected_late_by_the_rest():
    # beta 0.2, open margin 28 ps, 40 ps early: the pump takes 40 ps, the next cycle also carries
    # the 12 ps by which the injection came late (-8 + 12 = 4), and then the line is 8.8 ps fast
    r = np.r_[np.zeros(3), np.full(8, -40.0)]
    e = sequence_errors(0.2, r, slot_open_ps=28.0)
    np.testing.assert_allclose(e[:7], [0, 0, 0, 40, 4, -8.8, -7.04], rtol=1e-12, atol=1e-12)
    whole = sequence_errors(0.2, r)
    np.testing.assert_allclose(whole[:6], [0, 0, 0, 40, -8, -6.4], rtol=1e-12, atol=1e-12)
    np.testing.assert_array_equal(sequence_errors(0.2, r, slot_open_ps=42.8), whole)
    np.testing.assert_array_equal(sequence_errors(0.2, -r, slot_open_ps=20.0), sequence_errors(0.2, -r))


@pytest.mark.parametrize("slot", [0.0, -5.0, float("nan"), "x"])
def test_a_garbled_slot_margin_raises(slot):
    with pytest.raises(ModelError):
        sequence_errors(0.2, [0.0, -40.0], slot_open_ps=slot)


@pytest.mark.parametrize("r, start", [([], 0.0), ([[0.0, 40.0]], 0.0), ([0.0, np.nan], 0.0),
                                      ([0.0, 40.0], float("inf")), ("x", 0.0), ([0.0], None)])
def test_a_garbled_sequence_raises(r, start):
    with pytest.raises(ModelError):
        sequence_errors(0.2, r, start)


@pytest.mark.parametrize("beta, db", [(0.18, 0.62), (0.24, 0.81), (0.30, 1.00), (0.35, 1.16)])
def test_peaking_of_the_jitter_transfer(beta, db):
    peak, f = peaking_db(beta, 20)
    assert peak == pytest.approx(db, abs=0.02)
    assert 10e6 < f < 40e6


def test_jitter_transfer_agrees_with_the_edge_level_sequence():
    # the edge-level synthetic MDLL of tests/measure_synth (design review R4), read by a tone fit
    for beta, f in ((0.35, 33e6), (0.18, 20e6)):
        t, dev = mdll_tracking_edges(beta, 20, f, 1e-12, 3000)
        keep = t > 200 * T_REF
        measured = 20 * np.log10(abs(tone(t[keep], dev[keep], f)) / 1e-12)
        assert 20 * np.log10(abs(jitter_transfer(beta, 20, f))) == pytest.approx(measured, abs=0.01)


def test_jitter_transfer_with_the_lag_matches_a_time_step_simulation():
    beta, pole, f, n = 0.3, 200e6, 30e6, 20
    j = np.arange(400)
    r = 1e-12 * np.sin(2 * np.pi * f * j * T_REF)
    _, edges = simulate_loop(beta, r, pole, substeps=400, n=n)
    k = np.arange(n)
    t = (j[:, None] * T_REF + k[None, :] * T_REF / n).ravel()
    dev = (r[:, None] + edges).ravel()
    keep = (t > 150 * T_REF) & (t < 399 * T_REF)
    measured = abs(tone(t[keep], dev[keep], f)) / 1e-12
    assert abs(jitter_transfer(beta, n, f, pole)) == pytest.approx(measured, rel=2e-3)
    assert abs(jitter_transfer(beta, n, f, pole)) > abs(jitter_transfer(beta, n, f)) * 1.005


def test_peaking_grows_with_the_lag_and_with_n():
    assert peaking_db(0.25, 20, 300e6)[0] > peaking_db(0.25, 20)[0] + 0.03
    assert peaking_db(0.25, 20)[0] > peaking_db(0.25, 10)[0]


@pytest.mark.parametrize("beta", [None, "x", -0.1, 0.0, float("nan"), 2.5])
def test_bad_beta_raises(beta):
    with pytest.raises(ModelError):
        bandwidth(beta)
    with pytest.raises(ModelError):
        step_errors(beta, -40e-12, 30)


def test_bad_inputs_raise():
    with pytest.raises(ModelError):
        bandwidth(0.9)                                      # |H| stays above -3 dB to fref/2
    with pytest.raises(ModelError):
        step_errors(0.25, float("nan"), 30)
    with pytest.raises(ModelError):
        step_errors(0.25, -40e-12, 0)
    with pytest.raises(ModelError):
        bandwidth(0.25, reg_pole=-1e6)
    with pytest.raises(ModelError):
        peaking_db(0.25, 0)
