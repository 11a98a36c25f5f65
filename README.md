# Pomna

Pomna is a hard-macro low-noise amplifier for the receive path of a 3.1-4.9 GHz
impulse-radio UWB transceiver with a noncoherent energy-detection receiver, in IHP SG13G2
on one 1.14-1.26 V supply, -20 to 85 C. The netlists use the specification's devices only:
sg13_lv_nmos and sg13_lv_pmos, rppd and rsil resistors and cap_cmim capacitors (the vbc
divider's two resistors are rppd since design review R-13); the benches add the kit's
diodevdd_2kv and diodevss_2kv ESD diodes in the input pad. A common-gate input stage carries a stacked common-source stage on one current
(current reuse); the two are stagger-tuned, the interstage tank near the bottom of the
band and the load tank near the top. A current-steering transistor beside the
common-source stage gives a low-gain mode about 7.5 dB down, a two-stage cascode active
balun turns the single-ended signal into a differential one for the squarer that follows,
and a constant-gm reference (a beta multiplier in weak inversion) with its own start-up
sets every bias, with a 4-bit trim of the amplifier's current set once on the production
tester at 27 C and 1.2 V; a loop holds the stack current at a trimmed multiple of the
reference whatever the inductors' DC resistance (design review R-11). The three inductors
are the specification's lumped models (Q = 10 at 4 GHz) outside the core, with their DC
resistance as a parameter of its own (0.3 of the 4 GHz loss in the locked rows' runs, 0.25
to 1.0 held by the spread bench). Its headline is a noise
figure of at most 5.5 dB over 3.1-4.9 GHz at every corner.

The whole circuit is transistors; the core (lna_core, gain_switch and balun) is drawn by
one klayout.db script a block, passes DRC and LVS, and every row of the specification runs
on its extracted layout with the lumped inductors re-attached, at the four corners. The
tester's once-only trim procedure picks each part's code; the bias block stays a
schematic. A Python model (`pomna/model.py`) cascades the blocks' own runs by Friis's
formula, maps the trim code to gain, gives the imbalance and the input 1 dB compression,
and runs the trim procedure; it agrees with the whole IP's noise figure at 4 GHz within
0.002 dB at every corner. The datasheet is `docs/datasheet.md`.

## Block diagram

```
                     Pomna hard macro (IHP SG13G2, 1.14-1.26 V)
  port -[1 nF]-+- rfin ----------------------------------------------------------------+
  (50 ohm,     |  pad:      lna_core                                                   |
   bench)   ESD diodes      M1 common gate (source = rfin, 120 um)      (drawn)        |
            + 50 fF         |  d1 --L1 13.3 nH-- s2 (AC ground, 10 pF)                 |
               |            M2 common source (100 um, gate from d1 by 1.5 pF) -- out --+--> balun
         Ls 5.9 nH          out --Ld 2.6 nH-- vddl (core's supply island, 8.6 ohm      |   M4/M5 -> outn
         to vss             and 20 pF from vdd)                                        |   M6/M7 -> outp
                            gain_switch (drawn): M3 (350 um) from s2 to vddl, low gain |   (drawn; loads on
                            bias (schematic): weak-inversion constant-gm reference,    |   a filtered supply)
  hg, t3..t0 (pins) ------> start-up, 4-bit trim; vb1 from a loop on the island        |--> outp, outn to the
                            resistor's drop (senses vddl); replicas for vb2, vbn; vbc  |
                                                                                       |    squarer's pair
  vdd (bond wire 1 nH, 0.2 ohm in benches); vss is the paddle                          |
  +------------------------------------------------------------------------------------+
```

Ports of the top (`ip/pomna.sp`): rfin outp outn hg t3 t2 t1 t0 vdd vss. `hg` = 1 selects
high gain; `t3..t0` is the trim code, nominal 8. One block a file under `ip/`:
`lna_core`, `gain_switch`, `balun`, `bias`, `inductor`, and the top `pomna` (wiring).

## Results

From `make signoff` of the run of record (R1 of the datasheet, section 10: its date and
commit are there): `signoff run signoff/pomna.toml` with **lna_core, gain_switch and balun
extracted** from their layouts (capacitance; the lumped inductors re-attached outside the
core) and the bias block and inductors as schematics, at the four locked corners: tt
(1.2 V, 27 C), ss_hot (1.14 V, 85 C, wcs), ss_cold (1.14 V, -20 C, wcs), ff_cold (1.26 V,
-20 C, bcs); the imbalance rows over 30 fixed-seed mismatch samples a corner. signoff's own
table says "on the schematic" for these rows because the bias block and the inductors stay
schematics. Untrimmed rows are at code 8; the trimmed ones at the code that the trim
procedure picks. The model's rows (model_nf, ip1db, model_nf_4g, model_pick) are the
model bench's; the rest are the transistors'. The table is generated from that run by
`pomna.sheet` (`make datasheet`); per-corner figures, both modes, the trim table and the
model's breakdown are in the datasheet (`docs/datasheet.md`).

<!-- sheet:rows -->
Generated by pomna.sheet from R1 (the datasheet, section 10); do not edit by hand.
Every row of the specification and the project's own, in the run's verdict PASS. Source "extracted core": the whole IP with balun, gain_switch and lna_core extracted from their layouts with capacitance; bias and inductor as schematics (the run's netlists); "model": the model bench. Worst: signoff's figure, the value nearest a bound; the range is over every corner and mismatch sample; the margin is the distance inside the nearest bound, negative outside.

| Row | About | Limit | Worst | Unit | Where | Range | Margin | Stretch | Status | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| nf | Noise figure in high gain, worst point over 3.1-4.9 GHz, from .noise | 0 to 5.5 dB | 3.76 | dB | ss_hot | 2.80 to 3.76 | 1.74 | no | met | extracted core |
| nf_stretch | Noise figure in high gain, stretch | at most 4.5 dB | 3.76 | dB | ss_hot | 2.80 to 3.76 | 0.74 | yes | met | extracted core |
| gain_trimmed | Differential gain at 4 GHz in high gain, after trim (lowest over corners) | at least 14 dB | 27.07 | dB | ss_cold | 27.07 to 27.87 | 13.07 | no | met | extracted core |
| gain_trimmed_tt | Trimmed gain at the typical corner: the centre of the 1.0 dB window | none (printed) | 27.87 | dB | tt | 27.87 to 27.87 |  | yes | measured | extracted core |
| gain_trimmed_top | Trimmed gain, highest over corners (its bound only makes the worst the highest) | at most 60 dB | 27.87 | dB | tt | 27.07 to 27.87 | 32.13 | yes | met | extracted core |
| gain_untrimmed | Differential gain at 4 GHz in high gain at the nominal trim code: the spread before trim | none (printed) | 28.88 | dB | tt | 28.23 to 28.88 |  | yes | measured | extracted core |
| flatness | Gain over 3.1-4.9 GHz, largest departure from its 4 GHz value, worse mode | 0 to 3 dB | 1.19 | dB | ff_cold | 1.19 to 1.35 | 1.19 | no | met | extracted core |
| s11 | S11 over 3.1-4.9 GHz with the input pad in the bench, worse mode | at most -7 dB | -8.79 | dB | ss_hot | -10.51 to -8.79 | 1.79 | no | met | extracted core |
| s11_stretch | S11 over 3.1-4.9 GHz, stretch | at most -10 dB | -8.79 | dB | ss_hot | -10.51 to -8.79 | -1.21 | yes | missed | extracted core |
| gain_step | Gain step from high to low mode at 4 GHz | 6 to 9 dB | 7.04 | dB | ss_hot | 7.04 to 7.58 | 1.04 | no | met | extracted core |
| imbalance_gain | Balun amplitude imbalance over 3.1-4.9 GHz, untrimmed, worst of the mismatch runs | 0 to 1 dB | 0.20 | dB | tt sample 3 | 0.20 to 0.75 | 0.20 | no | met | extracted core |
| imbalance_phase | Balun phase imbalance from 180 degrees over 3.1-4.9 GHz, untrimmed, worst of the mismatch runs | 0 to 8 deg | 0.7 | deg | tt sample 1 | 0.7 to 2.7 | 0.7 | no | met | extracted core |
| power | Supply power in high gain at 1.2 V, 27 C | at most 15 mW | 10.50 | mW | tt | 10.50 to 10.50 | 4.50 | no | met | extracted core |
| stability | Rollett K from 0.1 to 20 GHz, lowest over both gain modes and trim codes 0, 8 and 15 | at least 1 | 497.15 |  | ss_hot | 497.15 to 639.83 | 496.15 | no | met | extracted core |
| startup | Reference current after a 1 ms supply ramp from 0 V, as a share of its forced-on operating point | 95 to 105 % | 100.0 | % | ss_hot | 100.0 to 100.0 | 5.0 | no | met | extracted core |
| function_tt | Whole IP in transient: differential gain of a -40 dBm 4 GHz tone, high gain, nominal code | at least 12 dB | 28.78 | dB | tt | 28.78 to 28.78 | 16.78 | no | met | extracted core |
| function | Whole IP in transient: differential gain of a -40 dBm 4 GHz tone, high gain, nominal code | at least 12 dB | 28.13 | dB | ff_cold | 28.13 to 28.78 | 16.13 | no | met | extracted core |
| model_nf | Python model against the transistors: noise figure at 4 GHz in high gain, model minus transistors | -0.5 to 0.5 dB | 0.00 | dB | ff_cold | 0.00 to 0.00 | 0.50 | no | met | model |
| ip1db | Input 1-dB compression from the model, high gain, 4 GHz | none (printed) | -27.09 | dBm | tt | -27.32 to -26.95 |  | yes | measured | model |
| trim_nf | Noise figure in high gain at the trimmed code, worst over 3.1-4.9 GHz | 0 to 5.5 dB | 4.13 | dB | ss_hot | 2.90 to 4.13 | 1.37 | no | met | extracted core |
| trim_s11 | S11 over 3.1-4.9 GHz at the trimmed code, worse mode | at most -7 dB | -9.41 | dB | ss_hot | -10.51 to -9.41 | 2.41 | no | met | extracted core |
| trim_m1_margin | M1 vds - vdsat at the trimmed code, worse mode (DR-2) | at least 0.05 V | 0.069 | V | ff_cold | 0.069 to 0.088 | 0.019 | no | met | extracted core |
| trim_vb2_margin | vb2 under vdd at the trimmed code, worse mode (DR-3) | at least 0.05 V | 0.086 | V | ss_hot | 0.086 to 0.289 | 0.036 | no | met | extracted core |
| trim_reach | Target inside the tester gains of code 0 and of the highest code that keeps the margins (R-7) | at least 0.5 dB | 0.60 | dB | ss_hot | 0.60 to 1.46 | 0.10 | no | met | extracted core |
| model_nf_4g | The model's noise figure at 4 GHz in high gain, code 8 (Friis over pad, core, balun) | 0 to 5.5 dB | 3.50 | dB | ss_hot | 2.62 to 3.50 | 2.00 | no | met | model |
| model_pick | The trim procedure's pick on the model minus its pick on the whole IP's .ac readings | -1 to 1 codes | 0 | codes | tt | 0 to 0 | 1 | no | met | model |

<!-- /sheet:rows -->

**Trim.** The tester probes outp and outn on two 50 ohm channels behind DC blocks, reads
the output power of a -40 dBm, 4 GHz tone and the output's reflection S22 at codes 4 and
12 at 27 C and 1.2 V, and de-embeds each reading to the product's gain (the squarer alone
on the outputs); `pomna/trim.py` picks the code whose gain on the line through the two
readings lies nearest the target, **27.85 dB**, never above code 8 (the highest code whose
headroom holds at every corner with any DC resistance of the inductors), and refuses a
target more than 1 dB out of reach (design review R-10; the datasheet, section 5). The
trim bench runs that procedure on the transistors at each corner's process with exactly
that load and then the tone at the corner's own temperature and supply; the trimcheck
bench checks NF, S11 and headroom at the pick; the spread bench repeats the trim over the
inductors' DC resistance (0.25 and 1.0 of their 4 GHz loss) and value (+-5 %) and a
+-0.3 dB reading error; the model bench runs the procedure on the model.
R1_TRIM_SENTENCE

**Drawn blocks** (each block's own configuration in R1, extracted, at tt, ss_hot and
ff_cold):

| Block | Area | DRC, LVS | Its own row |
|---|---|---|---|
| lna_core | 69,756 um2 (342 x 204 um) | clean, match | gain to out at 4 GHz, inductors re-attached: 21.59-21.86 dB (at least 19.8) |
| balun | 13,153 um2 | clean, match; layout fault caught by LVS | imbalance alone 0.21-0.35 dB (at most 0.8), 0.71-2.63 deg (at most 7) |
| gain_switch | 3,970 um2 | clean, match | M3's share of the stack current, low gain less high gain: 0.778 (0.68 to 0.82) |

The core's three blocks take 86,879 um2, decoupling included; the inductors lie outside.
Pictures of each (`make layout-png`, by layout/png.py from the GDS that the scripts draw):
docs/layout_lna_core.png, docs/layout_balun.png, docs/layout_gain_switch.png.

The last lines of R1 were SIGNOFF PASS for the whole IP (signoff/pomna.toml) and for each
drawn block. `signoff/pending` holds one item, the project's own: the design review's R-6
hold of about 0.5 dB, which three recorded attempts have not reached at the ss corners
(0.73 dB at ss_hot and 0.72 dB at ss_cold under their tester readings at the picked
codes), while the specification's 1.0 dB window holds at 0.80 dB. The design review's
answers and the failures met on the way are in `docs/review.md` and `docs/failures.md`;
`make op CORNER=...` prints the operating-point table of the schematic (design review
DR-2, DR-3, DR-7).

**Release.** `signoff run signoff/pomna.toml --release` (the release bars: nothing may be
open), run on a clean clone of commit f630b5c (R1's circuits, benches and model, with the
datasheet) on 2026-12-21, printed as its last line `SIGNOFF PASS pomna: 4 passed; not
applicable: logic, liberty, arcs, reference, rebuilt`, with R1's figures (8 min 36 s on 8
cores, 196 s of it the two circuit faults). signoff does not read the project's own item in
`signoff/pending`, r6-gain-hold: a design review target, not a row of the specification,
which stays listed with its best figure after three recorded attempts.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`): it runs the benches at every corner, holds each figure to the locked
limits and prints a verdict as its last line. **Only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`. It also needs ngspice 45,
the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3 with venv; the Python packages
(numpy, scipy, scikit-rf, matplotlib, pillow, pytest) install into `build/venv` from
`requirements.txt`.

Two commands do all the set-up on a fresh machine:

    make signoff     # the main job: signoff run on each configuration in signoff/
    make test        # the unit tests of the product's Python code

While designing: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner,
`make ip1db-check` runs the model's input compression against one stepped transient of the
whole extracted IP at each corner (design review R-16; too long for CI),
`make op CORNER=ss_hot` prints the operating points, `make layout` draws the three blocks'
GDS into build/layout/ from their scripts (make signoff does so first), and `make
layout-png` redraws the layout pictures in docs/. After `make signoff`, `make
schematic-runs` runs the ac, noise and trim benches on the schematic, and `make datasheet`
fills the datasheet's generated tables and this README's results table from the two
(`pomna.sheet`) and redraws the plots (`make plots`, `pomna.plots`). CI is `.ci/run`: it installs what it
uses, runs `make test`, then `make signoff`, and prints `signoff/pending`; on a clean clone
of commit 2331d70 with an empty HOME it took 535 s on 8 cores on 2026-12-21 and ended
green, every configuration SIGNOFF PASS (the whole IP's spec check 312 s; its two circuit
faults 180 s; drawing, DRC, LVS and extraction of the three blocks a few seconds each). The
model bench alone took 3 min 6 s at tt on an otherwise idle machine (run outside signoff on
the extracted tt netlists of a `signoff sim` run of the same circuits).

## Files

- `ip/` the circuits, one block a file; `ip/pomna.sp` the top.
- `layout/` one klayout.db script a drawn block (`lna_core.py`, `balun.py`,
  `gain_switch.py`), `kit.py` (the kit's layers, via rules and drawing steps that the
  balun and gain-switch scripts share) and `png.py` (the pictures).
- `benches/` plain ngspice decks (`ac`, `noise`, `stability`, `startup`, `tone`, `op`, and
  the blocks' own `blk_core`, `blk_balun`, `blk_gsw`, `blk_bias`), the shared surroundings
  `surroundings.sp` (supply, pins, the squarer's pair) and `harness.sp` (the whole IP on
  its pad in them), and bench parts `rf_pad.sp` and `squarer_load.sp`.
- `pomna/` Python product code: the ngspice raw reader, the extractors and the benches'
  posts (`python3 -m pomna.measure BENCH`), the trim procedure (`pomna/trim.py`), the
  trim benches (`python3 -m pomna.trimbench gain|check|spread`: benches trim, trimcheck
  and spread), the cascade model (`pomna/model.py`) and its benches (`python3 -m
  pomna.modelbench`, `... nf` and `... check`: benches model, modelnf and ip1dbcheck), and
  the datasheet's
  generators (`pomna/sheet.py` for the tables, `pomna/plots.py` for the plots).
- `signoff/` the whole IP's configuration, each drawn block's, the locked limits copy, and
  `pending`.
- `tests/` unit tests, with `cases/` (decks the tests run) and `faults/` (planted bugs).
- `docs/` `datasheet.md`, `review.md` (the review table), `failures.md`, the plots
  (`plot_*.png`, generated by `pomna.plots`) and the layout pictures.
