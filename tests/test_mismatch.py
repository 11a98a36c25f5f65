"""Tests of pomna.mismatch (make trim-mismatch): the share inside the window, rejects and
failed samples counted, a missing sample folder refused; on built run folders."""

from __future__ import annotations

import pytest

from pomna import mismatch


def make_runs(root, gains, stack=None, extra=None):
    spread = root / "spread" / "spec" / "spread" / "tt"
    spread.mkdir(parents=True)
    (spread / "command.log").write_text("gain_nominal_db = 27.5\ngain_min_db = 27.0\n")
    run = root / "tm"
    for k, g in enumerate(gains, 1):
        d = run / "spec" / "trimmc" / f"ss_cold_sample_{k}"
        d.mkdir(parents=True)
        if isinstance(g, str):
            (d / "command.log").write_text(g)
        else:
            i = (stack or [2.0] * len(gains))[k - 1]
            (d / "command.log").write_text(f"code = 4.0\ngain_db = {g!r}\nistack_ma = {i!r}\n")
    return root / "spread", run


def test_known_answer(tmp_path, capsys):
    # centre 27.5 dB: 26.6 and 26.4 lie 0.9 and 1.1 dB under it; one reject, one failure;
    # 2 of 5 samples inside
    nominal, run = make_runs(tmp_path, [26.6, 26.4, 27.0, "trimbench trimmc: tester reject: x",
                                        "Traceback: no operating point"],
                             stack=[2.0, 2.1, 1.9])
    assert mismatch.main(["--nominal", str(nominal), "--samples", "5", str(run)]) == 0
    out = capsys.readouterr().out
    row = next(ln for ln in out.splitlines() if ln.startswith("| ss_cold |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1:7] == ["5", "3", "2", "1", "1", "0.40"]
    assert float(cells[7]) == pytest.approx(1.1)
    assert cells[9] == "4-4"
    assert float(cells[11]) == pytest.approx(100 * 0.1 / 2.0)


def test_a_missing_sample_fails(tmp_path, capsys):
    nominal, run = make_runs(tmp_path, [27.0, 27.1])
    assert mismatch.main(["--nominal", str(nominal), "--samples", "3", str(run)]) == 1
    assert "sample 3 of 3" in capsys.readouterr().err


def test_no_nominal_run_fails(tmp_path, capsys):
    _, run = make_runs(tmp_path, [27.0, 27.1])
    assert mismatch.main(["--nominal", str(tmp_path / "none"), "--samples", "2", str(run)]) == 1
    assert "no spread run" in capsys.readouterr().err
