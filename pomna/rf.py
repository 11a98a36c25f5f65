"""The RF extractors: plain functions on numpy arrays (architecture, section 4).

Voltages are complex phasors from an AC, noise or S-parameter plot; `vsrc` is the
open-circuit voltage (EMF) of the 50 ohm source, so the incident wave at the port is
V_inc = vsrc / 2. A figure at a named frequency takes that point of the grid (within
float rounding, 1e-9 relative); it is never interpolated, and a grid without it fails.
"""

from __future__ import annotations

import numpy as np
import skrf

T0_K = 290.0          # IEEE reference temperature of the source for the noise figure
F_REF_HZ = 4.0e9      # the band's centre: reference of flatness, frequency of the tone
GRID_RTOL = 1e-9      # "on the grid": float rounding only


class RfError(ValueError):
    """An extractor's input that cannot give the figure (grid, length, sign)."""


def db20(x) -> np.ndarray:
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def grid_index(freq, f_hz: float) -> int:
    """Index of `f_hz` on the frequency grid `freq`; fails when it is not a grid point."""
    freq = np.real(np.asarray(freq))
    hits = np.flatnonzero(np.abs(freq - f_hz) <= GRID_RTOL * f_hz)
    if len(hits) != 1:
        raise RfError(f"{f_hz / 1e9:g} GHz is not on the frequency grid "
                      f"({freq[0] / 1e9:g}-{freq[-1] / 1e9:g} GHz, {len(freq)} points)")
    return int(hits[0])


def band_mask(freq, f_lo: float, f_hi: float) -> np.ndarray:
    """Points of `freq` within [f_lo, f_hi]; fails when the grid does not reach both edges."""
    freq = np.real(np.asarray(freq))
    tol_lo, tol_hi = GRID_RTOL * f_lo, GRID_RTOL * f_hi
    if freq.min() > f_lo + tol_lo or freq.max() < f_hi - tol_hi:
        raise RfError(f"the grid {freq.min() / 1e9:g}-{freq.max() / 1e9:g} GHz does not cover "
                      f"the band {f_lo / 1e9:g}-{f_hi / 1e9:g} GHz")
    return (freq >= f_lo - tol_lo) & (freq <= f_hi + tol_hi)


def gain_db(voutp, voutn, vsrc) -> np.ndarray:
    """Differential gain: 20 log10 |V(outp) - V(outn)| / |V_inc|, V_inc = vsrc / 2."""
    return db20(np.asarray(voutp) - np.asarray(voutn)) - db20(np.asarray(vsrc) / 2.0)


def node_gain_db(v, vsrc) -> np.ndarray:
    """Gain to one node: 20 log10 |v| / |vsrc / 2|."""
    return db20(v) - db20(np.asarray(vsrc) / 2.0)


def s11_db(vport, vsrc) -> np.ndarray:
    """Input reflection at the port node, S11 = 2 vport / vsrc - 1, as 20 log10 |S11|."""
    s11 = 2.0 * np.asarray(vport) / np.asarray(vsrc) - 1.0
    with np.errstate(divide="ignore"):
        return db20(s11)


def flatness_db(freq, gain, f_ref: float = F_REF_HZ) -> float:
    """max over the given points of |G(f) - G(f_ref)|, in dB; f_ref must be on the grid."""
    gain = np.asarray(gain, dtype=float)
    return float(np.max(np.abs(gain - gain[grid_index(freq, f_ref)])))


def imbalance_db(voutp, voutn) -> np.ndarray:
    """Amplitude imbalance per point: |20 log10 |V(outp) / V(outn)||, in dB."""
    return np.abs(db20(np.asarray(voutp) / np.asarray(voutn)))


def imbalance_deg(voutp, voutn) -> np.ndarray:
    """Phase imbalance per point: |180 - |d||, d = angle(voutp / voutn) in deg, in (-180, 180]."""
    d = np.degrees(np.angle(np.asarray(voutp) / np.asarray(voutn)))
    d = np.where(d <= -180.0, d + 360.0, d)
    return np.abs(180.0 - np.abs(d))


def noise_figure_db(onoise_total, onoise_rsrc, temp_k: float) -> np.ndarray:
    """IEEE noise figure (source at T0 = 290 K) from a .noise run at temperature temp_k.

    N_total = onoise_spectrum^2 and N_source = onoise_rsrc^2 (ngspice's output densities
    in V/sqrt(Hz)); the source resistor is at temp_k in the run, so
    F = 1 + (N_total - N_source) / (N_source * T0 / T), NF = 10 log10 F.
    """
    if not temp_k > 0.0:
        raise RfError(f"circuit temperature must be above 0 K, got {temp_k}")
    n_total = np.abs(np.asarray(onoise_total)) ** 2
    n_source = np.abs(np.asarray(onoise_rsrc)) ** 2
    if np.any(n_source <= 0.0):
        raise RfError("the source resistor's noise at the output is zero: no noise figure")
    f = 1.0 + (n_total - n_source) / (n_source * T0_K / temp_k)
    if np.any(f <= 0.0):
        raise RfError("noise factor not positive: the total output noise is below the source's")
    return 10.0 * np.log10(f)


def s_matrix(s11, s12, s21, s22) -> np.ndarray:
    """Stack four S-parameter vectors into an (n, 2, 2) array, S[:, i-1, j-1] = S_ij."""
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def rollett_k(freq, s) -> np.ndarray:
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|), Delta = det S.

    From scikit-rf's `Network.stability`.
    """
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.real(freq), unit="Hz"), s=s)
    return np.asarray(net.stability, dtype=float)


def mu_source(s) -> np.ndarray:
    """Edwards-Sinsky geometric stability factor on the source side (mu'):

    mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|), Delta = det S;
    the distance from the centre of the source-plane Smith chart to its nearest unstable
    point. mu' > 1 at a frequency is unconditional stability there.
    """
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + np.abs(s12 * s21))


def tone_phasor(time, x, f0: float = F_REF_HZ, cycles: int = 20, ppc: int = 64,
                max_raw_step: float = 1.0 / 16.0) -> complex:
    """Single-bin DFT of x at f0 over the last `cycles` whole cycles of a transient.

    ngspice's time points are not uniform: x is resampled by linear interpolation on a
    uniform grid of `ppc` (at least 64) points a cycle, then
    X = (2 / M) sum x(t_k) exp(-j 2 pi f0 t_k) over the M = cycles * ppc points.
    Fails if the record is shorter than cycles + 2 cycles, or if a step of the record
    inside the window is longer than `max_raw_step` of a cycle (too coarse to resample).
    """
    time = np.real(np.asarray(time, dtype=float))
    x = np.asarray(x)
    if np.iscomplexobj(x):
        raise RfError("a transient record must be real")
    if ppc < 64:
        raise RfError(f"at least 64 points a cycle, got {ppc}")
    if len(time) < 2 or np.any(np.diff(time) < 0.0):
        raise RfError("the time vector is not increasing")
    period = 1.0 / f0
    need = (cycles + 2) * period
    if time[-1] - time[0] < need * (1.0 - 1e-9):
        raise RfError(f"record of {(time[-1] - time[0]) / period:.2f} cycles of "
                      f"{f0 / 1e9:g} GHz; {cycles} + 2 are needed")
    t_start = time[-1] - cycles * period
    first = max(np.searchsorted(time, t_start) - 1, 0)
    worst = np.max(np.diff(time[first:]))
    if worst > max_raw_step * period:
        raise RfError(f"the record's time step reaches {worst / period:.3f} cycle in the "
                      f"window; at most {max_raw_step:.4g} is resampled")
    m = cycles * ppc
    t = t_start + np.arange(m) * (period / ppc)
    xs = np.interp(t, time, x)
    return complex(2.0 / m * np.sum(xs * np.exp(-2j * np.pi * f0 * t)))


def tone_gain_db(time, vsrc, voutp, voutn, f0: float = F_REF_HZ, cycles: int = 20,
                 ppc: int = 64) -> float:
    """Tone gain: 20 log10 |X_od(f0)| / (|X_src(f0)| / 2), X_od of voutp - voutn."""
    x_od = tone_phasor(time, np.asarray(voutp) - np.asarray(voutn), f0, cycles, ppc)
    x_src = tone_phasor(time, vsrc, f0, cycles, ppc)
    if x_src == 0:
        raise RfError("the source tone is zero at f0")
    return float(20.0 * np.log10(abs(x_od) / (abs(x_src) / 2.0)))
