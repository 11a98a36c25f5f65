"""Pomna's cascade model (specification, section 4): gain, noise, imbalance and compression
at 4 GHz from the blocks' own runs.

The chain, from the source to the load, is three linear two-ports at 4 GHz, each
described by what its own run measured with its real source impedance in front of it and
its real next stage behind it (pomna.modelbench makes the runs at each corner; no
parameter is typed in here):

    pad    the 50 ohm source and the pad (ESD diodes, plate, DC block), open at the
           pad's output (the node that feeds rfin): H_pad = V_oc / V_inc there, Z_pad its
           Thevenin impedance, F_pad
    core   lna_core with Ls, L1 and Ld, the gain switch in either mode and the bias, driven
           by the pad's Thevenin source, open at out:
           H_core(code, mode) = V_oc(out) / V_th,pad, Z_core(code, mode), F_core
    balun  the balun driven by the core's Thevenin source (code 8, high gain) and loaded by
           the squarer's input pair: A_bal = V_od / V(in), its input impedance Z_in, the
           ratio V(outp) / V(outn), F_bal

V_inc is the incident wave, half the source's open-circuit voltage. Each noise factor is
the IEEE one (source at T0 = 290 K) with the block's own source resistance, Re of the
Thevenin impedance in front of it.

Gain (the Thevenin chain, exact for linear blocks):

    G(code, mode) = H_pad H_core(code, mode) A_bal Z_in / (Z_in + Z_core(code, mode))

Noise (Friis), with each block's available gain G_av = |V_oc / V_s|^2 R_s / Re(Z_out):

    F = F_pad + (F_core - 1) / G_av,pad + (F_bal - 1) / (G_av,pad G_av,core)

Compression (design review R-16): each block's stepped-amplitude 4 GHz transient gives its
curve, the gain's change against its first step (the block's small-signal gain in the same
run, so that the integration's own error cancels) in dB, c_k(x) as a ratio, and in
degrees, against its input amplitude x (the incident wave's for the pad, the Thevenin EMF
in front of it for the core and the balun). The curves cascade as the chain's voltages do:
with a the incident wave's amplitude at the input,

    x_pad = a,  x_core = |H_pad| x_pad c_pad(x_pad),  x_bal = |H_core| x_core c_core(x_core)
    C(a) = c_pad(x_pad) c_core(x_core) c_bal(x_bal)

and the input 1 dB compression is the lowest a where 20 log10 |C(a)| = -1 dB, as available
power a^2 / (2 x 50 ohm). The phases add alike (the chain's AM-PM); they do not move |C| of
a chain whose blocks each see a load that does not follow the signal (the balun's input
impedance moves by under 1 % up to its own 1 dB point, tt). The sum of the blocks' phases
does not match the whole IP's AM-PM (design review R-16: the check prints both). Between
two steps a curve is a monotone cubic (PCHIP) in dB of input; below its first step it is
0 dB and 0 degrees; past its last step it is unknown, and a chain that needs it there
fails. Each block's own 1 dB point, referred to the input through the small-signal gains
before it, is printed beside it, with the older estimate 1 / P_1dB = sum over k of 1 / P_k.
A block's compression also follows how long the tone has been on at each level (the
core's deepens with a time constant of about 2 ns; its cause is not traced here): the core
and the balun step through the same levels at the IP's input as the whole IP does in its
check, the core with the same timing (pomna.modelbench).

Trim: the tester's procedure (pomna.trim) run on the model's gains at the tester's two
codes, at the tester's condition; the model's trimmed gain is its gain at the picked code
at the corner's own condition.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from pomna import rf, trim

R_SOURCE = 50.0              # the source's resistance (architecture, section 2)
COMPRESSION_DB = 1.0         # the compression point's gain drop
SCAN_DB = 0.02               # the cascade's search step in input level, before refining
SCAN_RANGE_DB = 80.0         # how far above its lowest first step the search may go
FIRST_STEP_DB = 0.2          # a first step this far off the AC gain is another block


class ModelError(ValueError):
    """A block figure from which the model cannot be built."""


def available_gain(v_ratio: complex, r_source: float, z_out: complex) -> float:
    """G_av = |V_oc / V_s|^2 R_s / Re(Z_out), V_s the source's open-circuit voltage."""
    if not r_source > 0.0 or not z_out.real > 0.0:
        raise ModelError(f"no available gain with R_s = {r_source:g} ohm and "
                         f"Z_out = {z_out:.4g} ohm")
    return abs(v_ratio) ** 2 * r_source / z_out.real


def friis(factors, gains) -> float:
    """F = F_1 + (F_2 - 1) / G_1 + (F_3 - 1) / (G_1 G_2) + ..., available gains."""
    factors, gains = list(factors), list(gains)
    if len(gains) != len(factors) - 1:
        raise ModelError("Friis needs one available gain for each block but the last")
    total, g_before = factors[0], 1.0
    for f, g in zip(factors[1:], gains):
        g_before *= g
        total += (f - 1.0) / g_before
    return total


def noise_factor(onoise_total: float, onoise_rsrc: float, temp_k: float) -> float:
    """IEEE noise factor of one block's .noise run (rf.noise_figure_db, as a factor)."""
    return float(10.0 ** (rf.noise_figure_db([onoise_total], [onoise_rsrc], temp_k)[0] / 10.0))


def amplitude_dbm(amplitude_v: float) -> float:
    """Available power of a 50 ohm source whose incident wave has this peak amplitude."""
    return 10.0 * math.log10(amplitude_v ** 2 / (2.0 * R_SOURCE) / 1e-3)


def dbm_amplitude(p_dbm: float) -> float:
    """Peak amplitude of the incident wave of a 50 ohm source of this available power."""
    return math.sqrt(2.0 * R_SOURCE * 1e-3 * 10.0 ** (p_dbm / 10.0))


class Curve:
    """One block's compression from its stepped transient: the input amplitude (volts
    peak) and the complex gain at each step. delta_db and phase_deg are the gain's change
    against the first step's; at(x) interpolates them (see the module's docstring).

    Fails on fewer than three steps, on levels that are not finite, positive and rising,
    on a gain that is not finite or is zero, and on lists of unequal length."""

    def __init__(self, levels_v, gains):
        levels = np.asarray(levels_v, dtype=float)
        gains = np.asarray(gains, dtype=complex)
        if levels.ndim != 1 or len(levels) < 3 or len(levels) != len(gains):
            raise ModelError("a compression curve needs at least three steps, one gain each")
        if not np.all(np.isfinite(levels)) or np.any(levels <= 0.0) \
                or np.any(np.diff(levels) <= 0.0):
            raise ModelError("the steps' input amplitudes must be finite, positive and rising")
        if not np.all(np.isfinite(gains)) or np.any(gains == 0):
            raise ModelError("a step's gain is not a finite, non-zero number")
        self.levels, self.gains = levels, gains
        ratio = gains / gains[0]
        self.delta_db = 20.0 * np.log10(np.abs(ratio))
        self.phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
        x = 20.0 * np.log10(levels)
        self._delta = PchipInterpolator(x, self.delta_db)
        self._phase = PchipInterpolator(x, self.phase_deg)

    @property
    def top(self) -> float:
        return float(self.levels[-1])

    def at(self, amplitude: float) -> tuple[float, float]:
        """(dB, degrees) against the first step at this input amplitude."""
        if not amplitude > 0.0:
            raise ModelError(f"no compression at an input amplitude of {amplitude!r} V")
        if amplitude <= self.levels[0]:
            return 0.0, 0.0
        if amplitude > self.top * (1.0 + 1e-12):
            raise ModelError(f"input amplitude {amplitude:.4g} V lies past the last step "
                             f"({self.top:.4g} V): the steps end too low")
        x = 20.0 * math.log10(amplitude)
        return float(self._delta(x)), float(self._phase(x))

    def check_small_signal(self, ac_gain_db: float, tolerance_db: float = FIRST_STEP_DB):
        """Fail when the first step's gain lies more than tolerance_db off the block's AC
        gain: the transient and the AC runs would not describe the same block."""
        off = 20.0 * math.log10(abs(self.gains[0])) - ac_gain_db
        if not abs(off) <= tolerance_db:
            raise ModelError(f"the first step's gain is {off:+.2f} dB off the AC gain")


def cascade(stages, amplitude: float) -> tuple[float, float, list[float]]:
    """The chain's compression (dB) and phase change (degrees) at an input amplitude, and
    each stage's own input amplitude. stages: (scale, Curve) from the input on; a stage's
    input is scale times the last stage's input times the last stage's compression (the
    first stage's: scale times the amplitude), scale the small-signal gain between them."""
    if not stages:
        raise ModelError("a cascade needs at least one stage")
    x, d_db, total_db, total_deg, inputs = amplitude, 0.0, 0.0, 0.0, []
    for k, (scale, curve) in enumerate(stages):
        if not scale > 0.0:
            raise ModelError(f"stage {k}: the gain in front of it is {scale!r}")
        x *= scale * 10.0 ** (d_db / 20.0)
        d_db, d_deg = curve.at(x)
        inputs.append(x)
        total_db, total_deg = total_db + d_db, total_deg + d_deg
    return total_db, total_deg, inputs


def cascade_compression(stages, drop_db: float = COMPRESSION_DB) -> float:
    """The lowest input amplitude where the chain's gain has fallen drop_db under its
    small-signal gain: a search upwards in SCAN_DB steps from the lowest level at which any
    stage's steps start (referred to the input), then bisection between the two last
    points. Fails when a stage's steps end before the chain compresses by drop_db."""
    refer, starts = 1.0, []
    for scale, curve in stages:
        refer *= scale
        starts.append(curve.levels[0] / refer)
    x = 20.0 * math.log10(min(starts))
    lo = None
    for _ in range(int(SCAN_RANGE_DB / SCAN_DB) + 1):
        a = 10.0 ** (x / 20.0)
        if cascade(stages, a)[0] <= -drop_db:
            break
        lo, x = a, x + SCAN_DB
    else:
        raise ModelError(f"the chain does not compress by {drop_db:g} dB within "
                         f"{SCAN_RANGE_DB:g} dB of its first steps")
    if lo is None:
        raise ModelError("the chain is compressed at the lowest first step")
    hi = a
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if cascade(stages, mid)[0] <= -drop_db:
            hi = mid
        else:
            lo = mid
    return hi


def compression_amplitude(curve: Curve, drop_db: float = COMPRESSION_DB) -> float:
    """One block's own input amplitude at drop_db of compression (its curve alone)."""
    return cascade_compression([(1.0, curve)], drop_db)


def cascade_p1db_dbm(points_dbm) -> float:
    """1 / P = sum 1 / P_k, each P_k the block's compression referred to the input."""
    mw = [10.0 ** (p / 10.0) for p in points_dbm]
    return 10.0 * math.log10(1.0 / sum(1.0 / p for p in mw))


@dataclass(frozen=True)
class Core:
    """The core at one code and mode: Thevenin gain and impedance at out."""

    h: complex
    z_out: complex


@dataclass(frozen=True)
class Balun:
    """The balun in its run: gain from its input node, input impedance, output ratio."""

    a: complex
    z_in: complex
    ratio: complex          # V(outp) / V(outn)


@dataclass(frozen=True)
class Chain:
    """The blocks' figures at one corner and condition."""

    h_pad: complex
    z_pad: complex
    core: dict              # (code, hg) -> Core
    balun: Balun

    def gain(self, code: int, hg: int = 1) -> complex:
        """G = H_pad H_core A_bal Z_in / (Z_in + Z_core): V_od / V_inc."""
        c = self.core[(code, hg)]
        z_in = self.balun.z_in
        return self.h_pad * c.h * self.balun.a * z_in / (z_in + c.z_out)

    def gain_db(self, code: int, hg: int = 1) -> float:
        return float(rf.db20(self.gain(code, hg)))

    def available_gains(self, code: int = 8, hg: int = 1) -> tuple[float, float]:
        """G_av of the pad (from the 50 ohm source: V_s = 2 V_inc) and of the core."""
        c = self.core[(code, hg)]
        g_pad = available_gain(self.h_pad / 2.0, R_SOURCE, self.z_pad)
        g_core = available_gain(c.h, self.z_pad.real, c.z_out)
        return g_pad, g_core

    def imbalance(self) -> tuple[float, float]:
        """Amplitude (dB) and phase (deg) imbalance of the balun's outputs."""
        r = np.array([self.balun.ratio])
        return (float(rf.imbalance_db(r, 1.0)[0]), float(rf.imbalance_deg(r, 1.0)[0]))


def noise_figure_db(chain: Chain, f_pad: float, f_core: float, f_bal: float,
                    code: int = 8, hg: int = 1) -> float:
    """The model's NF: Friis over pad, core and balun."""
    return 10.0 * math.log10(friis((f_pad, f_core, f_bal), chain.available_gains(code, hg)))


def ip1db_dbm(chain: Chain, pad: Curve, core: Curve, bal: Curve,
              code: int = 8) -> tuple[float, float, list[float]]:
    """The input 1 dB compression point (dBm) of the cascaded curves, the chain's phase
    change there (degrees), and each block's own 1 dB point referred to the input (dBm).

    pad's levels are the incident wave's amplitudes; core's and bal's those of the
    Thevenin EMF in front of the core and of the balun (code `code`, high gain)."""
    h_pad, h_core = abs(chain.h_pad), abs(chain.core[(code, 1)].h)
    stages = [(1.0, pad), (h_pad, core), (h_core, bal)]
    a = cascade_compression(stages)
    parts = [amplitude_dbm(compression_amplitude(pad)),
             amplitude_dbm(compression_amplitude(core) / h_pad),
             amplitude_dbm(compression_amplitude(bal) / (h_pad * h_core))]
    return amplitude_dbm(a), cascade(stages, a)[1], parts


def tester_pick(gain_lo_db: float, gain_hi_db: float) -> trim.Pick:
    """The tester's procedure on two product gains at the tester's codes, given as readings
    that the de-embedding returns unchanged (S22 = 0 on the tester's 100 ohm: P_out =
    G + P_in - 3.01 dB - 6.02 dB, pomna.trim.p_out_for_gain)."""
    lo, hi = sorted(trim.TESTER_CODES)
    return trim.pick([(lo, trim.p_out_for_gain(gain_lo_db), 0.0),
                      (hi, trim.p_out_for_gain(gain_hi_db), 0.0)],
                     trim.TARGET_GAIN_DB, trim.P_IN_DBM)
