"""Known-answer tests of the cascade model's equations (pomna.model) and of the model
bench's netlist steps that need no simulator (pomna.modelbench)."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from pomna import model, modelbench, trim, trimbench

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


def _knee_gains(levels, knee, gain_db=20.0):
    """Gain flat at gain_db up to `knee`, then falling 1 dB per dB of input (real gains)."""
    return [10.0 ** ((gain_db - max(0.0, 20.0 * math.log10(a / knee))) / 20.0) for a in levels]


def _levels(n, start=0.01, step_db=3.0):
    return [start * 10.0 ** (step_db * k / 20.0) for k in range(n)]


def test_compression_point_between_steps():
    levels = _levels(9)
    knee = levels[3] * 10.0 ** (0.5 / 20.0)    # between steps: a corner that PCHIP rounds
    a = model.compression_amplitude(model.Curve(levels, _knee_gains(levels, knee)))
    # the gain is 1 dB down 1 dB above the knee; PCHIP rounds the corner within 0.1 dB
    assert 20.0 * math.log10(a / knee) == pytest.approx(1.0, abs=0.1)


def test_compression_point_of_a_third_order_curve():
    # |g| = 1 - k a^2: 1 dB down where k a^2 = 1 - 10^(-1/20); steps 1 dB apart
    k = 100.0
    levels = _levels(30, 0.003, 1.0)
    gains = [1.0 - k * a * a for a in levels]
    a1 = math.sqrt((1.0 - 10.0 ** (-1.0 / 20.0)) / k)
    curve = model.Curve(levels, [g / gains[0] * (1.0 - k * levels[0] ** 2) for g in gains])
    a = model.compression_amplitude(curve)
    # against the first step (0.008 dB down already): the point lies a little higher
    d0 = -20.0 * math.log10(1.0 - k * levels[0] ** 2)
    a_ref = math.sqrt((1.0 - 10.0 ** (-(1.0 + d0) / 20.0)) / k)
    assert a == pytest.approx(a_ref, rel=2e-3)
    assert a > a1
    # a factor of 2 in the curvature moves the point by 3 dB
    curve2 = model.Curve(levels, [1.0 - 2.0 * k * a * a for a in levels])
    assert 20.0 * math.log10(a / model.compression_amplitude(curve2)) == pytest.approx(
        3.01, abs=0.05)


def test_compression_fails_when_the_steps_end_too_low():
    levels = _levels(5)
    with pytest.raises(model.ModelError, match="too low"):
        model.compression_amplitude(model.Curve(levels, _knee_gains(levels, 1.0)))


def test_compression_fails_when_the_first_step_is_compressed():
    # against its first step a curve is never compressed there; a chain that is
    # compressed at once (a drop of 0 dB asked) has no small-signal reference
    levels = _levels(5)
    with pytest.raises(model.ModelError, match="lowest first step"):
        model.compression_amplitude(model.Curve(levels, _knee_gains(levels, 0.001)), 0.0)


def test_first_step_must_meet_the_ac_gain():
    levels = _levels(5)
    curve = model.Curve(levels, _knee_gains(levels, 0.02, gain_db=19.5))
    curve.check_small_signal(19.45)
    with pytest.raises(model.ModelError, match="off the AC gain"):
        curve.check_small_signal(20.0)
    with pytest.raises(model.ModelError, match="off the AC gain"):
        curve.check_small_signal(float("nan"))


@pytest.mark.parametrize("levels, gains", [
    ([0.01, 0.02], [1.0, 1.0]),                         # two steps
    ([0.01, 0.02, 0.015], [1.0, 1.0, 1.0]),             # not rising
    ([0.01, 0.02, 0.04], [1.0, 1.0]),                   # one gain missing
    ([0.01, float("nan"), 0.04], [1.0, 1.0, 1.0]),      # garbled level
    ([0.01, 0.02, 0.04], [1.0, float("nan"), 1.0]),     # garbled gain
    ([0.01, 0.02, 0.04], [1.0, 0.0, 1.0]),              # zero gain
    ([-0.01, 0.02, 0.04], [1.0, 1.0, 1.0]),             # negative level
])
def test_curve_fails_on_missing_or_garbled_steps(levels, gains):
    with pytest.raises(model.ModelError):
        model.Curve(levels, gains)


def test_curve_against_its_first_step_in_db_and_degrees():
    levels = [0.01, 0.02, 0.04]
    gains = [2.0, 2.0 * 10 ** (-0.5 / 20) * complex(math.cos(0.1), math.sin(0.1)),
             2.0 * 10 ** (-2.0 / 20) * complex(math.cos(-0.2), math.sin(-0.2))]
    curve = model.Curve(levels, gains)
    assert curve.delta_db == pytest.approx([0.0, -0.5, -2.0])
    assert curve.phase_deg == pytest.approx([0.0, math.degrees(0.1), math.degrees(-0.2)])
    assert curve.at(0.02) == pytest.approx((-0.5, math.degrees(0.1)))
    assert curve.at(0.001) == (0.0, 0.0)          # under the first step: the reference
    with pytest.raises(model.ModelError, match="past the last step"):
        curve.at(0.05)


def test_cascade_adds_the_drops_at_each_stage_own_level():
    # stage 1 drops 1 dB per dB above 0.1 V; stage 2 (gain 10 in front) above 0.5 V
    levels1 = _levels(40, 0.01, 1.0)
    levels2 = _levels(40, 0.1, 1.0)
    s1 = model.Curve(levels1, _knee_gains(levels1, 0.1, 0.0))
    s2 = model.Curve(levels2, _knee_gains(levels2, 0.5, 0.0))
    # at a = 0.0707 V stage 1 is linear; stage 2 sees 0.707 V: 3 dB past its knee
    total, _, inputs = model.cascade([(1.0, s1), (10.0, s2)], 0.0707)
    assert inputs[1] == pytest.approx(0.707)
    assert total == pytest.approx(-20.0 * math.log10(0.707 / 0.5), abs=0.02)
    # swapped: stage 2 first sees 0.0707 (linear); stage 1 then 0.707, 17 dB past its knee
    total_swapped = model.cascade([(1.0, s2), (10.0, s1)], 0.0707)[0]
    assert total_swapped == pytest.approx(-20.0 * math.log10(0.707 / 0.1), abs=0.02)
    # the chain compresses where stage 2's input is 1 dB past its knee
    a = model.cascade_compression([(1.0, s1), (10.0, s2)])
    assert 20.0 * math.log10(10.0 * a / 0.5) == pytest.approx(1.0, abs=0.05)


def test_cascade_counts_the_compression_of_the_stage_before():
    # two equal stages that each drop 1 dB per dB above their knee, 1 V, gain 1 between
    levels = _levels(60, 0.1, 0.5)
    s = model.Curve(levels, _knee_gains(levels, 1.0, 0.0))
    total, _, inputs = model.cascade([(1.0, s), (1.0, s)], 10.0 ** (2.0 / 20.0))
    # stage 1: 2 dB past its knee, 2 dB down; stage 2 sees 2 - 2 = 0 dB past: linear
    assert inputs[1] == pytest.approx(1.0, rel=1e-6)
    assert total == pytest.approx(-2.0, abs=0.02)


def test_cascade_needs_stages_and_gains():
    levels = _levels(5)
    s = model.Curve(levels, _knee_gains(levels, 0.02))
    with pytest.raises(model.ModelError):
        model.cascade([], 0.01)
    with pytest.raises(model.ModelError):
        model.cascade([(1.0, s), (0.0, s)], 0.01)
    with pytest.raises(model.ModelError):
        model.cascade([(1.0, s)], float("nan"))


def test_dbm_amplitude_is_the_inverse_of_amplitude_dbm():
    assert model.dbm_amplitude(0.0) == pytest.approx(math.sqrt(0.1))
    assert model.amplitude_dbm(model.dbm_amplitude(-27.3)) == pytest.approx(-27.3)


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
    # 0.4 dB over code 4's reading, 2 dB to code 12's: log10(24 + c) at a fifth of the way
    # from log10 28 to log10 36, c = 5.44
    assert picked.code == lo + 1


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
    cycles = [c for _, c in modelbench.PLAN]
    amps = [0.1 * 10.0 ** (k / 20.0) for k in range(len(cycles))]
    lines = modelbench.stepped_source("vs", amps, cycles).splitlines()
    assert len(lines) == len(amps)
    steps = [float(line.split("sin(")[1].split()[1]) for line in lines]
    assert sum(steps) == pytest.approx(amps[-1])
    assert lines[-1].split()[1] == "vs" and lines[0].split()[2] == "0"
    starts = [float(line.split("sin(")[1].split()[3]) for line in lines]
    assert starts[1:] == pytest.approx(modelbench.step_times(cycles)[:-1])
    assert modelbench.step_times([10, 24])[-1] == pytest.approx(34 / modelbench.F_HZ)


def test_stepped_source_fails_on_unequal_lists_and_short_steps():
    with pytest.raises(modelbench.MeasureError):
        modelbench.stepped_source("vs", [0.1, 0.2], [10])
    with pytest.raises(modelbench.MeasureError):
        modelbench.stepped_source("vs", [0.1, 0.2], [10, modelbench.MEASURE_CYCLES])


def test_plan_refers_the_levels_to_a_block_input():
    steps = modelbench.plan([(-40.0, 10), (0.0, 6)], 2.0)
    assert [a for a, _ in steps] == pytest.approx([2.0 * math.sqrt(0.1) / 100.0,
                                                   2.0 * math.sqrt(0.1)])
    assert [c for _, c in steps] == [10, 6]


def _tone_record(levels, gains, cycles, scale=1.0):
    """A stepped tone and its output, sampled every picosecond."""
    ends = modelbench.step_times(cycles)
    time = np.arange(0.0, ends[-1] + 1e-15, 1e-12)
    amp = np.zeros_like(time)
    out = np.zeros(len(time))
    start = 0.0
    w = 2.0 * math.pi * modelbench.F_HZ
    for a, g, end in zip(levels, gains, ends):
        inside = (time >= start) & (time <= end + 1e-15)
        amp[inside] = a / scale
        out[inside] = a * abs(g) * np.sin(w * time[inside] + np.angle(g))
        start = end
    return time, amp * np.sin(w * time), out


def test_step_gains_reads_each_step():
    levels = [0.01, 0.03, 0.05]
    gains = [10.0, 9.0 * complex(math.cos(0.2), math.sin(0.2)), 7.0]
    cycles = [10, 8, 6]
    time, v_in, v_out = _tone_record(levels, gains, cycles, scale=0.5)
    got_levels, got_gains = modelbench.step_gains(time, v_in, v_out, cycles, 0.5)
    assert got_levels == pytest.approx(levels, rel=1e-4)
    assert np.abs(got_gains) == pytest.approx([10.0, 9.0, 7.0], rel=1e-4)
    assert np.angle(got_gains[1]) == pytest.approx(0.2, abs=1e-3)


def test_step_gains_fails_on_a_short_record():
    cycles = [10, 8, 6]
    time, v_in, v_out = _tone_record([0.01, 0.03, 0.05], [10.0, 9.0, 7.0], cycles)
    keep = time < modelbench.step_times(cycles)[-1] - 1e-9
    with pytest.raises(modelbench.rf.RfError):
        modelbench.step_gains(time[keep], v_in[keep], v_out[keep], cycles, 1.0)


def test_main_rejects_an_unknown_mode(capsys):
    assert modelbench.main(["nokit"]) == 2
    assert modelbench.main(["nf", "check"]) == 2


def test_open_two_port_of_a_series_and_shunt_network():
    # port 1 - zs - node - zp to ground; port 2 on the node behind zb
    zs, zp, zb, r = complex(0.0, -30.0), complex(40.0, 25.0), complex(0.0, -0.04), 50.0
    z = [[zs + zp, zp], [zp, zp + zb]]
    h, z_out, z_in = modelbench.open_two_port(z, r, zs, zb)
    assert h == pytest.approx(zp / (zs + zp + r))
    assert z_out == pytest.approx(zp * (zs + r) / (zp + zs + r))
    assert z_in == pytest.approx(zp)
    # port 1's and port 2's sides are not interchangeable
    h2 = modelbench.open_two_port([[zp + zb, zp], [zp, zs + zp]], r, zs, zb)[0]
    assert abs(h2 - h) > 0.01


@pytest.mark.parametrize("z", [
    [[1.0, 2.0], [3.0]],
    [[1.0, 2.0], [3.0, float("nan")]],
    [[-50.0, 2.0], [3.0, 4.0]],                 # Z11 + r = 0
])
def test_open_two_port_fails_on_garbled_parameters(z):
    with pytest.raises((modelbench.MeasureError, ValueError)):
        modelbench.open_two_port(z, 50.0, 0.0, 0.0)


def _marked_log(deck: str, fallen=()) -> str:
    """The log that ngspice would write for `deck`: each analysis's markers, with a
    transient op between those of the analyses in `fallen`."""
    out = []
    for line in deck.splitlines():
        if line.startswith(f"echo {trimbench.BLOCK_MARK}-"):
            mark = line.split()[1]
            out.append(mark)
            i = int(mark.split("-")[2])
            if mark.endswith("-begin") and i in fallen:
                out.append("Note: Transient op started")
    return "\n".join(out) + "\n"


def test_a_run_of_the_ip_fails_on_the_transient_op(tmp_path, monkeypatch):
    def fake_run(folder, name, text, timeout=None):
        (folder / f"{name}.log").write_text(_marked_log(text, fallen={0} if name == "bad" else ()))

    monkeypatch.setattr(trimbench, "_run", fake_run)
    deck = "t\n.control\nset num_threads=1\nop\n.endc\n"
    assert trimbench.run_settled(tmp_path, "good", deck) == 0
    with pytest.raises(modelbench.MeasureError, match="transient op"):
        trimbench.run_settled(tmp_path, "bad", deck)


def test_the_analyses_that_fell_back_run_again_alone_with_other_settings(tmp_path, monkeypatch):
    # of three analyses the last falls back with the first two settings; the noise
    # analyses run apart under Sparse, the op under the header's solver; the repair runs
    # hold every state line and that analysis alone, and the third settings converge it
    decks = []

    def fake_run(folder, name, text, timeout=None):
        decks.append((name, text))
        tries = sum(n == "r_noise" for n, _ in decks)
        fallen = {4} if name == "r_noise" and tries < 3 else ()
        (folder / f"{name}.log").write_text(_marked_log(text, fallen=fallen))

    monkeypatch.setattr(trimbench, "_run", fake_run)
    deck = ("t\nr1 a 0 1\n.control\nset num_threads=1\nalter v1 dc = 1\nop\nwrite a.raw a\n"
            "alterparam k=2\nreset\nnoise v(a) v1 lin 1 1 1 1\nsetplot noise1\nwrite n.raw x\n"
            "noise v(a) v1 lin 1 1 1 1\nsetplot noise3\nwrite m.raw y\n.endc\n.end\n")
    assert trimbench.run_settled(tmp_path, "r", deck) == 2
    assert [n for n, _ in decks] == ["r", "r_noise", "r_noise", "r_noise"]
    fast = "optran 1 1 1 1n 2n 0\n"
    first, noise = decks[0][1], decks[1][1]
    assert first.startswith(f"t\nr1 a 0 1\n.control\nset num_threads=1\n{fast}alter v1")
    assert "echo pomna-block-1-begin\nop\n" in first
    assert "noise v(a)" not in first and trimbench.SPARSE not in first
    assert noise.startswith(f"t\nr1 a 0 1\n{trimbench.SPARSE}.control\n")
    assert "op\n" not in noise.split(".control")[1]
    assert "setplot noise1\nwrite n.raw x\n" in noise and "setplot noise3\nwrite m.raw y\n" in noise
    assert decks[2][1].startswith(f"t\nr1 a 0 1\n{trimbench.SPARSE}.option rshunt=1e12\n.control\n")
    for _, d in decks[2:]:
        assert "op\n" not in d.split(".control")[1].replace("noopiter", "")
        assert "alter v1 dc = 1\nalterparam k=2\nreset\n" in d
        assert "write n.raw" not in d
        # the second noise analysis is the repair run's first: its spectrum is noise1
        assert "setplot noise1\nwrite m.raw y\n" in d
    assert "option noopiter\n" in decks[3][1]


def test_a_noise_analysis_under_the_headers_klu_is_refused(tmp_path):
    with pytest.raises(modelbench.MeasureError, match="SPARSE"):
        trimbench._run(tmp_path, "n", "t\n.control\nset num_threads=1\n"
                       "noise v(a) v1 lin 1 1 1 1\n.endc\n.end\n")


def test_a_deck_without_its_control_lines_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(trimbench, "_run", lambda *a: None)
    with pytest.raises(modelbench.MeasureError, match="num_threads"):
        trimbench.run_settled(tmp_path, "r", "t\nop\n")


def test_a_repair_run_without_its_markers_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trimbench, "_run",
                        lambda folder, name, text, timeout=None: (folder / f"{name}.log").write_text("x\n"))
    with pytest.raises(modelbench.MeasureError, match="markers"):
        trimbench.run_settled(tmp_path, "r", "t\n.control\nset num_threads=1\nop\n.endc\n")
