"""Start-up and supply extractors (architecture, section 4; DR-10).

iref_pct = 100 * iref(t_end of ramp) / iref_op, with iref_op the reference current at
the forced-on operating point. DR-10: no iref_pct when the forced-on current is below
half of its hand-calculated value at the corner, or when the run log shows that the
operating point fell back to a transient one: the share of a wrong operating point
is no evidence that the circuit starts.
"""

from __future__ import annotations

import re

import numpy as np

# Hand-calculated forced-on reference current per corner, in amps.
# The weak-inversion beta multiplier of ip/bias.sp by hand: MNb (K = 8 copies of MNa) over
# Rs carries I_b = n VT ln(K I_a / I_b) / Rs, and MNa carries I_a = 9/8 I_b (MP1's mirror of
# I_b and one unit of the cascode feed), so iref = I_a = 9/8 n VT ln 9 / Rs, with n = 1.3
# taken for the kit's NMOS in weak inversion. Rs: 2767 ohm of rppd and 1383 ohm of rsil at
# tt and 27 C, scaled by the kit's sheet resistance at the corner (rppd 286 / 234 ohm and
# rsil 7.98 / 6.02 ohm against 260 and 7.0 at wcs / bcs) and by 170 and 3100 ppm/K from
# 27 C (hand arithmetic, not a simulation). DR-10 withholds iref_pct when the forced-on
# current is below half of this.
HAND_IREF_A = {
    "tt": 20.0e-6,      # Rs 4150 ohm, VT 25.9 mV
    "ss_hot": 20.1e-6,  # Rs 4934 ohm, VT 30.9 mV
    "ss_cold": 16.1e-6, # Rs 4366 ohm, VT 21.8 mV
    "ff_cold": 20.1e-6, # Rs 3486 ohm, VT 21.8 mV
    "ff_hot": 25.3e-6,  # Rs 3918 ohm, VT 30.9 mV
}

# ngspice 45 prints "Note: Transient op started", "Note: Transient op finished
# successfully" or "Error: Transient op failed, ..." (on stderr) when its operating
# point falls back to a transient one, e.g. after "source stepping failed".
_FALLBACK = re.compile(r"transient\s+op", re.IGNORECASE)

POWER_WINDOW_S = 20e-9


class StartupError(ValueError):
    """Inputs that cannot give a start-up or supply figure."""


def hand_iref(corner: str) -> float:
    """The hand-calculated forced-on reference current at `corner`; unknown corners fail."""
    try:
        return HAND_IREF_A[corner]
    except KeyError:
        raise StartupError(f"no hand-calculated reference current for corner '{corner}' "
                           f"(known: {', '.join(HAND_IREF_A)})") from None


def op_fell_back(log_text: str) -> bool:
    """True when the ngspice log shows a transient-op fallback of the operating point."""
    return bool(_FALLBACK.search(log_text))


def iref_share_pct(iref_end: float, iref_op: float, corner: str,
                   log_text: str) -> tuple[float | None, str]:
    """(iref_pct, "") or, when DR-10 withholds the figure, (None, the reason)."""
    hand = hand_iref(corner)
    if op_fell_back(log_text):
        return None, "the run log shows a transient-op fallback of the operating point"
    if not iref_op >= 0.5 * hand:
        return None, (f"forced-on iref {iref_op * 1e6:.4g} uA is below half of the hand "
                      f"value {hand * 1e6:.4g} uA at corner {corner}")
    return 100.0 * iref_end / iref_op, ""


def supply_power_mw(time, vsup, idd, window: float = POWER_WINDOW_S) -> float:
    """p_mw = 1000 * mean(vsup * idd) over the last `window` of the record.

    The mean is over time (trapezoid rule on ngspice's non-uniform time points);
    idd is the current into the IP from the supply, positive: a power that is not
    above zero fails (a sign slip would pass a max limit).
    """
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < window:
        raise StartupError(f"record of {time[-1] - time[0]:g} s is shorter than the "
                           f"{window:g} s power window")
    t_start = time[-1] - window
    p = np.asarray(vsup, dtype=float) * np.asarray(idd, dtype=float)
    inside = time > t_start
    t = np.concatenate(([t_start], time[inside]))
    pw = np.concatenate(([np.interp(t_start, time, p)], p[inside]))
    p_mw = float(1000.0 * np.trapezoid(pw, t) / window)
    if not p_mw > 0.0:
        raise StartupError(f"supply power {p_mw:.4g} mW is not positive: idd must be the "
                           "current into the IP from the supply, positive")
    return p_mw
