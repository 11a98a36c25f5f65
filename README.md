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
reference whatever the inductors' DC resistance (design review R-11), sized so that
mismatch moves it about 1 % (R-19) and sensing the island resistor at its own two
terminals (R-20). The three inductors
are the specification's lumped models (Q = 10 at 4 GHz) outside the core, with their DC
resistance as a parameter of its own (0.3 of the 4 GHz loss in the locked rows' runs, 0.25
to 1.0 held by the spread bench). Its headline is a noise
figure of at most 5.5 dB over 3.1-4.9 GHz at every corner.

The whole circuit is transistors; the core (lna_core, gain_switch and balun) is drawn by
one klayout.db script a block, passes DRC and LVS, and every row of the specification runs
on its extracted layout with the lumped inductors re-attached, at the five corners. The
tester's once-only trim procedure picks each part's code; the bias block stays a
schematic. A Python model (`pomna/model.py`) cascades the blocks' own runs by Friis's
formula, maps the trim code to gain, gives the imbalance and the input 1 dB compression,
and runs the trim procedure; it agrees with the whole IP's noise figure at 4 GHz within
0.002 dB at every corner, and its input 1 dB compression (a cascade of the blocks'
measured compression curves) reads within 0.15 dB of a stepped transient of the whole
extracted IP (`make ip1db-check`, design review R-16). The datasheet is `docs/datasheet.md`.

## Block diagram

```
                     Pomna hard macro (IHP SG13G2, 1.14-1.26 V)
  port -[1 nF]-+- rfin ----------------------------------------------------------------+
  (50 ohm,     |  pad:      lna_core                                                   |
   bench)   ESD diodes      M1 common gate (source = rfin, 120 um)      (drawn)        |
            + 50 fF         |  d1 --L1 13.3 nH-- s2 (AC ground, 10 pF)                 |
               |            M2 common source (100 um, gate from d1 by 1.5 pF) -- out --+--> balun
         Ls 5.9 nH          out --Ld 2.6 nH-- vddl (core's supply island, 17 ohm       |   M4/M5 -> outn
         to vss             from vdds, 20 pF)                                          |   M6/M7 -> outp
                            gain_switch (drawn): M3 (350 um) from s2 to vddl, low gain |   (drawn; loads on
                            bias (schematic): weak-inversion constant-gm reference,    |   a filtered supply)
  hg, t3..t0 (pins) ------> start-up, 4-bit trim; vb1 from a loop on the island        |--> outp, outn to the
                            resistor's drop (senses vdds, vddl); replicas: vb2, vbn    |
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
core) and the bias block and inductors as schematics, at the five locked corners: tt
(1.2 V, 27 C), ss_hot (1.14 V, 85 C, wcs), ss_cold (1.14 V, -20 C, wcs), ff_cold (1.26 V,
-20 C, bcs), ff_hot (1.14 V, 85 C, bcs); the imbalance rows over 30 fixed-seed mismatch
samples a corner. signoff's own
table says "on the schematic" for these rows because the bias block and the inductors stay
schematics. Untrimmed rows are at code 8; the trimmed ones at the code that the trim
procedure picks. The model's rows (model_nf, ip1db, model_nf_4g, model_pick) are the
model bench's; the rest are the transistors'. The table is generated from that run by
`pomna.sheet` (`make datasheet`); per-corner figures, both modes, the trim table and the
model's breakdown are in the datasheet (`docs/datasheet.md`).

<!-- sheet:rows -->
Generated by pomna.sheet from R1 (the datasheet, section 10); do not edit by hand.
Every row of the specification and the project's own, in the run's verdict OPEN. Source "extracted core": the whole IP with balun, gain_switch and lna_core extracted from their layouts with capacitance; bias and inductor as schematics (the run's netlists); "model": the model bench. Worst: signoff's figure, the value nearest a bound, except for a magnitude (a row whose lower bound is 0), whose worst is its largest value; the range is over every corner and mismatch sample; the margin is the distance inside the nearest bound, negative outside.

| Row | About | Limit | Worst | Unit | Where | Range | Margin | Stretch | Status | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| nf | Noise figure in high gain, worst point over 3.1-4.9 GHz, from .noise | 0 to 5.5 dB | 4.20 | dB | ss_hot | 2.97 to 4.20 | 1.30 | no | met | extracted core |
| nf_stretch | Noise figure in high gain, stretch | at most 4.5 dB | 4.20 | dB | ss_hot | 2.97 to 4.20 | 0.30 | yes | met | extracted core |
| gain_trimmed | Differential gain at 4 GHz in high gain, after trim (lowest over corners) | at least 14 dB | 27.24 | dB | ss_hot | 27.24 to 27.76 | 13.24 | no | met | extracted core |
| gain_trimmed_tt | Trimmed gain at the typical corner: the centre of the 1.0 dB window | none (printed) | 27.58 | dB | tt | 27.58 to 27.58 |  | yes | measured | extracted core |
| gain_trimmed_top | Trimmed gain, highest over corners (its bound only makes the worst the highest) | at most 60 dB | 27.76 | dB | ff_hot | 27.24 to 27.76 | 32.24 | yes | met | extracted core |
| gain_untrimmed | Differential gain at 4 GHz in high gain at the nominal trim code: the spread before trim | none (printed) | 28.86 | dB | tt | 28.47 to 28.98 |  | yes | measured | extracted core |
| flatness | Gain over 3.1-4.9 GHz, largest departure from its 4 GHz value, worse mode | 0 to 3 dB | 2.33 | dB | ss_cold | 1.82 to 2.33 | 0.67 | no | met | extracted core |
| s11 | S11 over 3.1-4.9 GHz with the input pad in the bench, worse mode | at most -7 dB | -8.96 | dB | ss_hot | -11.00 to -8.96 | 1.96 | no | met | extracted core |
| s11_stretch | S11 over 3.1-4.9 GHz, stretch | at most -10 dB | -8.96 | dB | ss_hot | -11.00 to -8.96 | -1.04 | yes | missed | extracted core |
| gain_step | Gain step from high to low mode at 4 GHz | 6 to 9 dB | 8.03 | dB | ff_cold | 7.59 to 8.03 | 0.97 | no | met | extracted core |
| imbalance_gain | Balun amplitude imbalance over 3.1-4.9 GHz, untrimmed, worst of the mismatch runs | 0 to 1 dB | 0.84 | dB | ss_cold sample 20 | 0.21 to 0.84 | 0.16 | no | met | extracted core |
| imbalance_phase | Balun phase imbalance from 180 degrees over 3.1-4.9 GHz, untrimmed, worst of the mismatch runs | 0 to 8 deg | 6.5 | deg | ss_hot sample 25 | 2.6 to 6.5 | 1.5 | no | met | extracted core |
| power | Supply power in high gain at 1.2 V, 27 C | at most 15 mW | 6.45 | mW | tt | 6.45 to 6.45 | 8.55 | no | met | extracted core |
| stability | Rollett K from 0.1 to 20 GHz, lowest over both gain modes and trim codes 0, 8 and 15 | at least 1 | 1141.38 |  | ss_hot | 1141.38 to 1312.46 | 1140.38 | no | met | extracted core |
| startup | Reference current after a 1 ms supply ramp from 0 V, as a share of its forced-on operating point | 95 to 105 % | 100.0 | % | tt | 100.0 to 100.0 | 5.0 | no | met | extracted core |
| function_tt | Whole IP in transient: differential gain of a -40 dBm 4 GHz tone, high gain, nominal code | at least 12 dB | 28.75 | dB | tt | 28.75 to 28.75 | 16.75 | no | met | extracted core |
| function | Whole IP in transient: differential gain of a -40 dBm 4 GHz tone, high gain, nominal code | at least 12 dB | 28.37 | dB | ss_hot | 28.37 to 28.88 | 16.37 | no | met | extracted core |
| model_nf | Python model against the transistors: noise figure at 4 GHz in high gain, model minus transistors | -0.5 to 0.5 dB | 0.00 | dB | ff_cold | 0.00 to 0.00 | 0.50 | no | met | model |
| ip1db | Input 1-dB compression from the model, high gain, 4 GHz | none (printed) | -26.98 | dBm | tt | -27.39 to -26.76 |  | yes | measured | model |
| trim_nf | Noise figure in high gain at the trimmed code, worst over 3.1-4.9 GHz | 0 to 5.5 dB | 4.58 | dB | ss_hot | 3.27 to 4.58 | 0.92 | no | met | extracted core |
| trim_s11 | S11 over 3.1-4.9 GHz at the trimmed code, worse mode | at most -7 dB | -8.77 | dB | ss_hot | -11.32 to -8.77 | 1.77 | no | met | extracted core |
| trim_m1_margin | M1 vds - vdsat at the trimmed code, worse mode (DR-2) | at least 0.05 V | 0.133 | V | ff_hot | 0.133 to 0.168 | 0.083 | no | met | extracted core |
| trim_vb2_margin | vb2 under vdd at the trimmed code, worse mode (DR-3) | at least 0.05 V | 0.116 | V | ss_hot | 0.116 to 0.289 | 0.066 | no | met | extracted core |
| trim_reach | Target inside the tester gains of code 0 and of the highest code that keeps the margins (R-7) | at least 0.5 dB | 0.72 | dB | ss_hot | 0.72 to 0.97 | 0.22 | no | met | extracted core |
| loop_peaking | Stack loop: closed-loop peaking of the stack current's response to a current into vb1, 1 kHz-1 GHz | 0 to 0.4 dB | 0.00 | dB | tt | 0.00 to 0.00 | 0.00 | no | met | extracted core |
| balun_m4_margin | Balun M4 vds - vdsat, high gain, code 8 | at least 0.05 V | 0.103 | V | ff_hot | 0.103 to 0.166 | 0.053 | no | met | extracted core |
| balun_m5_margin | Balun M5 vds - vdsat, high gain, code 8 | at least 0.05 V | 0.316 | V | ff_hot | 0.316 to 0.541 | 0.266 | no | met | extracted core |
| balun_m6_margin | Balun M6 vds - vdsat, high gain, code 8 | at least 0.05 V | 0.108 | V | ff_hot | 0.108 to 0.173 | 0.058 | no | met | extracted core |
| balun_m7_margin | Balun M7 vds - vdsat, high gain, code 8 | at least 0.05 V | 0.260 | V | ff_hot | 0.260 to 0.496 | 0.210 | no | met | extracted core |
| spread_gain_low | Trimmed gain at 4 GHz over the spread's cases (inductors' DC resistance and value, tester error), lowest | at least 14 dB | 26.80 | dB | ss_hot | 26.80 to 27.60 | 12.80 | no | met | extracted core |
| spread_gain_top | Trimmed gain at 4 GHz over the spread's cases, highest (its bound only makes the worst the highest) | at most 60 dB | 28.18 | dB | tt | 27.58 to 28.18 | 31.82 | yes | met | extracted core |
| spread_gain_nominal_tt | Trimmed gain at 4 GHz of the spread's nominal case at the typical corner: the centre of its window | none (printed) | 27.67 | dB | tt | 27.67 to 27.67 |  | yes | measured | extracted core |
| spread_nf | Noise figure in high gain at each spread case's pick, worst over 3.1-4.9 GHz and the cases | 0 to 5.5 dB | 4.77 | dB | ss_hot | 3.34 to 4.77 | 0.73 | no | met | extracted core |
| spread_s11 | S11 over 3.1-4.9 GHz at each spread case's pick, worse mode, worst over the cases | at most -7 dB | -8.47 | dB | ss_hot | -10.94 to -8.47 | 1.47 | no | met | extracted core |
| spread_m1_margin | M1 vds - vdsat at each spread case's pick, worse mode, least over the cases | at least 0.05 V | 0.038 | V | ff_hot | 0.038 to 0.097 | -0.012 | no | missed (pending: at ff_hot, the corner that the locked limits added with this change, M1's vds - vdsat at the spread bench's picks reads 0.038 V (limit 0.05 V) with the inductors' full 4 GHz loss at DC; the LNA core's headroom, not the balun's: the circuit before this change read 0.032 V there (spread bench at ff_hot, extracted core); not worked on with the balun's issue, which asks for no other work (Design failures, F79)) | extracted core |
| spread_istack | Stack current's change at code 8, high gain, between the two ends of the inductors' DC resistance range (R-11) | 0 to 5 % | 0.2 | % | ff_hot | 0.1 to 0.2 | 0.2 | no | met | extracted core |
| istack_strap_pct | Stack current's change at code 8, high gain, with 0.2 ohm added in the core's supply strap and in the island's strap (R-20) | 0 to 1 % | 0.0 | % | ff_hot | 0.0 to 0.0 | 0.0 | no | met | extracted core |
| trimmc_gain_low | Trimmed gain at 4 GHz of fixed-seed mismatch samples through the tester's procedure, lowest | at least 14 dB | 27.03 | dB | ss_hot sample 3 | 27.03 to 27.98 | 13.03 | no | met | extracted core |
| trimmc_gain_top | Trimmed gain at 4 GHz of the mismatch samples, highest (its bound only makes the worst the highest) | at most 60 dB | 27.98 | dB | ff_hot sample 8 | 27.03 to 27.98 | 32.02 | yes | met | extracted core |
| istack_mismatch_pct | Stack current at code 8, high gain, over the mismatch samples: sigma over mean, as a fraction (at most 2 %) | at most 0.02 | 0.02 |  | ss_cold, sigma/mean of 10 samples | 0.01 to 0.02 | 0.00 | no | met | extracted core |
| spread_ceiling | Highest code that keeps M1's and vb2's margins with the inductors' full loss at DC, less the procedure's ceiling (R-10) | at least 0 codes | -9 | codes | ff_hot | -9 to 7 | -9 | no | missed (pending: at ff_hot no code keeps M1's 0.05 V with the inductors' full loss at DC (-9 codes: the highest such code is below 0, against the procedure's ceiling of 8); the same cause and the same figure before this change as spread_m1_margin's (Design failures, F79)) | extracted core |
| trim_ceiling | Highest code that keeps M1's and vb2's margins at the nominal inductors, less the procedure's ceiling (R-10) | at least 0 codes | 7 | codes | tt | 7 to 7 | 7 | no | met | extracted core |
| model_nf_4g | The model's noise figure at 4 GHz in high gain, code 8 (Friis over pad, core, balun) | 0 to 5.5 dB | 3.75 | dB | ss_hot | 2.66 to 3.75 | 1.75 | no | met | model |
| model_pick | The trim procedure's pick on the model minus its pick on the whole IP's .ac readings | -1 to 1 codes | 1 | codes | tt | 0 to 1 | 0 | no | met | model |

<!-- /sheet:rows -->

**Trim.** The tester probes outp and outn on two 50 ohm channels behind DC blocks, reads
the output power of a -40 dBm, 4 GHz tone and the output's reflection S22 at codes 4 and
12 at 27 C and 1.2 V, and de-embeds each reading to the product's gain (the squarer alone
on the outputs); `pomna/trim.py` picks the code whose gain on the line through the two
readings (drawn against the logarithm of the trimmed current) lies nearest the target, **27.80 dB**, never above code 8 (the highest code whose
headroom holds at every corner with any DC resistance of the inductors), and refuses a
part whose line misses the target by more than 0.2 dB (a tester reject; design review
R-10, R-19; the datasheet, section 5). The
trim bench runs that procedure on the transistors at each corner's process with exactly
that load and then the tone at the corner's own temperature and supply; the trimcheck
bench checks NF, S11 and headroom at the pick; the spread bench repeats the trim over the
inductors' DC resistance (0.25 and 1.0 of their 4 GHz loss) and value (+-5 %) and a
+-0.3 dB reading error and adds 0.2 ohm to each of the top's two straps; the trimmc bench
runs the procedure on fixed-seed mismatch samples (10 a corner in CI, 100 in `make
trim-mismatch`); the model bench runs the procedure on the model.
In R1 the transistors pick code 3 at every corner (the model the same but for tt, code 4:
row model_pick allows one code); the trimmed gains read 27.58 / 27.24 / 27.27 / 27.46 /
27.76 dB at tt / ss_hot / ss_cold / ff_cold / ff_hot (window 0.18 dB above and 0.34 dB
under tt). At the ss process the tester's line meets the target halfway between codes 2
and 3, so the pick there turns on a few ten-thousandths of a dB (the datasheet, section
5.1): the layout before design failures F80 picked code 2 there, 0.60 dB under tt. Over the trimmc bench's 10 fixed-seed
mismatch samples a corner the trimmed gains lie 0.64 dB under and 0.31 dB over the typical
corner's nominal, and the stack current spreads 0.9-1.6 % (sigma over mean). `make
trim-mismatch` (100 samples a corner, the datasheet, section 5.3) was not rerun on this
landing's circuits: on the former balun and bias it trimmed every sample inside the window.

**Drawn blocks** (each block's own configuration in R1, extracted, at tt, ss_hot and
ff_cold; ff_hot is judged on the whole IP, since the balun's block bench biases vbn from an
ideal current):

| Block | Area | DRC, LVS | Its own row |
|---|---|---|---|
| lna_core | 69,756 um2 (342 x 204 um) | clean, match | gain to out at 4 GHz, inductors re-attached (0.3 of their loss at DC): 21.18-21.75 dB (at least 19.8) |
| balun | 13,735 um2 | clean, match; layout fault caught by LVS | imbalance alone 0.25-0.45 dB (at most 0.8), 4.55-5.99 deg (at most 7) |
| gain_switch | 3,970 um2 | clean, match | M3's share of the stack current, low gain less high gain: 0.778 (0.68 to 0.82) |

DRC here is the kit's KLayout deck as `signoff run` runs it, and `make wide-space` (run by
`make signoff`): the kit's wide-line space rules M1.e, M1.f and Mn.e, Mn.f, which that run of
the deck passes unchecked (design failures, F80), by `layout/wide_space.py` on each block's
GDS.

The core's three blocks take 87,461 um2, decoupling included; the inductors lie outside.
Pictures of each (`make layout-png`, by layout/png.py from the GDS that the scripts draw):
docs/layout_lna_core.png, docs/layout_balun.png, docs/layout_gain_switch.png.

The last line of R1 for the whole IP (signoff/pomna.toml) was SIGNOFF OPEN: every row of
the specification met at the five corners, with the balun's amplitude imbalance at most
0.84 dB and its phase 6.5 deg over 30 samples a corner (ff_hot, the corner the locked
limits added, 0.81 dB; 1.56 dB before the balun was resized, design failures F76); every
goal met; both circuit faults caught. Each drawn block's configuration ended SIGNOFF PASS.
Two project rows miss at ff_hot and stand in `signoff/pending`: spread_m1_margin (0.038 V
against 0.05 V) and spread_ceiling (-9 codes), M1's headroom with the inductors' full loss
at DC, which the circuit before the balun's resizing missed too (F79). `signoff/pending`
also keeps the R-6 hold (the ss corners 0.54-0.58 dB under their tester readings at one
code, against about 0.5 dB). No plain deck's operating point in R1 came from ngspice's
transient op: the stability deck has the ac deck's gmin of 1e-10 S since its first
operating point at ss_cold failed (F81). The design review's answers and
the failures met on the way are in `docs/review.md` and `docs/failures.md`; `make op
CORNER=...` prints the operating-point table of the schematic (design review DR-2, DR-3,
DR-7).

**Release.** `signoff run signoff/pomna.toml --release` was not run on this landing.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`): it runs the benches at every corner, holds each figure to the locked
limits and prints a verdict as its last line. **Only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`. Its DRC runs the kit's
KLayout deck, which checks the wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) in a way that
passes a gap beside a wide line; `make signoff` first runs `layout/wide_space.py` on every
drawn block for those rules alone, and fails on any violation (design failures, F80). It also needs ngspice 45,
the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3 with venv; the Python packages
(numpy, scipy, scikit-rf, matplotlib, pillow, pytest) install into `build/venv` from
`requirements.txt`.

Two commands do all the set-up on a fresh machine:

    make signoff     # the main job: signoff run on each configuration in signoff/
    make test        # the unit tests of the product's Python code

While designing: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner,
`make ip1db-check` runs the model's input compression against one stepped transient of the
whole extracted IP at each corner (design review R-16; too long for CI), `make
trim-mismatch` runs the trimmc bench on 100 fixed-seed mismatch samples a corner and prints
each corner's share trimmed inside the window (design review R-19; too long for CI),
`make op CORNER=ss_hot` prints the operating points, `make layout` draws the three blocks'
GDS into build/layout/ from their scripts (make signoff does so first), and `make
layout-png` redraws the layout pictures in docs/. After `make signoff`, `make
schematic-runs` runs the ac, noise and trim benches on the schematic, and `make datasheet`
fills the datasheet's generated tables and this README's results table from the two
(`pomna.sheet`) and redraws the plots (`make plots`, `pomna.plots`). CI is `.ci/run`: it installs what it
uses, runs `make test`, then `make signoff`, and prints `signoff/pending`.

CI time, `/usr/bin/time .ci/run` on a clean clone of commit a02e5f2 with an empty HOME,
alone on this 8-core machine (2026-12-24, started 04:10): 526 s wall and 3288 CPU-s (3109
user, 179 sys), green (R1). The clean-clone CI of ff792bb took 1082 s and 6540 CPU-s on
2026-12-22 with the same runs (35 items, 155 ac runs, 50 trimmc samples, both circuit
faults); on 2026-12-24 every bench took about half its seconds of that day, a change of
the machine's speed whose cause was not traced. Seconds of each bench in R1 (each run's
wall time from its files' times, added up over all corners and mismatch samples): model
787, spread 606, ac 508, trimmc 351, trimcheck 288, trim 161, tone 162, stability 79,
startup 74, modelnf 46, noise 18. signoff's spec check of the whole IP took 416 s wall and
its two circuit faults 21 s; drawing, DRC, LVS and extraction of the three blocks take
under 30 s each, and `make wide-space`'s check of the three about 10 s (timed in the
working tree).

## Files

- `ip/` the circuits, one block a file; `ip/pomna.sp` the top.
- `layout/` one klayout.db script a drawn block (`lna_core.py`, `balun.py`,
  `gain_switch.py`), `kit.py` (the kit's layers, via rules and drawing steps that the
  balun and gain-switch scripts share), `png.py` (the pictures) and `wide_space.py` (the
  kit's wide-line space rules on a block's GDS, `make wide-space`).
- `benches/` plain ngspice decks (`ac`, `noise`, `stability`, `startup`, `tone`, `op`, and
  the blocks' own `blk_core`, `blk_balun`, `blk_gsw`, `blk_bias`), the shared surroundings
  `surroundings.sp` (supply, pins, the squarer's pair) and `harness.sp` (the whole IP on
  its pad in them), and bench parts `rf_pad.sp` and `squarer_load.sp`.
- `pomna/` Python product code: the ngspice raw reader, the extractors and the benches'
  posts (`python3 -m pomna.measure BENCH`), the trim procedure (`pomna/trim.py`), the
  trim benches (`python3 -m pomna.trimbench gain|check|spread|trimmc`: benches trim,
  trimcheck, spread and trimmc), the trim mismatch run's summary (`pomna/mismatch.py`), the cascade model (`pomna/model.py`) and its benches (`python3 -m
  pomna.modelbench`, `... nf` and `... check`: benches model, modelnf and ip1dbcheck), and
  the datasheet's
  generators (`pomna/sheet.py` for the tables, `pomna/plots.py` for the plots).
- `signoff/` the whole IP's configuration, each drawn block's, the locked limits copy, and
  `pending`.
- `tests/` unit tests, with `cases/` (decks the tests run) and `faults/` (planted bugs).
- `docs/` `datasheet.md`, `review.md` (the review table), `failures.md`, the plots
  (`plot_*.png`, generated by `pomna.plots`) and the layout pictures.
