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

Compression: each block's input 1 dB compression, as the amplitude of the Thevenin source
in front of it where its stepped-amplitude transient's gain has fallen 1 dB under its AC
gain, is referred to the incident wave through the Thevenin gains before it,
a_k / |H_before|, turned into available power P_k = a^2 / (2 x 50 ohm), and the blocks add
as

    1 / P_1dB = sum over k of 1 / P_k.

Trim: the tester's procedure (pomna.trim) run on the model's gains at the tester's two
codes, at the tester's condition; the model's trimmed gain is its gain at the picked code
at the corner's own condition.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from pomna import rf, trim

R_SOURCE = 50.0              # the source's resistance (architecture, section 2)
COMPRESSION_DB = 1.0         # the compression point's gain drop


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


def compression_amplitude(levels_v, gains_db, ac_gain_db: float,
                          drop_db: float = COMPRESSION_DB) -> float:
    """The input amplitude where a stepped transient's gain first falls drop_db under the
    block's AC gain, by linear interpolation in dB between the two steps around it.

    Fails when the first step is already compressed, when no step is (the steps do not
    bracket the point), or when the first step's gain is more than drop_db / 5 off the AC
    gain (the transient and the AC run do not describe the same block)."""
    levels = np.asarray(levels_v, dtype=float)
    delta = np.asarray(gains_db, dtype=float) - ac_gain_db
    if len(levels) < 2 or len(levels) != len(delta) or np.any(np.diff(levels) <= 0.0):
        raise ModelError("the steps must be at least two, rising, one gain each")
    if abs(delta[0]) > drop_db / 5.0:
        raise ModelError(f"the first step's gain is {delta[0]:+.2f} dB off the AC gain")
    below = np.flatnonzero(delta <= -drop_db)
    if len(below) == 0:
        raise ModelError(f"no step is compressed by {drop_db:g} dB (the last by "
                         f"{-delta[-1]:.2f} dB): the steps end too low")
    k = int(below[0])
    x0, x1 = 20.0 * np.log10(levels[k - 1:k + 1])
    d0, d1 = delta[k - 1], delta[k]
    x = x0 + (-drop_db - d0) * (x1 - x0) / (d1 - d0)
    return float(10.0 ** (x / 20.0))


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


def ip1db_dbm(chain: Chain, v1db_pad: float, v1db_core: float, v1db_bal: float,
              code: int = 8) -> tuple[float, list[float]]:
    """The input 1 dB compression point and each block's part, referred to the input.

    v1db_pad is the incident wave's amplitude at the pad's point; v1db_core and v1db_bal
    the amplitudes of the Thevenin sources in front of the core and of the balun."""
    h_core = chain.core[(code, 1)].h
    parts = [amplitude_dbm(v1db_pad),
             amplitude_dbm(v1db_core / abs(chain.h_pad)),
             amplitude_dbm(v1db_bal / abs(chain.h_pad * h_core))]
    return cascade_p1db_dbm(parts), parts


def tester_pick(gain_lo_db: float, gain_hi_db: float) -> trim.Pick:
    """The tester's procedure on two product gains at the tester's codes, given as readings
    that the de-embedding returns unchanged (S22 = 0 on the tester's 100 ohm: P_out =
    G + P_in - 3.01 dB - 6.02 dB, pomna.trim.p_out_for_gain)."""
    lo, hi = sorted(trim.TESTER_CODES)
    return trim.pick([(lo, trim.p_out_for_gain(gain_lo_db), 0.0),
                      (hi, trim.p_out_for_gain(gain_hi_db), 0.0)],
                     trim.TARGET_GAIN_DB, trim.P_IN_DBM)
