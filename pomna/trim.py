"""The once-only trim procedure of the production tester (specification, section 5).

The tester drives the part's input with a -40 dBm, 4 GHz tone from its 50 ohm source
and reads the differential output power P_out (dBm, on the 100 ohm of the squarer's
input) at two trim codes, at 27 C and 1.2 V. Each reading is a gain,

    G = P_out - P_in + 3.01 dB,

the gain of the architecture's definitions (|V(outp) - V(outn)| against the incident
wave: P_out = V_od,rms^2 / 100 ohm and P_in = V_inc,rms^2 / 50 ohm). The procedure
draws the straight line through the two gains in dB against code,

    G(c) = G_a + (G_b - G_a) (c - c_a) / (c_b - c_a),

and picks the code of 0..15 whose G(c) lies nearest to the target (on a tie, the lower
code). A target beyond the line's values at codes 0 and 15 gets the end code nearer to
it, and the distance by which the line misses it there is the shortfall (0 dB when the
target lies within reach). The procedure holds no simulator: the tester's readings are
its only input.

A reading that is missing, not a finite number or at a code outside 0..15, two readings
at one code, or two readings with equal gain (no line to invert) fail with TrimError.

The target is one number for every part, TARGET_GAIN_DB below; the tester's codes are
TESTER_CODES. Both are set on the extracted core (docs/review.md, R-2 and R-7).

Command line (what a tester program calls):
    python3 -m pomna.trim [--target DB] [--p-in DBM] CODE:P_OUT_DBM CODE:P_OUT_DBM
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
TESTER_CODES = (4, 12)           # the two codes that the tester reads (see below)
# The two codes sit a quarter in from each end: the gain bends against code (the stack
# current is linear in code, the gain about logarithmic in it), so a line through codes 4
# and 12 stays within about 0.1 dB of the tester's gains over codes 2 to 8, where the
# corners pick, where a line through codes 0 and 15 misses the middle by 0.3 dB (extracted
# core, tt, the trimcheck bench's per-code table).
TARGET_GAIN_DB = 27.9
# The target, one number for every part, set on the extracted core from the trimcheck
# bench's per-code gains at the tester's condition and at each corner's own (design review
# At the tester an ss part reads about 0.45 dB above a tt part at one code
# and an ff part about 0.4 dB below, one code is 0.2-0.3 dB, and an ss part then loses
# 0.7-0.9 dB at 1.14 V (ss_hot, ss_cold) that a tt part at 27 C and 1.2 V does not. 27.9 dB
# puts the tt part on code 4 (the line's 4.3) and the ss part on code 2 (2.1): the
# nearest-code rounding then keeps the ss corners within 0.8 dB under tt, where targets
# that round tt up or ss down leave them 1.04-1.06 dB under, outside the 1.0 dB window.
# It lies 0.6 dB above the ss part's gain at code 0 on the tester and 1.2 dB under its gain
# at code 7, the highest that keeps M1's margin at ss_hot (reach, R-7).


class TrimError(ValueError):
    """Readings from which no code can be picked."""


@dataclass(frozen=True)
class Pick:
    """The procedure's answer: the code, the line's gain there, the shortfall."""

    code: int
    gain_line_db: float
    shortfall_db: float
    slope_db_per_code: float


def gain_db(p_out_dbm: float, p_in_dbm: float = P_IN_DBM) -> float:
    """Gain from the tester's output power reading: P_out - P_in + 3.01 dB."""
    return _finite(p_out_dbm, "output power") - _finite(p_in_dbm, "input power") \
        + LOAD_OVER_SOURCE_DB


def pick(readings, target_db: float = TARGET_GAIN_DB, p_in_dbm: float = P_IN_DBM) -> Pick:
    """Pick the code from two readings [(code, p_out_dbm), (code, p_out_dbm)]."""
    readings = list(readings) if readings is not None else []
    if len(readings) != 2:
        raise TrimError(f"two readings are needed, got {len(readings)}")
    target_db = _finite(target_db, "target gain")
    (c_a, p_a), (c_b, p_b) = (_reading(r) for r in readings)
    if c_a == c_b:
        raise TrimError(f"both readings are at code {c_a}: no line through them")
    g_a, g_b = gain_db(p_a, p_in_dbm), gain_db(p_b, p_in_dbm)
    slope = (g_b - g_a) / (c_b - c_a)
    if slope == 0.0:
        raise TrimError(f"equal gains at codes {c_a} and {c_b}: the code does not move it")

    def line(c: int) -> float:
        return g_a + slope * (c - c_a)

    code = min(CODES, key=lambda c: (abs(line(c) - target_db), c))
    ends = sorted(line(c) for c in (CODES[0], CODES[-1]))
    if target_db > ends[1]:
        shortfall = target_db - ends[1]
    elif target_db < ends[0]:
        shortfall = ends[0] - target_db
    else:
        shortfall = 0.0
    return Pick(code, line(code), shortfall, slope)


def _finite(value, what: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise TrimError(f"{what} is not a finite number: {value!r}")
    return x


def _reading(reading) -> tuple[int, float]:
    try:
        code, p_out = reading
    except (TypeError, ValueError):
        raise TrimError(f"a reading is a (code, output power) pair, got {reading!r}") from None
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"code {code!r} is not an integer in 0..15")
    return code, _finite(p_out, f"the output power at code {code}")


def parse_reading(text: str) -> tuple[int, float]:
    """`CODE:P_OUT_DBM` as the tester writes it, e.g. `4:-14.2`."""
    parts = text.strip().split(":")
    if len(parts) != 2 or not parts[0].strip().isdigit():
        raise TrimError(f"a reading is CODE:P_OUT_DBM, got {text!r}")
    return _reading((int(parts[0]), _finite(parts[1], f"output power in {text!r}")))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pomna.trim",
                                     description="pick the trim code from two tester readings")
    parser.add_argument("readings", nargs="*", help="CODE:P_OUT_DBM, two of them")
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
