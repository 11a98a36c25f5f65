"""Tests of the trim benches' own measurements (pomna.trimbench): the tester's output power
reading, the margins table, the top code and the reach margin, on built records with known
answers; and the command's refusal of a missing environment."""

from __future__ import annotations

import subprocess
import sys
from collections import OrderedDict

import numpy as np
import pytest

from conftest import ROOT
from pomna import trimbench
from pomna.measure import MeasureError
from pomna.raw import Plot, RawError


def _ac_plot(vp, vn, vsrc=2.0) -> Plot:
    return Plot("built", "AC Analysis", ("complex",),
                OrderedDict(frequency=np.array([4e9 + 0j]), vsrc=np.array([vsrc + 0j]),
                            voutp=np.array([vp]), voutn=np.array([vn])), source="built ac")


@pytest.mark.parametrize("swap", [False, True])
def test_reading_known_answer(tmp_path, monkeypatch, swap):
    # 1 V incident (vsrc 2 V), 10 V differential across the tester's 100 ohm: 20 dB, so a
    # -40 dBm tone reads -40 + 20 - 3.01 = -23.01 dBm, whichever output leads; the
    # reflection record of a 200 ohm output gives S22 = 1/3
    vp, vn = (5.0 + 1j, -5.0 - 1j)
    if swap:
        vp, vn = vn, vp
    plots = {"r.raw": _ac_plot(vp, vn), "r_z.raw": _z_plot(_parallel(200.0))}
    monkeypatch.setattr(trimbench, "read_plot", lambda path, name: plots[path.name])
    code, p_out, s22 = trimbench.reading_from(tmp_path, "r", 7)
    assert code == 7
    assert p_out == pytest.approx(-40.0 + 20 * np.log10(abs(10.0 + 2j)) - 3.01, abs=1e-9)
    assert s22 == pytest.approx(1 / 3, abs=1e-9)


def test_a_reading_record_without_an_output_fails(tmp_path, monkeypatch):
    plot = _ac_plot(5.0, -5.0)
    del plot.vectors["voutn"]
    plots = {"r.raw": plot, "r_z.raw": _z_plot(_parallel(200.0))}
    monkeypatch.setattr(trimbench, "read_plot", lambda path, name: plots[path.name])
    with pytest.raises(RawError):
        trimbench.reading_from(tmp_path, "r", 7)


def _table(m1, vb2):
    return {c: (m1[c], vb2[c]) for c in range(16)}


def test_top_code_is_the_last_code_before_the_first_margin_miss():
    m1 = [0.123 - 0.005 * c for c in range(16)]     # under 0.05 V from code 15 (0.048 V)
    vb2 = [0.20 - 0.008 * c for c in range(16)]     # under 0.05 V from code 19: never
    assert trimbench.top_code(_table(m1, vb2)) == 14
    # vb2 the binding margin instead: under 0.05 V from code 11 (0.045 V)
    m1, vb2 = [0.2] * 16, [0.155 - 0.01 * c for c in range(16)]
    assert trimbench.top_code(_table(m1, vb2)) == 10


def test_top_code_stops_at_a_miss_inside_the_range():
    m1 = [0.1] * 16
    m1[3] = 0.049
    assert trimbench.top_code(_table(m1, [0.1] * 16)) == 2


def test_top_code_when_every_code_holds_and_when_none_does():
    assert trimbench.top_code(_table([0.1] * 16, [0.1] * 16)) == 15
    assert trimbench.top_code(_table([0.04] * 16, [0.1] * 16)) == -1


def test_reach_margin_known_answers_rising_and_falling():
    rising = {c: 24.0 + 0.25 * c for c in range(16)}
    # target 25.0: 1.0 dB above code 0 (24.0), 0.5 dB under code 6 (25.5)
    assert trimbench.reach_margin_db(rising, 6, 25.0) == pytest.approx(0.5)
    # the top code lower: 24.75 at code 3, so the target lies 0.25 dB outside
    assert trimbench.reach_margin_db(rising, 3, 25.0) == pytest.approx(-0.25)
    falling = {c: 28.0 - 0.25 * c for c in range(16)}
    assert trimbench.reach_margin_db(falling, 6, 27.0) == pytest.approx(0.5)


def test_reach_margin_stops_at_the_procedures_ceiling():
    # every code keeps its margins (top 15), but the pick never passes the ceiling
    rising = {c: 24.0 + 0.25 * c for c in range(16)}
    top_gain = rising[trimbench.trim.CODE_CEILING]
    assert trimbench.reach_margin_db(rising, 15, top_gain - 0.3) == pytest.approx(0.3)


def _z_plot(z_total: complex) -> Plot:
    return Plot("built", "AC Analysis", ("complex",),
                OrderedDict(frequency=np.array([4e9 + 0j]), vodz=np.array([z_total])),
                source="built reflection")


def _parallel(z_die: complex) -> complex:
    w = 2 * np.pi * 4e9
    z_load = 2 * (50.0 + 1 / (1j * w * trimbench.TESTER_BLOCK_F))
    return 1 / (1 / z_die + 1 / z_load)


@pytest.mark.parametrize("z_die, s22", [(100.0, 0.0), (200.0, 1 / 3), (50.0, -1 / 3),
                                        (100 + 100j, 1j / (2 + 1j))])
def test_s22_known_answers(z_die, s22):
    # the injection sees the die's output in parallel with the tester's two channels
    assert trimbench.s22_from(_z_plot(_parallel(z_die))) == pytest.approx(s22, abs=1e-9)


def test_a_reflection_record_without_its_vector_fails():
    plot = _z_plot(50.0)
    del plot.vectors["vodz"]
    with pytest.raises(RawError):
        trimbench.s22_from(plot)


def test_reach_margin_without_a_usable_code_fails():
    with pytest.raises(MeasureError, match="no code keeps"):
        trimbench.reach_margin_db({c: 26.0 for c in range(16)}, -1, 26.0)


def test_margins_read_the_worse_mode(tmp_path, monkeypatch):
    plots = {}
    for mode in (1, 0):
        for code in range(16):
            vds = 0.30 if mode == 1 else 0.40         # high gain has the lower vds
            under = 0.10 if mode == 1 else 0.08       # low gain has vb2 nearer vdd
            plots[f"op_{mode}_c{code}.raw"] = Plot(
                "built", "Operating Point", ("real",),
                OrderedDict(vds1=np.array([vds]), vdsat1=np.array([0.2 + 0.001 * code]),
                            vb2_under=np.array([under])), source="built op")
    monkeypatch.setattr(trimbench, "read_plot", lambda path, name: plots[path.name])
    table = trimbench.margins(tmp_path)
    assert table[0] == pytest.approx((0.10, 0.08))
    assert table[15] == pytest.approx((0.085, 0.08))


def test_command_without_its_environment_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "pomna.trimbench", "gain"], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# --- the trimmc bench's checked operating points (failures F68) -------------------------

def _log(*stretches: list[str], before=("Note: Transient op started",)) -> str:
    lines = list(before)
    for s in stretches:
        lines += [trimbench.MARK_BEGIN, *s, trimbench.MARK_END]
    return "\n".join(lines) + "\n"


def test_checked_log_counts_the_warmups_on_the_transient_op():
    # a warm-up fell back before the first stretch; both stretches converged on their own
    text = _log(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"],
                ["x = 1"])
    assert trimbench.checked_log(text, 2, "t") == 1
    assert trimbench.checked_log(_log(["x = 1"], before=()), 1, "t") == 0


def test_checked_log_fails_on_a_transient_op_inside_a_stretch():
    text = _log(["Note: Transient op started", "Note: Transient op finished successfully"])
    with pytest.raises(trimbench.FellBack, match="fell back on the transient op"):
        trimbench.checked_log(text, 1, "t")


@pytest.mark.parametrize("text", [
    _log(["x"]),                                         # one stretch of two
    _log(["x"]).replace(trimbench.MARK_END, ""),         # a stretch never closed
    f"{trimbench.MARK_END}\n{trimbench.MARK_BEGIN}\n",   # markers out of order
    "",                                                  # no log at all
])
def test_checked_log_fails_where_a_stretch_is_missing(text):
    with pytest.raises(MeasureError, match="markers"):
        trimbench.checked_log(text, 2, "t")


def test_checked_wraps_the_analysis_after_a_warmup_if_asked():
    assert trimbench.checked("ac lin 1 4e9 4e9\n", True) == \
        f"op\necho {trimbench.MARK_BEGIN}\nac lin 1 4e9 4e9\necho {trimbench.MARK_END}\n"
    assert trimbench.checked("ac lin 1 4e9 4e9\n", False) == \
        f"echo {trimbench.MARK_BEGIN}\nac lin 1 4e9 4e9\necho {trimbench.MARK_END}\n"


def test_a_run_that_fell_back_runs_again_with_the_next_attempt(tmp_path, monkeypatch):
    # the first attempt's analysis fell back, the second converged; when every attempt
    # falls back the run fails
    logs = iter([_log(["Note: Transient op started"], before=()), _log(["x = 1"])])
    decks = []

    def fake_run(folder, name, text, timeout=None):
        decks.append(text)
        (folder / f"{name}.log").write_text(next(logs))

    monkeypatch.setattr(trimbench, "_run", fake_run)
    assert trimbench.run_checked(tmp_path, "r", lambda a: repr(a), 1) == 1
    assert decks == [repr(a) for a in trimbench.ATTEMPTS[:2]]
    logs = iter([_log(["Note: Transient op started"])] * len(trimbench.ATTEMPTS))
    with pytest.raises(trimbench.FellBack, match="each of"):
        trimbench.run_checked(tmp_path, "r", lambda a: "", 1)


def test_the_attempts_differ_in_settings_alone():
    keys = {tuple(sorted(a)) for a in trimbench.ATTEMPTS}
    assert keys == {("gmin", "noopiter", "rshunt", "warm")}
    assert len({tuple(sorted(a.items())) for a in trimbench.ATTEMPTS}) == len(trimbench.ATTEMPTS)
    assert trimbench.settings({"noopiter": True, "warm": True}) == "option noopiter\n"
    assert trimbench.settings({"noopiter": False, "warm": True}) == ""
    assert trimbench.settings({"noopiter": True, "warm": False}) == \
        "option noopiter\noptran 0 1 1 1n 2n 0\n"
    assert trimbench.settings({"noopiter": False, "warm": False}) == "optran 1 1 1 1n 2n 0\n"


def test_the_spread_benchs_nominal_case_and_straps_are_the_tops():
    # the bench's nominal inductors and strap estimate are ip/pomna.sp's global parameters
    text = (ROOT / "ip" / "pomna.sp").read_text()
    params = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                params[name] = float(value)
    assert params["ind_kdc"] == trimbench.NOMINAL_KDC
    assert params["ind_scale"] == trimbench.NOMINAL_SCALE
    assert params["rw_core"] == params["rw_isl"] == trimbench.STRAP_NOMINAL_OHM


def test_an_attempt_that_ran_over_or_stopped_after_the_transient_op_is_a_fall_back(
        tmp_path, monkeypatch):
    # the first attempt runs over its time, the second stops on an error after a transient
    # op, the third converges; an error with no transient op fails at once
    outcomes = iter(["over", "stopped", "ok"])

    def fake_run(folder, name, text, timeout=None):
        what = next(outcomes)
        if what == "over":
            raise trimbench.RunTimeout("ran over")
        if what == "stopped":
            (folder / f"{name}.log").write_text("Note: Transient op started\n")
            raise MeasureError("ngspice failed: timestep too small")
        (folder / f"{name}.log").write_text(_log(["x = 1"], before=()))

    monkeypatch.setattr(trimbench, "_run", fake_run)
    assert trimbench.run_checked(tmp_path, "r", lambda a: "", 1) == 2

    def broken(folder, name, text, timeout=None):
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise MeasureError("ngspice failed: unknown subckt")

    monkeypatch.setattr(trimbench, "_run", broken)
    with pytest.raises(MeasureError, match="unknown subckt"):
        trimbench.run_checked(tmp_path, "r", lambda a: "", 1)
