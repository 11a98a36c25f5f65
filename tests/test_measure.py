"""The posts: worst-of picks on built cases in both orders, and `python -m pomna.measure`
on ngspice runs of the ideal decks in tests/cases, against closed forms."""

from __future__ import annotations

import shutil
from collections import OrderedDict

import numpy as np
import pytest

from conftest import figures, measure
from pomna import measure as post
from pomna.measure import MeasureError
from pomna.raw import Plot, RawError

FREQ = np.linspace(3.1e9, 4.9e9, 19)
X = (FREQ - 3.1e9) / 1.8e9
SP_FREQ = np.linspace(0.1e9, 20e9, 200)


def _db(x):
    return 20 * np.log10(np.abs(x))


# --- worst-of picks ---------------------------------------------------------------------

def _ac_plot(g4, flat, s11_peak, imb_db, deg_3g1, deg_4g9):
    """A built AC plot with known figures: gain g4 at 4 GHz and departure `flat` at both
    band edges; S11 peaking at s11_peak (4 GHz); amplitude imbalance rising to imb_db at
    4.9 GHz; phase error from 180 deg going from deg_3g1 to deg_4g9 across the band."""
    gain = g4 - flat * ((FREQ - 4e9) / 0.9e9) ** 2
    s11 = s11_peak - 10.0 * ((FREQ - 4e9) / 0.9e9) ** 2
    phase = deg_3g1 + (deg_4g9 - deg_3g1) * X
    vsrc = np.full(FREQ.shape, 0.8 + 0.6j)
    vport = vsrc * (1 + 10 ** (s11 / 20) * np.exp(0.7j)) / 2
    r = -(10 ** (imb_db * X / 20)) * np.exp(1j * np.radians(phase))     # voutp / voutn
    voutn = 10 ** (gain / 20) * np.abs(vsrc / 2) / np.abs(r - 1) * np.exp(-0.4j)
    vectors = OrderedDict(frequency=FREQ + 0j, vsrc=vsrc, vport=vport, voutp=r * voutn,
                          voutn=voutn, vd1=2 * vsrc / 2, vout=3 * vsrc / 2)
    return Plot("built", "AC Analysis", ("complex",), vectors, source="built case")


MODE_A = dict(g4=20.0, flat=2.0, s11_peak=-12.0, imb_db=0.5, deg_3g1=3.0, deg_4g9=1.0)
MODE_B = dict(g4=12.0, flat=1.0, s11_peak=-8.0, imb_db=1.5, deg_3g1=2.0, deg_4g9=7.0)


@pytest.mark.parametrize("first, second", [(MODE_A, MODE_B), (MODE_B, MODE_A)], ids=["AB", "BA"])
def test_ac_worst_of_modes(first, second):
    got = post.post_ac(_ac_plot(**first), _ac_plot(**second))
    want = {
        "gain_4g_db": first["g4"],
        "flatness_db": 2.0,            # from A
        "s11_max_db": -8.0,            # from B
        "gain_step_db": first["g4"] - second["g4"],
        "imbalance_db": 1.5,           # from B
        "imbalance_deg": 7.0,          # from B, at 4.9 GHz
        "imbalance_deg_3g1": 3.0,      # from A
        "imbalance_deg_4g9": 7.0,      # from B
        "gain_lg_4g_db": second["g4"],
        "gain_d1_db": _db(2.0),
        "gain_out_db": _db(3.0),
    }
    for name, value in want.items():
        assert abs(got[name] - value) < 1e-9, name


def _sp_plot(a, f_peak):
    """Matched pad whose |S21| = a at f_peak, less elsewhere: K and mu' lowest there,
    K = (1 + a^4) / (2 a^2), mu' = 1 / a^2."""
    s21 = a * np.exp(-((SP_FREQ - f_peak) / 3e9) ** 2) + 0j
    zero = np.zeros_like(s21)
    vectors = OrderedDict(frequency=SP_FREQ + 0j, s_1_1=zero, s_1_2=s21, s_2_1=s21, s_2_2=zero)
    return Plot("built", "SP Analysis", ("complex",), vectors, source="built case")


def _zvdd_plot(peaks):
    z = sum(h * np.exp(-((SP_FREQ - f) / 0.3e9) ** 2) for f, h in peaks) + 0j
    return Plot("built", "AC Analysis", ("complex",),
                OrderedDict(frequency=SP_FREQ + 0j, zvdd=z), source="built case")


PADS = [(0.5, 1e9), (0.6, 5e9), (0.7, 9e9), (0.9, 12e9), (0.75, 3e9), (0.8, 15e9)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_stability_worst_of_files(order):
    pads = PADS if order == "forward" else PADS[::-1]
    zpeaks = [(2e9, 10.0), (6e9, 15.0)] if order == "forward" else [(2e9, 15.0), (6e9, 10.0)]
    sp = {case: _sp_plot(*pad) for case, pad in zip(post.SP_CASES, pads)}
    got = post.post_stability(sp, _zvdd_plot(zpeaks))
    k = lambda a: (1 + a ** 4) / (2 * a * a)
    assert abs(got["k_min"] - k(0.9)) < 1e-9
    assert abs(got["mu_min"] - 1 / 0.81) < 1e-9
    assert abs(got["k_min_ghz"] - 12.0) < 1e-9
    for (mode, code), (a, _) in zip(post.SP_CASES, pads):
        assert abs(got[f"k_min_{mode}_c{code}"] - k(a)) < 1e-9
    assert abs(got["zvdd_peak_ohm"] - 15.0) < 1e-9
    assert abs(got["zvdd_peak_ghz"] - (6.0 if order == "forward" else 2.0)) < 1e-9


@pytest.mark.parametrize("f_worst", [3.4e9, 4.6e9])
def test_noise_worst_point(f_worst):
    nf_db = 3.0 + 1.5 * np.exp(-((FREQ - f_worst) / 0.2e9) ** 2)
    f = 10 ** (nf_db / 10)
    # at T = T0: onoise^2 = onoise_rsrc^2 * F
    vectors = OrderedDict(frequency=FREQ, onoise_spectrum=np.sqrt(f) * 1e-9,
                          onoise_rsrc=np.full(FREQ.shape, 1e-9))
    got = post.post_noise(Plot("built", "Noise Spectral Density Curves", ("real",), vectors),
                          290.0 - 273.15)
    assert abs(got["nf_max_db"] - 4.5) < 1e-9
    assert abs(got["nf_max_ghz"] - f_worst / 1e9) < 1e-9
    assert abs(got["nf_4g_db"] - nf_db[9]) < 1e-9


# --- the command line -------------------------------------------------------------------------

def test_cli_ac_missing_file(deck_run, tmp_path):
    shutil.copy(deck_run("ac_modes.sp") / "ac_hg.raw", tmp_path / "ac_hg.raw")
    code, out, err = measure("ac", {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0
    assert out == ""
    assert "ac_lg.raw" in err


def test_cli_missing_variable_vector_and_bench(deck_run, tmp_path):
    code, out, err = measure("ac", {})
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err
    balun = deck_run("balun.sp") / "balun.raw"          # no vd1, no vout
    for name in ("ac_hg.raw", "ac_lg.raw"):
        shutil.copy(balun, tmp_path / name)
    code, out, err = measure("ac", {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0 and out == "" and "vd1" in err
    code, out, err = measure("nosuchbench", {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0 and out == ""


def test_cli_ac(deck_run):
    code, out, err = measure("ac", {"SIGNOFF_DIR": str(deck_run("ac_modes.sp"))})
    assert code == 0, err
    got = figures(out)
    # closed forms of tests/cases/ac_modes.sp, source EMF 1 V (incident wave 0.5 V)
    f = FREQ
    vph = 75 / 125
    hp, hn = 5 * vph + 0 * f, -4 * vph / (1 + 1j * f / 8e9)
    vpl = 40 / 90
    lp, ln = 2 * vpl / (1 + 1j * f / 4e9), -2 * vpl + 0 * f
    gh, gl = _db((hp - hn) / 0.5), _db((lp - ln) / 0.5)
    deg_h, deg_l = np.degrees(np.arctan(f / 8e9)), np.degrees(np.arctan(f / 4e9))
    want = {
        "gain_4g_db": gh[9],
        "flatness_db": max(np.max(np.abs(gh - gh[9])), np.max(np.abs(gl - gl[9]))),
        "s11_max_db": _db(0.2),
        "gain_step_db": gh[9] - gl[9],
        "imbalance_db": max(np.max(np.abs(_db(hp / hn))), np.max(np.abs(_db(lp / ln)))),
        "imbalance_deg": max(deg_h.max(), deg_l.max()),
        "imbalance_deg_3g1": max(deg_h[0], deg_l[0]),
        "imbalance_deg_4g9": max(deg_h[-1], deg_l[-1]),
        "gain_lg_4g_db": gl[9],
        "gain_d1_db": _db(2 * vph / 0.5),
        "gain_out_db": _db(3 * vph / 0.5),
        "gain_outp_db": _db(hp[9] / 0.5),
        "gain_outn_db": _db(hn[9] / 0.5),
    }
    assert list(got) == list(want)
    for name, value in want.items():
        assert abs(got[name] - value) < 1e-6, name


@pytest.mark.parametrize("temp_c, nf_hand", [(16.85, 20 * np.log10(2)),
                                             (100.0, 10 * np.log10(1 + 3 * 373.15 / 290))])
def test_cli_noise(deck_run, temp_c, nf_hand):
    run = deck_run("attenuator_noise.sp", f".temp {temp_c}\n")
    code, out, err = measure("noise", {"SIGNOFF_DIR": str(run), "SIGNOFF_TEMP": str(temp_c)})
    assert code == 0, err
    got = figures(out)
    assert list(got) == ["nf_max_db", "nf_4g_db", "nf_3g1_db", "nf_4g9_db", "nf_max_ghz"]
    for name in ("nf_max_db", "nf_4g_db", "nf_3g1_db", "nf_4g9_db"):
        assert abs(got[name] - nf_hand) < 0.01, name
    assert 3.1 <= got["nf_max_ghz"] <= 4.9
    code, out, err = measure("noise", {"SIGNOFF_DIR": str(run)})
    assert code != 0 and out == "" and "SIGNOFF_TEMP" in err


def test_cli_stability(deck_run):
    code, out, err = measure("stability", {"SIGNOFF_DIR": str(deck_run("stability.sp"))})
    assert code == 0, err
    got = figures(out)
    k = lambda a: (1 + a ** 4) / (2 * a * a)
    pads = {"hg_c0": 0.5, "hg_c8": 0.6, "hg_c15": 0.7, "lg_c0": 0.9, "lg_c8": 0.75,
            "lg_c15": 0.8}
    for case, a in pads.items():
        assert abs(got[f"k_min_{case}"] - k(a)) < 1e-6, case
    assert abs(got["k_min"] - k(0.9)) < 1e-6
    assert abs(got["mu_min"] - 1 / 0.81) < 1e-6
    assert 0.1 <= got["k_min_ghz"] <= 20.0
    assert abs(got["zvdd_peak_ohm"] - 20.0) < 1e-6
    assert abs(got["zvdd_peak_ghz"] - 2.0) < 1e-9
    assert abs(got["loop_peak_db"]) < 1e-9
    assert abs(got["loop_bw_khz"] - 1 / (2 * np.pi * 1e3 * 1e-9) / 1e3) < 2.0   # 159.2 kHz


def test_cli_tone(deck_run):
    code, out, err = measure("tone", {"SIGNOFF_DIR": str(deck_run("tone.sp"))})
    assert code == 0, err
    assert abs(figures(out)["gain_db"] - 20.0) < 0.05


def test_non_finite_figure_is_refused():
    with pytest.raises(post.MeasureError, match="finite"):
        post.format_figures({"s11_max_db": -np.inf})
    assert post.format_figures({"p_mw": 12.5, "k": 1e-5}) == ["p_mw = 12.5", "k = 1e-05"]


LOOP_F = np.logspace(3, 9, 121)


def _loop_plot(h):
    return Plot("built", "AC Analysis", ("complex",),
                OrderedDict(frequency=LOOP_F + 0j, hloop=np.asarray(h, dtype=complex)),
                source="built loop")


@pytest.mark.parametrize("zeta, fn", [(0.3, 2e5), (0.5, 1e6)])
def test_loop_peaking_and_bandwidth_of_a_second_order_response(zeta, fn):
    # H = wn^2 / (s^2 + 2 zeta wn s + wn^2): peak 1 / (2 zeta (1 - zeta^2)^0.5), and the
    # -3 dB point wn (1 - 2 zeta^2 + ((1 - 2 zeta^2)^2 + 1)^0.5)^0.5
    s = 2j * np.pi * LOOP_F
    wn = 2 * np.pi * fn
    got = post.post_loop(_loop_plot(-0.5 * wn ** 2 / (s * s + 2 * zeta * wn * s + wn ** 2)))
    peak = 20 * np.log10(1 / (2 * zeta * np.sqrt(1 - zeta ** 2)))
    assert abs(got["loop_peak_db"] - peak) < 0.05          # the grid's 20 points a decade
    x = 1 - 2 * zeta ** 2
    bw = fn * np.sqrt(x + np.sqrt(x * x + 1))
    assert abs(got["loop_bw_khz"] / (bw / 1e3) - 1) < 0.01


def test_a_loop_response_that_never_falls_3_db_fails():
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        post.post_loop(_loop_plot(np.ones_like(LOOP_F)))


def test_a_loop_record_without_its_vector_fails():
    plot = _loop_plot(np.ones_like(LOOP_F))
    del plot.vectors["hloop"]
    with pytest.raises(RawError):
        post.post_loop(plot)
