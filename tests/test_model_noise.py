"""model.noise: output density of each kind of source, against known variances."""
import math

import numpy as np
import pytest

from measure.noise import integrate_psd
from model.noise import (line_rate_density, output_density, phase_noise_dbc, powerlaw_density,
                         reference_density, rms_jitter, table_density)
from model.zdomain import ModelError

T_REF = 4e-9
FREF = 1 / T_REF
N = 20


def whole_band_variance(beta, source, density, n=N):
    """2 int_0^{N fref/2} S_tau df: the mean over a cycle's edges of their variance."""
    f = np.logspace(3, np.log10(n * FREF / 2), 300)
    s = output_density(beta, n, f, source, density, aliases=100)
    return 2 * integrate_psd(f, s, f[0], f[-1])


def monte_carlo(beta, n, cycles, rate_var=0.0, error_var=0.0, seed=7):
    """Edge-level loop with a white timing rate (variance per line period) and a white error per
    cycle: the mean over edges of their variance."""
    rng = np.random.default_rng(seed)
    steps = rng.normal(0, math.sqrt(rate_var), (cycles, n))
    acc = np.concatenate((np.zeros((cycles, 1)), np.cumsum(steps, axis=1)), axis=1)
    err = rng.normal(0, math.sqrt(error_var), cycles)
    c = np.empty(cycles)
    cc = 0.0
    for j in range(cycles):
        c[j] = cc
        cc -= beta * (cc + acc[j, -1] + err[j])
    tau = (np.arange(n) / n)[None, :] * c[:, None] + acc[:, :n]
    return float(np.mean(tau[500:] ** 2))


def test_an_open_loop_random_walk_reset_every_cycle():
    s1 = 2e-18                                     # one-sided rate density (1/Hz)
    var = whole_band_variance(1e-3, "rate", powerlaw_density(s1))
    expect = s1 / 2 * T_REF / N * np.mean(np.arange(N))
    assert var == pytest.approx(expect, rel=0.005)


def test_the_loop_adds_its_correction_of_the_rate_noise():
    s1 = 2e-18
    var = whole_band_variance(0.25, "rate", powerlaw_density(s1))
    mc = monte_carlo(0.25, N, 200000, rate_var=s1 / 2 * T_REF / N)
    assert var == pytest.approx(mc, rel=0.02)
    assert var > 1.05 * s1 / 2 * T_REF / N * np.mean(np.arange(N))


def test_pump_noise_enters_as_an_error_each_cycle():
    s1 = 1e-16
    beta = 0.3
    var = whole_band_variance(beta, "error", powerlaw_density(s1))
    c_var = beta / (2 - beta) * s1 / 2 * T_REF
    expect = c_var * np.mean((np.arange(N) / N) ** 2)
    assert var == pytest.approx(expect, rel=0.01)
    mc = monte_carlo(beta, N, 200000, error_var=s1 / 2 * T_REF)
    assert var == pytest.approx(mc, rel=0.02)


def test_reference_noise_passes_to_every_edge():
    sigma = 1e-12
    f = np.logspace(3, np.log10(N * FREF / 2), 400)
    s = reference_density(1e-3, N, f, sigma)
    assert 2 * integrate_psd(f, s, f[0], f[-1]) == pytest.approx(sigma ** 2, rel=0.005)
    assert s[0] == pytest.approx(sigma ** 2 / FREF, rel=1e-3)


def test_rms_jitter_and_phase_noise_of_a_flat_density():
    f = np.logspace(4, np.log10(125e6), 20)
    s = np.full(f.size, 1e-32)
    assert rms_jitter(f, s) == pytest.approx(math.sqrt(2e-32 * (125e6 - 1e4)), rel=1e-9)
    assert phase_noise_dbc(s, 5e9)[0] == pytest.approx(10 * math.log10((2 * math.pi * 5e9) ** 2 * 1e-32), abs=1e-9)


def test_line_rate_density_scales_by_the_carrier():
    d = line_rate_density(4e5, 3e8, 5e9)
    w = 4e5 / (2 * math.pi * 5e9) ** 2
    assert d(1e6) == pytest.approx(w + 3e8 / (2 * math.pi * 5e9) ** 2 / 1e6, rel=1e-12)
    assert line_rate_density(4e5, 0.0, 2.5e9)(1e6) == pytest.approx(4 * w, rel=1e-12)


def test_table_density_interpolates_power_laws_and_holds_its_ends():
    d = table_density([1e3, 1e5, 1e7], [1e-14, 1e-16, 1e-16])
    assert d(1e4) == pytest.approx(1e-15, rel=1e-9)
    assert d(1e9) == pytest.approx(1e-16, rel=1e-9)
    assert d(10.0) == pytest.approx(1e-14, rel=1e-9)


@pytest.mark.parametrize("args", [
    ([1e3], [1e-14]),
    ([1e3, 1e5], [1e-14]),
    ([1e5, 1e3], [1e-14, 1e-16]),
    ([1e3, 1e5], [1e-14, 0.0]),
    ([1e3, 1e5], [1e-14, float("nan")]),
    (None, [1e-14, 1e-16]),
])
def test_a_garbled_table_raises(args):
    with pytest.raises((ModelError, TypeError, ValueError)):
        table_density(*args)


def test_bad_sources_and_frequencies_raise():
    with pytest.raises(ModelError):
        output_density(0.25, N, [0.0, 1e6], "rate", powerlaw_density(1e-18))
    with pytest.raises(ModelError):
        output_density(0.25, N, [1e6], "charge", powerlaw_density(1e-18))
    with pytest.raises(ModelError):
        powerlaw_density(-1e-18)
    with pytest.raises(ModelError):
        reference_density(0.25, N, [1e6], float("nan"))
