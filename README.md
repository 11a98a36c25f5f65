# Pomna

Pomna is a hard-macro low-noise amplifier for the receive path of a 3.1-4.9 GHz
impulse-radio UWB transceiver with a noncoherent energy-detection receiver, in IHP SG13G2
(sg13_lv MOS, rppd and rsil resistors, MIM capacitors) on one 1.14-1.26 V supply, -20 to
85 C. A common-gate input stage carries a stacked common-source stage on one current
(current reuse); the two are stagger-tuned, the interstage tank near the bottom of the
band and the load tank near the top. A current-steering transistor beside the
common-source stage gives a low-gain mode about 7.5 dB down, a two-stage cascode active
balun turns the single-ended signal into a differential one for the squarer that follows,
and a constant-gm reference with its own start-up sets every bias, with a 4-bit trim of
the amplifier's current set once on the production tester. The three inductors are the
specification's lumped models (Q = 10 at 4 GHz) outside the core. Its headline is a noise
figure of at most 5.5 dB over 3.1-4.9 GHz at every corner.

This is the first cut: the whole circuit as transistors, every transistor row with its
bench at the four corners, on the schematic. The trim procedure, the Python model, the
drawn and extracted core and the datasheet are not built yet (see `signoff/pending`).

## Block diagram

```
                     Pomna hard macro (IHP SG13G2, 1.14-1.26 V)
  port -[1 nF]-+- rfin ----------------------------------------------------------------+
  (50 ohm,     |  pad:      lna_core                                                   |
   bench)   ESD diodes      M1 common gate (source = rfin, 120 um)                     |
            + 50 fF         |  d1 --L1 13.3 nH-- s2 (AC ground, 10 pF)                 |
               |            M2 common source (100 um, gate from d1 by 1.5 pF) -- out --+--> balun
         Ls 5.9 nH          out --Ld 2.6 nH-- vddl (core's supply island, 8.6 ohm      |   M4/M5 -> outn
         to vss             and 20 pF from vdd)                                        |   M6/M7 -> outp
                            gain_switch: M3 (350 um) from s2 to vddl, on in low gain   |   (loads on a
                            bias: constant-gm reference, start-up, 4-bit trim,         |   filtered supply)
  hg, t3..t0 (pins) ------> replicas for vb1 (M1), vb2 (M2), vbn (balun), vbc          |--> outp, outn to the
                                                                                       |    squarer's pair
  vdd (bond wire 1 nH, 0.2 ohm in benches); vss is the paddle                          |
  +------------------------------------------------------------------------------------+
```

Ports of the top (`ip/pomna.sp`): rfin outp outn hg t3 t2 t1 t0 vdd vss. `hg` = 1 selects
high gain; `t3..t0` is the trim code, nominal 8. One block a file under `ip/`:
`lna_core`, `gain_switch`, `balun`, `bias`, `inductor`, and the top `pomna` (wiring).

## Results

From `signoff run signoff/pomna.toml` on 2026-12-20 (the run of record for this table;
the last CI run on a clean clone gave the same figures),
on the **schematic** of every block (nothing is drawn yet), at the four locked corners:
tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, wcs), ss_cold (1.14 V, -20 C, wcs), ff_cold
(1.26 V, -20 C, bcs); the imbalance rows over 30 fixed-seed mismatch samples a corner.
The model figures will say "model" when the model exists; none does yet.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Noise figure, high gain, worst over 3.1-4.9 GHz | 0 to 5.5 dB | 3.66 dB | 4.24 dB (ss_hot) | met, schematic |
| Noise figure, stretch | at most 4.5 dB | 3.66 dB | 4.24 dB (ss_hot) | met, schematic (stretch) |
| Gain at 4 GHz after trim, lowest | at least 14 dB | - | - | pending: trim not built |
| Trimmed gain window (two goals) | within 1.0 dB of tt | - | - | pending: trim not built |
| Gain at 4 GHz, code 8 (spread before trim) | printed | 28.3 dB | 25.6 dB (ss_cold) to 28.3 dB | measured, schematic (stretch) |
| Flatness over 3.1-4.9 GHz, worse mode | 0 to 3 dB | 1.79 dB | 1.79 dB (tt) | met, schematic |
| S11 over 3.1-4.9 GHz, worse mode | at most -7 dB | -10.8 dB | -8.4 dB (ss_hot) | met, schematic |
| S11, stretch | at most -10 dB | -10.8 dB | -8.4 dB (ss_hot) | missed, schematic (stretch) |
| Gain step high to low at 4 GHz | 6 to 9 dB | 7.51 dB | 7.13 to 7.70 dB | met, schematic |
| Amplitude imbalance, worst of 30 samples | 0 to 1.0 dB | 0.38 dB | 0.53 dB (ss_cold) | met, schematic |
| Phase imbalance, worst of 30 samples | 0 to 8 deg | 1.2 deg | 3.3 deg (ss_cold) | met, schematic |
| Supply power, high gain, tt | at most 15 mW | 9.41 mW | (tt only) | met, schematic |
| Rollett K, 0.1-20 GHz, both modes, codes 0/8/15 | above 1 | 720 | 656 (ss_hot); mu at least 1.51 | met, schematic |
| Start-up: reference after a 1 ms ramp | 95 to 105 % | 100.0 % | 100.0 % | met, schematic |
| Whole IP, -40 dBm 4 GHz tone, tt | at least 12 dB | 28.2 dB | (tt only) | met, schematic |
| Whole IP, -40 dBm 4 GHz tone, every corner | at least 12 dB | 28.2 dB | 25.5 dB (ss_cold) | met, schematic |
| Model against transistors, NF at 4 GHz | -0.5 to 0.5 dB | - | - | pending: model not built |
| Input 1-dB compression, from the model | printed | - | - | pending: model not built |

The run's last line is SIGNOFF OPEN: what fails is on `signoff/pending`. Per-corner
figures, the design review's answers and the failures met on the way are in
`docs/review.md` and `docs/failures.md`; `make op CORNER=...` prints the operating-point
table (design review DR-2, DR-3, DR-7).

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

While designing: `make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner, and
`make op CORNER=ss_hot` prints the operating points. CI is `.ci/run`: it installs what it
uses, runs `make test`, then `make signoff`, and prints `signoff/pending`; on a clean clone
with an empty HOME it took 132 s on 8 cores on 2026-12-20 (68 s of it the spec check).

## Files

- `ip/` the circuits, one block a file; `ip/pomna.sp` the top.
- `benches/` plain ngspice decks (`ac`, `noise`, `stability`, `startup`, `tone`, `op`), the
  shared surroundings `harness.sp`, and bench parts `rf_pad.sp` and `squarer_load.sp`.
- `pomna/` Python product code: the ngspice raw reader, the extractors and the benches'
  posts (`python3 -m pomna.measure BENCH`).
- `signoff/` the configuration, the locked limits copy, and `pending`.
- `tests/` unit tests, with `cases/` (decks the tests run) and `faults/` (planted bugs).
- `docs/` `review.md` (the review table) and `failures.md`.
