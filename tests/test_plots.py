"""pomna.plots on a small made-up run folder, built here in tmp_path: the noise figure
plot against a known answer, the trim plot without a model bench, and the failures (a
missing raw file, a log that its raw files contradict, a run with benches missing)."""

from __future__ import annotations

import numpy as np
import pytest

from pomna import measure, plots, trim

FREQ = np.linspace(3.1e9, 4.9e9, 37)
NF_DB = 10.0 * np.log10(2.0)      # the made-up runs' noise figure at every point


def write_raw(path, plotname, columns: dict):
    """An ASCII raw file (ngspice's `set filetype=ascii` form) of real vectors."""
    names = list(columns)
    lines = ["Title: made-up run for tests/test_plots.py", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQ)}",
             "Variables:"]
    lines += [f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for p in range(len(FREQ)):
        lines += [f" {p}\t{float(columns[n][p])!r}" if i == 0 else f"\t{float(columns[n][p])!r}"
                  for i, n in enumerate(names)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    """A run folder with the netlists and the noise bench at every corner: the output
    noise is the source's times sqrt(k), k chosen for F = 2 at the corner's temperature."""
    corners, _ = plots.spec()
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "lna_core.spice").write_text("* lna_core\n")
    (folder / "netlists" / "bias.schematic.spice").write_text("* bias\n")
    for name, temp_c, _ in corners:
        bench = folder / "spec" / "noise" / name
        bench.mkdir(parents=True)
        k = 1.0 + (2.0 - 1.0) * 290.0 / (temp_c + 273.15)
        rsrc = 1e-9 * (1.0 + 0.1 * (FREQ - 4e9) / 1e9)
        write_raw(bench / "noise.raw", "Noise Spectral Density Curves",
                  {"frequency": FREQ, "onoise_spectrum": rsrc * np.sqrt(k), "onoise_rsrc": rsrc})
        plot = plots.read_plot(bench / "noise.raw", "Noise Spectral Density Curves")
        lines = measure.format_figures(measure.post_noise(plot, temp_c))
        (bench / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def write_trim_logs(run, corners, model: bool):
    """command.log of the trimcheck and trim benches (and of the model bench if asked):
    made-up gains, 0.25 dB a code at the tester, code 4 picked at 27.0 dB."""
    logs = {"trimcheck": "code = 4.0\n" + "".join(
                f"gain_tester_c{c}_db = {26.0 + 0.25 * c!r}\n" for c in trim.CODES),
            "trim": "gain_db = 27.0\ncode = 4.0\n"}
    if model:
        logs["model"] = "".join(f"gain_c{c}_db = {25.0 + 0.2 * c!r}\n"
                                f"ip_gain_c{c}_db = {25.5 + 0.2 * c!r}\n" for c in trim.CODES)
    for name, _, _ in corners:
        for bench, text in logs.items():
            (run / "spec" / bench / name).mkdir(parents=True)
            (run / "spec" / bench / name / "command.log").write_text(text)


def test_nf_plot_known_answer(run):
    corners, rows = plots.spec()
    fig = plots.plot_nf(run, corners, rows)
    ax = fig.axes[0]
    curves = [line for line in ax.get_lines() if len(line.get_xdata()) == len(FREQ)]
    assert len(curves) == len(corners)
    for line in curves:
        np.testing.assert_allclose(line.get_ydata(), NF_DB, atol=1e-9)
    assert [line.get_ydata()[0] for line in ax.get_lines()
            if len(line.get_xdata()) != len(FREQ)] == [rows["nf"]["max"]]
    text = " ".join(t.get_text() for t in fig.texts).replace("\n", " ")
    assert "made by pomna.plots from the signoff run's own output" in text
    assert "bench noise" in text
    assert "lna_core drawn and extracted; bias schematic" in text
    plots.plt.close(fig)


def test_missing_raw_fails_naming_it(run):
    corners, rows = plots.spec()
    gone = run / "spec" / "noise" / "ss_hot" / "noise.raw"
    gone.unlink()
    with pytest.raises(plots.PlotError, match=str(gone)):
        plots.plot_nf(run, corners, rows)


def test_log_that_the_raws_contradict_fails(run):
    corners, rows = plots.spec()
    log = run / "spec" / "noise" / "tt" / "post.log"
    log.write_text(log.read_text().replace("nf_max_db = ", "nf_max_db = 1"))
    with pytest.raises(plots.PlotError, match="nf_max_db"):
        plots.plot_nf(run, corners, rows)


def test_trim_plot_without_model_says_so(run):
    corners, rows = plots.spec()
    write_trim_logs(run, corners, model=False)
    fig = plots.plot_trim(run, corners, rows)
    text = " ".join(t.get_text() for t in fig.texts).replace("\n", " ")
    assert "no spec/model/" in text and "not drawn" in text
    plots.plt.close(fig)
    (run / "spec" / "model").mkdir()    # a model bench that wrote nothing fails
    with pytest.raises(plots.PlotError, match="missing: .*model.*command.log"):
        plots.plot_trim(run, corners, rows)
    (run / "spec" / "model").rmdir()
    log = run / "spec" / "trimcheck" / "tt" / "command.log"
    log.write_text(log.read_text().replace("gain_tester_c7_db", "gain_c7_db"))
    with pytest.raises(plots.PlotError, match="no figure line 'gain_tester_c7_db'"):
        plots.plot_trim(run, corners, rows)


def test_main_fails_on_a_missing_bench_and_writes_nothing(run, tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(run), str(out)]) == 1
    err = capsys.readouterr().err
    assert "missing: " in err and str(run / "spec" / "ac" / "tt") in err
    assert not out.exists() or not list(out.glob("*.png"))


def test_trim_plot_with_model_draws_its_series(run):
    corners, rows = plots.spec()
    write_trim_logs(run, corners, model=True)
    fig = plots.plot_trim(run, corners, rows)
    text = " ".join(t.get_text() for t in fig.texts).replace("\n", " ")
    assert "benches trimcheck, trim and model" in text and "not drawn" not in text
    series = [line.get_ydata() for line in fig.axes[0].get_lines() if len(line.get_ydata()) == 16]
    assert len(series) == 3 * len(corners)     # tester, model, transistors' own .ac
    assert any(np.allclose(y, 25.0 + 0.2 * np.arange(16)) for y in series)
    plots.plt.close(fig)
