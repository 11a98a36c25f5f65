"""The trim over mismatch, summed up (make trim-mismatch; design review R-19).

    python3 -m pomna.mismatch --nominal SPREAD_RUN --samples N TRIMMC_RUN [TRIMMC_RUN ...]

Each TRIMMC_RUN is the folder of one `signoff sim signoff/pomna.toml trimmc --corner C
--samples N --out TRIMMC_RUN`: its samples' command logs, spec/trimmc/C_sample_K/command.log
for K = 1..N, each the figures of pomna.trimbench's trimmc bench or its failure. SPREAD_RUN
is a `signoff sim ... spread --corner tt` run: its nominal case's trimmed gain at the
typical corner, gain_nominal_db, is the window's centre (read the same way: small signal at
the pick), as the locked window goals and the spread and trimmc goals take it.

For each corner it prints the samples, those trimmed inside the window (within WINDOW_DB
of the centre), the tester's rejects (the procedure refused the part: its log says
`tester reject`), the failed samples (any other failure: no operating point, a garbled log;
a failed sample is never dropped), the share inside the window over all N samples, the
lowest and highest trimmed gain against the centre, the codes picked, and the stack
current's spread at code 8 (sigma over mean, over the samples that gave it). A sample folder
that is missing fails the command (exit 1): the run did not happen as asked.
"""

from __future__ import annotations

import argparse
import statistics
import sys
from pathlib import Path

from pomna.measure import MeasureError, parse_figures

WINDOW_DB = 1.0          # the specification's window about the typical part's trimmed gain
REJECT_WORDS = "tester reject"


def nominal_gain(spread_run: Path) -> float:
    logs = sorted(spread_run.glob("spec/spread/tt/command.log"))
    if len(logs) != 1:
        raise MeasureError(f"{spread_run}: no spread run at tt (spec/spread/tt/command.log)")
    figures = parse_figures(logs[0].read_text(errors="replace"), str(logs[0]))
    if "gain_nominal_db" not in figures:
        raise MeasureError(f"{logs[0]}: no gain_nominal_db")
    return figures["gain_nominal_db"]


def corner_of(run: Path) -> str:
    folders = {p.name.rpartition("_sample_")[0] for p in (run / "spec" / "trimmc").glob("*_sample_*")}
    if len(folders) != 1:
        raise MeasureError(f"{run}: sample folders of {len(folders)} corners, not one")
    return folders.pop()


def read_samples(run: Path, corner: str, n: int) -> list[dict | str]:
    """Each sample's figures, or 'reject' or 'failed'."""
    out = []
    for k in range(1, n + 1):
        log = run / "spec" / "trimmc" / f"{corner}_sample_{k}" / "command.log"
        if not log.exists():
            raise MeasureError(f"{log}: missing (sample {k} of {n} was not run)")
        text = log.read_text(errors="replace")
        if REJECT_WORDS in text:
            out.append("reject")
            continue
        try:
            figures = parse_figures(text, str(log))
        except MeasureError:
            out.append("failed")
            continue
        out.append(figures if {"gain_db", "istack_ma", "code"} <= figures.keys() else "failed")
    return out


def summary(samples: list, centre: float) -> dict:
    good = [s for s in samples if isinstance(s, dict)]
    gains = [s["gain_db"] for s in good]
    inside = [g for g in gains if abs(g - centre) <= WINDOW_DB]
    stack = [s["istack_ma"] for s in good]
    return {
        "samples": len(samples),
        "trimmed": len(good),
        "inside": len(inside),
        "rejects": samples.count("reject"),
        "failed": samples.count("failed"),
        "share": len(inside) / len(samples) if samples else float("nan"),
        "below_db": centre - min(gains) if gains else float("nan"),
        "above_db": max(gains) - centre if gains else float("nan"),
        "codes": f"{min(s['code'] for s in good):.0f}-{max(s['code'] for s in good):.0f}"
                 if good else "-",
        "ceiling": sum(s["code"] >= 8 for s in good),
        "istack_sigma_pct": 100 * statistics.stdev(stack) / statistics.fmean(stack)
                            if len(stack) > 1 else float("nan"),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pomna.mismatch")
    parser.add_argument("--nominal", required=True, help="the spread run at tt")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("runs", nargs="+", help="trimmc runs, one a corner")
    args = parser.parse_args(argv)
    try:
        centre = nominal_gain(Path(args.nominal))
        rows = [(corner_of(Path(r)), Path(r)) for r in args.runs]
        table = [(c, summary(read_samples(r, c, args.samples), centre)) for c, r in rows]
    except MeasureError as exc:
        print(f"mismatch: {exc}", file=sys.stderr)
        return 1
    print(f"window centre (spread bench, nominal case at tt): {centre:.3f} dB, +-{WINDOW_DB} dB")
    head = ("corner", "samples", "trimmed", "inside", "rejects", "failed", "share inside",
            "lowest under centre (dB)", "highest over centre (dB)", "codes", "on code 8",
            "stack sigma/mean (%)")
    print("| " + " | ".join(head) + " |")
    print("|" + "---|" * len(head))
    for c, s in table:
        print(f"| {c} | {s['samples']} | {s['trimmed']} | {s['inside']} | {s['rejects']} | "
              f"{s['failed']} | {s['share']:.2f} | {s['below_db']:.2f} | {s['above_db']:.2f} | "
              f"{s['codes']} | {s['ceiling']} | {s['istack_sigma_pct']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
