"""The once-only trim procedure of the production tester (specification, section 5;
design review R-10).

The tester drives the part's input with a -40 dBm, 4 GHz tone from its 50 ohm source
and reads the output at two trim codes, at 27 C and 1.2 V. Its observable is a port that
exists (the datasheet, Tester): a GSSG probe on the macro's outp and outn pins, each
into a 50 ohm tester channel through the probe's bias-tee DC block, the squarer's input
pair on the die beside them; the probe's calibration puts the reference plane at its tips.
At each code the tester reads two things at 4 GHz: the differential-mode output power
P_out = |V(outp) - V(outn)|^2 / (2 x 100 ohm) on its channels (dBm), and the
differential-mode reflection S22 of the die's output port (its vector analyser, 100 ohm
differential reference). The channels load the outputs, which drive only the squarer's
gates in the product; the reflection gives the output's impedance Z = 100 (1 + S22) /
(1 - S22), and the product's voltage, with the tester's load taken away, is the
measured one times (Z + 100) / 100 = 2 / (1 - S22). Each reading is so the product's gain
against the tone's available power (the architecture's definition, |V(outp) - V(outn)|
against the incident wave, the squarer alone on the outputs):

    G = P_out - P_in + 3.01 dB + 20 log10 |2 / (1 - S22)|

The de-embedding term is about 9.5 dB for this output (design review R-10: without it
the line never reaches a target set on the product's gain). The procedure draws the
straight line through the two gains in dB against the logarithm of the trimmed current,
x(c) = log10(24 + c) (FIXED_UNITS below),

    G(c) = G_a + (G_b - G_a) (x(c) - x(c_a)) / (x(c_b) - x(c_a)),

and picks the code of 0..CODE_CEILING whose G(c) lies nearest to the target (on a tie, the
lower code). CODE_CEILING is the highest code that keeps M1's and vb2's margins at every
corner over the inductors' DC resistance range: no reading can make the pick pass it. A
target beyond the line's values at code 0 and at the ceiling gets the end code nearer to
it, and the distance by which the line misses it there is the shortfall (0 dB within
reach); a shortfall above MAX_SHORTFALL_DB fails with TrimError (a fixture or a part out
of range: the part is not trimmed, never trimmed to a guess). The procedure holds no
simulator: the tester's readings are its only input.

A reading that is missing, not a finite number, with |S22| not below 1 (no passive
port), or at a code outside 0..15, two readings at one code, or two readings with equal
gain (no line to invert) fail with TrimError.

The target is one number for every part, TARGET_GAIN_DB below, the tester's gain of a
typical part read the same way; the tester's codes are TESTER_CODES. Both, and the
ceiling, are set on the extracted core (docs/review.md, R-2, R-7, R-10).

Command line (what a tester program calls):
    python3 -m pomna.trim [--target DB] [--p-in DBM] CODE:P_OUT_DBM:S22_RE:S22_IM (twice)
prints `code = N`, `gain_line_db = G(N)` and `shortfall_db = S`, or fails with exit 1.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

CODES = range(16)                # the 4-bit trim code t3..t0
P_IN_DBM = -40.0                 # the tester's tone: available power of its 50 ohm source
LOAD_OVER_SOURCE_DB = 3.01       # 10 log10 (100 ohm / 50 ohm): P_out on 100, P_in on 50
TESTER_LOAD_OHM = 50.0           # each of outp and outn into one 50 ohm tester channel
TESTER_CODES = (4, 12)           # the two codes that the tester reads (see below)
# The two codes sit a quarter in from each end: the gain bends against code (the stack
# current is linear in code, the gain about logarithmic in it); a line against the code
# through codes 0 and 15 missed the middle by 0.3 dB (extracted core, tt, the trimcheck
# bench's per-code table). The line is now drawn against the current's logarithm
# (current_scale below), which takes most of the bend out.
CODE_CEILING = 8
# The highest code whose M1 and vb2 margins (at least 0.05 V, DR-2, DR-3) hold at every
# corner in both modes with the inductors' DC resistance anywhere in its range: ss_hot with
# the full 4 GHz loss at DC keeps them up to code 8 (the spread bench's top_code_rdc_high;
# at the nominal resistance every corner keeps all 16 codes, the trimcheck bench's table).
MAX_SHORTFALL_DB = 0.2
# A target that the line misses by more than this at code 0 or at the ceiling is a
# fixture, calibration or part fault: TrimError, a tester reject. Within it the end code
# is picked. Set so that a part that it passes lies inside the 1.0 dB window at every
# corner (design review R-19): the ss_cold part trims about 0.7 dB under the typical one
# at its own condition (trim bench), which leaves 0.3 dB less half a code (0.1 dB) of
# room under the window for a part that falls short.
TARGET_GAIN_DB = 27.80
# The target: the product's gain of the typical part as the tester reads it (extracted core,
# tt process at 27 C and 1.2 V, de-embedded from the tester's load), at code 4.4 on its
# line. The tester reads (trim bench, codes 4 and 12) the tt part at 27.71 and 29.43 dB,
# the ss part at 27.96 and 29.65 dB, the ff part at 27.61 and 29.34 dB: on their lines
# (against log10(24 + code)) 27.80 dB lies at code 4.4 for tt, 3.3 for ss and 4.8 for ff,
# so tt picks code 4, ss code 3 and ff code 5. Set under the point where the typical
# part's pick rounds up (27.83 dB, code 4.5): the typical part, the window's centre, lands
# 0.09 dB under the target, which leaves the most room under the window for the ss
# corners, which lose about 0.7 dB from the tester's condition to their own (design review
# ); 27.85 dB put tt on code 5 and ss on code 3, 0.93 dB apart (failures
# F71).


FIXED_UNITS = 24
# The stack current at code c is (FIXED_UNITS + c) trim units (code 0: 0.75x, code 8: 1.00x,
# code 15: 1.22x; ip/bias.sp, branch A), and the gain in dB follows the current's
# logarithm, not the code: the procedure draws its line against log10(FIXED_UNITS + c).
# Against the code itself, a line through codes 4 and 12 read 0.16 dB above the tester's
# gain at code 1 and 0.10 dB at code 2 (extracted core, ss_cold; failures F72), where
# mismatch samples of the ss corners pick; against the current's logarithm, 0.04 and 0.02.


def current_scale(code: int) -> float:
    """The abscissa of the procedure's line: log10 of the trimmed current in trim units."""
    return math.log10(FIXED_UNITS + code)


class TrimError(ValueError):
    """Readings from which no code can be picked."""


@dataclass(frozen=True)
class Pick:
    """The procedure's answer: the code, the line's gain there, the shortfall."""

    code: int
    gain_line_db: float
    shortfall_db: float
    slope_db_per_code: float     # the mean slope between the two codes read


def deembed_db(s22) -> float:
    """20 log10 |2 / (1 - S22)|: the product's output voltage over the one measured on the
    tester's 100 ohm differential load, from the port's reflection S22 (|S22| < 1)."""
    try:
        s = complex(s22)
    except (TypeError, ValueError):
        raise TrimError(f"S22 is not a number: {s22!r}") from None
    if not (math.isfinite(s.real) and math.isfinite(s.imag)):
        raise TrimError(f"S22 is not a finite number: {s22!r}")
    if not abs(s) < 1.0:
        raise TrimError(f"|S22| = {abs(s):.4g} is not below 1: no passive output port")
    return 20.0 * math.log10(2.0 / abs(1.0 - s))


def gain_db(p_out_dbm: float, s22=0.0, p_in_dbm: float = P_IN_DBM) -> float:
    """The product's gain from one reading: P_out - P_in + 3.01 dB + deembed_db(S22)."""
    return _finite(p_out_dbm, "output power") - _finite(p_in_dbm, "input power") \
        + LOAD_OVER_SOURCE_DB + deembed_db(s22)


def p_out_for_gain(gain: float, s22=0.0, p_in_dbm: float = P_IN_DBM) -> float:
    """The tester's P_out for a product gain `gain` and a port S22: gain_db's inverse."""
    return _finite(gain, "gain") + _finite(p_in_dbm, "input power") - LOAD_OVER_SOURCE_DB \
        - deembed_db(s22)


def pick(readings, target_db: float = TARGET_GAIN_DB, p_in_dbm: float = P_IN_DBM) -> Pick:
    """Pick the code from two readings [(code, p_out_dbm, s22), (code, p_out_dbm, s22)]."""
    readings = list(readings) if readings is not None else []
    if len(readings) != 2:
        raise TrimError(f"two readings are needed, got {len(readings)}")
    target_db = _finite(target_db, "target gain")
    (c_a, p_a, s_a), (c_b, p_b, s_b) = (_reading(r) for r in readings)
    if c_a == c_b:
        raise TrimError(f"both readings are at code {c_a}: no line through them")
    g_a, g_b = gain_db(p_a, s_a, p_in_dbm), gain_db(p_b, s_b, p_in_dbm)
    slope = (g_b - g_a) / (c_b - c_a)
    x_a, x_b = current_scale(c_a), current_scale(c_b)
    if slope == 0.0:
        raise TrimError(f"equal gains at codes {c_a} and {c_b}: the code does not move it")

    def line(c: int) -> float:
        return g_a + (g_b - g_a) * (current_scale(c) - x_a) / (x_b - x_a)

    allowed = range(CODES[0], CODE_CEILING + 1)
    code = min(allowed, key=lambda c: (abs(line(c) - target_db), c))
    ends = sorted(line(c) for c in (allowed[0], allowed[-1]))
    if target_db > ends[1]:
        shortfall = target_db - ends[1]
    elif target_db < ends[0]:
        shortfall = ends[0] - target_db
    else:
        shortfall = 0.0
    if shortfall > MAX_SHORTFALL_DB:
        raise TrimError(f"the target {target_db:.2f} dB lies {shortfall:.2f} dB beyond the "
                        f"line's reach over codes 0..{CODE_CEILING} ({ends[0]:.2f} to "
                        f"{ends[1]:.2f} dB): check the fixture's calibration; part not trimmed")
    return Pick(code, line(code), shortfall, slope)


def _finite(value, what: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise TrimError(f"{what} is not a finite number: {value!r}")
    return x


def _reading(reading) -> tuple[int, float, complex]:
    try:
        code, p_out, s22 = reading
    except (TypeError, ValueError):
        raise TrimError(f"a reading is (code, output power, S22), got {reading!r}") from None
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code!r} is not an integer in 0..15")
    deembed_db(s22)
    return code, _finite(p_out, f"the output power at code {code}"), complex(s22)


def parse_reading(text: str) -> tuple[int, float, complex]:
    """`CODE:P_OUT_DBM:S22_RE:S22_IM` as the tester writes it, e.g. `4:-21.4:0.31:-0.12`."""
    parts = text.strip().split(":")
    if len(parts) != 4 or not parts[0].strip().isdigit():
        raise TrimError(f"a reading is CODE:P_OUT_DBM:S22_RE:S22_IM, got {text!r}")
    s22 = complex(_finite(parts[2], f"S22's real part in {text!r}"),
                  _finite(parts[3], f"S22's imaginary part in {text!r}"))
    return _reading((int(parts[0]), _finite(parts[1], f"output power in {text!r}"), s22))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pomna.trim",
                                     description="pick the trim code from two tester readings")
    parser.add_argument("readings", nargs="*", help="CODE:P_OUT_DBM:S22_RE:S22_IM, two of them")
    parser.add_argument("--target", default=str(TARGET_GAIN_DB), help="target gain, dB")
    parser.add_argument("--p-in", default=str(P_IN_DBM), help="tone's available power, dBm")
    args = parser.parse_args(argv)
    try:
        result = pick([parse_reading(r) for r in args.readings],
                      _finite(args.target, "target gain"), _finite(args.p_in, "input power"))
    except TrimError as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"gain_line_db = {result.gain_line_db!r}")
    print(f"shortfall_db = {result.shortfall_db!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
