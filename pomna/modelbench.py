"""The model bench: the blocks' runs that give pomna.model its parameters, the cascade,
the whole IP's figures beside it, and the trim procedure run on the model.

    python3 -m pomna.modelbench          bench `model`: every run and figure below, once a
                                         corner
    python3 -m pomna.modelbench nf       bench `modelnf`: the runs that the model's noise
                                         figure needs, no transient and no trim (row
                                         model_nf_4g; the Ls fault reruns it alone)
    python3 -m pomna.modelbench check    bench `ip1dbcheck` (make ip1db-check; no row): the
                                         model's compression runs and one stepped transient
                                         of the whole IP with the same steps (R-16)

signoff runs it in $SIGNOFF_DIR with the corner's models, temperature and supply in
$SIGNOFF_HEADER and the blocks (extracted where drawn) in $SIGNOFF_NETLIST. The block
runs use the IP's own top, ip/pomna.sp, with one change made here: the balun's input is
brought out on a port of its own (`bin`), apart from the core's output `out`, so that each
block can be driven by the Thevenin source of the blocks before it and measured open or
on its real next stage. Everything else (bias, gain switch, inductors, supply through
the bond wire, pins, the squarer's input pair on outp/outn) is as in every whole-IP bench.

Runs, each one ngspice run at 4 GHz (a single frequency: the model's figures are at the
band's centre):
  pad      the 50 ohm source and the pad alone, open at the pad's output: .noise, .ac, and
           its Thevenin impedance by a 1 A probe
  core     the pad's Thevenin source into rfin, open at out: .noise (code 8, high gain);
           then, in a run of its own, the Thevenin gain and impedance at out and the input
           impedance at rfin, from one S-parameter analysis (.sp) at every code in high
           gain and at code 8 in low gain
  balun    the core's Thevenin source (code 8, high gain) into bin, the squarer as load:
           .noise, .ac (A_bal, Z_in, outp / outn)
  ip       the whole IP (benches/harness.sp): .noise and the operating point at code 8;
           then, in a run of its own, .ac at every code and at code 8 in low gain
  the same pad, core (tester codes), balun and ip .ac runs at the tester's condition
           (27 C, 1.2 V, the corner's process)
  tran_pad, tran_core, tran_balun
           one stepped-amplitude 4 GHz transient a block (R-16), its source the one of its
           .ac run, its load the next stage's small-signal input impedance (the pad on the
           core's, the core on the balun's) or, for the balun, the squarer's pair itself;
           the pad's run holds the pad alone. The core and the balun step through the
           levels PLAN at the IP's input, referred to their own input through the
           small-signal gains before them, the core with PLAN's timing and the balun, whose
           compression does not drift, with shorter steps; the pad, linear there, steps
           through PAD_PLAN up to its own compression. Each curve is taken against its
           own first step, which must lie within 0.2 dB of the block's AC gain
  tran_ip  (check only) the whole IP on its pad, stepped through PLAN with PLAN's
           timing: its own curve and 1 dB point, against the model's

The header's KLU solver runs everything but .noise, which KLU breaks (pomna.trimbench's
run_settled puts the noise analyses in Sparse runs of their own); every run of the IP skips
the first direct Newton try of its operating points, which from cold fails on this
circuit after 100 iterations, gives gmin stepping 200 iterations a step (COLD_OP), and
fails where an operating point still falls back on ngspice's transient op, which leaves
the bias unsettled; the pad's runs keep ngspice's defaults, as before (the pad alone has
nodes that are open at DC, where gmin stepping fails and ngspice's transient op sets them). The transients integrate by the
trapezoidal rule with at most 8 ps a step (TRAN_METHOD, TRAN_MAX_STEP).

Figures (bench model): nf_db (the model's NF at 4 GHz, code 8, high gain), ip_nf_db (the
whole IP's), nf_error_db = nf_db - ip_nf_db (locked row model_nf); ip1db_dbm (row ip1db),
each block's own 1 dB point referred to the input and the older 1/P sum of them,
ip1db_sum_dbm; the blocks' noise figures and available
gains; gain_db, gain_lg_db and step_db of the model and the whole IP; imbalance_db and
imbalance_deg; gain_cN_db (model) and ip_gain_cN_db (whole IP .ac) at every code, corner's
own condition; the trim on the model: gain_tester_lo_db / _hi_db, code, gain_trimmed_db;
the same procedure on the whole IP's .ac readings: ip_code; pick_error_codes = code -
ip_code; gain_error_max_db, the model's largest gain error over the codes; the whole IP's
DC levels vdc_outp_v, vdc_outn_v, vdc_rfin_v and its supply current idd_ma (code 8, high
gain, no signal). Bench modelnf prints the same nf_db and the blocks' noise figures and
available gains, from the same pad, core and balun runs.
Bench ip1dbcheck prints ip1db_dbm, its parts and ip1db_sum_dbm (the model's), ip_ip1db_dbm
(the whole IP's) and ip1db_error_db = ip1db_dbm - ip_ip1db_dbm, and the phase change at
each one's 1 dB point, ip1db_ampm_deg (the sum of the blocks') and ip_ip1db_ampm_deg: the
model's AM-PM is printed only here, beside the whole IP's, which it does not match (R-16).
Codes and modes are set by `alter` on the pins' sources, with no reset (ngspice solves each
analysis's operating point from cold all the same).

Each ngspice run that fails, each record that is missing or garbled, and each step set that
does not bracket a block's compression fails the bench with exit 1 and no figure printed.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from pomna import model, rf, trim
from pomna.measure import MeasureError, format_figures, require_env
from pomna.raw import RawError, read_plot
from pomna.trimbench import (OPTRAN_NOTE, SPARSE, TESTER_TEMP_C, TESTER_VDD, _run, deck_text,
                             pins, run_settled)

F_HZ = rf.F_REF_HZ
W = 2.0 * math.pi * F_HZ
TOP = Path("ip/pomna.sp")
TOP_PORTS = "rfin outp outn hg t3 t2 t1 t0 vdd vss"
SPLIT_PORTS = "rfin out bin outp outn hg t3 t2 t1 t0 vdd vss"
NOMINAL = 8
DC_BLOCK_F = 1e-9            # in series with an inductive Thevenin source, as the pad's
R_PORT = 50.0                # the reference of the S-parameter port on the core's out

# the stepped transients: each step is (level, cycles), the level in dBm of the
# source's available power at the IP's input; each step's gain comes from its last
# MEASURE_CYCLES cycles. The tanks (loaded Q about 3) settle in about a cycle, but the
# core's compression also deepens while a tone stays on, by about 0.1 dB at -30 dBm with a
# time constant of about 9 cycles (its cause, likely a bias network that self-biases, is
# not traced here), so that a reading follows the steps' timing. The steps are long enough
# for that to settle (24 cycles after the jump from the reference, 14 for each 2 dB after
# it), and the core steps through the same plan, referred to its input, as the whole IP
# does in its check (bench ip1dbcheck). The first step, 13 dB or more under the chain's
# 1 dB point, is the small-signal reference (the tone starts from rest); the last lies
# past each block's own 1 dB point at every corner (-23 to -25 dBm).
PLAN = ((-40.0, 10), (-31.0, 24), (-29.0, 14), (-27.0, 14), (-25.0, 14), (-23.0, 14),
        (-21.0, 14))
# the balun's compression does not drift while the tone stays on (its curve through PLAN
# with 6-cycle steps lies within 0.006 dB of the one with PLAN's timing up to -25 dBm and
# within 0.014 dB at -21 dBm, tt): it steps through PLAN's levels, 6 cycles a step
BALUN_STEP_CYCLES = 6
# the pad alone: linear far past the chain's levels; its ESD diodes compress near +14 dBm
PAD_PLAN = ((-10.0, 10), (0.0, 6), (4.0, 6), (8.0, 6), (11.0, 6), (14.0, 6), (17.0, 6),
            (20.0, 6))
MEASURE_CYCLES = 2
# trapezoidal integration at 8 ps a step at most. Gear damps the core's tanks by an amount
# that follows the level (at 8 ps 0.13 dB at small signal and 0.05 dB at the core's 1 dB
# point, so that no first-step reference takes it out; F49 took 4 ps for it); trap at 8
# ps leaves the core's curve within 0.009 dB of gear's at 4 ps, in 40% fewer time points
TRAN_METHOD = "trap"
TRAN_MAX_STEP = 8e-12
# every operating point of the IP: no first direct Newton try (from cold it fails on this
# circuit, after 100 iterations), and gmin stepping with up to 200 iterations a step
# (ngspice's 50 let it fail at ss_cold, code 0, in the core's run; source stepping failed
# as well, and ngspice's transient op, which it falls back on, left the bias unsettled:
# vb1 1.3 mV low, the gain 0.12 dB low). A run of the IP whose log shows the transient op
# fails (OPTRAN_NOTE).
COLD_OP = "option noopiter itl2=200\n"


def _top_split(text: str) -> str:
    """ip/pomna.sp with the balun's input on its own port `bin` (subcircuit pomna_blocks)."""
    lines, out, seen = text.splitlines(), [], {"subckt": 0, "xbal": 0, "ends": 0}
    for i, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            if " ".join(words[1:]) != f"pomna {TOP_PORTS}":
                raise MeasureError(f"{TOP}: unexpected subcircuit line: {line}")
            line, seen["subckt"] = f".subckt pomna_blocks {SPLIT_PORTS}", seen["subckt"] + 1
        elif words[:1] == ["xbal"]:
            if words[1] != "out" or (i + 1 < len(lines) and lines[i + 1].startswith("+")):
                raise MeasureError(f"{TOP}: the balun's line is not `xbal out ...`: {line}")
            line, seen["xbal"] = " ".join(["xbal", "bin"] + words[2:]), seen["xbal"] + 1
        elif words[:1] == [".ends"]:
            line, seen["ends"] = ".ends pomna_blocks", seen["ends"] + 1
        out.append(line)
    if any(n != 1 for n in seen.values()):
        raise MeasureError(f"{TOP}: expected one subcircuit with one balun, found {seen}")
    return "* generated by pomna.modelbench from ip/pomna.sp: the balun's input on `bin`\n" \
        + "\n".join(out) + "\n"


class Cond:
    """A run's condition: the corner's own, or the tester's (27 C, 1.2 V)."""

    def __init__(self, tester: bool):
        self.tester = tester
        self.tag = "_t" if tester else ""
        self.vdd = TESTER_VDD if tester else float(os.environ["SIGNOFF_VDD"])
        self.temp_c = TESTER_TEMP_C if tester else float(os.environ["SIGNOFF_TEMP"])


def _deck(folder: Path, title: str, cond: Cond, body: str, control: str,
          ip: str = "blocks") -> str:
    """A run deck (pomna.trimbench.deck_text) with `ip`: "blocks" (the surroundings and
    the top with the balun's input on bin), "whole" (benches/harness.sp: the whole IP on
    its pad) or "pad" (the pad alone on vdd)."""
    parts = {
        "blocks": (f".include benches/surroundings.sp\n.include {folder / 'pomna_blocks.sp'}\n"
                   f"xdut rfin out bin outp outn hg t3 t2 t1 t0 vdd 0 pomna_blocks\n"),
        "whole": ".include benches/harness.sp\n",
        "pad": ".include benches/rf_pad.sp\nvsup vdd 0 {vdd}\n",
    }
    return deck_text(title, cond.tester, parts[ip], body, control)


def _reactance(a: str, b: str, x: float, name: str) -> str:
    """Reactance x at 4 GHz from node a to node b: a capacitor (x < 0), or an inductor and
    a 1 nF DC block (x >= 0)."""
    if x < 0.0:
        return f"c{name} {a} {b} {-1.0 / (W * x)!r}\n"
    return (f"l{name} {a} {name}_b {(x + 1.0 / (W * DC_BLOCK_F)) / W!r}\n"
            f"c{name}b {name}_b {b} {DC_BLOCK_F!r}\n")


def _series(a: str, b: str, z: complex, name: str) -> str:
    """Impedance z at 4 GHz from node a to node b: a resistor r<name>, then Im z
    (_reactance) from its inner node <name>_a."""
    if not z.real > 0.0:
        raise MeasureError(f"{name}: an impedance with Re Z > 0 is needed, got {z:.4g} ohm")
    return f"r{name} {a} {name}_a {z.real!r}\n" + _reactance(f"{name}_a", b, z.imag, name)


def _thevenin(emf: str, node: str, z: complex) -> str:
    """A source of impedance z into `node` from the EMF node: its resistor is rsrc (whose
    noise is the source's), its inner node src_a."""
    return _series(emf, node, z, "src")


BIN_DC = "* a DC path for the balun's AC-coupled input when nothing drives it (noiseless)\n" \
         "rbin bin 0 1meg noisy=0\n"


def _ac_z(case: str, out: str) -> str:
    """.ac with the source on, then with the 1 A probe on instead, at 4 GHz."""
    ac = f"ac lin 1 {F_HZ!r} {F_HZ!r}\n"
    return (f"alter vs acmag = 1\nalter izp acmag = 0\n{ac}let vs_ = v(vs)\n"
            f"let vo_ = v({out})\nlet va_ = v(src_a)\nlet vi_ = v(vin)\n"
            f"write {case}_ac.raw vs_ vo_ va_ vi_\n"
            f"alter vs acmag = 0\nalter izp acmag = 1\n{ac}let zo_ = v({out})\n"
            f"write {case}_z.raw zo_\n")


def _noise(case: str, out: str) -> str:
    return (f"noise v({out}) vs lin 1 {F_HZ!r} {F_HZ!r} 1\nsetplot noise1\n"
            f"write {case}_noise.raw onoise_spectrum onoise_rsrc\n")


def _block_f(folder: Path, case: str, cond: Cond) -> float:
    p = read_plot(folder / f"{case}_noise.raw", "Noise Spectral Density Curves")
    return model.noise_factor(float(np.real(p.vec("onoise_spectrum")[0])),
                              float(np.real(p.vec("onoise_rsrc")[0])), cond.temp_c + 273.15)


def _ac(folder: Path, case: str) -> dict:
    p = read_plot(folder / f"{case}_ac.raw", "AC Analysis")
    res = {k: complex(p.vec(k)[0]) for k in ("vs_", "vo_", "va_", "vi_")}
    res["z"] = complex(read_plot(folder / f"{case}_z.raw", "AC Analysis").vec("zo_")[0])
    return res


def run_pad(folder: Path, cond: Cond) -> dict:
    """The 50 ohm source and the pad, open at its output vin."""
    body = ("* the 50 ohm source and the pad, open at its output vin; the 1 A probe there\n"
            "vs vs 0 dc 0 ac 1\n" + _series("vs", "port", complex(model.R_SOURCE, 0.0), "src")
            + "xpad port vin vdd 0 rf_pad\nizp 0 vin dc 0 ac 0\n")
    case = f"pad{cond.tag}"
    control = ("" if cond.tester else _noise(case, "vin")) + _ac_z(case, "vin")
    _run(folder, case, _deck(folder, "model: pad block", cond,
                             ("" if cond.tester else SPARSE) + body, control, ip="pad"))
    r = _ac(folder, case)
    res = {"h": r["vo_"] / (r["vs_"] / 2.0), "z": r["z"]}     # against V_inc = EMF / 2
    if not cond.tester:
        res["f"] = _block_f(folder, case, cond)
    return res


def open_two_port(z, r: float, z_series: complex, z_block: complex):
    """From the Z-parameters z (2 x 2, ohm) of a two-port driven at port 1 by a source of
    resistance r: its Thevenin gain to port 2 (V_oc / EMF), the Thevenin impedance inside
    port 2 less z_block (in series there), and the input impedance at port 1, port 2 open,
    less z_series (in series there):

        Z21 / (Z11 + r),  Z22 - Z12 Z21 / (Z11 + r) - z_block,  Z11 - z_series"""
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise MeasureError(f"a two-port needs four finite Z-parameters, got {z.tolist()}")
    loop = z[0, 0] + r
    if abs(loop) == 0.0:
        raise MeasureError("the source and port 1 add up to 0 ohm")
    return (complex(z[1, 0] / loop), complex(z[1, 1] - z[0, 1] * z[1, 0] / loop - z_block),
            complex(z[0, 0] - z_series))


def run_core(folder: Path, cond: Cond, z_pad: complex, cases, noise: bool) -> dict:
    """The pad's Thevenin source into rfin, open at out: noise at code 8 (if asked); then,
    in a run of its own (KLU), one S-parameter analysis at each (code, hg), port 1 the
    Thevenin source (its resistance the port's reference R, its reactance jX in series
    outside), port 2 on out behind a 1 nF DC block. From the two-port's Z-parameters,
    port 2 open:

        H_core = Z21 / (Z11 + R),  Z_core = Z22 - Z12 Z21 / (Z11 + R) - 1 / (j w 1 nF),
        the core's input impedance at rfin Z11 - jX

    (one operating point a case, where an .ac and a probe's .ac took two)."""
    body = ("* the pad's Thevenin source into rfin, open at out\n"
            "vs vs 0 dc 0 ac 1\n" + _thevenin("vs", "vin", z_pad) + "vjin vin rfin dc 0\n"
            + BIN_DC)
    case = f"core{cond.tag}"
    if noise:
        control = COLD_OP + pins(NOMINAL, 1, cond.vdd) + _noise(case, "out")
        run_settled(folder, f"{case}_noise", _deck(folder, "model: core block, noise", cond,
                                               body, control))
    body = ("* port 1: the pad's Thevenin source into rfin; port 2 on out behind a DC block\n"
            f"vs src_a 0 dc 0 portnum 1 z0 {z_pad.real!r}\n"
            + _reactance("src_a", "vin", z_pad.imag, "src") + "vjin vin rfin dc 0\n"
            f"vpz pz 0 dc 0 portnum 2 z0 {R_PORT!r}\ncpz pz out {DC_BLOCK_F!r}\n" + BIN_DC)
    control = COLD_OP
    for code, hg in cases:
        control += (pins(code, hg, cond.vdd) + f"sp lin 1 {F_HZ!r} {F_HZ!r}\n"
                    f"write {case}_{hg}_{code}_sp.raw z_1_1 z_1_2 z_2_1 z_2_2\n")
    run_settled(folder, case, _deck(folder, "model: core block", cond, body, control))
    res = {"core": {}, "z_in": {}}
    for code, hg in cases:
        p = read_plot(folder / f"{case}_{hg}_{code}_sp.raw", "SP Analysis")
        z = [[complex(p.vec(f"z_{i}_{j}")[0]) for j in (1, 2)] for i in (1, 2)]
        h, z_out, z_in = open_two_port(z, z_pad.real, 1j * z_pad.imag,
                                       1.0 / (1j * W * DC_BLOCK_F))
        res["core"][(code, hg)] = model.Core(h, z_out)
        res["z_in"][(code, hg)] = z_in
    if noise:
        res["f"] = _block_f(folder, case, cond)
    return res


def run_balun(folder: Path, cond: Cond, z_core: complex, noise: bool, ac: bool = True) -> dict:
    """The core's Thevenin source into bin, the squarer's input pair on outp/outn."""
    body = ("* the core's Thevenin source into bin; the squarer's input pair on outp/outn\n"
            "vs vs 0 dc 0 ac 1\n" + _thevenin("vs", "vin", z_core)
            + "vjin vin bin dc 0\n" + BIN_DC)
    case = f"balun{cond.tag}"
    control = COLD_OP + (_noise(case, "outp,outn") if noise else "")
    if ac:
        control += (f"ac lin 1 {F_HZ!r} {F_HZ!r}\nlet vs_ = v(vs)\nlet va_ = v(src_a)\n"
                    f"let vi_ = v(vin)\nlet vp_ = v(outp)\nlet vn_ = v(outn)\n"
                    f"write {case}_ac.raw vs_ va_ vi_ vp_ vn_\n")
    run_settled(folder, case, _deck(folder, "model: balun block", cond,
                                body, control))
    res = {}
    if ac:
        p = read_plot(folder / f"{case}_ac.raw", "AC Analysis")
        v = {k: complex(p.vec(k)[0]) for k in ("vs_", "va_", "vi_", "vp_", "vn_")}
        i_in = (v["vs_"] - v["va_"]) / z_core.real          # the current through rsrc
        res["balun"] = model.Balun(a=(v["vp_"] - v["vn_"]) / v["vi_"], z_in=v["vi_"] / i_in,
                                   ratio=v["vp_"] / v["vn_"])
        res["h_th"] = (v["vp_"] - v["vn_"]) / v["vs_"]
    if noise:
        res["f"] = _block_f(folder, case, cond)
    return res


def run_ip(folder: Path, cond: Cond, cases) -> dict:
    """The whole IP on its pad: .noise and the operating point at code 8 (corner's
    condition), then, in a run of its own (KLU), .ac at each case."""
    body = "vs vs 0 dc 0 ac 1\nrsrc vs port 50\n"
    case = f"ip{cond.tag}"
    if not cond.tester:
        control = (COLD_OP + f"alterparam hg=1\nalterparam code={NOMINAL}\nreset\n"
                   + _noise(case, "outp,outn")
                   + f"op\nlet outp_ = v(outp)\nlet outn_ = v(outn)\n"
                   f"let rfin_ = v(rfin)\nlet idd_ = -i(vsup)\n"
                   f"write {case}_op.raw outp_ outn_ rfin_ idd_\n")
        run_settled(folder, f"{case}_noise", _deck(folder, "model: the whole IP, noise", cond,
                                               body, control, ip="whole"))
    control = COLD_OP
    for code, hg in cases:
        control += (pins(code, hg, cond.vdd) + f"ac lin 1 {F_HZ!r} {F_HZ!r}\nlet vs_ = v(vs)\n"
                    f"let vp_ = v(outp)\nlet vn_ = v(outn)\nwrite {case}_{hg}_{code}.raw "
                    f"vs_ vp_ vn_\n")
    run_settled(folder, case, _deck(folder, "model: the whole IP", cond, body, control,
                                ip="whole"))
    gains = {}
    for code, hg in cases:
        p = read_plot(folder / f"{case}_{hg}_{code}.raw", "AC Analysis")
        gains[(code, hg)] = float(rf.gain_db(p.vec("vp_"), p.vec("vn_"), p.vec("vs_"))[0])
    res = {"gain": gains}
    if not cond.tester:
        p = read_plot(folder / f"{case}_noise.raw", "Noise Spectral Density Curves")
        res["nf_db"] = float(rf.noise_figure_db(p.vec("onoise_spectrum"), p.vec("onoise_rsrc"),
                                                cond.temp_c + 273.15)[0])
        p = read_plot(folder / f"{case}_op.raw", "Operating Point")
        res["op"] = {k: float(np.real(p.vec(k)[0])) for k in ("outp_", "outn_", "rfin_", "idd_")}
    return res


def step_times(cycles) -> list[float]:
    """End time of each step, the steps `cycles` long (the tone starts from rest)."""
    if len(cycles) < 1 or any(c < MEASURE_CYCLES + 1 for c in cycles):
        raise MeasureError(f"each step needs at least {MEASURE_CYCLES + 1} cycles: {cycles}")
    period, ends, t = 1.0 / F_HZ, [], 0.0
    for c in cycles:
        t += c * period
        ends.append(t)
    return ends


def stepped_source(emf_node: str, amplitudes, cycles) -> str:
    """Series sine sources, each starting at a step's start in phase with the others, so
    that the EMF's amplitude steps through `amplitudes`, each step `cycles` long; the
    first also carries ac 1."""
    if len(amplitudes) != len(cycles):
        raise MeasureError("one length a step")
    ends, lines, lower = step_times(cycles), [], "0"
    for k, a in enumerate(amplitudes):
        step = a - (amplitudes[k - 1] if k else 0.0)
        start = ends[k - 1] if k else 0.0
        upper = emf_node if k == len(amplitudes) - 1 else f"st{k}"
        ac = " ac 1" if k == 0 else ""
        lines.append(f"vst{k} {upper} {lower} dc 0{ac} sin(0 {step!r} {F_HZ!r} {start!r} 0 0)")
        lower = upper
    return "\n".join(lines) + "\n"


def step_gains(time, v_in, v_out, cycles, scale: float) -> tuple[list, list]:
    """Each step's input amplitude (scale times the source's tone) and complex gain, from
    the step's last MEASURE_CYCLES cycles."""
    time, v_in, v_out = (np.real(np.asarray(x)).astype(float) for x in (time, v_in, v_out))
    period, levels, gains = 1.0 / F_HZ, [], []
    for end in step_times(cycles):
        keep = (time >= end - (MEASURE_CYCLES + 2.5) * period) & (time <= end + 1e-15)
        x_in = rf.tone_phasor(time[keep], v_in[keep], F_HZ, MEASURE_CYCLES)
        x_out = rf.tone_phasor(time[keep], v_out[keep], F_HZ, MEASURE_CYCLES)
        if x_in == 0:
            raise MeasureError("a step's source tone is zero")
        levels.append(scale * abs(x_in))
        gains.append(x_out / (scale * x_in))
    return levels, gains


def _tran_control(name: str, cycles, out: str, cold_op: str) -> str:
    save = " ".join(f"v({n})" for n in ["vs"] + out.split(","))
    return (f"{cold_op}save {save}\ntran 1p {step_times(cycles)[-1]!r} 0 {TRAN_MAX_STEP!r}\n"
            f"let vs_ = v(vs)\nlet vo_ = v({out})\nwrite {name}.raw vs_ vo_\n")


TRAN_OPTIONS = f"* the transient's integration (see TRAN_METHOD)\n.option method={TRAN_METHOD}\n"


def run_tran(folder: Path, block: str, small_gain: float, steps, body_rest: str, out: str,
             incident: bool, ip: str) -> model.Curve:
    """One stepped transient through `steps`, (input amplitude, cycles) each: the incident
    wave's amplitude for the pad and the whole IP, the Thevenin EMF's otherwise. Returns
    the block's curve, whose first step must lie within 0.2 dB of small_gain (its AC gain)."""
    scale = 0.5 if incident else 1.0                  # input amplitude per volt of EMF
    amplitudes, cycles = [a / scale for a, _ in steps], [c for _, c in steps]
    body = TRAN_OPTIONS + stepped_source("vs", amplitudes, cycles) + body_rest
    name = f"tran_{block}"
    run = _run if ip == "pad" else run_settled
    run(folder, name, _deck(folder, f"model: {block} compression", Cond(False), body,
                            _tran_control(name, cycles, out, "" if ip == "pad" else COLD_OP),
                            ip=ip))
    pt = read_plot(folder / f"{name}.raw", "Transient Analysis")
    levels, gains = step_gains(pt.vec("time"), pt.vec("vs_"), pt.vec("vo_"), cycles, scale)
    (folder / f"{name}_steps.txt").write_text(
        "".join(f"{a!r} {g.real!r} {g.imag!r}\n" for a, g in zip(levels, gains))
        + f"ac {small_gain!r}\n")
    curve = model.Curve(levels, gains)
    curve.check_small_signal(float(rf.db20(small_gain)))
    return curve


def _load(node: str, z: complex, name: str) -> str:
    """The next stage's small-signal input impedance at 4 GHz, from node to ground."""
    return _series(node, "0", z, name)


def plan(steps, gain: float) -> list[tuple[float, int]]:
    """(input amplitude, cycles) of each step of a plan, for a block whose input lies
    behind this small-signal gain from the incident wave at the IP's input."""
    return [(gain * model.dbm_amplitude(p), c) for p, c in steps]


def compression(folder: Path, chain: model.Chain, pad: dict, core: dict, bal: dict) -> dict:
    """The three blocks' stepped transients and the cascade of their curves."""
    z_in_core = core["z_in"][(NOMINAL, 1)]
    g_pad = abs(chain.h_pad * z_in_core / (z_in_core + pad["z"]))
    c_pad = run_tran(folder, "pad", g_pad, plan(PAD_PLAN, 1.0),
                     _series("vs", "port", complex(model.R_SOURCE, 0.0), "src")
                     + "xpad port rfin vdd 0 rf_pad\n" + _load("rfin", z_in_core, "ld")
                     + "rfdc rfin 0 1meg\n", "rfin", incident=True, ip="pad")
    c8 = chain.core[(NOMINAL, 1)]
    z_in_bal = chain.balun.z_in
    h_pad = abs(chain.h_pad)
    c_core = run_tran(folder, "core", abs(c8.h * z_in_bal / (z_in_bal + c8.z_out)),
                      plan(PLAN, h_pad),
                      _thevenin("vs", "rfin", pad["z"]) + _load("out", z_in_bal, "ld")
                      + BIN_DC, "out", incident=False, ip="blocks")
    balun_plan = [(p, c if k == 0 else BALUN_STEP_CYCLES) for k, (p, c) in enumerate(PLAN)]
    c_bal = run_tran(folder, "balun", abs(bal["h_th"]), plan(balun_plan, h_pad * abs(c8.h)),
                     _thevenin("vs", "bin", c8.z_out) + BIN_DC, "outp,outn", incident=False,
                     ip="blocks")
    p1db, ampm, parts = model.ip1db_dbm(chain, c_pad, c_core, c_bal, NOMINAL)
    return {
        "ip1db_dbm": p1db,
        "ip1db_sum_dbm": model.cascade_p1db_dbm(parts),
        "p1db_pad_dbm": parts[0],
        "p1db_core_dbm": parts[1],
        "p1db_balun_dbm": parts[2],
        "ip1db_ampm_deg": ampm,
    }


def whole_ip_compression(folder: Path, ac_gain: float) -> model.Curve:
    """The whole IP on its pad (benches/harness.sp), stepped through PLAN with PLAN's
    timing, the core's: its curve from the incident wave to outp - outn. ac_gain, which its
    first step must meet within 0.2 dB, is the model's (bench model holds it within 0.01 dB
    of the whole IP's .ac: gain_db, ip_gain_db)."""
    return run_tran(folder, "ip", ac_gain, plan(PLAN, 1.0), "rsrc vs port 50\n",
                    "outp,outn", incident=True, ip="whole")


def _small_signal(folder: Path, cases, noise: bool, balun_ac: bool = True):
    """The pad, core and balun runs at the corner's own condition, and their chain."""
    cond = Cond(False)
    pad = run_pad(folder, cond)
    core = run_core(folder, cond, pad["z"], cases, noise)
    z_core = core["core"][(NOMINAL, 1)].z_out
    bal = run_balun(folder, cond, z_core, noise, ac=balun_ac)
    chain = model.Chain(pad["h"], pad["z"], core["core"], bal.get("balun"))
    return cond, pad, core, bal, chain


def _tester(folder: Path) -> dict:
    """The tester's condition: the model's and the whole IP's gains at the tester's codes
    and the procedure's pick on each."""
    lo, hi = sorted(trim.TESTER_CODES)
    tcond = Cond(True)
    pad_t = run_pad(folder, tcond)
    core_t = run_core(folder, tcond, pad_t["z"], [(lo, 1), (hi, 1)], noise=False)
    bal_t = run_balun(folder, tcond, core_t["core"][(lo, 1)].z_out, noise=False)
    chain_t = model.Chain(pad_t["h"], pad_t["z"], core_t["core"], bal_t["balun"])
    ip_t = run_ip(folder, tcond, [(lo, 1), (hi, 1)])
    m_pick = model.tester_pick(chain_t.gain_db(lo), chain_t.gain_db(hi))
    ip_pick = model.tester_pick(ip_t["gain"][(lo, 1)], ip_t["gain"][(hi, 1)])
    return {
        "gain_tester_lo_db": chain_t.gain_db(lo),
        "gain_tester_hi_db": chain_t.gain_db(hi),
        "ip_gain_tester_lo_db": ip_t["gain"][(lo, 1)],
        "ip_gain_tester_hi_db": ip_t["gain"][(hi, 1)],
        "code": m_pick.code,
        "ip_code": ip_pick.code,
        "pick_error_codes": m_pick.code - ip_pick.code,
    }


def _noise_figures(chain: model.Chain, pad: dict, core: dict, bal: dict) -> dict:
    f_pad, f_core, f_bal = pad["f"], core["f"], bal["f"]
    g_av_pad, g_av_core = chain.available_gains()
    return {
        "nf_db": model.noise_figure_db(chain, f_pad, f_core, f_bal),
        "nf_pad_db": 10.0 * math.log10(f_pad),
        "nf_core_db": 10.0 * math.log10(f_core),
        "nf_balun_db": 10.0 * math.log10(f_bal),
        "gav_pad_db": 10.0 * math.log10(g_av_pad),
        "gav_core_db": 10.0 * math.log10(g_av_core),
    }


def bench_nf(folder: Path) -> dict:
    """Bench modelnf: the model's noise figure at 4 GHz, no transient, no trim."""
    (folder / "pomna_blocks.sp").write_text(_top_split(TOP.read_text()))
    _, pad, core, bal, chain = _small_signal(folder, [(NOMINAL, 1)], noise=True,
                                             balun_ac=False)
    return _noise_figures(chain, pad, core, bal)


def bench_check(folder: Path) -> dict:
    """Bench ip1dbcheck: the model's compression (its runs at code 8, high gain, as in bench
    model) against one stepped transient of the whole IP with the same steps."""
    (folder / "pomna_blocks.sp").write_text(_top_split(TOP.read_text()))
    _, pad, core, bal, chain = _small_signal(folder, [(NOMINAL, 1)], noise=False)
    figures = compression(folder, chain, pad, core, bal)
    whole = whole_ip_compression(folder, abs(chain.gain(NOMINAL, 1)))
    a = model.compression_amplitude(whole)
    figures["ip_ip1db_dbm"] = model.amplitude_dbm(a)
    figures["ip_ip1db_ampm_deg"] = whole.at(a)[1]
    figures["ip1db_error_db"] = figures["ip1db_dbm"] - figures["ip_ip1db_dbm"]
    return figures


def bench(folder: Path) -> dict:
    """Bench model: every run and figure."""
    (folder / "pomna_blocks.sp").write_text(_top_split(TOP.read_text()))
    corner_cases = [(c, 1) for c in trim.CODES] + [(NOMINAL, 0)]
    cond, pad, core, bal, chain = _small_signal(folder, corner_cases, noise=True)
    ip = run_ip(folder, cond, corner_cases)
    tester = _tester(folder)
    comp = compression(folder, chain, pad, core, bal)
    comp.pop("ip1db_ampm_deg")              # printed by bench ip1dbcheck alone
    noise = _noise_figures(chain, pad, core, bal)
    imb_db, imb_deg = chain.imbalance()

    figures = {
        "nf_error_db": noise["nf_db"] - ip["nf_db"],
        "nf_db": noise["nf_db"],
        "ip_nf_db": ip["nf_db"],
        **comp,
        **{k: v for k, v in noise.items() if k != "nf_db"},
        "gain_db": chain.gain_db(NOMINAL, 1),
        "ip_gain_db": ip["gain"][(NOMINAL, 1)],
        "gain_lg_db": chain.gain_db(NOMINAL, 0),
        "ip_gain_lg_db": ip["gain"][(NOMINAL, 0)],
        "step_db": chain.gain_db(NOMINAL, 1) - chain.gain_db(NOMINAL, 0),
        "ip_step_db": ip["gain"][(NOMINAL, 1)] - ip["gain"][(NOMINAL, 0)],
        "imbalance_db": imb_db,
        "imbalance_deg": imb_deg,
        **{k: tester[k] for k in ("gain_tester_lo_db", "gain_tester_hi_db",
                                  "ip_gain_tester_lo_db", "ip_gain_tester_hi_db", "code")},
        "gain_trimmed_db": chain.gain_db(tester["code"], 1),
        "ip_code": tester["ip_code"],
        "pick_error_codes": tester["pick_error_codes"],
        "vdc_outp_v": ip["op"]["outp_"],
        "vdc_outn_v": ip["op"]["outn_"],
        "vdc_rfin_v": ip["op"]["rfin_"],
        "idd_ma": 1e3 * ip["op"]["idd_"],
        "gain_error_max_db": max(abs(chain.gain_db(c, 1) - ip["gain"][(c, 1)])
                                 for c in trim.CODES),
    }
    for c in trim.CODES:
        figures[f"gain_c{c}_db"] = chain.gain_db(c, 1)
        figures[f"ip_gain_c{c}_db"] = ip["gain"][(c, 1)]
    return figures


MODES = {"": bench, "nf": bench_nf, "check": bench_check}


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1 or (args and args[0] not in MODES):
        print("usage: python3 -m pomna.modelbench [nf | check]", file=sys.stderr)
        return 2
    try:
        require_env("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                    "SIGNOFF_VDD")
        run = MODES[args[0] if args else ""]
        lines = format_figures(run(Path(os.environ["SIGNOFF_DIR"])))
    except (MeasureError, RawError, rf.RfError, model.ModelError, trim.TrimError,
            ValueError, OSError) as exc:
        print(f"modelbench: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
