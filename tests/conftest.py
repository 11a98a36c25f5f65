"""Shared helpers: run a deck of tests/cases in ngspice, run the posts' command line.

A test that needs ngspice fails when ngspice is missing; nothing is skipped.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(\.\d+)?([eE][-+]?\d+)?)$")


def run_deck(deck: str, folder: Path, params: str | None = None) -> Path:
    """Copy tests/cases/`deck` into `folder`, write params.inc if given, run ngspice there.

    The log goes to folder/run.log (ngspice -o keeps its stdout and stderr both).
    """
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH; the tests that run it fail, never skip")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, folder / deck)
    if params is not None:
        (folder / "params.inc").write_text(params)
    result = subprocess.run([exe, "-b", "-o", "run.log", deck], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = (folder / "run.log").read_text(errors="replace")
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{log}\n{result.stderr}"
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert not errors, f"ngspice reported errors on {deck}: {errors}"
    return folder


@pytest.fixture(scope="session")
def deck_run(tmp_path_factory):
    """Run a case deck once per session and per params; returns its folder."""
    done = {}

    def run(deck: str, params: str | None = None) -> Path:
        key = (deck, params)
        if key not in done:
            folder = tmp_path_factory.mktemp(Path(deck).stem)
            done[key] = run_deck(deck, folder, params)
        return done[key]

    return run


def measure(bench: str, env: dict) -> tuple[int, str, str]:
    """Run `python -m pomna.measure bench` from the project root with only `env`'s
    SIGNOFF_* variables set; returns (exit code, stdout, stderr)."""
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update(env)
    result = subprocess.run([sys.executable, "-m", "pomna.measure", bench], cwd=ROOT,
                            env=full, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def figures(stdout: str) -> dict:
    """Parse the posts' stdout; every line must be `name = number`."""
    out = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a `name = number` line: {line!r}"
        assert match.group(1) not in out, f"figure printed twice: {line!r}"
        out[match.group(1)] = float(match.group(2))
    return out
