# Pomna's review table

Each finding of the design review of the plan (DR-1 to DR-12, held on the plan by
reading) and of the second review of the plan and specification (case 1), with the test
or run in this project that answers it and the result so far. Figures are from the
schematic (no block is drawn yet) and name their run:

- "run": `signoff run signoff/pomna.toml` on 2026-12-20, schematic at the four locked
  corners (tt 1.2 V 27 C, ss_hot 1.14 V 85 C, ss_cold 1.14 V -20 C, ff_cold 1.26 V -20 C),
  30 fixed-seed mismatch samples a corner for the imbalance rows.
- "op": `make op CORNER=...` (signoff sim of benches/op.sp) at the same four corners.
- "tests": `make test` (pytest on the product's Python code).

| Finding | Test or run that answers it | Result | Status |
|---|---|---|---|
| DR-1 noise worst at 4.9 GHz | noise bench prints NF at 3.1, 4.0 and 4.9 GHz and the worst over the band (run) | worst point is 4.9 GHz at every corner: 3.41/3.36/3.66 dB at tt, 3.96/3.90/4.24 dB at ss_hot, 3.39/3.42/3.78 dB at ss_cold, 2.99/2.94/3.19 dB at ff_cold (3.1/4.0/4.9 GHz); limit 5.5 dB | answered; met on the schematic |
| DR-2 headroom and trim reach at the wrong corner and code | op table at ss_hot and ss_cold, codes 0, 8, 15, both modes (op); the ac bench at codes 0 and 15 (`signoff sim signoff/pomna.toml ac --corner C --at code=N`, schematic) | M1 vds - vdsat at ss_hot, high gain: 0.085 V (code 0), 0.038 V (code 8), -0.011 V (code 15); every other point at least 0.084 V (M1), 0.43 V (M2, M3); vb2 at least 0.052 V under vdd everywhere. No vb2 holds M1 at 0.05 V above about 2.7 mA at ss_hot; there S11 reaches -6.3 dB at code 15. Gain at codes 0 / 8 / 15: tt 26.4 / 28.3 / 29.4 dB, ss_hot 26.1 / 27.8 / 28.6, ss_cold 23.5 / 25.6 / 26.9, ff_cold 26.4 / 28.3 / 29.4: reach -1.9 / +1.1 dB at tt, not 2.5 dB each way; the ranges still overlap at every corner near 26.5-26.9 dB | open: listed in signoff/pending (dr2-headroom); the reach is judged with the trim procedure (next issue) |
| DR-3 headroom left out the inductors' drops and M2's body effect | the inductor model carries its DC resistance into every run; vb2 made by a replica of M2 with body effect on a PMOS feed; the gain switch's transmission gate passes vb2 through its PMOS (op) | vb2 comes within 0.052 V of vdd at most (ss_hot code 15), within the 0.05 V rule; M3's margin in low gain at least 0.44 V | answered |
| DR-4 balun M6 without its own bias | M6 AC-coupled from node X and biased from vbn as a replica of M4 (ip/balun.sp); imbalance rows at every corner with 30 mismatch samples (run) | amplitude imbalance worst 0.53 dB, phase worst 3.3 deg over all corners and samples; without mismatch 0.21-0.34 dB and 0.7-2.4 deg | met on the schematic |
| DR-5 a pole only on outp | Rg5 in series with M5's gate gives outn the same lag as node Y (ip/balun.sp); ac bench prints imbalance_deg at 3.1 and 4.9 GHz (run) | 0.68 / 0.33 deg (tt), 0.11 / 1.47 (ss_hot), 0.70 / 2.38 (ss_cold), 1.32 / 0.47 (ff_cold) at 3.1 / 4.9 GHz | answered |
| DR-6 gain chain against the balun's sizing | ac bench prints the gain to d1, out, outp and outn at 4 GHz against the incident wave (run) | tt: d1 15.7 dB, out 21.1 dB, outp 22.3 dB, outn 22.2 dB, differential 28.3 dB. The balun was re-sized for noise (gain +7 dB, 1.8 nV/sqrt(Hz) at its input) after its first cut (+1.6 dB, 3.0 nV) gave 0.56 of the noise factor at ss_hot | answered; chain differs from the plan's (CG +15.7 dB to d1, CS +5.4, balun +7.2) |
| DR-7 Ls's DC resistance degenerates M1 | vb1 from a cascoded 1/48 replica of M1 with 48 x R_Ls and 48 x R_L1 (ip/bias.sp); a 1 nF DC block in the bench's source (benches/rf_pad.sp); stack current at every corner (op) | tt code 8: 2.59 mA against the intended 2.6 mA (48 x the branch); the stack follows the constant-gm reference: 2.79 mA ss_hot, 1.78 mA ss_cold, 2.55 mA ff_cold at code 8 | answered at tt; the corner currents follow the reference by design |
| DR-8 stability at code 8 only | stability bench: lowest Rollett K over both modes and codes 0, 8, 15, 0.1-20 GHz, with the bond wire (run) | K at least 656 (ss_hot, low gain, code 15), mu at least 1.51, at every corner | met on the schematic |
| DR-9 the supply an undamped resonator | 10 pF beside 35 pF + 10 ohm in the core; stability bench prints the peak supply impedance seen from the core (run) | peak 6.1-7.5 ohm near 0.7-0.8 GHz at the four corners | answered |
| DR-10 a start-up ratio that reads 100% with a dead reference | start-up bench: .nodeset (no .ic), ramp from 0 V; the post withholds iref_pct on a transient-op fallback or a forced-on current below half its hand value (tests/test_startup.py on a log with the fallback and on a low current) (run, tests) | iref_pct 100.0% at every corner; forced-on 18.99 uA at tt against the hand value 20.1 uA; ramp's reference current at t = 0 is 0.15 fA to 23 fA (the supply at 0 V); no fallback in any log; the tests pass | met on the schematic |
| DR-11 rows in dB with one bound accept a sign slip | extractors print magnitudes; tests on droop-only and peak-only curves in both orders for flatness and imbalance (tests) | tests pass (tests/test_rf.py, tests/test_measure.py) | answered |
| DR-12 no CI time budget | one stepped-amplitude transient per block later (model bench, not built); seconds per bench from the CI log; CI under 30 minutes | the whole signoff run took 69 s of wall time (403 CPU s) on 8 cores; CI on a clean clone took 132 s in all, set-up included (68 s the spec check) | answered for this issue's benches |
| Second review, case 1: no planned run holds the binding rows on the extracted core | rule, for the drawn core: lna_core, gain_switch and balun get layout keys (parasitics "c") in signoff/pomna.toml, so that every section 3 row of the locked configuration runs on the whole IP with the extracted blocks and the lumped inductors re-attached, at every corner; each block's own analog configuration adds its DRC, LVS and one row | not built: no block is drawn yet | not built yet: listed in signoff/pending (extracted-core-rows) |
