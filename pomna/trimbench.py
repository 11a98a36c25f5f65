"""The trim benches: the tester's once-only trim, simulated on the whole IP at one corner.

    python3 -m pomna.trimbench gain     bench `trim`: the trimmed gain
    python3 -m pomna.trimbench check    bench `trimcheck`: NF, S11, margins, reach at the pick
    python3 -m pomna.trimbench spread   bench `spread`: the trim over what a build varies
    python3 -m pomna.trimbench trimmc   bench `trimmc`: the trim of one mismatch draw

signoff runs each as a command bench once per corner, in $SIGNOFF_DIR, with the corner's
models, temperature and supply in $SIGNOFF_HEADER and the blocks (extracted where drawn)
in $SIGNOFF_NETLIST. Each starts as the production tester does (specification, section 5;
design review R-6, R-10): the part at the tester's condition, 27 C and 1.2 V with the
corner's process, resistors and capacitors, its outputs on the tester's load
(TESTER_LOAD: two 50 ohm channels behind DC blocks, beside the squarer's pair), is read at
the two codes of pomna.trim.TESTER_CODES: the -40 dBm, 4 GHz tone's output power in small
signal (.ac; the tone is 13 dB under the input compression) and the output's reflection
S22; pomna.trim de-embeds each reading and picks the code. Then, on the product's load
(the squarer's pair alone):

  gain    runs the -40 dBm tone in transient at the picked code at the corner's own
          temperature and supply and prints gain_db (the locked rows gain_trimmed,
          gain_trimmed_tt and gain_trimmed_top), code, both readings (p_out_lo_dbm,
          s22_lo_db, gain_lo_db at the lower tester code, the same _hi at the higher),
          shortfall_db, and tone_minus_ac_db: the tone's gain less the .ac gain at the
          same code (the integrator's loss at a 4 ps step, failures F56).
  check   at the corner's own condition: the noise figure in high gain (worst over
          3.1-4.9 GHz) and S11 in both modes (worst over the band) at the picked code;
          M1's vds - vdsat and vb2's distance under vdd at every code in both modes; at
          the tester's condition the gain at 4 GHz at every code on the product's load
          (what the de-embedded reading returns). It prints nf_max_db, s11_max_db,
          m1_margin_v and vb2_margin_v (worse mode, picked code), top_code (the highest
          code whose margins hold, DR-2 and R-7, in both modes), ceiling_margin_codes
          (top_code less the procedure's CODE_CEILING, R-10) and reach_margin_db: how far
          the target lies inside the tester gains of code 0 and of the lower of top_code
          and the ceiling (R-7), negative when outside; and the per-code table.
  trimmc  one fixed-seed mismatch draw of the whole IP (signoff runs it once a sample):
          the tester's readings and pick at 27 C / 1.2 V with the corner's process, then
          at the corner's own temperature and supply with the same draw the small-signal
          gain at 4 GHz at the pick and the stack current at code 8 in high gain (design
          review R-19). It prints code, gain_db, istack_ma, the readings' gains, the line's
          gain at the pick and its shortfall; a part that the procedure refuses (its
          shortfall above pomna.trim.MAX_SHORTFALL_DB) is a tester reject: the bench says so
          and fails, and the sample is a failed one. Every operating point of its analyses
          is ngspice's own DC solution (CHECKED below).
  spread  repeats the tester's pick and the small-signal gain, NF, S11 and M1's margin at
          each case's pick over what a build varies (R-11, R-12): the inductors' DC
          resistance at both ends of its range, all three inductors 5 % low and high,
          and the tester's readings 0.3 dB low and high; the stack current at code 8 at
          both ends of the DC resistance range; the margins at every code with the full
          loss at DC; and the stack current at code 8 with 0.2 ohm more in each of the
          top's two straps, the core's supply feed and the island's run (R-20). It prints
          each case's code and gain, their least and greatest, the worst NF, S11 and M1
          margin over the cases, istack_change_pct, istack_strap_pct, and
          top_code_rdc_high with its ceiling_margin_codes.

The margins come from node voltages only (R-8: extracted devices are renumbered and split
finger by finger, so no probe of the IP's own devices survives): M1's vds is
v(xdut.d1) - v(rfin), and its vdsat is that of a bench-side copy of one M1 finger held at
M1's gate, drain and source voltages by voltage-controlled sources (the gate at vb1: the
core's 2 kOhm gate feed carries no DC current); the stack current is Ls's DC drop v(rfin)
over its DC resistance. A run whose operating point falls back to a transient one fails.

Each ngspice run that fails, and each record that is missing or garbled, fails the bench
with exit 1 and no figure printed.
"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pomna import rf, trim
from pomna.measure import MeasureError, format_figures, post_ac, post_noise, require_env
from pomna.raw import RawError, read_plot

TESTER_TEMP_C = 27.0
TESTER_VDD = 1.2
MARGIN_V = 0.05              # DR-2, DR-3: M1 vds - vdsat and vdd - vb2 at least this
NGSPICE_TIMEOUT_S = 1800
TONE_DBM = -40.0
TONE_OPEN_V = 6.325e-3       # 50 ohm source's open-circuit amplitude for -40 dBm available

SOURCE = f"""vs vs 0 dc 0 ac 1 sin(0 {TONE_OPEN_V} 4e9 0 0 0)
rsrc vs port 50
"""

# The tester's load (design review R-10; the datasheet, Tester): a GSSG probe on outp and
# outn, each through its bias tee's DC block into one 50 ohm channel of the tester, beside
# the squarer's input pair that the harness keeps on the die. Bench parts: the tester's.
TESTER_BLOCK_F = 1e-9
TESTER_LOAD = f"""* the tester's load: each output through a 1 nF DC block into a 50 ohm channel
ctesp outp tesp {TESTER_BLOCK_F:g}
rtesp tesp 0 {trim.TESTER_LOAD_OHM:g}
ctesn outn tesn {TESTER_BLOCK_F:g}
rtesn tesn 0 {trim.TESTER_LOAD_OHM:g}
* the analyser's reflection measurement: 1 A differential into outp and out of outn, at
* AC only, while the tone's source is quiet
itesz outn outp dc 0 ac 0
"""

# the bench-side copy of one M1 finger (2.5 um, l = 0.13 um; M1 is 48 such fingers),
# held at M1's node voltages; plain card (rfmode=0): the RF card's gate resistance does
# not move the DC operating point
M1_COPY = """em1d m1d 0 xdut.d1 0 1
em1g m1g 0 xdut.vb1 0 1
em1s m1s 0 rfin 0 1
xm1copy m1d m1g m1s 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
"""


def deck_text(title: str, tester: bool, ip: str, body: str, control: str) -> str:
    """A run deck: the corner's header, the tester's condition if asked (later lines win:
    27 C and 1.2 V with the corner's process), the blocks, the lines `ip` that place the
    IP in its surroundings, then the bench's own lines."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    override = (f"* the tester's condition: 27 C, 1.2 V, the corner's process\n"
                f".temp {TESTER_TEMP_C:g}\n.param vdd={TESTER_VDD:g}\n") if tester else ""
    return (f"{title}\n.include \"{header}\"\n{override}.include \"{netlist}\"\n{ip}"
            f"{body}\n.control\nset num_threads=1\n{control}.endc\n.end\n")


# The header's solver is KLU (signoff/pomna.toml): Sparse's solution in fewer seconds, but
# it breaks .noise. A run with a noise analysis selects Sparse (a later .option line wins);
# run_settled puts a run's noise analyses in a Sparse run of their own.
SPARSE = "* Sparse, not the header's KLU: KLU breaks .noise\n.option sparse\n"


def has_noise(control: str) -> bool:
    """Whether the control lines hold a noise analysis."""
    return any(line.split()[:1] == ["noise"] for line in control.splitlines())


def corner_vdd() -> float:
    """The corner's own supply, as signoff gives it."""
    return float(os.environ["SIGNOFF_VDD"])


# ngspice's gmin, the conductance across every junction, at 1e-10 S instead of 1e-12 S (no
# figure moves: vb1 within 10 uV): at ss_cold with the inductors' full loss at DC the
# operating point at code 0 failed gmin and source stepping and fell back to a transient
# one without it (failures F61). The trimcheck bench's corner run goes without it: there
# it lost the operating point at ss_cold, low gain, code 0, which converges without it
# (F61)
GMIN = ".option gmin=1e-10\n"


def _deck(title: str, tester: bool, body: str, control: str, gmin: bool = True) -> str:
    """A run deck of the whole IP in the harness (benches/harness.sp); `gmin` adds GMIN."""
    return deck_text(title, tester, ".include benches/harness.sp\n",
                     (GMIN if gmin else "") + body, control)


def pins(code: int, hg: int, vdd: float) -> str:
    """The pins' sources (benches/surroundings.sp) set to a code and a mode by `alter`:
    no reset, which would read and expand the whole netlist again (2.3 s at tt; failures
    F51)."""
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    return "".join(f"alter vt{3 - i} dc = {vdd * b!r}\n" for i, b in enumerate(bits)) \
        + f"alter vhg dc = {vdd * hg!r}\n"


def _tone_lines(code: int, raw: str, vdd: float) -> str:
    return (f"{pins(code, 1, vdd)}save v(vs) v(outp) v(outn)\n"
            f"tran 1p 10n 0 4p\nlet vsrc = v(vs)\nlet voutp = v(outp)\nlet voutn = v(outn)\n"
            f"write {raw} vsrc voutp voutn\n")


class RunTimeout(MeasureError):
    """An ngspice run that ran over its time."""


def _run(folder: Path, name: str, text: str, timeout: float = NGSPICE_TIMEOUT_S) -> None:
    if has_noise(text) and SPARSE not in text:
        raise MeasureError(f"{name}.sp: a noise analysis under the header's KLU solver "
                           f"(SPARSE missing)")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunTimeout(f"ngspice on {deck.name} ran over {timeout:g} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}): "
                           f"{'; '.join(bad[:3]) or done.stderr.strip()[-300:]}")


OPTRAN_NOTE = "Transient op started"   # what ngspice 45 prints when it falls back


# The ngspice settings that run_settled tries in turn where an operating point of a run fell
# back on the transient op: the run as written, then with RSHUNT (1e12 ohm from every node
# to ground), with the first direct Newton try skipped (`noopiter`), with ngspice's own gmin
# (1e-12 S) in place of the benches' GMIN, and pairs of these. Which converges differs from
# circuit to circuit and corner to corner (failures F61, F68, F71); each is a setting of the
# solver's path alone, and the run's answer is a DC solution whichever converged. Every
# attempt cuts ngspice's transient op to 2 ns (FAST_OPTRAN), whose answer is refused anyway,
# so that a failed attempt costs its stepping alone.
RSHUNT = ".option rshunt=1e12\n"
PLAIN_GMIN = ".option gmin=1e-12\n"
NOOPITER = "option noopiter\n"
SETTLE_ATTEMPTS = (("", ""), (RSHUNT, ""), ("", NOOPITER), (RSHUNT, NOOPITER), (PLAIN_GMIN, ""),
                   (PLAIN_GMIN + RSHUNT, ""))


def fast_optran(text: str) -> str:
    """ngspice's optran line: its first direct Newton try off where the run skips it (the
    line's first entry overrides `noopiter`), gmin and source stepping on, the transient op
    cut to 2 ns."""
    return f"optran {0 if NOOPITER.strip() in text else 1} 1 1 1n 2n 0\n"


def with_settings(text: str, netlist: str, control: str) -> str:
    """`text` with option lines added before its .control and control lines after its
    first line in it (set num_threads=1)."""
    if "\n.control\nset num_threads=1\n" not in text:
        raise MeasureError("a run deck without `.control` and `set num_threads=1`")
    return text.replace("\n.control\nset num_threads=1\n",
                        f"\n{netlist}.control\nset num_threads=1\n{control}", 1)


# An attempt of run_settled or run_checked may run over its time, or stop on an ngspice
# error after a transient op (its 2 ns transient can fail with "timestep too small", or
# stall: one ss_cold draw's sat there for minutes, failures F74): either is a fall-back,
# and the next attempt runs. Any other failure fails the run at once. run_settled's runs
# hold whole benches (the spread bench's corner run took 12 minutes at ss_cold on a shared
# machine); a trimmc run, two or three analyses, takes under a minute.
ATTEMPT_TIMEOUT_S = 1200
CHECKED_TIMEOUT_S = 300


def _attempt(folder: Path, name: str, deck: str, timeout: float = ATTEMPT_TIMEOUT_S) -> bool:
    """One attempt's run (_run); False where it fell back so that it stopped or ran over."""
    try:
        _run(folder, name, deck, timeout)
    except RunTimeout:
        return False
    except MeasureError:
        log = folder / f"{name}.log"
        if log.exists() and OPTRAN_NOTE in log.read_text(errors="replace"):
            return False
        raise
    return True


ANALYSES = {"op", "ac", "noise", "tran", "sp", "dc"}
STATE = {"alter", "alterparam", "reset", "save", "option", "optran", "set"}
BLOCK_MARK = "pomna-block"


def blocks_of(control: str) -> list[tuple[str, str]]:
    """A run's control lines as (kind, lines): "state" for the lines that set what the
    next analyses see (alter, alterparam, reset, save, option, set), "block" for one
    analysis with the lines that read its results."""
    out = []
    for line in control.splitlines(keepends=True):
        word = line.split()[0] if line.split() else ""
        kind = "block" if word in ANALYSES else "state" if word in STATE or not out \
            else out[-1][0]
        if word in ANALYSES or not out or out[-1][0] != kind:
            out.append([kind, line])
        else:
            out[-1][1] += line
    return [(k, t) for k, t in out]


def _renumber_noise(lines: str, first: int) -> tuple[str, int]:
    """`setplot noiseN` of the run's own numbering put on the repair run's: the j-th noise
    analysis of a run writes its spectrum to plot noise(2j - 1)."""
    out, count = [], first
    for line in lines.splitlines(keepends=True):
        if line.split()[:1] == ["noise"]:
            count += 1
        if line.startswith("setplot noise"):
            line = f"setplot noise{2 * count - 1}\n"
        out.append(line)
    return "".join(out), count


def _control(blocks: list, keep: set) -> str:
    """The control lines with every state line and the blocks in `keep` alone, each block
    between its markers."""
    out, noises = [], 0
    for i, (kind, lines) in enumerate(blocks):
        if kind == "state":
            out.append(lines)
        elif i in keep:
            body, noises = _renumber_noise(lines, noises)
            out.append(f"echo {BLOCK_MARK}-{i}-begin\n{body}echo {BLOCK_MARK}-{i}-end\n")
    return "".join(out)


def fallen_blocks(log: str, keep: set, name: str) -> set:
    """The blocks of `keep` whose analysis fell back on the transient op; a block whose
    markers are missing fails the run."""
    lines = [ln.strip() for ln in log.splitlines()]
    fallen = set()
    for i in keep:
        try:
            b, e = lines.index(f"{BLOCK_MARK}-{i}-begin"), lines.index(f"{BLOCK_MARK}-{i}-end")
        except ValueError:
            raise MeasureError(f"{name}: no markers of its analysis {i}") from None
        if not b < e:
            raise MeasureError(f"{name}: the markers of its analysis {i} are out of order")
        if any(OPTRAN_NOTE in ln for ln in lines[b:e]):
            fallen.add(i)
    return fallen


def run_settled(folder: Path, name: str, text: str) -> int:
    """One ngspice run of the whole IP or its blocks (_run) in which no operating point may
    fall back on ngspice's transient op: that leaves the bias unsettled (failures F61, F64)
    and is no answer. Each analysis runs between markers; the analyses that fell back are
    run again, alone with every line that sets their state (alter, alterparam, reset), with
    the next of SETTLE_ATTEMPTS, until each converged (their records overwrite the failed
    ones); the run fails when one converged with none. The noise analyses run apart, with
    every state line, in a run NAME_noise under Sparse (SPARSE), the others under the
    header's KLU (F75). Returns the last attempt's index."""
    head, sep, rest = text.partition("\n.control\nset num_threads=1\n")
    control, end_sep, tail = rest.rpartition(".endc\n")
    if not sep or not end_sep:
        raise MeasureError(f"{name}: a run deck without `.control`, `set num_threads=1` and "
                           f"`.endc`")
    blocks = blocks_of(control)
    analyses = {i for i, (kind, _) in enumerate(blocks) if kind == "block"}
    noise = {i for i in analyses if has_noise(blocks[i][1])}
    last = 0
    for run, todo, solver in ((name, analyses - noise, ""),
                              (f"{name}_noise" if analyses - noise else name, noise, SPARSE)):
        if todo:
            last = max(last, _settle(folder, run, head, tail, text, blocks, todo, solver))
    return last


def _settle(folder: Path, name: str, head: str, tail: str, text: str, blocks: list,
            todo: set, solver: str) -> int:
    """run_settled's attempts for the analyses `todo` of `blocks`, `solver` added to the
    netlist."""
    for i, (netlist, settings_) in enumerate(SETTLE_ATTEMPTS):
        body = _control(blocks, todo)
        deck = with_settings(f"{head}\n.control\nset num_threads=1\n{body}.endc\n{tail}",
                             solver + netlist, fast_optran(text + settings_) + settings_)
        if _attempt(folder, name, deck):
            todo = fallen_blocks((folder / f"{name}.log").read_text(errors="replace"), todo,
                                 f"{name}.sp")
        if not todo:
            return i
    raise MeasureError(f"{name}.sp: {len(todo)} operating points fell back on the transient op "
                       f"(gmin and source stepping failed) with each of "
                       f"{len(SETTLE_ATTEMPTS)} solver settings, which leaves the bias "
                       f"unsettled")


def _s22_lines(raw: str) -> str:
    """The output port's reflection at 4 GHz at the code already set: the tone's source
    quiet, the analyser's differential current on."""
    return ("alter @vs[acmag]=0\nalter @itesz[acmag]=1\nac lin 1 4e9 4e9\n"
            f"let vodz = v(outp) - v(outn)\nwrite {raw} vodz\n"
            "alter @vs[acmag]=1\nalter @itesz[acmag]=0\n")


def s22_from(plot) -> complex:
    """S22 of the die's output (100 ohm differential reference) from the reflection run:
    the impedance that the 1 A injection sees is the die's in parallel with the tester's
    load (two 50 ohm channels behind their DC blocks), which is taken away."""
    z_total = complex(np.asarray(plot.vec("vodz"))[0])
    w = 2.0 * np.pi * float(np.real(plot.vec("frequency")[0]))
    z_load = 2.0 * (trim.TESTER_LOAD_OHM + 1.0 / (1j * w * TESTER_BLOCK_F))
    y_die = 1.0 / z_total - 1.0 / z_load
    if y_die == 0:
        raise MeasureError(f"{plot.source}: the output port reads as an open circuit")
    z_die = 1.0 / y_die
    return complex((z_die - 100.0) / (z_die + 100.0))


def _reading_lines(code: int, stem: str) -> str:
    """The tester's reading at one code in small signal: .ac of the -40 dBm tone's path on
    the tester's load (the part is linear there: 13 dB under its input compression), then
    the output's reflection."""
    return (f"{pins(code, 1, TESTER_VDD)}ac lin 1 4e9 4e9\nlet vsrc = v(vs)\n"
            f"let voutp = v(outp)\nlet voutn = v(outn)\nwrite {stem}.raw vsrc voutp voutn\n"
            + _s22_lines(f"{stem}_z.raw"))


def reading_from(folder: Path, stem: str, code: int) -> tuple[int, float, complex]:
    """(code, P_out of a -40 dBm tone on the tester's load in dBm, S22) from the records
    of _reading_lines."""
    plot = read_plot(folder / f"{stem}.raw", "AC Analysis")
    vinc = np.asarray(plot.vec("vsrc"))[0] / 2.0
    v_od = np.asarray(plot.vec("voutp"))[0] - np.asarray(plot.vec("voutn"))[0]
    s22 = s22_from(read_plot(folder / f"{stem}_z.raw", "AC Analysis"))
    return code, float(20.0 * np.log10(abs(v_od / vinc))) + TONE_DBM \
        - trim.LOAD_OVER_SOURCE_DB, s22


# after the readings, the tester's channels taken off (the squarer alone on the outputs)
LOAD_OFF = "alter rtesp = 1e12\nalter rtesn = 1e12\n"


def tester_pick(folder: Path, more: str = "") -> tuple[trim.Pick, dict]:
    """The tester's two readings at 27 C / 1.2 V on its load, and the procedure's pick;
    `more`, control lines run after them in the same run with the tester's load off."""
    lo, hi = sorted(trim.TESTER_CODES)
    control = "".join(_reading_lines(code, f"tester_{tag}") for code, tag in ((lo, "lo"), (hi, "hi")))
    run_settled(folder, "tester", _deck("trim tester: the tester's readings at its two codes, 27 C, 1.2 V",
                                 True, SOURCE + TESTER_LOAD, control + (LOAD_OFF + more if more else "")))
    readings, figures = [], {}
    for code, tag in ((lo, "lo"), (hi, "hi")):
        reading = reading_from(folder, f"tester_{tag}", code)
        readings.append(reading)
        figures.update({f"p_out_{tag}_dbm": reading[1],
                        f"s22_{tag}_db": 20.0 * np.log10(abs(reading[2])),
                        f"gain_{tag}_db": trim.gain_db(reading[1], reading[2], TONE_DBM)})
    return trim.pick(readings, trim.TARGET_GAIN_DB, TONE_DBM), figures


def bench_gain(folder: Path) -> dict:
    result, readings = tester_pick(folder)
    vdd = corner_vdd()
    small = (f"{pins(result.code, 1, vdd)}ac lin 1 4e9 4e9\nlet vsrc = v(vs)\n"
             "let voutp = v(outp)\nlet voutn = v(outn)\nwrite trimmed_ac.raw vsrc voutp voutn\n")
    run_settled(folder, "trimmed", _deck("trim: the tone at the picked code, the corner's own condition",
                                  False, SOURCE, _tone_lines(result.code, "trimmed.raw", vdd)
                                  + small))
    plot = read_plot(folder / "trimmed.raw", "Transient Analysis")
    gain = rf.tone_gain_db(plot.vec("time"), plot.vec("vsrc"), plot.vec("voutp"),
                           plot.vec("voutn"))
    ac = read_plot(folder / "trimmed_ac.raw", "AC Analysis")
    gain_ac = float(rf.gain_db(ac.vec("voutp"), ac.vec("voutn"), ac.vec("vsrc"))[0])
    return {"gain_db": gain, "code": result.code, **readings,
            "shortfall_db": result.shortfall_db, "target_db": trim.TARGET_GAIN_DB,
            "tone_minus_ac_db": gain - gain_ac}


def _ac_tester_table() -> str:
    """At every code at the tester's condition, the product's load alone (LOAD_OFF before
    it): .ac at 4 GHz, the gain that the de-embedded reading returns."""
    return "".join(f"{pins(code, 1, TESTER_VDD)}ac lin 1 4e9 4e9\nlet vsrc = v(vs)\n"
                   f"let voutp = v(outp)\nlet voutn = v(outn)\n"
                   f"write ac4_c{code}.raw vsrc voutp voutn\n" for code in trim.CODES)


def _op_table(vdd: float) -> str:
    """Margins at every code in both modes, one operating point each (pins by `alter`).
    DC sweeps of the two low bits' pins, four codes a sweep, were tried: 107 s against
    131 s at tt, but at ss_cold a sweep's first point in low gain failed every DC method
    and fell back to a transient operating point (failures F51)."""
    lines = []
    for mode in (1, 0):
        for code in trim.CODES:
            lines.append(f"{pins(code, mode, vdd)}op\n"
                         f"let vds1 = v(xdut.d1) - v(rfin)\n"
                         f"let vdsat1 = @n.xm1copy.nsg13_lv_nmos[vdss]\n"
                         f"let vb2_under = v(vdd) - v(xdut.vb2)\n"
                         f"write op_{mode}_c{code}.raw vds1 vdsat1 vb2_under\n")
    return "".join(lines)


def _picked_lines(code: int, vdd: float) -> str:
    """AC in both modes and .noise in high gain at the picked code; first in its run, so
    that the noise spectrum is the plot noise1."""
    # the vectors of the ac bench's records, read by the same post (pomna.measure.post_ac)
    ac = ("ac lin 37 3.1e9 4.9e9\nlet vsrc = v(vs)\nlet vport = v(port)\n"
          "let voutp = v(outp)\nlet voutn = v(outn)\nlet vd1 = v(xdut.d1)\n"
          "let vout = v(xdut.out)\n")
    vectors = "vsrc vport voutp voutn vd1 vout"
    return (f"{pins(code, 1, vdd)}{ac}write ac_hg.raw {vectors}\n"
            f"noise v(outp,outn) vs lin 37 3.1e9 4.9e9 1\nsetplot noise1\n"
            f"write noise.raw onoise_spectrum onoise_rsrc\n"
            f"{pins(code, 0, vdd)}{ac}write ac_lg.raw {vectors}\n")


def margins(folder: Path) -> dict:
    """Per code: the worse mode's M1 vds - vdsat and vdd - vb2, from the op records."""
    table = {}
    for code in trim.CODES:
        m1, vb2 = [], []
        for mode in (1, 0):
            plot = read_plot(folder / f"op_{mode}_c{code}.raw", "Operating Point")
            m1.append(float(np.real(plot.vec("vds1")[0] - plot.vec("vdsat1")[0])))
            vb2.append(float(np.real(plot.vec("vb2_under")[0])))
        table[code] = (min(m1), min(vb2))
    return table


def top_code(table: dict) -> int:
    """The highest code at and below which every code keeps both margins; -1 if none."""
    top = -1
    for code in trim.CODES:
        if min(table[code]) < MARGIN_V:
            break
        top = code
    return top


def reach_margin_db(gains: dict, top: int, target: float) -> float:
    """How far the target lies inside the tester gains of code 0 and of the lower of `top`
    and the procedure's ceiling (R-7, R-10)."""
    if top < 0:
        raise MeasureError("no code keeps M1's and vb2's margins at this corner")
    lo, hi = sorted((gains[0], gains[min(top, trim.CODE_CEILING)]))
    return min(target - lo, hi - target)


def bench_check(folder: Path) -> dict:
    # the tester's pick as the trim bench makes it, then the gain at every code at the
    # tester's condition on the product's load (what the de-embedded reading returns)
    result, _ = tester_pick(folder, _ac_tester_table())
    gains = {}
    for code in trim.CODES:
        plot = read_plot(folder / f"ac4_c{code}.raw", "AC Analysis")
        gains[code] = float(rf.gain_db(plot.vec("voutp"), plot.vec("voutn"), plot.vec("vsrc"))[0])
    run_settled(folder, "corner", _deck("trimcheck: margins at every code, NF and S11 at the pick",
                                 False, SOURCE + M1_COPY, _picked_lines(result.code, corner_vdd())
                                 + _op_table(corner_vdd()), gmin=False))
    table = margins(folder)
    top = top_code(table)
    noise = post_noise(read_plot(folder / "noise.raw", "Noise Spectral Density Curves"),
                       float(os.environ["SIGNOFF_TEMP"]))
    ac = post_ac(read_plot(folder / "ac_hg.raw", "AC Analysis"),
                 read_plot(folder / "ac_lg.raw", "AC Analysis"))
    figures = {
        "code": result.code,
        "nf_max_db": noise["nf_max_db"],
        "s11_max_db": ac["s11_max_db"],
        "m1_margin_v": table[result.code][0],
        "vb2_margin_v": table[result.code][1],
        "top_code": top,
        "ceiling_margin_codes": top - trim.CODE_CEILING,
        "reach_margin_db": reach_margin_db(gains, top, trim.TARGET_GAIN_DB),
    }
    for code in trim.CODES:
        figures[f"gain_tester_c{code}_db"] = gains[code]
        figures[f"m1_margin_c{code}_v"] = table[code][0]
        figures[f"vb2_margin_c{code}_v"] = table[code][1]
    return figures


# --- the spread bench (design review) -----------------------------------------

# What a build varies, as ip/pomna.sp's global parameters ind_kdc (each inductor's DC
# resistance as a share of its 4 GHz loss) and ind_scale (every inductor's value): the
# nominal pair is the one ip/pomna.sp sets (tests/test_trimbench.py reads it there)
NOMINAL_KDC, NOMINAL_SCALE = 0.3, 1.0
INDUCTOR_CASES = {
    "nominal": (NOMINAL_KDC, NOMINAL_SCALE),
    "rdc_low": (0.25, NOMINAL_SCALE),      # the DC resistance range's two ends
    "rdc_high": (1.0, NOMINAL_SCALE),
    "l_low": (NOMINAL_KDC, 0.95),          # all three inductors 5 % under and over
    "l_high": (NOMINAL_KDC, 1.05),
}
# the tester's reading error on its power readings, on the nominal part's readings
FIXTURE_CASES = {"fixture_low": -0.3, "fixture_high": +0.3}
LS_NH = 5.9                                # Ls's nominal value in ip/pomna.sp
W0 = 2.0 * np.pi * 4e9


# the top's straps (ip/pomna.sp's rw_core, from vdd to the core's vdds, and rw_isl, from
# the core's vddl to Ld and the gain switch): their estimate, and what the spread bench's
# strap case adds to each (design review R-20)
STRAP_NOMINAL_OHM, STRAP_ADDED_OHM = 0.05, 0.2


def _straps(added: float) -> str:
    r = STRAP_NOMINAL_OHM + added
    return f"alterparam rw_core={r!r}\nalterparam rw_isl={r!r}\n"


def _params(kdc: float, scale: float) -> str:
    return f"alterparam ind_kdc={kdc!r}\nalterparam ind_scale={scale!r}\n"


def _tester_cases() -> str:
    lines = []
    for case, (kdc, scale) in INDUCTOR_CASES.items():
        lines.append(f"{_params(kdc, scale)}reset\n")
        lines += [_reading_lines(code, f"sp_{case}_c{code}") for code in sorted(trim.TESTER_CODES)]
    return "".join(lines)


def _point_lines(tag: str, code: int, noise_index: int, vdd: float) -> str:
    """At the corner's own condition: .ac in both modes, .noise in high gain and the
    operating point in both modes (M1's margin from the bench-side finger, the stack
    current from Ls's DC drop) at one inductor case and code."""
    ac = ("ac lin 37 3.1e9 4.9e9\nlet vsrc = v(vs)\nlet vport = v(port)\n"
          "let voutp = v(outp)\nlet voutn = v(outn)\nlet vd1 = v(xdut.d1)\n"
          "let vout = v(xdut.out)\n")
    vectors = "vsrc vport voutp voutn vd1 vout"
    op = ("op\nlet vds1 = v(xdut.d1) - v(rfin)\nlet vdsat1 = @n.xm1copy.nsg13_lv_nmos[vdss]\n"
          "let vb2_under = v(vdd) - v(xdut.vb2)\nlet vls = v(rfin)\n")
    opvec = "vds1 vdsat1 vb2_under vls"
    return (f"{pins(code, 1, vdd)}{ac}write {tag}_ac_hg.raw {vectors}\n"
            f"noise v(outp,outn) vs lin 37 3.1e9 4.9e9 1\nsetplot noise{noise_index}\n"
            f"write {tag}_noise.raw onoise_spectrum onoise_rsrc\n"
            f"{op}write {tag}_op_1.raw {opvec}\n"
            f"{pins(code, 0, vdd)}{ac}write {tag}_ac_lg.raw {vectors}\n"
            f"{op}write {tag}_op_0.raw {opvec}\n")


def _rdc_high_table(vdd: float) -> str:
    """Margins at every code in both modes with the inductors' full 4 GHz loss at DC."""
    return f"{_params(*INDUCTOR_CASES['rdc_high'])}reset\n" + _op_table(vdd)


def stack_ma(plot, kdc: float, scale: float) -> float:
    """M1's (the stack's) DC current: Ls's DC drop v(rfin) over its DC resistance
    kdc x 2 pi 4 GHz x Ls / 10 (ip/inductor.sp), from a node voltage only."""
    r_dc = kdc * W0 * LS_NH * 1e-9 * scale / 10.0
    return float(np.real(plot.vec("vls")[0])) / r_dc * 1e3


def bench_spread(folder: Path) -> dict:
    run_settled(folder, "tester", _deck("spread tester: each inductor case on the tester's load, 27 C, "
                                 "1.2 V", True,
                                 SOURCE + TESTER_LOAD,
                                 _tester_cases()))
    picks = {}
    for case in INDUCTOR_CASES:
        readings = [reading_from(folder, f"sp_{case}_c{c}", c) for c in sorted(trim.TESTER_CODES)]
        picks[case] = trim.pick(readings, trim.TARGET_GAIN_DB, TONE_DBM).code
        if case == "nominal":
            for fcase, offset in FIXTURE_CASES.items():
                shifted = [(c, p + offset, s22) for c, p, s22 in readings]
                picks[fcase] = trim.pick(shifted, trim.TARGET_GAIN_DB, TONE_DBM).code
    params = {**INDUCTOR_CASES, **{f: INDUCTOR_CASES["nominal"] for f in FIXTURE_CASES}}
    points = {}                        # (kdc, scale, code) -> tag, each simulated once
    for case, code in picks.items():
        points.setdefault((*params[case], code), f"p{len(points)}")
    # the stack current at code 8 at both ends of the DC resistance range: an operating
    # point each, after the cases' points
    vdd, control, last = corner_vdd(), "", None
    for i, ((kdc, scale, code), tag) in enumerate(sorted(points.items())):
        if (kdc, scale) != last:
            control += f"{_params(kdc, scale)}reset\n"
            last = (kdc, scale)
        control += _point_lines(tag, code, 2 * i + 1, vdd)
    for kdc in (INDUCTOR_CASES["rdc_low"][0], INDUCTOR_CASES["rdc_high"][0]):
        control += (f"{_params(kdc, NOMINAL_SCALE)}reset\n{pins(8, 1, vdd)}op\n"
                    f"let vls = v(rfin)\nwrite istack_{kdc!r}.raw vls\n")
    # the straps: the stack current at code 8 at the nominal inductors, with the
    # top's straps at their estimate and with STRAP_ADDED_OHM more in each
    for tag, added in (("straps", 0.0), ("straps_added", STRAP_ADDED_OHM)):
        control += (f"{_params(NOMINAL_KDC, NOMINAL_SCALE)}{_straps(added)}reset\n"
                    f"{pins(8, 1, vdd)}op\nlet vls = v(rfin)\nwrite istack_{tag}.raw vls\n")
    control += _straps(0.0)
    run_settled(folder, "corner", _deck("spread: each case at its pick, the corner's own condition",
                                 False, SOURCE + M1_COPY,
                                 control + _rdc_high_table(vdd)))
    temp = float(os.environ["SIGNOFF_TEMP"])
    at = {}
    for (kdc, scale, code), tag in points.items():
        ac = post_ac(read_plot(folder / f"{tag}_ac_hg.raw", "AC Analysis"),
                     read_plot(folder / f"{tag}_ac_lg.raw", "AC Analysis"))
        nf = post_noise(read_plot(folder / f"{tag}_noise.raw", "Noise Spectral Density Curves"),
                        temp)["nf_max_db"]
        ops = [read_plot(folder / f"{tag}_op_{m}.raw", "Operating Point") for m in (1, 0)]
        m1 = min(float(np.real(o.vec("vds1")[0] - o.vec("vdsat1")[0])) for o in ops)
        at[(kdc, scale, code)] = {"gain": ac["gain_4g_db"], "nf": nf, "s11": ac["s11_max_db"],
                                  "m1": m1}
    figures = {}
    cases = {case: at[(*params[case], code)] for case, code in picks.items()}
    for case, code in picks.items():
        figures[f"code_{case}"] = code
        figures[f"gain_{case}_db"] = cases[case]["gain"]
    gains = [v["gain"] for v in cases.values()]
    figures["gain_min_db"], figures["gain_max_db"] = min(gains), max(gains)
    figures["nf_max_db"] = max(v["nf"] for v in cases.values())
    figures["s11_max_db"] = max(v["s11"] for v in cases.values())
    figures["m1_margin_min_v"] = min(v["m1"] for v in cases.values())
    i_lo, i_hi = (stack_ma(read_plot(folder / f"istack_{kdc!r}.raw", "Operating Point"), kdc,
                           NOMINAL_SCALE)
                  for kdc in (INDUCTOR_CASES["rdc_low"][0], INDUCTOR_CASES["rdc_high"][0]))
    figures["istack_rdc_low_ma"], figures["istack_rdc_high_ma"] = i_lo, i_hi
    figures["istack_change_pct"] = abs(i_hi - i_lo) / min(i_lo, i_hi) * 100.0
    i_0, i_added = (stack_ma(read_plot(folder / f"istack_{tag}.raw", "Operating Point"),
                             NOMINAL_KDC, NOMINAL_SCALE) for tag in ("straps", "straps_added"))
    figures["istack_straps_ma"], figures["istack_straps_added_ma"] = i_0, i_added
    figures["istack_strap_pct"] = abs(i_added - i_0) / i_0 * 100.0
    top = top_code(margins(folder))
    figures["top_code_rdc_high"] = top
    figures["ceiling_margin_codes"] = top - trim.CODE_CEILING
    return figures


# --- the trim over mismatch (design review R-19) ------------------------------------------

# A mismatch draw's operating point, at ss_cold, can fail gmin and source stepping and
# fall back on ngspice's transient op, which leaves the bias unsettled and is no answer
# (failures F61, F68). Each analysis of the trimmc bench runs between two markers, and no
# transient op may run between them (checked_log): its operating point is ngspice's own DC
# solution. Which of ngspice's settings converges differs from draw to draw (F68), so a run
# in which an analysis fell back is run again with the next of ATTEMPTS, each a set of
# ngspice settings and nothing else: `noopiter` skips the first direct Newton try (a third
# of the time where it fails, the model bench's COLD_OP, F66), `warm` runs a warm-up `op`
# before each marked analysis (it may fall back on the transient op; the analysis's own
# operating point is then solved again from its state), `gmin` keeps GMIN, `rshunt` adds
# RSHUNT. An attempt without warm-ups cuts the transient op short (fast_optran). A draw
# that no attempt converges is a failed sample.
MARK_BEGIN, MARK_END = "pomna-checked-begin", "pomna-checked-end"
ATTEMPTS = (
    {"noopiter": True, "warm": False, "gmin": True, "rshunt": False},
    {"noopiter": True, "warm": False, "gmin": True, "rshunt": True},
    {"noopiter": False, "warm": True, "gmin": True, "rshunt": False},
    {"noopiter": False, "warm": True, "gmin": True, "rshunt": True},
    {"noopiter": False, "warm": True, "gmin": False, "rshunt": False},
    {"noopiter": True, "warm": True, "gmin": False, "rshunt": True},
)


def settings(attempt: dict) -> str:
    """The control lines that an attempt starts with: without a warm-up, whose state the
    analyses start from, the transient op cut short (fast_optran)."""
    noop = NOOPITER if attempt["noopiter"] else ""
    return noop + ("" if attempt["warm"] else fast_optran(noop))


def netlist_settings(attempt: dict) -> str:
    """The option lines that an attempt adds to the netlist."""
    return RSHUNT if attempt["rshunt"] else ""





def checked(lines: str, warm: bool) -> str:
    """Control lines whose analyses must find their operating point without the transient
    op: `lines` between the markers, after a warm-up op if `warm`."""
    return f"{'op' + chr(10) if warm else ''}echo {MARK_BEGIN}\n{lines}echo {MARK_END}\n"


class FellBack(MeasureError):
    """A marked analysis's operating point fell back on the transient op."""


def checked_log(text: str, expected: int, name: str) -> int:
    """Checks a run's log: `expected` marked stretches, each whole and free of the
    transient op (FellBack otherwise). Returns how many warm-ups fell back on it."""
    lines = text.splitlines()
    begins = [i for i, ln in enumerate(lines) if ln.strip() == MARK_BEGIN]
    ends = [i for i, ln in enumerate(lines) if ln.strip() == MARK_END]
    if len(begins) != expected or len(ends) != expected or \
            any(not b < e for b, e in zip(begins, ends)) or \
            any(e > b for e, b in zip(ends, begins[1:])):
        raise MeasureError(f"{name}: {len(begins)} and {len(ends)} markers of {expected} "
                           f"checked analyses")
    for b, e in zip(begins, ends):
        if any(OPTRAN_NOTE in ln for ln in lines[b:e]):
            raise FellBack(f"{name}: an analysis's operating point fell back on the "
                           f"transient op (no DC solution)")
    return sum(OPTRAN_NOTE in ln for ln in lines)


def run_checked(folder: Path, name: str, deck, expected: int) -> int:
    """ngspice on deck(attempt) for each of ATTEMPTS in turn (_run), until one whose
    analyses all converged (checked_log); returns its index. FellBack if none did."""
    for i, attempt in enumerate(ATTEMPTS):
        try:
            if not _attempt(folder, name, deck(attempt), CHECKED_TIMEOUT_S):
                raise FellBack(f"{name}.sp: stopped or ran over after the transient op")
            checked_log((folder / f"{name}.log").read_text(errors="replace"), expected,
                        f"{name}.sp")
            return i
        except FellBack:
            if i == len(ATTEMPTS) - 1:
                raise FellBack(f"{name}.sp: an analysis's operating point fell back on the "
                               f"transient op in each of {len(ATTEMPTS)} attempts") from None
    raise AssertionError("unreachable")


def bench_trimmc(folder: Path) -> dict:
    lo, hi = sorted(trim.TESTER_CODES)

    def tester(attempt: dict) -> str:
        control = settings(attempt) + "".join(
            pins(code, 1, TESTER_VDD)
            + checked(_reading_lines(code, f"tester_{tag}"), attempt["warm"])
            for code, tag in ((lo, "lo"), (hi, "hi")))
        return _deck("trimmc tester: the tester's readings at its two codes, 27 C, 1.2 V", True,
                     netlist_settings(attempt) + SOURCE + TESTER_LOAD, control,
                     gmin=attempt["gmin"])

    attempt_t = run_checked(folder, "tester", tester, 2)
    readings, figures = [], {}
    for code, tag in ((lo, "lo"), (hi, "hi")):
        reading = reading_from(folder, f"tester_{tag}", code)
        readings.append(reading)
        figures[f"gain_{tag}_db"] = trim.gain_db(reading[1], reading[2], TONE_DBM)
    try:
        result = trim.pick(readings, trim.TARGET_GAIN_DB, TONE_DBM)
    except trim.TrimError as exc:
        raise MeasureError(f"tester reject: {exc}") from None
    vdd = corner_vdd()
    ac = ("ac lin 1 4e9 4e9\nlet vsrc = v(vs)\nlet voutp = v(outp)\nlet voutn = v(outn)\n"
          "write picked_ac.raw vsrc voutp voutn\n")
    op = "op\nlet vls = v(rfin)\nwrite istack.raw vls\n"

    def corner(attempt: dict) -> str:
        return _deck("trimmc: the pick and code 8, the corner's own condition", False,
                     netlist_settings(attempt) + SOURCE, settings(attempt) + pins(result.code, 1, vdd) + checked(ac, attempt["warm"])
                     + pins(8, 1, vdd) + checked(op, attempt["warm"]), gmin=attempt["gmin"])

    attempt_c = run_checked(folder, "corner", corner, 2)
    plot = read_plot(folder / "picked_ac.raw", "AC Analysis")
    figures.update({
        "code": result.code,
        "gain_db": float(rf.gain_db(plot.vec("voutp"), plot.vec("voutn"), plot.vec("vsrc"))[0]),
        "istack_ma": stack_ma(read_plot(folder / "istack.raw", "Operating Point"), NOMINAL_KDC,
                              NOMINAL_SCALE),
        "gain_line_db": result.gain_line_db,
        "shortfall_db": result.shortfall_db,
        "attempt_tester": attempt_t + 1,
        "attempt_corner": attempt_c + 1,
    })
    return figures


BENCHES = {"gain": bench_gain, "check": bench_check, "spread": bench_spread,
           "trimmc": bench_trimmc}


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1 or args[0] not in BENCHES:
        print("usage: python3 -m pomna.trimbench {gain,check,spread,trimmc}", file=sys.stderr)
        return 2
    try:
        require_env("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                    "SIGNOFF_VDD")
        folder = Path(os.environ["SIGNOFF_DIR"])
        lines = format_figures(BENCHES[args[0]](folder))
    except (MeasureError, RawError, rf.RfError, trim.TrimError, ValueError) as exc:
        print(f"trimbench {args[0]}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
