"""Start-up share (DR-10) and supply power: the functions, and the `startup` post on
ngspice runs of tests/cases/startup.sp (an RL reference branch on a 1 us supply ramp)."""

from __future__ import annotations

import numpy as np
import pytest
from scipy.integrate import quad

from conftest import figures, measure
from pomna import startup

VDD = 1.2
RAMP_S = 1e-6
TAU_S = 100e-9                 # lref / rref in the deck
R_LOAD = 1e3
HAND_TT = startup.HAND_IREF_A["tt"]
# "-o run.log" keeps stderr, where ngspice 45 prints its transient-op notes
FALLBACK_OPTIONS = ".option itl1=1 gminsteps=0 srcsteps=0 noopiter\n"


def _iref(t, rref):
    """Current of the RL branch on the ramp v = VDD t / RAMP_S."""
    return VDD / (rref * RAMP_S) * (t - TAU_S * (1.0 - np.exp(-t / TAU_S)))


def _params(rref, extra=""):
    return f".param vdd = {VDD}\n.param rref = {rref}\n{extra}"


def _env(folder, corner="tt", vdd=VDD):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": "27",
            "SIGNOFF_VDD": str(vdd)}


# --- functions ----------------------------------------------------------------------

def test_fallback_seen_in_log_text():
    assert startup.op_fell_back("Warning: source stepping failed\nNote: Transient op started\n")
    assert startup.op_fell_back("Note: Transient op finished successfully\n")
    assert not startup.op_fell_back("Initial Transient Solution\nNo. of Data Rows : 1\n")


def test_share_rules():
    pct, why = startup.iref_share_pct(0.97 * HAND_TT, HAND_TT, "tt", "")
    assert why == "" and abs(pct - 97.0) < 1e-9
    pct, why = startup.iref_share_pct(60e-6, 0.51 * HAND_TT, "tt", "")
    assert pct is not None and abs(pct - 100 * 60e-6 / (0.51 * HAND_TT)) < 1e-9
    pct, why = startup.iref_share_pct(0.49 * HAND_TT, 0.49 * HAND_TT, "tt", "")
    assert pct is None and "half" in why
    pct, why = startup.iref_share_pct(HAND_TT, HAND_TT, "tt", "Note: Transient op started\n")
    assert pct is None and "transient-op" in why


def test_unknown_corner_fails():
    with pytest.raises(startup.StartupError, match="ss_warm"):
        startup.iref_share_pct(1e-4, 1e-4, "ss_warm", "")
    assert set(startup.HAND_IREF_A) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}


def test_power_is_a_time_mean():
    # v = 1 V; i = 10 mA for the first 15 ns of the window, 30 mA for the last 5 ns,
    # on a grid that is dense where the current is high: the time mean is 15 mW, the
    # mean of the samples would be near 30 mW.
    t = np.concatenate(([0.0, 80e-9, 95e-9], np.linspace(95e-9 + 1e-12, 100e-9, 200)))
    i = np.where(t > 95e-9, 30e-3, 10e-3)
    p = startup.supply_power_mw(t, np.ones_like(t), i)
    assert abs(p - 15.0) < 0.01
    with pytest.raises(startup.StartupError, match="shorter"):
        startup.supply_power_mw(t[t > 85e-9], np.ones(np.sum(t > 85e-9)), i[t > 85e-9])
    with pytest.raises(startup.StartupError, match="positive"):
        startup.supply_power_mw(t, np.ones_like(t), -i)      # idd with the wrong sign


# --- the post on ngspice runs --------------------------------------------------------------

def test_startup_post_share_and_power(deck_run):
    rref = VDD / HAND_TT                       # forced-on iref equals the hand value
    run = deck_run("startup.sp", _params(rref))
    code, out, err = measure("startup", _env(run))
    assert code == 0, err
    got = figures(out)
    assert list(got) == ["iref_pct", "iref_op_ua", "iref_end_ua", "iref_t0_ua", "p_mw"]
    share = 100 * (1 - (TAU_S / RAMP_S) * (1 - np.exp(-RAMP_S / TAU_S)))   # 90.0005 %
    assert abs(got["iref_pct"] - share) < 0.02
    assert abs(got["iref_op_ua"] - 1e6 * VDD / rref) < 1e-3
    assert abs(got["iref_end_ua"] - 1e6 * _iref(RAMP_S, rref)) < 0.02
    assert abs(got["iref_t0_ua"]) < 1e-6

    def power(t):
        v = VDD * t / RAMP_S
        return v * v / R_LOAD + v * _iref(t, rref)
    hand_mw = 1000 * quad(power, RAMP_S - 20e-9, RAMP_S)[0] / 20e-9
    assert abs(got["p_mw"] / hand_mw - 1) < 1e-3


def test_startup_post_withholds_on_fallback(deck_run):
    run = deck_run("startup.sp", _params(VDD / HAND_TT, FALLBACK_OPTIONS))
    assert "Transient op started" in (run / "run.log").read_text()
    code, out, err = measure("startup", _env(run))
    assert code == 0, err
    got = figures(out)
    assert "iref_pct" not in got and "p_mw" in got
    assert "DR-10" in err and "transient-op" in err


def test_startup_post_withholds_below_half_hand(deck_run):
    rref = VDD / (0.4 * HAND_TT)               # forced-on iref at 40 % of the hand value
    run = deck_run("startup.sp", _params(rref))
    code, out, err = measure("startup", _env(run))
    assert code == 0, err
    got = figures(out)
    assert "iref_pct" not in got
    assert abs(got["iref_op_ua"] - 0.4e6 * HAND_TT) < 1e-3
    assert "DR-10" in err and "half" in err


def test_startup_post_fails_without_log_corner_or_ramp_top(deck_run, tmp_path):
    run = deck_run("startup.sp", _params(VDD / HAND_TT))
    code, out, err = measure("startup", _env(run, corner="nokit_corner"))
    assert code != 0 and out == "" and "nokit_corner" in err
    code, out, err = measure("startup", _env(run, vdd=1.26))
    assert code != 0 and out == "" and "SIGNOFF_VDD" in err
    for name in ("op.raw", "tran.raw"):
        (tmp_path / name).write_bytes((run / name).read_bytes())
    code, out, err = measure("startup", _env(tmp_path))
    assert code != 0 and out == "" and "run.log" in err
