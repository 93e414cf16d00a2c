"""measure.spectrum: tone fit, reference spurs from edges (checked against an FFT), rejection;
and the edge measurements used for jitter transfer and windowed supply jitter."""
import numpy as np
import pytest

from measure import MeasureError
from measure.cycles import dj_pp_ps, grid_errors
from measure.spectrum import edge_spurs_dbc, ripple_rejection_db, spur_dbc, tone, tone_rejection_db
from measure_synth import (LATENCY, T0, T_REF, fft_sideband_dbc, mdll_edges, mdll_tracking_edges,
                           pm_waveform)


def test_tone_amplitude_and_phase_on_an_uneven_grid():
    t = np.sort(np.random.default_rng(5).uniform(0, 3e-6, 4000))
    x = 0.3 + 0.02 * np.cos(2 * np.pi * 1e6 * t + 0.7) + 0.005 * np.cos(2 * np.pi * 7e6 * t)
    c = tone(t, x, 1e6)
    assert abs(c) == pytest.approx(0.02, rel=2e-3)
    assert np.angle(c) == pytest.approx(0.7, abs=2e-3)
    # a sine is a cosine 90 degrees late
    assert np.angle(tone(t, np.sin(2 * np.pi * 1e6 * t), 1e6)) == pytest.approx(-np.pi / 2, abs=1e-3)


@pytest.mark.parametrize("n", [10, 20])
def test_sinusoidal_edge_modulation_reads_pi_f0_a_and_matches_an_fft(n):
    a, m = 1e-12, 8                       # 1 ps at f_ref on the output's edges
    f0 = n / T_REF
    u = np.arange(0, (m + 1) * T_REF, 1 / f0 / 64)
    t_of_u = T0 + u + a * np.sin(2 * np.pi * u / T_REF + 0.4)
    edges = T0 + np.arange(m * n + 1) / f0 + a * np.sin(2 * np.pi * np.arange(m * n + 1) / n + 0.4)
    expected = 20 * np.log10(np.pi * f0 * a)         # -36.08 dBc at 5 GHz, -42.1 at 2.5 GHz
    assert spur_dbc(edges, n) == pytest.approx(expected, abs=1e-6)
    _, v = pm_waveform(t_of_u, u, f0, m * T_REF)
    assert fft_sideband_dbc(v, m * n, m) == pytest.approx(spur_dbc(edges, n), abs=0.02)
    # twice the modulation is 6 dB more
    assert spur_dbc(T0 + 2 * (edges - T0) - np.arange(m * n + 1) / f0, n) == pytest.approx(expected + 6.02, abs=0.01)


@pytest.mark.parametrize("n, tol", [(20, 0.1), (10, 0.3)])
@pytest.mark.parametrize("delta", [3e-12, -3e-12])
def test_one_short_period_in_n_matches_an_fft(n, tol, delta):
    m = 8
    out, _ = mdll_edges(n, m + 1, delta=delta)
    edges = out[1:m * n + 2]
    f0 = n / T_REF
    s = spur_dbc(edges, n)
    if n == 20:
        assert s == pytest.approx(-36.5, abs=0.1)    # 3 ps at 5 GHz, the plan's figure
    # the waveform whose rising zero crossings are these edges, the phase linear between them
    u = (np.arange(out.size) - 1) / f0
    _, v = pm_waveform(out, u, f0, m * T_REF)
    assert fft_sideband_dbc(v, m * n, m) == pytest.approx(s, abs=tol)


def test_spur_harmonics_fall_as_a_sawtooth_does():
    n = 20
    out, _ = mdll_edges(n, 9, delta=3e-12)
    s = edge_spurs_dbc(out, n)
    assert s.size == 9
    # a sampled sawtooth: the m-th component is sin(pi/N) / sin(m pi/N) of the first
    m = np.arange(1, 10)
    np.testing.assert_allclose(s - s[0], 20 * np.log10(np.sin(np.pi / n) / np.sin(m * np.pi / n)), atol=1e-6)


def test_an_even_edge_train_has_no_spur_and_too_few_edges_raise():
    e = T0 + np.arange(201) * 200e-12
    assert spur_dbc(e, 20) < -200
    with pytest.raises(MeasureError):
        spur_dbc(e[:20], 20)
    with pytest.raises(MeasureError):
        spur_dbc(np.r_[e[:50], e[49], e[51:]], 20)
    with pytest.raises(MeasureError):
        edge_spurs_dbc(e, 20, harmonics=11)


def test_rejection_in_both_orders_and_from_a_transient():
    assert ripple_rejection_db(10e-3, 10e-3 * 10 ** (-32 / 20)) == pytest.approx(32.0, abs=1e-9)
    assert ripple_rejection_db(10e-3 * 10 ** (-32 / 20), 10e-3) == pytest.approx(-32.0, abs=1e-9)
    t = np.linspace(0, 3e-6, 30001)
    vdd = 0.7 + 5e-3 * np.sin(2 * np.pi * 1e6 * t)
    vreg = 0.44 + 1e-6 * t / 3e-6 + 5e-3 * 10 ** (-32 / 20) * np.sin(2 * np.pi * 1e6 * t - 0.3)
    assert tone_rejection_db(t, vdd, vreg, 1e6) == pytest.approx(32.0, abs=0.01)
    assert tone_rejection_db(t, vreg, vdd, 1e6) == pytest.approx(-32.0, abs=0.01)


def test_rejection_with_no_input_ripple_or_a_short_record_raises():
    with pytest.raises(MeasureError):
        ripple_rejection_db(0.0, 1e-3)
    with pytest.raises(MeasureError):
        ripple_rejection_db(float("nan"), 1e-3)
    t = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(MeasureError):
        tone(t, np.sin(2 * np.pi * 1e6 * t), 1e6)      # half a period


def test_jitter_transfer_of_an_mdll_edge_sequence_peaks_above_0db():
    # design review R4: beta = 0.35, N = 20 peaks about 1.16 dB near 33 MHz; the tracking loop
    # alone would show 0 dB
    a, f = 1e-12, 33e6
    t, dev = mdll_tracking_edges(0.35, 20, f, a, 3000)
    keep = t > 200 * T_REF
    gain_db = 20 * np.log10(abs(tone(t[keep], dev[keep], f)) / a)
    assert gain_db == pytest.approx(1.16, abs=0.02)
    t, dev = mdll_tracking_edges(0.18, 20, 20e6, a, 3000)
    keep = t > 200 * T_REF
    assert 20 * np.log10(abs(tone(t[keep], dev[keep], 20e6)) / a) == pytest.approx(0.62, abs=0.02)


def line_edges(n, cycles, period_of_t, latency=LATENCY):
    """Open-loop line (vctrl held), injected every reference edge, period set by the supply now."""
    ref = T0 + np.arange(cycles + 1) * T_REF
    out = []
    for r in ref[:-1]:
        x = r + latency
        for _ in range(n):
            out.append(x)
            x += period_of_t(x)
    out.append(ref[-1] + latency)
    return np.array(out), ref


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_windowed_supply_jitter_never_reads_below_the_whole_run(phase):
    # design review R12: 1 MHz ripple moves the line period by +-0.1%; windows held at the crest
    # and the trough (quasi-static) against the whole 1.2 us run at an arbitrary ripple phase
    n, p0, g = 20, T_REF / 20, 1e-3
    whole, ref = line_edges(n, 300, lambda x: p0 * (1 - g * np.sin(2 * np.pi * 1e6 * x + phase)))
    true_pp = dj_pp_ps(grid_errors(whole, ref, n, LATENCY, t_ref=T_REF))
    crest, rc = line_edges(n, 4, lambda x: p0 * (1 - g))
    trough, rt = line_edges(n, 4, lambda x: p0 * (1 + g))
    win_pp = dj_pp_ps(grid_errors(crest, rc, n, LATENCY, t_ref=T_REF),
                      grid_errors(trough, rt, n, LATENCY, t_ref=T_REF))
    assert win_pp == pytest.approx(2 * (n - 1) * g * p0 * 1e12, rel=1e-6)      # 7.6 ps
    assert true_pp <= win_pp <= 1.01 * true_pp
