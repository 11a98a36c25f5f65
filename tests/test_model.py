"""Known-answer tests of the cascade model's equations (pomna.model) and of the model
bench's netlist steps that need no simulator (pomna.modelbench)."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from pomna import model, modelbench, trim

ROOT = Path(__file__).resolve().parents[1]


def test_available_gain_of_a_series_resistor():
    # 50 ohm source into a series 50 ohm, open: V_oc = V_s, Z_out = 100 ohm: G_av = 1/2
    assert model.available_gain(1.0, 50.0, complex(100.0, 0.0)) == pytest.approx(0.5)


def test_available_gain_needs_a_resistive_output():
    with pytest.raises(model.ModelError):
        model.available_gain(1.0, 50.0, complex(0.0, -10.0))


def test_friis_attenuator_then_amplifier():
    # a matched 3 dB attenuator (F = 2, G = 1/2) before an amplifier of F = 2: F = 4
    assert model.friis([2.0, 2.0], [0.5]) == pytest.approx(4.0)
    # three blocks: F1 + (F2 - 1) / G1 + (F3 - 1) / (G1 G2)
    assert model.friis([1.5, 3.0, 11.0], [10.0, 100.0]) == pytest.approx(1.5 + 0.2 + 0.01)


def test_friis_needs_one_gain_between_each_pair():
    with pytest.raises(model.ModelError):
        model.friis([2.0, 2.0], [])


def test_noise_factor_of_a_matched_attenuator_is_its_loss():
    # a matched attenuator of loss L at T0: the output's source part is 1/L of the total
    t0 = 290.0
    loss = 2.0
    assert model.noise_factor(1.0, math.sqrt(1.0 / loss), t0) == pytest.approx(loss)


def test_amplitude_dbm():
    # 50 ohm source, incident peak 0.3162 V: 1 mW
    assert model.amplitude_dbm(math.sqrt(0.1)) == pytest.approx(0.0)


def _curve(levels, knee):
    """Gain flat at 20 dB up to `knee`, then falling 1 dB per dB of input."""
    return [20.0 - max(0.0, 20.0 * math.log10(a / knee)) for a in levels]


def test_compression_point_between_steps():
    levels = [0.01 * 10.0 ** (3.0 * k / 20.0) for k in range(9)]
    knee = levels[3]                 # on a step: the curve is straight between the two around
    gains = _curve(levels, knee)
    a = model.compression_amplitude(levels, gains, 20.0)
    # the gain is 19 dB at 1 dB above the knee
    assert 20.0 * math.log10(a / knee) == pytest.approx(1.0, abs=1e-9)


def test_compression_fails_when_the_steps_end_too_low():
    levels = [0.01 * 10.0 ** (3.0 * k / 20.0) for k in range(5)]
    with pytest.raises(model.ModelError, match="too low"):
        model.compression_amplitude(levels, _curve(levels, 1.0), 20.0)


def test_compression_fails_when_the_first_step_is_compressed():
    levels = [0.01 * 10.0 ** (3.0 * k / 20.0) for k in range(5)]
    with pytest.raises(model.ModelError, match="first step"):
        model.compression_amplitude(levels, _curve(levels, 0.001), 20.0)


def test_compression_fails_when_the_transient_disagrees_with_the_ac_gain():
    levels = [0.01 * 10.0 ** (3.0 * k / 20.0) for k in range(5)]
    gains = [g - 0.5 for g in _curve(levels, 0.02)]
    with pytest.raises(model.ModelError, match="off the AC gain"):
        model.compression_amplitude(levels, gains, 20.0)


def test_cascade_of_two_equal_compression_points_is_3_db_lower():
    assert model.cascade_p1db_dbm([-20.0, -20.0]) == pytest.approx(-20.0 - 10 * math.log10(2))


def test_chain_gain_is_the_thevenin_divider():
    core = {(8, 1): model.Core(h=10.0, z_out=complex(100.0, 0.0))}
    balun = model.Balun(a=2.0, z_in=complex(100.0, 0.0), ratio=-1.0)
    chain = model.Chain(h_pad=1.0, z_pad=complex(50.0, 0.0), core=core, balun=balun)
    # 1 x 10 x 2 x 100 / 200 = 10: 20 dB
    assert chain.gain_db(8) == pytest.approx(20.0)
    assert chain.imbalance() == pytest.approx((0.0, 0.0))
    g_pad, g_core = chain.available_gains()
    assert g_pad == pytest.approx(0.25)        # |1/2|^2 x 50 / 50
    assert g_core == pytest.approx(50.0)       # 10^2 x 50 / 100


def test_tester_pick_matches_the_procedure():
    lo, hi = sorted(trim.TESTER_CODES)
    g_lo, g_hi = trim.TARGET_GAIN_DB - 0.4, trim.TARGET_GAIN_DB + 1.6
    picked = model.tester_pick(g_lo, g_hi)
    assert picked == trim.pick([(lo, trim.p_out_for_gain(g_lo), 0.0),
                                (hi, trim.p_out_for_gain(g_hi), 0.0)])
    assert picked.code == lo + 2


def test_top_split_brings_the_balun_input_out():
    text = modelbench._top_split((ROOT / "ip" / "pomna.sp").read_text())
    assert f".subckt pomna_blocks {modelbench.SPLIT_PORTS}" in text
    assert any(line.split()[:2] == ["xbal", "bin"] for line in text.splitlines())
    assert ".ends pomna_blocks" in text


def test_top_split_fails_on_a_top_without_the_balun():
    text = (ROOT / "ip" / "pomna.sp").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xbal")]
    with pytest.raises(modelbench.MeasureError):
        modelbench._top_split("\n".join(lines))


def test_stepped_source_adds_up_to_each_step():
    amps = [0.1 * 10.0 ** (k / 20.0) for k in range(modelbench.STEPS)]
    lines = modelbench._stepped_source("vs", amps).splitlines()
    assert len(lines) == modelbench.STEPS
    steps = [float(line.split("sin(")[1].split()[1]) for line in lines]
    assert sum(steps) == pytest.approx(amps[-1])
    assert lines[-1].split()[1] == "vs" and lines[0].split()[2] == "0"
