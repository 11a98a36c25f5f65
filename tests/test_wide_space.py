"""layout/wide_space.py on a made-up layout drawn here (tests/cases/wide_space.py): a pad
0.23 um beside a wide bus is one M2.e violation and a failed check, 0.24 um is none, and
narrow lines or a short run beside a wide line are not counted. Needs KLayout and the kit;
a missing one fails the test."""

from __future__ import annotations

import os
import shutil
import subprocess

from conftest import CASES, ROOT


def run(tmp_path, gap: float) -> subprocess.CompletedProcess:
    exe = shutil.which("klayout")
    assert exe is not None, "klayout is not on PATH"
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2",
                                                     "libs.tech", "klayout"))
    gds = tmp_path / f"case_{gap}.gds"
    subprocess.run([exe, "-zz", "-rd", f"gds={gds}", "-rd", f"gap={gap}", "-r",
                    str(CASES / "wide_space.py")], check=True, env=env, timeout=120)
    return subprocess.run([exe, "-zz", "-rd", f"gds={gds}", "-r",
                           str(ROOT / "layout" / "wide_space.py")],
                          capture_output=True, text=True, env=env, timeout=120)


def test_gap_under_the_rule_fails(tmp_path):
    done = run(tmp_path, 0.23)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "case: M2.e: 1 violations" in done.stdout
    assert "at (2.660, 1.235)" in done.stdout
    assert "case: wide-line space rules: 1 violations" in done.stdout


def test_gap_at_the_rule_passes(tmp_path):
    done = run(tmp_path, 0.24)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "case: wide-line space rules: 0 violations" in done.stdout
