"""Tests of pomna.sheet on fake run folders written here: every figure below is made up
for the test and comes from no simulation. A missing figure, marker or unparsed line
fails with exit 1 and leaves the file as it was; text outside the markers is kept byte
for byte."""

from __future__ import annotations

import json
import re

from pomna import sheet, trim

CORNERS = ("tt", "ss_hot")
SAMPLES = 2

LIMITS = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85
[[spec]]
name = "nf"
about = "Noise figure in high gain"
figure = "noise.nf_max_db"
min = 0.0
max = 5.5
unit = "dB"
[[spec]]
name = "gain_untrimmed"
about = "Gain at code 8: the spread before trim"
figure = "ac.gain_4g_db"
stretch = true
unit = "dB"
[[spec]]
name = "imbalance_gain"
about = "Amplitude imbalance"
figure = "ac.imbalance_db"
min = 0.0
max = 1.0
unit = "dB"
samples = 2
[[spec]]
name = "imbalance_phase"
about = "Phase imbalance"
figure = "ac.imbalance_deg"
min = 0.0
max = 8.0
unit = "deg"
samples = 2
[[spec]]
name = "model_nf"
about = "Model against the transistors"
figure = "model.nf_error_db"
min = -0.5
max = 0.5
unit = "dB"
"""

CONFIG = """include = "signoff/pomna.limits.toml"
[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
parasitics = "c"
""" + "".join(f'[[bench]]\nname = "{b}"\ndeck = "benches/{b}.sp"\npost = "p"\n'
              for b in ("ac", "noise", "stability", "startup")) \
    + "".join(f'[[bench]]\nname = "{b}"\ncommand = "c"\n'
              for b in ("trim", "trimcheck", "model", "spread"))

MODEL = ["nf_db", "ip_nf_db", "nf_error_db", "ip1db_dbm", "gain_db", "gain_lg_db", "step_db",
         "gain_tester_lo_db", "gain_tester_hi_db", "gain_trimmed_db", "vdc_outp_v",
         "vdc_outn_v", "vdc_rfin_v", "idd_ma", "nf_pad_db", "gav_pad_db", "nf_core_db",
         "gav_core_db", "nf_balun_db", "ip_gain_db", "ip_gain_lg_db", "gain_error_max_db",
         "imbalance_db", "imbalance_deg", "p1db_pad_dbm", "p1db_core_dbm", "p1db_balun_dbm"] + \
    [f"{k}_c{n}_db" for n in trim.CODES for k in ("gain", "ip_gain")]
LOGS = {
    ("ac", "post.log"): ["gain_4g_db", "gain_lg_4g_db", "gain_step_db", "s11_max_db",
                         "flatness_db", "imbalance_db", "imbalance_deg"],
    ("noise", "post.log"): ["nf_max_db", "nf_4g_db"],
    ("stability", "post.log"): ["k_min"],
    ("startup", "post.log"): ["p_mw"],
    ("trim", "command.log"): ["gain_db", "p_out_lo_dbm", "p_out_hi_dbm", "s22_lo_db", "s22_hi_db",
                              "gain_lo_db", "gain_hi_db", "shortfall_db"],
    ("trimcheck", "command.log"): [f"gain_tester_c{n}_db" for n in trim.CODES],
    ("model", "command.log"): MODEL,
    ("spread", "command.log"): [f"{k}_{case}{u}" for case in
                                ("nominal", "rdc_low", "rdc_high", "l_low", "l_high",
                                 "fixture_low", "fixture_high")
                                for k, u in (("code", ""), ("gain", "_db"))] +
    ["nf_max_db", "s11_max_db", "m1_margin_min_v", "istack_rdc_low_ma", "istack_rdc_high_ma",
     "istack_change_pct", "top_code_rdc_high"],
}

MARKDOWN = ("# Datasheet\r\nHand-written, with CRLF, \u00b5 and trailing spaces  \r\n\r\n"
            + "".join(f"## {n}\n<!-- sheet:{n} -->\nold {n} text\n<!-- /sheet:{n} -->\n"
                      f"between {n} and the next\n" for n in sheet.SECTIONS)
            + "\ttab-indented last line, no newline at the end")


def make_project(root):
    """A fake project: configuration, one run (two corners, two mismatch samples), one
    drawn block's run. Figures are arbitrary numbers, distinct per figure."""
    (root / "signoff").mkdir()
    (root / "signoff" / "pomna.limits.toml").write_text(LIMITS)
    (root / "signoff" / "pomna.toml").write_text(CONFIG)
    run = root / "build" / "signoff" / "pomna"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "lna_core.spice").write_text("* extracted\n")
    (run / "netlists" / "bias.schematic.spice").write_text("* schematic\n")
    for c in CORNERS:
        for (bench, log), names in LOGS.items():
            (run / "spec" / bench / c).mkdir(parents=True, exist_ok=True)
            lines = [f"{n} = {float(i) if n.startswith(('code_', 'top_code')) else 1.0 + 0.01 * i!r}"
                     for i, n in enumerate(names)]
            if bench in ("trim", "model"):
                lines.append("code = 4.0")
            (run / "spec" / bench / c / log).write_text("\n".join(lines) + "\n")
    values = [("nf", c, 3.0 + i) for i, c in enumerate(CORNERS)] + \
        [("gain_untrimmed", c, 28.0 + i) for i, c in enumerate(CORNERS)] + \
        [("model_nf", c, 0.1 * (i + 1)) for i, c in enumerate(CORNERS)] + \
        [(row, f"{c} sample {k}", 0.3 + 0.1 * k) for row in ("imbalance_gain", "imbalance_phase")
         for c in CORNERS for k in range(1, SAMPLES + 1)]
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v!r},dB,schematic\n"
                                                   for r, w, v in values))
    worst = {"nf": (4.0, "ss_hot"), "gain_untrimmed": (29.0, "ss_hot"),
             "imbalance_gain": (0.4, "tt sample 1"), "imbalance_phase": (0.4, "tt sample 1"),
             "model_nf": (0.2, "ss_hot")}
    about = re.findall(r'^about = "(.*)"$', LIMITS, re.M)
    (run / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        + "".join(f"| {a} | x | {v} | dB | {w} | 0 | 1 | met on the schematic |\n"
                  for a, (v, w) in zip(about, worst.values())))
    (run / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "figures": {**{f"spec.{k}": v for k, (v, _) in worst.items()},
                                        "spread_window_above_db": 0.5,
                                        "spread_window_below_db": 1.2},
         "checks": {"spec": {"items": []}}}))
    block = root / "build" / "signoff" / "lna_core"
    block.mkdir(parents=True)
    (block / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "figures": {"lna_core.area_um2": 1234.4},
         "checks": {"lvs": {"figures": {"lna_core.area_um2": {"value": 1234.4}}}}}))
    (root / "datasheet.md").write_bytes(MARKDOWN.encode())
    return run


def run_sheet(root, monkeypatch):
    monkeypatch.chdir(root)
    return sheet.main(["--run", "build/signoff/pomna", "--label", "R-test", "datasheet.md"])


def outside(text: str) -> str:
    """The text with each section's filling taken out, markers kept."""
    return re.sub(r"(<!-- sheet:(\w+) -->\r?\n).*?(<!-- /sheet:\2 -->)", r"\1\3", text,
                  flags=re.S)


def test_text_outside_the_markers_is_kept_byte_for_byte(tmp_path, monkeypatch):
    make_project(tmp_path)
    assert run_sheet(tmp_path, monkeypatch) == 0
    new = (tmp_path / "datasheet.md").read_bytes().decode()
    assert outside(new) == outside(MARKDOWN)
    assert new != MARKDOWN
    for name in sheet.SECTIONS:
        body = new.split(f"<!-- sheet:{name} -->\n")[1].split(f"<!-- /sheet:{name} -->")[0]
        assert body.startswith("Generated by pomna.sheet from R-test; do not edit by hand.\n")
        assert f"old {name} text" not in body
    assert "| 1234 |" in new                  # the block's area, an integer
    # a second run on the filled file changes nothing
    assert run_sheet(tmp_path, monkeypatch) == 0
    assert (tmp_path / "datasheet.md").read_bytes().decode() == new


def test_a_missing_figure_fails_and_leaves_the_file(tmp_path, monkeypatch, capsys):
    run = make_project(tmp_path)
    log = run / "spec" / "noise" / "ss_hot" / "post.log"
    log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines()
                           if not ln.startswith("nf_4g_db")))
    assert run_sheet(tmp_path, monkeypatch) == 1
    err = capsys.readouterr().err
    assert "nf_4g_db" in err and "ss_hot" in err
    assert (tmp_path / "datasheet.md").read_bytes() == MARKDOWN.encode()


def test_a_row_with_no_figure_in_the_report_fails(tmp_path, monkeypatch, capsys):
    run = make_project(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["spec.model_nf"]
    (run / "report.json").write_text(json.dumps(report))
    assert run_sheet(tmp_path, monkeypatch) == 1
    assert "spec.model_nf" in capsys.readouterr().err


def test_an_unparsed_line_fails(tmp_path, monkeypatch, capsys):
    run = make_project(tmp_path)
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "nf_db_extra = nan\n")
    assert run_sheet(tmp_path, monkeypatch) == 1
    assert "nf_db_extra = nan" in capsys.readouterr().err


def test_a_missing_marker_fails(tmp_path, monkeypatch, capsys):
    make_project(tmp_path)
    text = MARKDOWN.replace("<!-- /sheet:pins -->\n", "")
    (tmp_path / "datasheet.md").write_bytes(text.encode())
    assert run_sheet(tmp_path, monkeypatch) == 1
    assert "/sheet:pins" in capsys.readouterr().err
    assert (tmp_path / "datasheet.md").read_bytes() == text.encode()


def test_a_schematic_run_that_printed_nothing_is_named_not_compared(tmp_path, monkeypatch):
    make_project(tmp_path)
    sch = tmp_path / "build" / "signoff" / "pomna.sim.trim"
    (sch / "netlists").mkdir(parents=True)
    (sch / "netlists" / "lna_core.schematic.spice").write_text("* schematic\n")
    for c in CORNERS:
        (sch / "spec" / "trim" / c).mkdir(parents=True)
    good, bad = CORNERS[0], CORNERS[1]
    (sch / "spec" / "trim" / good / "command.log").write_text("gain_db = 27.5\ncode = 4.0\n")
    (sch / "spec" / "trim" / bad / "command.log").write_text(
        "trimbench gain: ngspice failed on trimmed.sp (exit 0): Note: Transient op started\n")
    for c in CORNERS[2:]:
        (sch / "spec" / "trim" / c / "command.log").write_text("gain_db = 27.0\ncode = 5.0\n")
    monkeypatch.chdir(tmp_path)
    assert sheet.main(["--run", "build/signoff/pomna", "--label", "R-test",
                       "--schematic", str(sch), "--schematic-label", "R-sch",
                       "datasheet.md"]) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert f"Not measured on the schematic, so not compared: trim/{bad} (trimbench gain: " \
           "ngspice failed on trimmed.sp" in text
    assert f"| {good} | 27.50 |" in text.replace("Trimmed gain at 4 GHz, -40 dBm tone (dB) ", "")


def test_a_magnitude_rows_worst_is_its_largest_value(tmp_path, monkeypatch):
    # imbalance_gain (0 to 1 dB): signoff's worst is 0.4 at tt sample 1, nearest the bound
    # 0; the samples reach 0.5 (sample 2 of each corner, tt first): the table shows 0.50
    # at tt sample 2, with its margin to 1 dB
    make_project(tmp_path)
    assert run_sheet(tmp_path, monkeypatch) == 0
    new = (tmp_path / "datasheet.md").read_text()
    line = next(ln for ln in new.splitlines() if ln.startswith("| imbalance_gain |"))
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[3:6] == ["0.50", "dB", "tt sample 2"]
    assert cells[7] == "0.50"
    # nf (0 to 5.5 dB): its largest value, 4.0 at ss_hot, is also signoff's
    line = next(ln for ln in new.splitlines() if ln.startswith("| nf |"))
    assert [c.strip() for c in line.strip("|").split("|")][3:6] == ["4.00", "dB", "ss_hot"]
