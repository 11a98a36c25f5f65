"""Known-answer tests of the trim procedure (specification, section 6): a rising and a
falling gain curve, a NaN reading, garbled input, and the procedure's other failures."""

from __future__ import annotations

import math
import subprocess
import sys

import pytest

from conftest import ROOT, figures
from pomna import trim

P_IN = -40.0


def p_out(gain_db: float) -> float:
    """The tester's output power for a gain: P_out = G + P_in - 3.01 dB."""
    return gain_db + P_IN - trim.LOAD_OVER_SOURCE_DB


def test_gain_from_power_known_answer():
    # -40 dBm in, -17.01 dBm out on 100 ohm: |V_od| / |V_inc| = 10^(26 / 20)
    assert trim.gain_db(-17.01, -40.0) == pytest.approx(26.0, abs=1e-12)


def test_rising_curve_known_answer():
    # 0.25 dB a code, 25.0 dB at code 4, 27.0 dB at code 12: the line meets 26.3 dB at
    # code 9.2, so code 9 (26.25 dB), 0.05 dB short of it and within reach
    result = trim.pick([(4, p_out(25.0)), (12, p_out(27.0))], 26.3, P_IN)
    assert result.code == 9
    assert result.gain_line_db == pytest.approx(26.25)
    assert result.slope_db_per_code == pytest.approx(0.25)
    assert result.shortfall_db == 0.0


def test_falling_curve_known_answer():
    # a gain that falls with code, -0.3 dB a code: 28.0 dB at code 2, 25.6 at code 10;
    # 26.6 dB lies at code 6.67, nearest code 7 (26.5 dB)
    result = trim.pick([(2, p_out(28.0)), (10, p_out(25.6))], 26.6, P_IN)
    assert result.code == 7
    assert result.gain_line_db == pytest.approx(26.5)
    assert result.shortfall_db == 0.0


def test_readings_in_either_order_give_the_same_pick():
    a, b = (4, p_out(25.0)), (12, p_out(27.0))
    assert trim.pick([a, b], 26.3, P_IN) == trim.pick([b, a], 26.3, P_IN)


def test_target_above_reach_gets_the_top_code_and_a_shortfall():
    # rising line: 24.0 dB at code 0 ... 27.75 dB at code 15; a 28.5 dB target is 0.75 dB out
    result = trim.pick([(4, p_out(25.0)), (12, p_out(27.0))], 28.5, P_IN)
    assert result.code == 15
    assert result.shortfall_db == pytest.approx(0.75)


def test_target_below_reach_of_a_falling_curve_gets_the_top_code():
    # falling line: 28.6 dB at code 0, 24.1 dB at code 15; 23.1 dB is 1.0 dB under code 15
    result = trim.pick([(2, p_out(28.0)), (10, p_out(25.6))], 23.1, P_IN)
    assert result.code == 15
    assert result.shortfall_db == pytest.approx(1.0)


def test_target_below_reach_of_a_rising_curve_gets_code_zero():
    result = trim.pick([(4, p_out(25.0)), (12, p_out(27.0))], 23.0, P_IN)
    assert result.code == 0
    assert result.shortfall_db == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "x"])
def test_a_reading_that_is_no_finite_number_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.pick([(4, bad), (12, p_out(27.0))], 26.0, P_IN)


def test_a_missing_reading_fails():
    with pytest.raises(trim.TrimError, match="two readings"):
        trim.pick([(4, p_out(25.0))], 26.0, P_IN)
    with pytest.raises(trim.TrimError, match="two readings"):
        trim.pick([], 26.0, P_IN)


def test_two_readings_at_one_code_fail():
    with pytest.raises(trim.TrimError, match="both readings are at code 4"):
        trim.pick([(4, p_out(25.0)), (4, p_out(27.0))], 26.0, P_IN)


def test_equal_gains_fail():
    with pytest.raises(trim.TrimError, match="equal gains"):
        trim.pick([(4, p_out(26.0)), (12, p_out(26.0))], 26.0, P_IN)


@pytest.mark.parametrize("code", [-1, 16, 4.0, True, "4"])
def test_a_code_outside_0_to_15_fails(code):
    with pytest.raises(trim.TrimError, match="not an integer in 0..15"):
        trim.pick([(code, p_out(25.0)), (12, p_out(27.0))], 26.0, P_IN)


def test_a_nan_target_fails():
    with pytest.raises(trim.TrimError, match="target"):
        trim.pick([(4, p_out(25.0)), (12, p_out(27.0))], math.nan, P_IN)


def run_cli(*args):
    result = subprocess.run([sys.executable, "-m", "pomna.trim", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_command_line_known_answer():
    code, out, err = run_cli("--target", "26.3", f"4:{p_out(25.0)!r}", f"12:{p_out(27.0)!r}")
    assert code == 0, err
    got = figures(out)
    assert got["code"] == 9
    assert got["gain_line_db"] == pytest.approx(26.25)
    assert got["shortfall_db"] == 0.0


@pytest.mark.parametrize("readings", [
    ["4:-15.0", "12-13.0"],          # a reading without its colon
    ["4:-15.0", "12:-13.0:1"],       # one field too many
    ["4:-15.0", "twelve:-13.0"],     # a code that is no number
    ["4:-15.0", "12:-13,0"],         # a decimal comma
    ["4:-15.0", "12:nan"],           # a NaN reading
    ["4:-15.0"],                     # one reading missing
    ["4:-15.0", "12:-13.0", "8:-14.0"],  # one too many
])
def test_command_line_garbled_input_fails(readings):
    code, out, err = run_cli("--target", "26.0", *readings)
    assert code == 1
    assert out == ""
    assert err.startswith("trim: ")
