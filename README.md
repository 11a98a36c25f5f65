# Pomna

Pomna is a hard-macro low-noise amplifier for the receive path of a 3.1-4.9 GHz
impulse-radio UWB transceiver with a noncoherent energy-detection receiver, in IHP SG13G2
(sg13_lv MOS, rppd and rsil resistors, MIM capacitors) on one 1.14-1.26 V supply, -20 to
85 C. A common-gate input stage carries a stacked common-source stage on one current
(current reuse); the two are stagger-tuned, the interstage tank near the bottom of the
band and the load tank near the top. A current-steering transistor beside the
common-source stage gives a low-gain mode about 7.5 dB down, a two-stage cascode active
balun turns the single-ended signal into a differential one for the squarer that follows,
and a constant-gm reference (a beta multiplier in weak inversion) with its own start-up
sets every bias, with a 4-bit trim of the amplifier's current set once on the production
tester at 27 C and 1.2 V. The three inductors are the
specification's lumped models (Q = 10 at 4 GHz) outside the core. Its headline is a noise
figure of at most 5.5 dB over 3.1-4.9 GHz at every corner.

The whole circuit is transistors; the core (lna_core, gain_switch and balun) is drawn by
one klayout.db script a block, passes DRC and LVS, and every row of the specification runs
on its extracted layout with the lumped inductors re-attached, at the four corners. The
tester's once-only trim procedure picks each part's code; the bias block stays a
schematic. The Python model and the datasheet are not built yet (see `signoff/pending`).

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
  hg, t3..t0 (pins) ------> start-up, 4-bit trim, replicas for vb1, vb2, vbn; vbc      |--> outp, outn to the
                                                                                       |    squarer's pair
  vdd (bond wire 1 nH, 0.2 ohm in benches); vss is the paddle                          |
  +------------------------------------------------------------------------------------+
```

Ports of the top (`ip/pomna.sp`): rfin outp outn hg t3 t2 t1 t0 vdd vss. `hg` = 1 selects
high gain; `t3..t0` is the trim code, nominal 8. One block a file under `ip/`:
`lna_core`, `gain_switch`, `balun`, `bias`, `inductor`, and the top `pomna` (wiring).

## Results

From `make signoff` on 2026-12-20 (the run of record for this table; the last CI run on a
clean clone printed the same table): `signoff run
signoff/pomna.toml` with **lna_core, gain_switch and balun extracted** from their layouts
(capacitance; the lumped inductors re-attached outside the core) and the bias block and
inductors as schematics, at the four locked corners: tt (1.2 V, 27 C), ss_hot (1.14 V,
85 C, wcs), ss_cold (1.14 V, -20 C, wcs), ff_cold (1.26 V, -20 C, bcs); the imbalance rows
over 30 fixed-seed mismatch samples a corner. signoff's own table says "on the schematic"
for these rows because the bias block and the inductors stay schematics. Untrimmed rows
are at code 8; the trimmed ones at the code that the trim procedure picks. No figure is
from the model yet.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Noise figure, high gain, worst over 3.1-4.9 GHz, code 8 | 0 to 5.5 dB | 3.18 dB | 3.76 dB (ss_hot) | met, extracted |
| Noise figure, stretch | at most 4.5 dB | 3.18 dB | 3.76 dB (ss_hot) | met, extracted (stretch) |
| Gain at 4 GHz after trim, lowest | at least 14 dB | 27.87 dB | 27.07 dB (ss_cold) | met, extracted |
| Trimmed gain window (two goals) | within 1.0 dB of tt | - | 0.00 dB above, 0.80 dB under | met, extracted |
| Gain at 4 GHz, code 8 (spread before trim) | printed | 28.88 dB | 28.23 (ff_cold) to 28.88 dB | measured, extracted (stretch) |
| Flatness over 3.1-4.9 GHz, worse mode | 0 to 3 dB | 1.35 dB | 1.35 dB (tt) | met, extracted |
| S11 over 3.1-4.9 GHz, worse mode | at most -7 dB | -10.2 dB | -8.8 dB (ss_hot) | met, extracted |
| S11, stretch | at most -10 dB | -10.2 dB | -8.8 dB (ss_hot) | missed, extracted (stretch) |
| Gain step high to low at 4 GHz | 6 to 9 dB | 7.44 dB | 7.04 to 7.58 dB | met, extracted |
| Amplitude imbalance, worst of 30 samples | 0 to 1.0 dB | | 0.80 dB | met, extracted |
| Phase imbalance, worst of 30 samples | 0 to 8 deg | | 2.64 deg | met, extracted |
| Supply power, high gain, tt | at most 15 mW | 10.50 mW | (tt only) | met, extracted |
| Rollett K, 0.1-20 GHz, both modes, codes 0/8/15 | above 1 | 569 | 497 (ss_hot); mu at least 1.51 | met, extracted |
| Start-up: reference after a 1 ms ramp | 95 to 105 % | 100.0 % | 100.0 % | met, extracted core, schematic bias |
| Whole IP, -40 dBm 4 GHz tone, tt | at least 12 dB | 28.78 dB | (tt only) | met, extracted |
| Whole IP, -40 dBm 4 GHz tone, every corner | at least 12 dB | 28.78 dB | 28.13 dB (ff_cold) | met, extracted |
| Model against transistors, NF at 4 GHz | -0.5 to 0.5 dB | - | - | pending: model not built |
| Input 1-dB compression, from the model | printed | - | - | pending: model not built |

The project's own rows at the trimmed code (design review R-1, R-7; not in the locked
limits), from the trimcheck bench of the same run:

| Own row | Limit | tt (code 4) | ss_hot (code 2) | ss_cold (code 2) | ff_cold (code 6) |
|---|---|---|---|---|---|
| Trimmed gain (trim bench) | window above | 27.87 dB | 27.07 dB | 27.07 dB | 27.69 dB |
| NF, worst over the band | at most 5.5 dB | 3.41 dB | 4.13 dB | 3.37 dB | 2.90 dB |
| S11, worse mode | at most -7 dB | -10.5 dB | -9.4 dB | -10.4 dB | -10.5 dB |
| M1 vds - vdsat, worse mode | at least 0.05 V | 0.088 V | 0.084 V | 0.080 V | 0.069 V |
| vb2 under vdd, worse mode | at least 0.05 V | 0.174 V | 0.086 V | 0.133 V | 0.289 V |
| Target inside the usable reach | at least 0.5 dB | 1.06 dB | 0.60 dB | 0.60 dB | 1.46 dB |

**Trim.** The tester reads the output power of a -40 dBm, 4 GHz tone at codes 4 and 12 at
27 C and 1.2 V, and `pomna/trim.py` picks the code whose gain on the line through the two
readings lies nearest the target, **27.9 dB** (one number for every part, set on the
extracted core). The trim bench runs that procedure on the transistors at each corner's
process and then the tone at the corner's own temperature and supply.

**Drawn blocks** (each block's own configuration, extracted, at tt, ss_hot and ff_cold):

| Block | Area | DRC, LVS | Its own row |
|---|---|---|---|
| lna_core | 69,756 um2 (342 x 204 um) | clean, match | gain to out at 4 GHz, inductors re-attached: 21.59-21.86 dB (at least 19.8) |
| balun | 13,153 um2 | clean, match; layout fault caught by LVS | imbalance alone 0.21-0.35 dB (at most 0.8), 0.71-2.63 deg (at most 7) |
| gain_switch | 3,970 um2 | clean, match | M3's share of the stack current, low gain less high gain: 0.778 (0.68 to 0.82) |

The core's three blocks take 86,879 um2, decoupling included; the inductors lie outside.
Pictures of each (`make layout-png`, by layout/png.py from the GDS that the scripts draw):
docs/layout_lna_core.png, docs/layout_balun.png, docs/layout_gain_switch.png.

The run's last line is SIGNOFF OPEN: what fails is on `signoff/pending` (the model, its
fault, the datasheet, and the design review's R-6 hold of about 0.5 dB, which three
recorded attempts have not reached at the ss corners: 0.73 dB (ss_hot) and 0.72 dB (ss_cold)
under their tester readings at the picked codes, while the specification's 1.0 dB window
holds). Per-corner figures, the design review's
answers and the failures met on the way are in `docs/review.md` and `docs/failures.md`;
`make op CORNER=...` prints the operating-point table of the schematic (design review
DR-2, DR-3, DR-7).

## Tools and commands

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`): it runs the benches at every corner, holds each figure to the locked
limits and prints a verdict as its last line. **Only SIGNOFF PASS is signed off**; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`. It also needs ngspice 45,
the IHP SG13G2 kit under `PDK_ROOT`, GNU make and Python 3 with venv; the Python packages
(numpy, scipy, scikit-rf, matplotlib, pytest) install into `build/venv` from
`requirements.txt`.

Two commands do all the set-up on a fresh machine:

    make signoff     # the main job: signoff run on each configuration in signoff/
    make test        # the unit tests of the product's Python code

While designing: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner,
`make op CORNER=ss_hot` prints the operating points, `make layout` draws the three blocks'
GDS into build/layout/ from their scripts (make signoff does so first), and `make
layout-png` redraws the layout pictures in docs/. CI is `.ci/run`: it installs what it
uses, runs `make test`, then `make signoff`, and prints `signoff/pending`; on a clean clone
with an empty HOME it took 252 s on 8 cores on 2026-12-20 (212 s of it the whole IP's spec
check; drawing, DRC, LVS and extraction of the three blocks a few seconds each).

## Files

- `ip/` the circuits, one block a file; `ip/pomna.sp` the top.
- `layout/` one klayout.db script a drawn block (`lna_core.py`, `balun.py`,
  `gain_switch.py`), `kit.py` (the kit's layers, via rules and drawing steps that the
  balun and gain-switch scripts share) and `png.py` (the pictures).
- `benches/` plain ngspice decks (`ac`, `noise`, `stability`, `startup`, `tone`, `op`, and
  the blocks' own `blk_core`, `blk_balun`, `blk_gsw`, `blk_bias`), the shared surroundings
  `harness.sp`, and bench parts `rf_pad.sp` and `squarer_load.sp`.
- `pomna/` Python product code: the ngspice raw reader, the extractors and the benches'
  posts (`python3 -m pomna.measure BENCH`), the trim procedure (`pomna/trim.py`) and the
  trim benches (`python3 -m pomna.trimbench gain|check`).
- `signoff/` the whole IP's configuration, each drawn block's, the locked limits copy, and
  `pending`.
- `tests/` unit tests, with `cases/` (decks the tests run) and `faults/` (planted bugs).
- `docs/` `review.md` (the review table), `failures.md` and the layout pictures.
