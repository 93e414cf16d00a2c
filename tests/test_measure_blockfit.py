"""measure.blockfit: input charge, capacitance from AC, settling time, the band table's fit."""
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.blockfit import (capacitance_from_ac, charge_capacitance, edge_charges, fit_band_table,
                              settling_time)


def test_charge_over_swing_of_a_ramped_capacitor():
    c, v = 0.65e-15, 0.44
    t = np.linspace(0, 500e-12, 5001)
    ramp = np.clip((t - 100e-12) / 30e-12, 0, 1) - np.clip((t - 300e-12) / 30e-12, 0, 1)
    i = c * v * np.gradient(ramp, t)
    q_up, q_down = edge_charges(t, i, (90e-12, 250e-12), (290e-12, 450e-12))
    assert q_up == pytest.approx(c * v, rel=1e-3)
    assert charge_capacitance(q_up, q_down, v) == pytest.approx(c, rel=1e-3)
    assert charge_capacitance(q_up, q_down, 2 * v) == pytest.approx(c / 2, rel=1e-3)


def test_charges_that_are_not_a_capacitor_raise():
    with pytest.raises(MeasureError):
        charge_capacitance(-1e-16, 1e-16, 0.44)            # swapped windows
    with pytest.raises(MeasureError):
        charge_capacitance(1e-16, -3e-16, 0.44)            # up and down differ 3x
    with pytest.raises(MeasureError):
        charge_capacitance(1e-16, -1e-16, 0.0)


def test_capacitance_from_an_ac_current():
    f = np.logspace(6, 7, 6)
    c = 4e-12
    i = 1e-6 - 1j * 2 * np.pi * f * c                     # i(V) of the driving source: into its + end
    assert capacitance_from_ac(f, i, 1e6) == pytest.approx(c, rel=1e-9)
    assert capacitance_from_ac(f, 2 * i, 1e6, volts=2.0) == pytest.approx(c, rel=1e-9)
    with pytest.raises(MeasureError):
        capacitance_from_ac(f, np.conj(i), 1e6)             # an inductive reading
    with pytest.raises(MeasureError):
        capacitance_from_ac(f, i, 1e8)
    with pytest.raises(MeasureError):
        capacitance_from_ac(f, i.real, 1e6)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 20001)
    tau, t0 = 50e-9, 100e-9
    v = 0.44 - 0.44 * np.exp(-np.clip(t - t0, 0, None) / tau) * (t >= t0) - 0.44 * (t < t0)
    expect = tau * math.log(0.44 / 1e-3)
    assert settling_time(t, v, t0, 1e-6, 0.44, 1e-3) == pytest.approx(expect, rel=1e-3)
    assert settling_time(t, v, t0, 1e-6, 0.44, 1e-2) == pytest.approx(tau * math.log(44), rel=1e-3)
    falling = 0.88 - v
    assert settling_time(t, falling, t0, 1e-6, 0.44, 1e-3) == pytest.approx(expect, rel=1e-3)


def test_a_level_that_has_not_settled_raises():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.44 * (1 - np.exp(-t / 500e-9))
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.0, 1e-6, 0.44, 1e-3)
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.0, 2e-6, 0.44, 1e-3)


UNITS = np.array([13.7, 29.5, 62.6, 127.6, 258.3]) * 1e-12    # bits 0..4, not binary


def law(codes, t0, a, g):
    x = ((np.asarray(codes)[:, None] >> np.arange(5)) & 1) @ UNITS
    return t0 + a * x + g * x * x


LAWS = {0.40: (130e-12, 1.31, 9.4e7), 0.44: (102.5e-12, 1.0, 9.6e7), 0.47: (90e-12, 0.83, 1.15e8)}
DENSE = [0, 1, 2, 3, 4, 5, 6, 8, 12, 16, 20, 24, 31]
SPARSE = [2, 8, 16, 24]


def test_band_fit_recovers_a_known_law():
    sparse = {v: (SPARSE, law(SPARSE, *c)) for v, c in LAWS.items() if v != 0.44}
    fit = fit_band_table(0.44, DENSE, law(DENSE, *LAWS[0.44]), sparse)
    assert fit.error < 1e-9
    table = fit.table()
    assert table.shape == (32, 3)
    for j, v in enumerate(fit.levels):
        np.testing.assert_allclose(1 / table[:, j], law(range(32), *LAWS[v]), rtol=1e-8)
    assert fit.levels[0] == 0.40 and fit.levels[-1] == 0.47


def test_band_fit_states_its_error():
    dense = law(DENSE, *LAWS[0.44])
    dense[DENSE.index(5)] *= 1.02                           # one code 2% off the law
    fit = fit_band_table(0.44, DENSE, dense, {0.40: (SPARSE, law(SPARSE, *LAWS[0.40]))})
    assert 0.005 < fit.error < 0.02


@pytest.mark.parametrize("codes", [[0, 1, 2, 4, 8, 3, 5, 6], [1, 2, 4, 8, 16, 3, 5, 6], [0, 1, 2, 4, 8, 16, 32, 3]])
def test_band_fit_without_every_bit_or_with_a_bad_code_raises(codes):
    with pytest.raises(MeasureError):
        fit_band_table(0.44, codes, np.linspace(100e-12, 400e-12, len(codes)), {})


def test_band_fit_with_a_thin_level_raises():
    with pytest.raises(MeasureError):
        fit_band_table(0.44, DENSE, law(DENSE, *LAWS[0.44]), {0.40: ([2, 8], law([2, 8], *LAWS[0.40]))})
    with pytest.raises(MeasureError):
        fit_band_table(0.44, DENSE, -law(DENSE, *LAWS[0.44]), {})
