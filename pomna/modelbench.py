"""The model bench: the blocks' runs that give pomna.model its parameters, the cascade,
the whole IP's figures beside it, and the trim procedure run on the model.

    python3 -m pomna.modelbench        bench `model` (a command bench, once per corner)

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
  core     the pad's Thevenin source into rfin, open at out: .noise (code 8, high gain),
           .ac and Z at every code in high gain and at code 8 in low gain
  balun    the core's Thevenin source (code 8, high gain) into bin, the squarer as load:
           .noise, .ac (A_bal, Z_in, outp / outn)
  ip       the whole IP (benches/harness.sp): .noise and the operating point at code 8,
           .ac at every code and at code 8 in low gain
  the same pad, core (tester codes), balun and ip .ac runs at the tester's condition
           (27 C, 1.2 V, the corner's process)
  tran_pad, tran_core, tran_balun
           one stepped-amplitude 4 GHz transient a block (9 steps, 3 dB apart), its
           source the one of its .ac run, its load the next stage's small-signal input
           impedance (the pad on the core's, the core on the balun's) or, for the balun,
           the squarer's pair itself, after an .ac at the same point for the block's
           small-signal gain; the pad's run holds the pad alone

Figures: nf_db (the model's NF at 4 GHz, code 8, high gain), ip_nf_db (the whole IP's),
nf_error_db = nf_db - ip_nf_db (locked row model_nf); ip1db_dbm (row ip1db) and each
block's part; the blocks' noise figures and available gains; gain_db, gain_lg_db and
step_db of the model and the whole IP; imbalance_db and imbalance_deg; gain_cN_db (model)
and ip_gain_cN_db (whole IP .ac) at every code, corner's own condition; the trim on the
model: gain_tester_lo_db / _hi_db, code, gain_trimmed_db; the same procedure on the whole
IP's .ac readings: ip_code; pick_error_codes = code - ip_code; gain_error_max_db, the
model's largest gain error over the codes; the whole IP's DC levels vdc_outp_v,
vdc_outn_v, vdc_rfin_v and its supply current idd_ma (code 8, high gain, no signal).
Codes and modes are set by `alter` on the pins' sources (no reset: each operating point
starts from the last).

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
from pomna.trimbench import TESTER_TEMP_C, TESTER_VDD, _run, deck_text

F_HZ = rf.F_REF_HZ
W = 2.0 * math.pi * F_HZ
TOP = Path("ip/pomna.sp")
TOP_PORTS = "rfin outp outn hg t3 t2 t1 t0 vdd vss"
SPLIT_PORTS = "rfin out bin outp outn hg t3 t2 t1 t0 vdd vss"
NOMINAL = 8
DC_BLOCK_F = 1e-9            # in series with an inductive Thevenin source, as the pad's

# the stepped transients: 9 steps 3 dB apart (24 dB), the first 12 cycles long (it starts
# from rest), the rest 8; each step's gain from its last 3 cycles, after 5 cycles in which
# the tanks (loaded Q about 3, a time constant of about a cycle) settle; the output
# amplitude that the block's AC gain would give at the last step (TOP_V, volts peak) lies
# well past where each block clips (pad: the ESD diodes; core: M1's input and M2's drain;
# balun: its loads), so that the steps bracket the 1 dB point at every corner
STEPS = 9
STEP_DB = 3.0
FIRST_CYCLES, STEP_CYCLES, MEASURE_CYCLES = 12, 8, 3
TOP_V = {"pad": 2.0, "core": 0.8, "balun": 1.6}
TRAN_MAX_STEP = 4e-12        # as the tone bench: at 12 ps gear damps the tanks by 0.3 dB (F49)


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


def _series(a: str, b: str, z: complex, name: str) -> str:
    """Impedance z at 4 GHz from node a to node b: a resistor, then a capacitor, or an
    inductor and a 1 nF DC block, for Im z. The resistor is r<name>."""
    if not z.real > 0.0:
        raise MeasureError(f"{name}: an impedance with Re Z > 0 is needed, got {z:.4g} ohm")
    lines = [f"r{name} {a} {name}_a {z.real!r}"]
    if z.imag < 0.0:
        lines.append(f"c{name} {name}_a {b} {-1.0 / (W * z.imag)!r}")
    else:
        lines.append(f"l{name} {name}_a {name}_b {(z.imag + 1.0 / (W * DC_BLOCK_F)) / W!r}")
        lines.append(f"c{name}b {name}_b {b} {DC_BLOCK_F!r}")
    return "\n".join(lines) + "\n"


def _thevenin(emf: str, node: str, z: complex) -> str:
    """A source of impedance z into `node` from the EMF node: its resistor is rsrc (whose
    noise is the source's), its inner node src_a."""
    return _series(emf, node, z, "src")


BIN_DC = "* a DC path for the balun's AC-coupled input when nothing drives it (noiseless)\n" \
         "rbin bin 0 1meg noisy=0\n"


def _pins(code: int, hg: int, vdd: float) -> str:
    """The pins' sources set to a code and mode (alter: no reset, the op starts warm)."""
    bits = [(code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1]
    return "".join(f"alter vt{3 - i} dc = {vdd * b!r}\n" for i, b in enumerate(bits)) \
        + f"alter vhg dc = {vdd * hg!r}\n"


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
    _run(folder, case, _deck(folder, "model: pad block", cond, body, control, ip="pad"))
    r = _ac(folder, case)
    res = {"h": r["vo_"] / (r["vs_"] / 2.0), "z": r["z"]}     # against V_inc = EMF / 2
    if not cond.tester:
        res["f"] = _block_f(folder, case, cond)
    return res


def run_core(folder: Path, cond: Cond, z_pad: complex, cases) -> dict:
    """The pad's Thevenin source into rfin, open at out: noise at code 8, then .ac and the
    probe at each (code, hg). Also the core's input impedance at rfin at each case."""
    body = ("* the pad's Thevenin source into rfin, open at out; the 1 A probe on out\n"
            "vs vs 0 dc 0 ac 1\n" + _thevenin("vs", "vin", z_pad)
            + "vjin vin rfin dc 0\nizp 0 out dc 0 ac 0\n" + BIN_DC)
    case = f"core{cond.tag}"
    control = "" if cond.tester else _pins(NOMINAL, 1, cond.vdd) + _noise(case, "out")
    for code, hg in cases:
        control += _pins(code, hg, cond.vdd) + _ac_z(f"{case}_{hg}_{code}", "out")
    _run(folder, case, _deck(folder, "model: core block", cond, body, control))
    res = {"core": {}, "z_in": {}}
    for code, hg in cases:
        r = _ac(folder, f"{case}_{hg}_{code}")
        res["core"][(code, hg)] = model.Core(r["vo_"] / r["vs_"], r["z"])
        res["z_in"][(code, hg)] = r["vi_"] / ((r["vs_"] - r["va_"]) / z_pad.real)
    if not cond.tester:
        res["f"] = _block_f(folder, case, cond)
    return res


def run_balun(folder: Path, cond: Cond, z_core: complex) -> dict:
    """The core's Thevenin source into bin, the squarer's input pair on outp/outn."""
    body = ("* the core's Thevenin source into bin; the squarer's input pair on outp/outn\n"
            "vs vs 0 dc 0 ac 1\n" + _thevenin("vs", "vin", z_core)
            + "vjin vin bin dc 0\n" + BIN_DC)
    case = f"balun{cond.tag}"
    control = "" if cond.tester else _noise(case, "outp,outn")
    control += (f"ac lin 1 {F_HZ!r} {F_HZ!r}\nlet vs_ = v(vs)\nlet va_ = v(src_a)\n"
                f"let vi_ = v(vin)\nlet vp_ = v(outp)\nlet vn_ = v(outn)\n"
                f"write {case}_ac.raw vs_ va_ vi_ vp_ vn_\n")
    _run(folder, case, _deck(folder, "model: balun block", cond, body, control))
    p = read_plot(folder / f"{case}_ac.raw", "AC Analysis")
    v = {k: complex(p.vec(k)[0]) for k in ("vs_", "va_", "vi_", "vp_", "vn_")}
    i_in = (v["vs_"] - v["va_"]) / z_core.real          # the current through rsrc
    res = {"balun": model.Balun(a=(v["vp_"] - v["vn_"]) / v["vi_"], z_in=v["vi_"] / i_in,
                                ratio=v["vp_"] / v["vn_"]),
           "h_th": (v["vp_"] - v["vn_"]) / v["vs_"]}
    if not cond.tester:
        res["f"] = _block_f(folder, case, cond)
    return res


def run_ip(folder: Path, cond: Cond, cases) -> dict:
    """The whole IP on its pad: .noise at code 8 (corner's condition), .ac at each case."""
    body = "vs vs 0 dc 0 ac 1\nrsrc vs port 50\n"
    case = f"ip{cond.tag}"
    control = "" if cond.tester else (f"alterparam hg=1\nalterparam code={NOMINAL}\nreset\n"
                                      + _noise(case, "outp,outn")
                                      + f"op\nlet outp_ = v(outp)\nlet outn_ = v(outn)\n"
                                      f"let rfin_ = v(rfin)\nlet idd_ = -i(vsup)\n"
                                      f"write {case}_op.raw outp_ outn_ rfin_ idd_\n")
    for code, hg in cases:
        control += (_pins(code, hg, cond.vdd) + f"ac lin 1 {F_HZ!r} {F_HZ!r}\nlet vs_ = v(vs)\n"
                    f"let vp_ = v(outp)\nlet vn_ = v(outn)\nwrite {case}_{hg}_{code}.raw "
                    f"vs_ vp_ vn_\n")
    _run(folder, case, _deck(folder, "model: the whole IP", cond, body, control, ip="whole"))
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


def _step_times() -> list[float]:
    """End time of each step."""
    period, ends, t = 1.0 / F_HZ, [], 0.0
    for k in range(STEPS):
        t += (FIRST_CYCLES if k == 0 else STEP_CYCLES) * period
        ends.append(t)
    return ends


def _stepped_source(emf_node: str, amplitudes) -> str:
    """Series sine sources, each starting at a step's start in phase with the others, so
    that the EMF's amplitude steps through `amplitudes`; the first also carries ac 1."""
    ends, lines, lower = _step_times(), [], "0"
    for k, a in enumerate(amplitudes):
        step = a - (amplitudes[k - 1] if k else 0.0)
        start = ends[k - 1] if k else 0.0
        upper = emf_node if k == STEPS - 1 else f"st{k}"
        ac = " ac 1" if k == 0 else ""
        lines.append(f"vst{k} {upper} {lower} dc 0{ac} sin(0 {step!r} {F_HZ!r} {start!r} 0 0)")
        lower = upper
    return "\n".join(lines) + "\n"


def run_tran(folder: Path, block: str, small_gain: float, body_rest: str, out: str,
             incident: bool, ip: str) -> float:
    """One stepped transient; returns the block's input amplitude at 1 dB compression
    (the incident wave's for the pad, the Thevenin EMF's otherwise)."""
    scale = 0.5 if incident else 1.0                  # input amplitude per volt of EMF
    top_in = TOP_V[block] / small_gain                # input amplitude at the last step
    inputs = [top_in * 10.0 ** (-STEP_DB * (STEPS - 1 - k) / 20.0) for k in range(STEPS)]
    body = _stepped_source("vs", [a / scale for a in inputs]) + body_rest
    save = " ".join(f"v({n})" for n in ["vs"] + out.split(","))
    control = (f"ac lin 1 {F_HZ!r} {F_HZ!r}\nlet vs_ = v(vs)\nlet vo_ = v({out})\n"
               f"write tran_{block}_ac.raw vs_ vo_\nsave {save}\n"
               f"tran 1p {_step_times()[-1]!r} 0 {TRAN_MAX_STEP!r}\nlet vs_ = v(vs)\n"
               f"let vo_ = v({out})\nwrite tran_{block}.raw vs_ vo_\n")
    _run(folder, f"tran_{block}", _deck(folder, f"model: {block} compression",
                                        Cond(False), body, control, ip=ip))
    pa = read_plot(folder / f"tran_{block}_ac.raw", "AC Analysis")
    ac_gain = float(rf.db20(pa.vec("vo_")[0] / (scale * pa.vec("vs_")[0])))
    pt = read_plot(folder / f"tran_{block}.raw", "Transient Analysis")
    time, vs, vo = (np.real(pt.vec(n)) for n in ("time", "vs_", "vo_"))
    period, levels, gains = 1.0 / F_HZ, [], []
    for end in _step_times():
        keep = (time >= end - (MEASURE_CYCLES + 2.5) * period) & (time <= end + 1e-15)
        x_in = rf.tone_phasor(time[keep], vs[keep], F_HZ, MEASURE_CYCLES)
        x_out = rf.tone_phasor(time[keep], vo[keep], F_HZ, MEASURE_CYCLES)
        levels.append(scale * abs(x_in))
        gains.append(float(rf.db20(x_out / (scale * x_in))))
    (folder / f"tran_{block}_steps.txt").write_text(
        "".join(f"{a!r} {g!r}\n" for a, g in zip(levels, gains)) + f"ac {ac_gain!r}\n")
    return model.compression_amplitude(levels, gains, ac_gain)


def _load(node: str, z: complex, name: str) -> str:
    """The next stage's small-signal input impedance at 4 GHz, from node to ground."""
    return _series(node, "0", z, name)


def bench(folder: Path) -> dict:
    (folder / "pomna_blocks.sp").write_text(_top_split(TOP.read_text()))
    lo, hi = sorted(trim.TESTER_CODES)
    corner_cases = [(c, 1) for c in trim.CODES] + [(NOMINAL, 0)]
    tester_cases = [(lo, 1), (hi, 1)]

    # the corner's own condition
    cond = Cond(False)
    pad = run_pad(folder, cond)
    core = run_core(folder, cond, pad["z"], corner_cases)
    z_core = core["core"][(NOMINAL, 1)].z_out
    bal = run_balun(folder, cond, z_core)
    chain = model.Chain(pad["h"], pad["z"], core["core"], bal["balun"])
    ip = run_ip(folder, cond, corner_cases)

    # the tester's condition
    tcond = Cond(True)
    pad_t = run_pad(folder, tcond)
    core_t = run_core(folder, tcond, pad_t["z"], tester_cases)
    bal_t = run_balun(folder, tcond, core_t["core"][(lo, 1)].z_out)
    chain_t = model.Chain(pad_t["h"], pad_t["z"], core_t["core"], bal_t["balun"])
    ip_t = run_ip(folder, tcond, tester_cases)

    # compression: one stepped transient a block, its load the next stage's small-signal
    # input impedance (the squarer's pair itself for the balun)
    z_in_core = core["z_in"][(NOMINAL, 1)]
    g_pad = abs(chain.h_pad * z_in_core / (z_in_core + pad["z"]))
    v_pad = run_tran(folder, "pad", g_pad,
                     _series("vs", "port", complex(model.R_SOURCE, 0.0), "src")
                     + "xpad port rfin vdd 0 rf_pad\n" + _load("rfin", z_in_core, "ld")
                     + "rfdc rfin 0 1meg\n", "rfin", incident=True, ip="pad")
    c8 = chain.core[(NOMINAL, 1)]
    z_in_bal = chain.balun.z_in
    v_core = run_tran(folder, "core", abs(c8.h * z_in_bal / (z_in_bal + c8.z_out)),
                      _thevenin("vs", "rfin", pad["z"]) + _load("out", z_in_bal, "ld")
                      + BIN_DC, "out", incident=False, ip="blocks")
    v_bal = run_tran(folder, "balun", abs(bal["h_th"]),
                     _thevenin("vs", "bin", z_core) + BIN_DC, "outp,outn", incident=False,
                     ip="blocks")

    f_pad, f_core, f_bal = pad["f"], core["f"], bal["f"]
    nf = model.noise_figure_db(chain, f_pad, f_core, f_bal)
    g_av_pad, g_av_core = chain.available_gains()
    p1db, parts = model.ip1db_dbm(chain, v_pad, v_core, v_bal)
    imb_db, imb_deg = chain.imbalance()
    m_pick = model.tester_pick(chain_t.gain_db(lo), chain_t.gain_db(hi))
    ip_pick = model.tester_pick(ip_t["gain"][(lo, 1)], ip_t["gain"][(hi, 1)])

    figures = {
        "nf_error_db": nf - ip["nf_db"],
        "nf_db": nf,
        "ip_nf_db": ip["nf_db"],
        "ip1db_dbm": p1db,
        "p1db_pad_dbm": parts[0],
        "p1db_core_dbm": parts[1],
        "p1db_balun_dbm": parts[2],
        "nf_pad_db": 10.0 * math.log10(f_pad),
        "nf_core_db": 10.0 * math.log10(f_core),
        "nf_balun_db": 10.0 * math.log10(f_bal),
        "gav_pad_db": 10.0 * math.log10(g_av_pad),
        "gav_core_db": 10.0 * math.log10(g_av_core),
        "gain_db": chain.gain_db(NOMINAL, 1),
        "ip_gain_db": ip["gain"][(NOMINAL, 1)],
        "gain_lg_db": chain.gain_db(NOMINAL, 0),
        "ip_gain_lg_db": ip["gain"][(NOMINAL, 0)],
        "step_db": chain.gain_db(NOMINAL, 1) - chain.gain_db(NOMINAL, 0),
        "ip_step_db": ip["gain"][(NOMINAL, 1)] - ip["gain"][(NOMINAL, 0)],
        "imbalance_db": imb_db,
        "imbalance_deg": imb_deg,
        "gain_tester_lo_db": chain_t.gain_db(lo),
        "gain_tester_hi_db": chain_t.gain_db(hi),
        "ip_gain_tester_lo_db": ip_t["gain"][(lo, 1)],
        "ip_gain_tester_hi_db": ip_t["gain"][(hi, 1)],
        "code": m_pick.code,
        "gain_trimmed_db": chain.gain_db(m_pick.code, 1),
        "ip_code": ip_pick.code,
        "pick_error_codes": m_pick.code - ip_pick.code,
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


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    if args:
        print("usage: python3 -m pomna.modelbench", file=sys.stderr)
        return 2
    try:
        require_env("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                    "SIGNOFF_VDD")
        lines = format_figures(bench(Path(os.environ["SIGNOFF_DIR"])))
    except (MeasureError, RawError, rf.RfError, model.ModelError, trim.TrimError,
            ValueError, OSError) as exc:
        print(f"modelbench: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
