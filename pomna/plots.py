"""The datasheet's plots: `python3 -m pomna.plots [RUNDIR [OUTDIR]]`, from the project root.

Draws five small PNGs into OUTDIR (default docs) from a finished run of
`signoff run signoff/pomna.toml`, whose folder RUNDIR (default build/signoff/pomna) holds
spec/BENCH/CORNER/ with each bench's raw files and its post.log or command.log
(`name = value` lines):

  plot_gain.png       gain over 3.1-4.9 GHz, both modes, five corners (ac)
  plot_nf.png         noise figure over the band, five corners, the row's limit (noise)
  plot_s11.png        S11 over the band, both modes, five corners, the row's limit (ac)
  plot_trim.png       gain at 4 GHz against trim code, the target, each corner's pick
                      (trimcheck, trim; the model bench's series where the run has it)
  plot_imbalance.png  balun imbalance over the band, every mismatch sample (ac)

Curves come through pomna.raw, pomna.rf and pomna.measure, the posts' own code: each
folder's raw files are put through the post again, and a figure that differs from the one
in its log fails, so a curve is the one its row judged. Corners, temperatures, limits
and the sample count are read from the locked specification (signoff/pomna.limits.toml).
Each plot names, in a note line, the benches it comes from and which blocks the run
simulated extracted (the run's netlists folder). A missing folder, raw file or figure
line fails with exit 1 and its path, and no PNG is written; the one exception is the
model bench: without spec/model/ the trim plot is drawn without its series and its note
says so.
"""

from __future__ import annotations

import io
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own PNG writer)

from pomna import measure, rf, trim, trimbench  # noqa: E402
from pomna.raw import RawError, read_plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pomna.limits.toml"
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green",
           "ff_hot": "tab:orange"}
MARKERS = {"tt": "o", "ss_hot": "s", "ss_cold": "^", "ff_cold": "D", "ff_hot": "v"}
SIZE_IN, DPI = (6.4, 4.2), 100          # 640 x 420 px


class PlotError(Exception):
    """A run folder that cannot give a plot: a missing folder, file or figure line."""


def spec() -> tuple[list, dict]:
    """The specification's corners (name, temp C, vdd) and its rows by name."""
    limits = tomllib.loads(LIMITS.read_text())
    corners = [(c["name"], float(c["temp"]), float(c["vdd"])) for c in limits["corner"]]
    return corners, {row["name"]: row for row in limits["spec"]}


def need(path: Path) -> Path:
    if not path.exists():
        raise PlotError(f"missing: {path}")
    return path


def figures(log: Path) -> dict:
    """Every `name = number` line of a post.log or command.log; any other line fails."""
    return measure.parse_figures(need(log).read_text(), str(log))


def figure(figs: dict, name: str, log: Path) -> float:
    if name not in figs:
        raise PlotError(f"{log}: no figure line '{name}'")
    return figs[name]


def agree(computed: dict, log: Path) -> dict:
    """The log's figures, after checking that the post gives them again from the raws."""
    figs = figures(log)
    for name, value in computed.items():
        logged = figure(figs, name, log)
        if not math.isclose(float(value), logged, rel_tol=1e-9, abs_tol=1e-12):
            raise PlotError(f"{log}: {name} = {logged!r}, but its raw files give {value!r}")
    return figs


def ac_run(folder: Path):
    """Both modes' AC plots of one ac run folder, checked against its post.log."""
    hg = read_plot(need(folder / "ac_hg.raw"), "AC Analysis")
    lg = read_plot(need(folder / "ac_lg.raw"), "AC Analysis")
    return hg, lg, agree(measure.post_ac(hg, lg), folder / "post.log")


def band(plot):
    """The band's frequencies in GHz and the mask that picks them."""
    f = np.real(plot.vec("frequency"))
    mask = rf.band_mask(f, *measure.BAND_HZ)
    return f[mask] / 1e9, mask


def note(run: Path, benches: str, extra: str = "") -> str:
    """The note line: what made the plot, from which run, on which netlists."""
    nets = sorted(p.name for p in need(run / "netlists").glob("*.spice"))
    if not nets:
        raise PlotError(f"no netlists in {run / 'netlists'}")
    sch = [n.removesuffix(".schematic.spice") for n in nets if n.endswith(".schematic.spice")]
    drawn = [n.removesuffix(".spice") for n in nets if not n.endswith(".schematic.spice")]
    core = (f"extracted core: {', '.join(drawn)} drawn and extracted; "
            f"{', '.join(sch) or 'no block'} schematic" if drawn
            else f"no block extracted: {', '.join(sch)} schematic")
    return (f"made by pomna.plots from the signoff run's own output (signoff/pomna.toml, "
            f"{benches}, {core}){extra}")


def new_plot(rows: int = 1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def finish(fig, text: str, handles: list, ncol: int = 4):
    """The legend, and under it the note line, below the plot."""
    text = textwrap.fill(text, 135)
    note_h = 0.01 + 0.023 * len(text.splitlines())
    legend_h = 0.033 * math.ceil(len(handles) / ncol)
    fig.text(0.01, 0.01, text, fontsize=5.5, va="bottom", color="0.3")
    fig.legend(handles=handles, loc="lower center", bbox_to_anchor=(0.5, note_h), ncol=ncol,
               fontsize=6, frameon=False, borderaxespad=0.2)
    fig.tight_layout(rect=(0, note_h + legend_h + 0.01, 1, 1))
    return fig


def key(colour="0.3", **style) -> Line2D:
    """A legend entry: a line style with no data."""
    return Line2D([], [], color=colour, **style)


def corner_keys(corners, marker: bool = False) -> list:
    return [key(COLOURS[c[0]], marker=MARKERS[c[0]] if marker else None, ms=4,
                label=f"{c[0]} ({c[1]:g} C, {c[2]:g} V)") for c in corners]


def limit_key(limit: float, unit: str) -> Line2D:
    return key("tab:orange", ls="--", lw=1, label=f"limit {limit:g} {unit}")


MODE_KEYS = [key(ls="-", label="high gain"), key(ls="--", label="low gain")]


def plot_gain(run: Path, corners, rows):
    fig, (ax,) = new_plot()
    for corner in corners:
        hg, lg, _ = ac_run(need(run / "spec" / "ac" / corner[0]))
        for plot, style in ((hg, "-"), (lg, "--")):
            f, mask = band(plot)
            g = rf.gain_db(plot.vec("voutp"), plot.vec("voutn"), plot.vec("vsrc"))[mask]
            ax.plot(f, g, style, color=COLOURS[corner[0]], lw=1.2)
    ax.set(xlabel="frequency (GHz)", ylabel="differential gain (dB)")
    ax.set_title("Gain at the nominal trim code, both gain modes", fontsize=9)
    ax.grid(alpha=0.3)
    return finish(fig, note(run, "bench ac"), corner_keys(corners) + MODE_KEYS)


def plot_nf(run: Path, corners, rows):
    fig, (ax,) = new_plot()
    for corner in corners:
        folder = need(run / "spec" / "noise" / corner[0])
        plot = read_plot(need(folder / "noise.raw"), "Noise Spectral Density Curves")
        agree(measure.post_noise(plot, corner[1]), folder / "post.log")
        f, mask = band(plot)
        nf = rf.noise_figure_db(plot.vec("onoise_spectrum"), plot.vec("onoise_rsrc"),
                                corner[1] + 273.15)[mask]
        ax.plot(f, nf, color=COLOURS[corner[0]], lw=1.2)
    limit = rows["nf"]["max"]
    ax.axhline(limit, color="tab:orange", ls="--", lw=1)
    ax.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", ylim=(0, limit + 1))
    ax.set_title("Noise figure, high gain, nominal trim code (IEEE, source at 290 K)",
                 fontsize=9)
    ax.grid(alpha=0.3)
    return finish(fig, note(run, "bench noise"), corner_keys(corners) + [limit_key(limit, "dB")])


def plot_s11(run: Path, corners, rows):
    fig, (ax,) = new_plot()
    for corner in corners:
        hg, lg, _ = ac_run(need(run / "spec" / "ac" / corner[0]))
        for plot, style in ((hg, "-"), (lg, "--")):
            f, mask = band(plot)
            s11 = rf.s11_db(plot.vec("vport"), plot.vec("vsrc"))[mask]
            ax.plot(f, s11, style, color=COLOURS[corner[0]], lw=1.2)
    limit = rows["s11"]["max"]
    ax.axhline(limit, color="tab:orange", ls="--", lw=1)
    ax.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", ylim=(None, limit + 1))
    ax.set_title("Input match with the pad, both gain modes, nominal trim code", fontsize=9)
    ax.grid(alpha=0.3)
    return finish(fig, note(run, "bench ac"),
                  corner_keys(corners) + MODE_KEYS + [limit_key(limit, "dB")])


def plot_trim(run: Path, corners, rows):
    fig, (ax,) = new_plot()
    codes = list(trim.CODES)
    models = run / "spec" / "model"
    tester_of = {}
    for name, _, _ in corners:
        style = dict(color=COLOURS[name], marker=MARKERS[name])
        check_log = run / "spec" / "trimcheck" / name / "command.log"
        trim_log = run / "spec" / "trim" / name / "command.log"
        check, picked = figures(check_log), figures(trim_log)
        tester = [figure(check, f"gain_tester_c{c}_db", check_log) for c in codes]
        ax.plot(codes, tester, "-", ms=3, lw=1, **style)
        code = figure(picked, "code", trim_log)
        if code != figure(check, "code", check_log):
            raise PlotError(f"{trim_log} and {check_log} pick different codes")
        ax.plot(code, figure(picked, "gain_db", trim_log), ms=10, mew=1.5, mfc="none", **style)
        if models.exists():
            model_log = models / name / "command.log"
            model = figures(model_log)
            ax.plot(codes, [figure(model, f"gain_c{c}_db", model_log) for c in codes], "--",
                    lw=1, color=style["color"])
            ax.plot(codes, [figure(model, f"ip_gain_c{c}_db", model_log) for c in codes], ":",
                    lw=1.2, color=style["color"])
        same = [other for other in tester_of if tester_of[other] == tester]
        if same:
            ax.text(0.99, 0.02, f"{name} and {', '.join(same)} read the same at the tester: "
                    "their curves lie on one another", transform=ax.transAxes, ha="right",
                    fontsize=6)
        tester_of[name] = tester
    ax.axhline(trim.TARGET_GAIN_DB, color="tab:orange", ls="--", lw=1)
    ax.set(xlabel="trim code", ylabel="gain at 4 GHz, high gain (dB)", xticks=codes)
    ax.set_title("Trim: gain against code at the tester, and each corner's pick", fontsize=9)
    ax.grid(alpha=0.3)
    keys = corner_keys(corners, marker=True) + [
        key(marker="o", ms=3, label=f"transistors .ac, tester's {trimbench.TESTER_TEMP_C:g} C, "
                                    f"{trimbench.TESTER_VDD:g} V"),
        key(marker="o", ms=8, mfc="none", ls="none", label="pick: tone gain, own condition"),
        key("tab:orange", ls="--", label=f"trim target {trim.TARGET_GAIN_DB:g} dB")]
    if models.exists():
        keys += [key(ls="--", label="model, own condition"),
                 key(ls=":", label="transistors .ac, own condition")]
        return finish(fig, note(run, "benches trimcheck, trim and model"), keys, ncol=3)
    return finish(fig, note(run, "benches trimcheck and trim",
                            ". The run folder has no spec/model/ (no model bench in this run): "
                            "the model's and the transistors' own-condition series are not "
                            "drawn."), keys, ncol=3)


def plot_imbalance(run: Path, corners, rows):
    fig, (ax_db, ax_deg) = new_plot(2)
    samples = int(rows["imbalance_gain"]["samples"])
    worst_db = worst_deg = -math.inf
    for corner in corners:
        for n in range(1, samples + 1):
            hg, _, figs = ac_run(need(run / "spec" / "ac" / f"{corner[0]}_sample_{n}"))
            f, mask = band(hg)
            voutp, voutn = hg.vec("voutp"), hg.vec("voutn")
            ax_db.plot(f, rf.imbalance_db(voutp, voutn)[mask], color=COLOURS[corner[0]], lw=0.5)
            ax_deg.plot(f, rf.imbalance_deg(voutp, voutn)[mask], color=COLOURS[corner[0]], lw=0.5)
            worst_db = max(worst_db, figs["imbalance_db"])
            worst_deg = max(worst_deg, figs["imbalance_deg"])
    for ax, row, unit, worst in ((ax_db, "imbalance_gain", "dB", worst_db),
                                 (ax_deg, "imbalance_phase", "deg", worst_deg)):
        limit = rows[row]["max"]
        ax.axhline(limit, color="tab:orange", ls="--", lw=1)
        ax.set(ylim=(0, 1.15 * limit), ylabel=f"imbalance ({unit})")
        ax.set_title(f"{'amplitude' if unit == 'dB' else 'phase'}, high gain drawn; largest "
                     f"of the row's figures (both modes): {worst:.2f} {unit}", fontsize=8)
        ax.grid(alpha=0.3)
    ax_deg.set_xlabel("frequency (GHz)")
    fig.suptitle(f"Balun imbalance, {samples} mismatch samples a corner, nominal trim code",
                 fontsize=9)
    return finish(fig, note(run, "bench ac, its mismatch samples"),
                  corner_keys(corners) + [limit_key(rows["imbalance_gain"]["max"], "dB"),
                                          limit_key(rows["imbalance_phase"]["max"], "deg")])


PLOTS = {"plot_gain.png": plot_gain, "plot_nf.png": plot_nf, "plot_s11.png": plot_s11,
         "plot_trim.png": plot_trim, "plot_imbalance.png": plot_imbalance}


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 2:
        print("usage: python3 -m pomna.plots [RUNDIR [OUTDIR]]", file=sys.stderr)
        return 2
    run = Path(args[0] if args else "build/signoff/pomna")
    out = Path(args[1] if len(args) > 1 else "docs")
    figs = {}
    try:
        corners, rows = spec()
        need(run / "spec")
        for name, draw in PLOTS.items():
            figs[name] = draw(run, corners, rows)
    except (PlotError, RawError, rf.RfError, measure.MeasureError, OSError) as exc:
        plt.close("all")
        print(f"plots: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, fig in figs.items():
        png = io.BytesIO()
        fig.savefig(png, format="png", dpi=DPI)
        # a palette of 256 colours keeps the antialiased lines and makes the file small
        Image.open(png).convert("RGB").quantize(256).save(out / name, optimize=True)
        plt.close(fig)
        print(f"{out / name}: {(out / name).stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
