"""The sign-off posts: `python3 -m pomna.measure BENCH`, run from the project root.

Reads the raw files that bench BENCH wrote into $SIGNOFF_DIR and prints its figures on
stdout, one `name = number` a line, and nothing else. The environment gives
SIGNOFF_DIR (the run folder, with ngspice's log `run.log`), SIGNOFF_CORNER,
SIGNOFF_TEMP (Celsius) and SIGNOFF_VDD. A missing variable, file, plot or vector, or a
figure that comes out as no finite number, prints its reason on stderr and exits
non-zero with no figure printed: all figures are computed before the first is printed.

Benches (architecture, section 4; file and vector names are the decks' contract):
  ac         ac_hg.raw, ac_lg.raw: gain, flatness, S11, gain step, balun imbalance
  noise      noise.raw: noise figure over 3.1-4.9 GHz
  stability  sp_{hg,lg}_c{0,8,15}.raw, zvdd.raw, loop.raw: Rollett K, mu', supply
             impedance, the stack loop's closed-loop peaking and bandwidth
  startup    op.raw, tran.raw, run.log: reference current after the ramp (DR-10), power
  tone       tone.raw: gain of a 4 GHz tone in transient
"""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from pomna import rf, startup
from pomna.raw import Plot, RawError, read_plot

BAND_HZ = (3.1e9, 4.9e9)
SP_BAND_HZ = (0.1e9, 20e9)
SP_CASES = [(mode, code) for mode in ("hg", "lg") for code in (0, 8, 15)]


class MeasureError(Exception):
    """A post's input that is missing or out of contract."""


def _freq(plot: Plot) -> np.ndarray:
    f = plot.vec("frequency")
    if np.any(np.imag(f) != 0.0):
        raise MeasureError(f"{plot.source}: the frequency vector has an imaginary part")
    return np.real(f)


def _ac_mode(plot: Plot) -> dict:
    """One gain mode's figures over the band; the worst-of is taken by post_ac."""
    f = _freq(plot)
    band = rf.band_mask(f, *BAND_HZ)
    vsrc, voutp, voutn = plot.vec("vsrc"), plot.vec("voutp"), plot.vec("voutn")
    g = rf.gain_db(voutp, voutn, vsrc)
    deg = rf.imbalance_deg(voutp, voutn)
    return {
        "gain_4g": g[rf.grid_index(f, 4.0e9)],
        "flatness": rf.flatness_db(f[band], g[band]),
        "s11_max": np.max(rf.s11_db(plot.vec("vport"), vsrc)[band]),
        "imb_db": np.max(rf.imbalance_db(voutp, voutn)[band]),
        "imb_deg": np.max(deg[band]),
        "imb_deg_3g1": deg[rf.grid_index(f, 3.1e9)],
        "imb_deg_4g9": deg[rf.grid_index(f, 4.9e9)],
    }


def post_ac(hg: Plot, lg: Plot) -> dict:
    """AC figures: high-gain gain and per-node gains at 4 GHz; worse mode of the others."""
    a, b = _ac_mode(hg), _ac_mode(lg)
    f = _freq(hg)
    i4 = rf.grid_index(f, 4.0e9)
    vsrc = hg.vec("vsrc")[i4]
    worse = {k: max(a[k], b[k]) for k in a}
    return {
        "gain_4g_db": a["gain_4g"],
        "flatness_db": worse["flatness"],
        "s11_max_db": worse["s11_max"],
        "gain_step_db": a["gain_4g"] - b["gain_4g"],
        "imbalance_db": worse["imb_db"],
        "imbalance_deg": worse["imb_deg"],
        "imbalance_deg_3g1": worse["imb_deg_3g1"],
        "imbalance_deg_4g9": worse["imb_deg_4g9"],
        "gain_lg_4g_db": b["gain_4g"],
        "gain_d1_db": rf.node_gain_db(hg.vec("vd1")[i4], vsrc),
        "gain_out_db": rf.node_gain_db(hg.vec("vout")[i4], vsrc),
        "gain_outp_db": rf.node_gain_db(hg.vec("voutp")[i4], vsrc),
        "gain_outn_db": rf.node_gain_db(hg.vec("voutn")[i4], vsrc),
    }


def post_noise(plot: Plot, temp_c: float) -> dict:
    """Noise figure (IEEE, T0 = 290 K) of a .noise run at temp_c Celsius, over the band."""
    f = _freq(plot)
    band = rf.band_mask(f, *BAND_HZ)
    nf = rf.noise_figure_db(plot.vec("onoise_spectrum"), plot.vec("onoise_rsrc"),
                            temp_c + 273.15)
    worst = np.flatnonzero(band)[np.argmax(nf[band])]
    return {
        "nf_max_db": nf[worst],
        "nf_4g_db": nf[rf.grid_index(f, 4.0e9)],
        "nf_3g1_db": nf[rf.grid_index(f, 3.1e9)],
        "nf_4g9_db": nf[rf.grid_index(f, 4.9e9)],
        "nf_max_ghz": f[worst] / 1e9,
    }


def post_stability(sp: dict, zvdd: Plot) -> dict:
    """Lowest Rollett K and mu' over the six S-parameter runs; peak of |Z(vdd)|.

    `sp` maps (mode, code) for every entry of SP_CASES to its "SP Analysis" plot.
    """
    figures, k_all, mu_all, f_all = {}, [], [], []
    for mode, code in SP_CASES:
        plot = sp[(mode, code)]
        f = _freq(plot)
        band = rf.band_mask(f, *SP_BAND_HZ)
        s = rf.s_matrix(*(plot.vec(n) for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")))
        k = rf.rollett_k(f, s)[band]
        figures[f"k_min_{mode}_c{code}"] = np.min(k)
        k_all.append(k)
        mu_all.append(rf.mu_source(s)[band])
        f_all.append(f[band])
    k_all, f_all = np.concatenate(k_all), np.concatenate(f_all)
    z = np.abs(zvdd.vec("zvdd"))
    fz = _freq(zvdd)
    return {
        "k_min": np.min(k_all),
        "mu_min": np.min(np.concatenate(mu_all)),
        "k_min_ghz": f_all[np.argmin(k_all)] / 1e9,
        **figures,
        "zvdd_peak_ohm": np.max(z),
        "zvdd_peak_ghz": fz[np.argmax(z)] / 1e9,
    }


def post_loop(plot: Plot) -> dict:
    """The stack loop's closed-loop response (design review R-11): |hloop| against its
    value at the lowest frequency of the sweep. loop_peak_db, the largest rise above that
    value (0 dB for a response that never rises: a second-order loop peaks 0.4 dB at a
    phase margin near 60 degrees), and loop_bw_khz, where it first falls 3 dB under it
    (log-interpolated); a response that never falls 3 dB fails."""
    f = _freq(plot)
    h = np.abs(np.asarray(plot.vec("hloop")))
    if len(f) < 2 or not np.all(np.isfinite(h)) or h[0] <= 0.0:
        raise MeasureError(f"{plot.source}: no usable loop response")
    rel = 20.0 * np.log10(h / h[0])
    below = np.flatnonzero(rel <= -3.0103)
    if len(below) == 0:
        raise MeasureError(f"{plot.source}: the loop's response never falls 3 dB "
                           f"(up to {f[-1]:.3g} Hz)")
    i = below[0]
    lf = np.interp(-3.0103, [rel[i], rel[i - 1]], [np.log10(f[i]), np.log10(f[i - 1])])
    return {"loop_peak_db": float(np.max(rel)), "loop_bw_khz": float(10.0 ** lf / 1e3)}


def post_startup(op: Plot, tran: Plot, log_text: str, corner: str,
                 vdd: float) -> tuple[dict, list[str]]:
    """Start-up share of the reference current (withheld by DR-10) and supply power.

    t_end of the ramp is the last point of the transient, which must end with the supply
    at SIGNOFF_VDD (within 0.5 %); iref_t0 is the current at t = 0.
    """
    iref_op = np.real(op.vec("iref"))
    if iref_op.shape != (1,):
        raise MeasureError(f"{op.source}: the operating point has {iref_op.size} points, not 1")
    iref_op = float(iref_op[0])
    time, iref = tran.vec("time"), tran.vec("iref")
    vsup, idd = tran.vec("vsup"), tran.vec("idd")
    if time[0] != 0.0:
        raise MeasureError(f"{tran.source}: the transient starts at {time[0]:g} s, not 0")
    if abs(vsup[-1] - vdd) > 0.005 * abs(vdd):
        raise MeasureError(f"{tran.source}: the supply ends at {vsup[-1]:.4g} V, not at "
                           f"SIGNOFF_VDD = {vdd:g} V: the record does not end at the ramp's top")
    pct, why = startup.iref_share_pct(float(iref[-1]), iref_op, corner, log_text)
    figures = {} if pct is None else {"iref_pct": pct}
    figures.update({
        "iref_op_ua": 1e6 * iref_op,
        "iref_end_ua": 1e6 * float(iref[-1]),
        "iref_t0_ua": 1e6 * float(iref[0]),
        "p_mw": startup.supply_power_mw(time, vsup, idd),
    })
    notes = [] if pct is not None else [f"iref_pct not printed (DR-10): {why}"]
    return figures, notes


def post_tone(plot: Plot) -> dict:
    """Gain of the 4 GHz tone over the last 20 cycles of the transient."""
    return {"gain_db": rf.tone_gain_db(plot.vec("time"), plot.vec("vsrc"),
                                       plot.vec("voutp"), plot.vec("voutn"))}


def _env(name: str) -> str:
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def require_env(*names: str) -> None:
    """Fail when any of these environment variables (signoff's bench variables) is unset."""
    for name in names:
        _env(name)


def _env_float(name: str) -> float:
    text = _env(name)
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None


def _run_dir() -> Path:
    d = Path(_env("SIGNOFF_DIR"))
    if not d.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {d} is not a folder")
    return d


def _bench_ac():
    d = _run_dir()
    return post_ac(read_plot(d / "ac_hg.raw", "AC Analysis"),
                   read_plot(d / "ac_lg.raw", "AC Analysis")), []


def _bench_noise():
    d = _run_dir()
    temp_c = _env_float("SIGNOFF_TEMP")
    return post_noise(read_plot(d / "noise.raw", "Noise Spectral Density Curves"), temp_c), []


def _bench_stability():
    d = _run_dir()
    sp = {(m, c): read_plot(d / f"sp_{m}_c{c}.raw", "SP Analysis") for m, c in SP_CASES}
    return {**post_stability(sp, read_plot(d / "zvdd.raw", "AC Analysis")),
            **post_loop(read_plot(d / "loop.raw", "AC Analysis"))}, []


def _bench_startup():
    d = _run_dir()
    corner, vdd = _env("SIGNOFF_CORNER"), _env_float("SIGNOFF_VDD")
    startup.hand_iref(corner)
    log = d / "run.log"
    try:
        log_text = log.read_text(errors="replace")
    except OSError as exc:
        raise MeasureError(f"cannot read the run log {log}: {exc.strerror or exc}") from None
    return post_startup(read_plot(d / "op.raw", "Operating Point"),
                        read_plot(d / "tran.raw", "Transient Analysis"), log_text, corner, vdd)


def _bench_tone():
    return post_tone(read_plot(_run_dir() / "tone.raw", "Transient Analysis")), []


BENCHES = {
    "ac": _bench_ac,
    "noise": _bench_noise,
    "stability": _bench_stability,
    "startup": _bench_startup,
    "tone": _bench_tone,
}


def format_figures(figures: dict) -> list[str]:
    """`name = number` lines; a figure that is no finite real number fails."""
    lines = []
    for name, value in figures.items():
        if np.iscomplexobj(value):
            raise MeasureError(f"figure {name} is complex: {value}")
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value}")
        lines.append(f"{name} = {value!r}")
    return lines


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_figures(text: str, where: str) -> dict:
    """The figures of a post.log or command.log, as format_figures writes them: every
    non-blank line is `name = number`, the number finite, each name once; else fails."""
    figures = {}
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{where}, line {i}: not `name = finite number`: {line!r}")
        if match.group(1) in figures:
            raise MeasureError(f"{where}, line {i}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    return figures


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1 or args[0] not in BENCHES:
        print(f"usage: python3 -m pomna.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = args[0]
    try:
        figures, notes = BENCHES[bench]()
        lines = format_figures(figures)
    except (MeasureError, RawError, rf.RfError, startup.StartupError) as exc:
        print(f"measure {bench}: {exc}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"measure {bench}: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
