"""Known-answer tests of the trim procedure (specification, section 6; design review
R-10): a rising and a falling gain curve, a NaN reading, garbled input, the tester's
de-embedding, the code ceiling, fixture offsets, and the procedure's other failures."""

from __future__ import annotations

import math
import subprocess
import sys

import pytest

from conftest import ROOT, figures
from pomna import trim

P_IN = -40.0
TOP = trim.CODE_CEILING


def rd(code, gain_db: float, s22=0.0, offset_db: float = 0.0):
    """The tester's reading of a part whose product gain is `gain_db` at `code`, with an
    output reflection s22 and a fixture error `offset_db` on the power reading."""
    return code, trim.p_out_for_gain(gain_db, s22, P_IN) + offset_db, s22


# --- the de-embedding (R-10) ---------------------------------------------------------

def test_deembedding_known_answers():
    # a 100 ohm differential source (S22 = 0): the open-circuit voltage is twice the one
    # on the tester's 100 ohm, +6.02 dB; a 200 ohm source (S22 = 1/3): three times, +9.54 dB
    assert trim.deembed_db(0.0) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert trim.deembed_db(1 / 3) == pytest.approx(20 * math.log10(3), abs=1e-12)
    # a 50 ohm source (S22 = -1/3): 1.5 times, +3.52 dB
    assert trim.deembed_db(-1 / 3) == pytest.approx(20 * math.log10(1.5), abs=1e-12)
    # reactive: Z = 100 + j100 ohm, S22 = j / (2 + j); |(Z + 100) / 100| = |2 + j| = 5^0.5
    s22 = 1j / (2 + 1j)
    assert trim.deembed_db(s22) == pytest.approx(10 * math.log10(5), abs=1e-12)


def test_gain_from_power_known_answer():
    # -40 dBm in, -23.03 dBm out on the tester's 100 ohm from a 100 ohm source: the
    # product's |V_od| / |V_inc| = 10^(26 / 20) (P_out + 40 + 3.01 + 6.02 = 26)
    p_out = 26.0 - 40.0 - 3.01 - 20 * math.log10(2)
    assert trim.gain_db(p_out, 0.0, -40.0) == pytest.approx(26.0, abs=1e-12)
    assert trim.p_out_for_gain(26.0, 0.0, -40.0) == pytest.approx(p_out, abs=1e-12)


@pytest.mark.parametrize("s22", [1.0, -1.0, 1.2j, math.nan, complex(math.inf, 0), "x", None])
def test_an_s22_that_is_no_passive_port_fails(s22):
    with pytest.raises(trim.TrimError):
        trim.deembed_db(s22)
    with pytest.raises(trim.TrimError):
        trim.pick([(4, -30.0, s22), rd(8, 27.0)], 26.0, P_IN)


def test_the_reflection_moves_the_pick():
    # the same powers with S22 = 1/3 instead of 0 read 3.52 dB more gain
    plain = trim.pick([rd(4, 25.0), rd(8, 26.0)], 26.0, P_IN)
    assert plain.code == 8
    p_lo, p_hi = rd(4, 25.0)[1], rd(8, 26.0)[1]
    shifted = trim.pick([(4, p_lo, 1 / 3), (8, p_hi, 1 / 3)], 26.0 + 20 * math.log10(1.5), P_IN)
    assert shifted.code == 8


# --- the line and the pick ------------------------------------------------------------

def test_the_line_is_drawn_against_the_currents_logarithm():
    # the abscissa is log10(24 + code): code 0 is 24 trim units, code 8 is 32
    assert trim.current_scale(0) == pytest.approx(1.380211, abs=1e-6)
    assert trim.current_scale(8) == pytest.approx(1.505150, abs=1e-6)
    assert trim.FIXED_UNITS == 24


def test_rising_curve_known_answer():
    # 25.0 dB at code 4 (log10 28 = 1.447158), 27.0 dB at code 12 (log10 36 = 1.556303):
    # 25.55 dB lies at log10(24 + c) = 1.447158 + 0.275 x 0.109144 = 1.477172, c = 6.004;
    # code 6, whose line value is 25 + 2 (1.477121 - 1.447158) / 0.109144 = 25.5491 dB,
    # within reach; the mean slope between the two readings 0.25 dB a code
    result = trim.pick([rd(4, 25.0), rd(12, 27.0)], 25.55, P_IN)
    assert result.code == 6
    assert result.gain_line_db == pytest.approx(25.5491, abs=1e-4)
    assert result.slope_db_per_code == pytest.approx(0.25)
    assert result.shortfall_db == 0.0


def test_falling_curve_known_answer():
    # a gain that falls: 28.0 dB at code 2 (log10 26 = 1.414973), 25.6 at code 10 (log10 34
    # = 1.531479); 26.6 dB lies at c = 6.40; code 6 reads 28 - 2.4 (1.477121 - 1.414973) /
    # 0.116506 = 26.7198 dB, code 7 26.4264 dB: code 6 is nearer
    result = trim.pick([rd(2, 28.0), rd(10, 25.6)], 26.6, P_IN)
    assert result.code == 6
    assert result.gain_line_db == pytest.approx(26.7198, abs=1e-4)
    assert result.shortfall_db == 0.0


def test_readings_in_either_order_give_the_same_pick():
    a, b = rd(4, 25.0), rd(12, 27.0)
    assert trim.pick([a, b], 25.55, P_IN) == trim.pick([b, a], 25.55, P_IN)


# --- the ceiling and the reach (R-7, R-10) --------------------------------------------

# the rising readings' line at code 0 (log10 24 = 1.380211) and at the ceiling, code 8
# (log10 32 = 1.505150)
RISING_C0, RISING_TOP = 23.7732, 26.0627


def test_the_pick_never_passes_the_ceiling():
    # a target 0.15 dB above the ceiling's line value gets the ceiling and a 0.15 dB
    # shortfall, never a higher code
    assert TOP == 8
    result = trim.pick([rd(4, 25.0), rd(12, 27.0)], RISING_TOP + 0.15, P_IN)
    assert result.code == TOP
    assert result.shortfall_db == pytest.approx(0.15, abs=1e-4)


def test_a_target_far_beyond_the_ceiling_fails():
    with pytest.raises(trim.TrimError, match="not trimmed"):
        trim.pick([rd(4, 25.0), rd(12, 27.0)], RISING_TOP + trim.MAX_SHORTFALL_DB + 0.01, P_IN)


def test_a_falling_curve_reaches_its_low_gains_only_up_to_the_ceiling():
    # falling readings (28.0 dB at code 2, 25.6 at code 10): the ceiling's line value is
    # 28 - 2.4 (1.505150 - 1.414973) / 0.116506 = 26.1424 dB; a target 0.12 dB under it gets
    # the ceiling and a 0.12 dB shortfall
    result = trim.pick([rd(2, 28.0), rd(10, 25.6)], 26.1424 - 0.12, P_IN)
    assert result.code == TOP
    assert result.shortfall_db == pytest.approx(0.12, abs=1e-4)


def test_target_below_reach_of_a_rising_curve_gets_code_zero():
    result = trim.pick([rd(4, 25.0), rd(12, 27.0)], RISING_C0 - 0.15, P_IN)
    assert result.code == 0
    assert result.shortfall_db == pytest.approx(0.15, abs=1e-4)


def test_a_shortfall_over_the_limit_is_a_tester_reject():
    # 0.25 dB under code 0's line value: past the 0.2 dB limit, the part is refused
    with pytest.raises(trim.TrimError, match="not trimmed"):
        trim.pick([rd(4, 25.0), rd(12, 27.0)], RISING_C0 - 0.25, P_IN)
    assert trim.MAX_SHORTFALL_DB == 0.2


# --- fixture offsets (R-10) -----------------------------------------------------------

SLOPE = 0.25                          # dB a code
LINE = (rd(4, 25.0), rd(12, 27.0))    # 24.0 dB at code 0


def offset_pick(offset_db: float, target: float = 25.5):
    readings = [(c, p + offset_db, s) for c, p, s in LINE]
    return trim.pick(readings, target, P_IN)


@pytest.mark.parametrize("offset, moved", [(+0.5, -2), (-0.5, +2)])
def test_a_half_db_fixture_offset_moves_the_pick_by_the_slope(offset, moved):
    # the nominal pick is code 6 (25.55 dB on the line); a fixture that reads 0.5 dB high
    # makes the part look 0.5 dB stronger: at the mean slope of 0.25 dB a code, 2 codes
    # lower; one that reads low, 2 codes higher
    assert offset_pick(0.0).code == 6
    assert offset_pick(offset).code == 6 + moved
    assert abs(moved) == round(0.5 / SLOPE)


@pytest.mark.parametrize("offset", [+10.0, -10.0])
def test_a_ten_db_fixture_offset_fails_clearly(offset):
    with pytest.raises(trim.TrimError, match="not trimmed"):
        offset_pick(offset)


@pytest.mark.parametrize("offset", [x / 4 for x in range(-40, 41)])
def test_no_fixture_offset_gives_a_code_above_the_ceiling(offset):
    try:
        result = offset_pick(offset, target=24.0 + 0.25 * TOP - 0.1)
    except trim.TrimError:
        return
    assert 0 <= result.code <= TOP


# --- failures -------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "x"])
def test_a_reading_that_is_no_finite_number_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.pick([(4, bad, 0.0), rd(12, 27.0)], 26.0, P_IN)


def test_a_missing_reading_fails():
    with pytest.raises(trim.TrimError, match="two readings"):
        trim.pick([rd(4, 25.0)], 26.0, P_IN)
    with pytest.raises(trim.TrimError, match="two readings"):
        trim.pick([], 26.0, P_IN)


def test_a_reading_without_its_reflection_fails():
    with pytest.raises(trim.TrimError, match="S22"):
        trim.pick([(4, -30.0), rd(12, 27.0)], 26.0, P_IN)


def test_two_readings_at_one_code_fail():
    with pytest.raises(trim.TrimError, match="both readings are at code 4"):
        trim.pick([rd(4, 25.0), rd(4, 27.0)], 26.0, P_IN)


def test_equal_gains_fail():
    with pytest.raises(trim.TrimError, match="equal gains"):
        trim.pick([rd(4, 26.0), rd(12, 26.0)], 26.0, P_IN)


@pytest.mark.parametrize("code", [-1, 16, 4.0, True, "4"])
def test_a_code_outside_0_to_15_fails(code):
    with pytest.raises(trim.TrimError, match="not an integer in 0..15"):
        trim.pick([(code, -30.0, 0.0), rd(12, 27.0)], 26.0, P_IN)


def test_a_nan_target_fails():
    with pytest.raises(trim.TrimError, match="target"):
        trim.pick([rd(4, 25.0), rd(12, 27.0)], math.nan, P_IN)


# --- the command line -----------------------------------------------------------------

def run_cli(*args):
    result = subprocess.run([sys.executable, "-m", "pomna.trim", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def cli_reading(code, gain, s22=0.0):
    _, p_out, s = rd(code, gain, s22)
    return f"{code}:{p_out!r}:{complex(s).real!r}:{complex(s).imag!r}"


def test_command_line_known_answer():
    code, out, err = run_cli("--target", "25.55", cli_reading(4, 25.0, 0.2 - 0.1j),
                             cli_reading(12, 27.0, 0.25 + 0.05j))
    assert code == 0, err
    got = figures(out)
    assert got["code"] == 6
    assert got["gain_line_db"] == pytest.approx(25.5491, abs=1e-4)
    assert got["shortfall_db"] == 0.0


@pytest.mark.parametrize("readings", [
    ["4:-15.0:0:0", "12-13.0:0:0"],          # a reading without its colon
    ["4:-15.0:0:0", "12:-13.0:0"],           # its reflection's imaginary part missing
    ["4:-15.0:0:0", "12:-13.0"],             # no reflection at all
    ["4:-15.0:0:0", "12:-13.0:0:0:1"],       # one field too many
    ["4:-15.0:0:0", "twelve:-13.0:0:0"],     # a code that is no number
    ["4:-15.0:0:0", "12:-13,0:0:0"],         # a decimal comma
    ["4:-15.0:0:0", "12:nan:0:0"],           # a NaN reading
    ["4:-15.0:0:0", "12:-13.0:1.0:0"],       # |S22| = 1
    ["4:-15.0:0:0"],                         # one reading missing
    ["4:-15.0:0:0", "12:-13.0:0:0", "8:-14.0:0:0"],  # one too many
])
def test_command_line_garbled_input_fails(readings):
    code, out, err = run_cli("--target", "26.0", *readings)
    assert code == 1
    assert out == ""
    assert err.startswith("trim: ")
