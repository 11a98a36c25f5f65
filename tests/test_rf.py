"""Known answers for the RF extractors, on ngspice runs of ideal circuits (tests/cases)
and on curves built here with a known worst point."""

from __future__ import annotations

import numpy as np
import pytest

from pomna import rf
from pomna.raw import read_plot

FREQ = np.linspace(3.1e9, 4.9e9, 19)      # 0.1 GHz steps, 4.0 GHz on the grid
X = (FREQ - 3.1e9) / 1.8e9                # 0 at 3.1 GHz, 1 at 4.9 GHz


# --- S11 at the port node ----------------------------------------------------------

def test_s11_loads(deck_run):
    run = deck_run("loads_s11.sp")
    matched = read_plot(run / "s11_50.raw", "AC Analysis")
    assert np.all(rf.s11_db(matched.vec("vport"), matched.vec("vsrc")) < -40.0)
    low = read_plot(run / "s11_25.raw", "AC Analysis")
    s11 = rf.s11_db(low.vec("vport"), low.vec("vsrc"))
    np.testing.assert_allclose(s11, 20 * np.log10(1 / 3), atol=1e-6)   # -9.54 dB
    assert abs(s11[0] + 9.54) < 0.01


def test_gain_definition():
    vsrc = np.full(3, 2.0 + 0j)           # incident wave 1 V
    np.testing.assert_allclose(rf.gain_db(5.0, -5.0, vsrc), 20.0)
    np.testing.assert_allclose(rf.node_gain_db(np.full(3, 2.0), vsrc), 20 * np.log10(2))


# --- Balun imbalance ---------------------------------------------------------------

def test_balun_ideal_and_swapped(deck_run):
    run = deck_run("balun.sp")
    ideal = read_plot(run / "balun.raw", "AC Analysis")
    p, n = ideal.vec("voutp"), ideal.vec("voutn")
    assert np.max(rf.imbalance_deg(p, n)) < 1e-9
    assert np.max(rf.imbalance_db(p, n)) < 1e-9
    swapped = read_plot(run / "balun_swapped.raw", "AC Analysis")
    p, n = swapped.vec("voutp"), swapped.vec("voutn")
    np.testing.assert_allclose(rf.imbalance_deg(p, n), 180.0, atol=1e-9)
    assert np.max(rf.imbalance_db(p, n)) < 1e-9
    # the differential gain of the ideal balun: outputs +-3 vport, vport = vinc
    np.testing.assert_allclose(rf.gain_db(ideal.vec("voutp"), ideal.vec("voutn"),
                                          ideal.vec("vsrc")), 20 * np.log10(6), atol=1e-9)


# --- Flatness and imbalance on droop-only and peak-only curves (DR-11) ---------------

DROOP = -3.0 * X ** 2                                  # G(4 GHz) = -0.75: worst 2.25 at 4.9
PEAK = 2.0 * np.exp(-((FREQ - 4.5e9) / 0.2e9) ** 2)    # peak 2 dB at 4.5 GHz


@pytest.mark.parametrize("curve, worst", [(DROOP, 2.25), (PEAK, 2.0 - 2.0 * np.exp(-6.25))],
                         ids=["droop", "peak"])
@pytest.mark.parametrize("order", ["falling", "rising"])
def test_flatness(curve, worst, order):
    gain = 17.0 + (curve if order == "falling" else curve[::-1])
    flat = rf.flatness_db(FREQ, gain)
    assert flat > 0.0
    assert abs(flat - worst) < 1e-9


def test_flatness_needs_4ghz_on_grid():
    freq = np.linspace(3.1e9, 4.9e9, 10)               # 0.2 GHz steps: no 4.0 GHz
    with pytest.raises(rf.RfError, match="not on the frequency grid"):
        rf.flatness_db(freq, np.zeros(10))


def _pair(ratio_db, phase_deg):
    """voutp, voutn with voutp / voutn = -10^(ratio_db / 20) exp(j phase_deg)."""
    voutn = np.full(len(ratio_db), 0.3 - 0.1j)
    ratio = 10 ** (ratio_db / 20) * np.exp(1j * np.radians(phase_deg))
    return -ratio * voutn, voutn


@pytest.mark.parametrize("shape, worst", [(-1.5 * X ** 2, 1.5),
                                          (0.8 * np.exp(-((FREQ - 3.6e9) / 0.2e9) ** 2), 0.8)],
                         ids=["droop", "peak"])
@pytest.mark.parametrize("order", ["falling", "rising"])
@pytest.mark.parametrize("sign", [1, -1], ids=["outp-larger", "outn-larger"])
def test_amplitude_imbalance(shape, worst, order, sign):
    ratio = sign * (shape if order == "falling" else shape[::-1])
    p, n = _pair(ratio, np.zeros_like(ratio))
    got = np.max(rf.imbalance_db(p, n))
    assert got > 0.0 and abs(got - worst) < 1e-9
    assert np.max(rf.imbalance_deg(p, n)) < 1e-9


@pytest.mark.parametrize("shape, worst", [(-10.0 * X ** 2, 10.0),
                                          (5.0 * np.exp(-((FREQ - 4.4e9) / 0.2e9) ** 2), 5.0)],
                         ids=["droop", "peak"])
@pytest.mark.parametrize("order", ["falling", "rising"])
@pytest.mark.parametrize("sign", [1, -1], ids=["lag", "lead"])
def test_phase_imbalance(shape, worst, order, sign):
    # phase error around 180 deg, on either side of the wrap at +-180
    err = sign * (shape if order == "falling" else shape[::-1])
    p, n = _pair(np.zeros_like(err), err)
    got = np.max(rf.imbalance_deg(p, n))
    assert got > 0.0 and abs(got - worst) < 1e-9
    assert np.max(rf.imbalance_db(p, n)) < 1e-9


# --- Noise figure of a matched attenuator --------------------------------------------

LOSS_DB = 20 * np.log10(2.0)              # the T pad's voltage ratio is 1/2: L = 4


def _nf(deck_run, temp_c):
    run = deck_run("attenuator_noise.sp", f".temp {temp_c}\n")
    plot = read_plot(run / "noise.raw", "Noise Spectral Density Curves")
    return rf.noise_figure_db(plot.vec("onoise_spectrum"), plot.vec("onoise_rsrc"),
                              temp_c + 273.15)


def test_nf_attenuator_at_290k(deck_run):
    nf = _nf(deck_run, 16.85)
    assert np.max(np.abs(nf - LOSS_DB)) < 0.05


def test_nf_attenuator_at_100c(deck_run):
    # IEEE, by hand: a passive pad at physical temperature T has F = 1 + (L - 1) T / T0;
    # L = 4, T = 373.15 K, T0 = 290 K: F = 4.86017, NF = 6.8665 dB.
    hand = 10 * np.log10(1 + 3 * 373.15 / 290.0)
    nf = _nf(deck_run, 100.0)
    assert np.max(np.abs(nf - hand)) < 0.01
    assert abs(hand - LOSS_DB) > 0.8           # the case tells T from T0


def test_nf_rejects_bad_input():
    with pytest.raises(rf.RfError):
        rf.noise_figure_db(np.ones(3), np.zeros(3), 300.0)
    with pytest.raises(rf.RfError):
        rf.noise_figure_db(np.ones(3), np.ones(3), 0.0)


# --- Rollett K and mu' -----------------------------------------------------------------

def test_rollett_matched_attenuator():
    # S11 = S22 = 0, S21 = S12 = 1/2: Delta = -1/4, K = (1 + 1/16) / (2 / 4) = 2.125;
    # mu' = (1 - 0) / (0 + 1/4) = 4.
    n = 3
    s = rf.s_matrix(np.zeros(n), np.full(n, 0.5), np.full(n, 0.5), np.zeros(n))
    np.testing.assert_allclose(rf.rollett_k(FREQ[:n], s), 2.125, rtol=1e-12)
    np.testing.assert_allclose(rf.mu_source(s), 4.0, rtol=1e-12)


def test_rollett_potentially_unstable():
    # S11 = S22 = 0.5, S12 = 0.1, S21 = 5: Delta = 0.25 - 0.5 = -0.25,
    # K = (1 - 0.25 - 0.25 + 0.0625) / (2 * 0.5) = 0.5625;
    # mu' = (1 - 0.25) / (|0.5 + 0.25 * 0.5| + 0.5) = 0.75 / 1.125 = 2/3.
    n = 2
    s = rf.s_matrix(np.full(n, 0.5), np.full(n, 0.1), np.full(n, 5.0), np.full(n, 0.5))
    np.testing.assert_allclose(rf.rollett_k(FREQ[:n], s), 0.5625, rtol=1e-12)
    np.testing.assert_allclose(rf.mu_source(s), 2.0 / 3.0, rtol=1e-12)


def test_mu_is_source_side():
    # S11 = 0.6, S22 = 0, S12 = 0.1, S21 = 2: mu' = 1 / (0.6 + 0.2) = 1.25 (uses S22),
    # where the load-side mu = (1 - 0.36) / (|0 - (-0.2)(0.6)| + 0.2) = 2 would be.
    s = rf.s_matrix(np.array([0.6]), np.array([0.1]), np.array([2.0]), np.array([0.0]))
    np.testing.assert_allclose(rf.mu_source(s), 1.25, rtol=1e-12)


# --- Tone gain -------------------------------------------------------------------------

def _tone(run, name):
    p = read_plot(run / name, "Transient Analysis")
    return p.vec("time"), p.vec("vsrc"), p.vec("voutp"), p.vec("voutn")


def test_tone_gain(deck_run):
    run = deck_run("tone.sp")
    g1 = rf.tone_gain_db(*_tone(run, "tone.raw"))
    g2 = rf.tone_gain_db(*_tone(run, "tone_x2.raw"))
    assert abs(g1 - 20.0) < 0.05
    assert abs((g2 - g1) - 20 * np.log10(2)) < 0.05


def test_tone_record_too_short(deck_run):
    t, vsrc, p, n = _tone(deck_run("tone.sp"), "tone.raw")
    period = 1 / 4e9
    for cycles, ok in ((22.0, True), (21.9, False), (15.0, False)):
        first = max(np.searchsorted(t, t[-1] - cycles * period) - 1, 0)
        keep = slice(first, None)               # at least `cycles`, under one step more
        if ok:
            assert abs(rf.tone_gain_db(t[keep], vsrc[keep], p[keep], n[keep]) - 20.0) < 0.05
        else:
            with pytest.raises(rf.RfError, match="cycles"):
                rf.tone_gain_db(t[keep], vsrc[keep], p[keep], n[keep])


def test_tone_resampling_rules():
    t = np.linspace(0.0, 30 / 4e9, 30 * 200 + 1)
    x = np.sin(2 * np.pi * 4e9 * t)
    assert abs(abs(rf.tone_phasor(t, x)) - 1.0) < 1e-3
    with pytest.raises(rf.RfError, match="64"):
        rf.tone_phasor(t, x, ppc=32)
    coarse = t[::40]                            # 5 points a cycle
    with pytest.raises(rf.RfError, match="step"):
        rf.tone_phasor(coarse, x[::40])
