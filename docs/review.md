# Pomna's review table

Each finding of the design review of the plan (DR-1 to DR-12, held on the plan by
reading), of the second review of the plan and specification (case 1), of the review of
the first cut (R-1 to R-9), of the review of the drawn core (R-10 to R-17) and of the
review of the real-inductor landing (R-18 to R-23), with the test or run in this project
that answers it and its result. Each figure names its run and its netlist:

- "extracted run": `make signoff` on 2026-12-21 on the sources of commit 1e74f1d, the run of
  record when the specification was built (before the inductor model, the stack's loop and
  the tester's de-embedding of R-10 and R-11; the rows of the last part of this table cite
  the later run R1 of the datasheet, section 10): `signoff run` on
  signoff/pomna.toml with lna_core, gain_switch and balun simulated from their extracted
  layouts (capacitance) and the lumped inductors re-attached outside the core, bias a
  schematic, at the four locked corners (tt 1.2 V 27 C, ss_hot 1.14 V 85 C, ss_cold
  1.14 V -20 C, ff_cold 1.26 V -20 C), 30 fixed-seed mismatch samples a corner for the
  imbalance rows; and on signoff/lna_core.toml, signoff/balun.toml and
  signoff/gain_switch.toml (each block's DRC, LVS and row, at tt, ss_hot and ff_cold).
  signoff's table says "on the schematic" for these rows because bias and the inductors
  stay schematics; the three drawn blocks are extracted.
- "trim table": the per-code figures that the trimcheck bench printed in the extracted run
  (gain at 4 GHz at the tester's 27 C / 1.2 V, M1's and vb2's margins at the corner's own
  condition, codes 0 to 15).
- "first-cut run": `signoff run signoff/pomna.toml` on 2026-12-20 before this issue, the
  whole circuit on the schematic with the first bias block, at the same corners.
- "op": `make op CORNER=...` (benches/op.sp on the schematic, device probes), first cut.
- "tests": `make test` (pytest on the product's Python code).

## Design review of the plan

| Finding | Test or run that answers it | Result | Status |
|---|---|---|---|
| DR-1 noise worst at 4.9 GHz | noise bench prints NF at 3.1, 4.0 and 4.9 GHz and the worst over the band (extracted run) | worst point 4.9 GHz at every corner: 3.06 / 2.96 / 3.18 dB at tt, 3.61 / 3.50 / 3.76 dB at ss_hot, 2.81 / 2.76 / 2.99 dB at ss_cold, 2.72 / 2.61 / 2.80 dB at ff_cold (3.1 / 4.0 / 4.9 GHz), code 8; at the trimmed codes the worst is 4.13 dB (ss_hot, code 2); limit 5.5 dB | met, extracted |
| DR-2 headroom and trim reach at the wrong corner and code | the trimcheck bench: M1's vds - vdsat and vb2's distance under vdd at every code in both modes at every corner, from node voltages and a bench-side copy of one M1 finger (trim table); the project's rows trim_m1_margin and trim_vb2_margin at the picked code; the reach row (R-7) | at the trimmed codes M1 keeps 0.069-0.088 V and vb2 0.086-0.289 V (limit 0.05 V). ss_hot: M1 0.053 V at code 7, 0.046 V at code 8, -0.003 V at code 15, so its usable codes stop at 7 (top_code); ss_cold stops at 13 (M1 0.049 V at 14); tt and ff_cold keep every code. The trim picks codes 4 / 2 / 2 / 6 at tt / ss_hot / ss_cold / ff_cold | answered: with the target of pomna.trim every corner's pick lies at least 0.5 dB of gain under its top code (R-7), and the rows at the picked code hold; the first cut's dr2-headroom row is closed |
| DR-3 headroom left out the inductors' drops and M2's body effect | the inductor model carries its DC resistance into every run; vb2 from a replica of M2 with body effect on a PMOS feed; the gain switch's transmission gate passes vb2 through its PMOS (trim table) | vb2 at least 0.051 V under vdd at every code and corner (ss_hot, code 15), 0.086 V at the picked codes | answered |
| DR-4 balun M6 without its own bias | M6 AC-coupled from node X and biased from vbn as a replica of M4 (ip/balun.sp), M4, M5 and M6 at one current density since the balun's resizing (failures F76); imbalance rows at every corner with 30 mismatch samples (R1 of the datasheet) | amplitude imbalance at most 0.46 / 0.59 / 0.84 / 0.71 / 0.81 dB and phase at most 5.5 / 6.5 / 6.3 / 4.9 / 4.7 deg at tt / ss_hot / ss_cold / ff_cold / ff_hot over all samples (limits 1.0 dB, 8 deg); the balun's own block rows 0.25-0.45 dB and 4.6-6.0 deg nominal (R1's balun block run) | met, extracted |
| DR-5 a pole only on outp | Rg5 in series with M5's gate leads node X against node Y's lag (ip/balun.sp), its length set on the extracted IP against the tilt it puts on the amplitude over the band (failures F41, F76); ac bench prints imbalance_deg at 3.1 and 4.9 GHz (R1) | worst of the band 4.3 / 5.4 / 4.8 / 3.6 / 3.9 deg at tt / ss_hot / ss_cold / ff_cold / ff_hot, code 8, no mismatch, at 4.9 GHz in each | answered, extracted |
| DR-6 gain chain against the balun's sizing | ac bench prints the gain to d1, out, outp and outn at 4 GHz against the incident wave (extracted run) | tt, code 8: d1 16.5 dB, out 21.4 dB, outp 22.8 dB, outn 22.9 dB, differential 28.9 dB: CG +16.5, CS +4.9, balun +7.5 dB | answered; the chain differs from the plan's (the balun was re-sized for noise in the first cut) |
| DR-7 Ls's DC resistance degenerates M1 | vb1 from a cascoded 1/48 replica of M1 with 48 x R_Ls and 48 x R_L1 (ip/bias.sp); a 1 nF DC block in the bench's source (benches/rf_pad.sp); stack current (op, first cut) | first cut, tt code 8: 2.59 mA against the intended 2.6 mA. The reference was reworked in this issue (R-6); the replica is unchanged, and the stack carries 2.62 mA at tt, code 8 (whole-IP runs of the schematic quoted in ip/bias.sp) | answered at tt |
| DR-8 stability at code 8 only | stability bench: lowest Rollett K over both modes and codes 0, 8, 15, 0.1-20 GHz, with the bond wire (extracted run) | K at least 497 (ss_hot), mu at least 1.51, at every corner | met, extracted |
| DR-9 the supply an undamped resonator | 10 pF beside 35 pF + 10 ohm in the core (split into MIM devices of at most 75 um square, R-3); stability bench prints the peak supply impedance seen from the core (extracted run) | peak 6.1-7.5 ohm near 0.68-0.81 GHz at the four corners | answered, extracted |
| DR-10 a start-up ratio that reads 100% with a dead reference | start-up bench: .nodeset (no .ic), ramp from 0 V; the post withholds iref_pct on a transient-op fallback or a forced-on current below half its hand value (tests/test_startup.py; hand values for the reworked reference in pomna/startup.py) (extracted run, tests) | iref_pct 100.0 % at every corner; forced-on 21.06 uA at tt against the hand value 20.0 uA (17.01 against 15.8 at ss_cold); the ramp's current at t = 0 is 4e-12 to 5e-10 uA; no fallback in any log | met, extracted core with the bias schematic |
| DR-11 rows in dB with one bound accept a sign slip | extractors print magnitudes; tests on droop-only and peak-only curves in both orders (tests) | tests pass (tests/test_rf.py, tests/test_measure.py) | answered |
| DR-12 no CI time budget | seconds per configuration from the CI log; CI under 30 minutes | see the README (CI time of the last clean clone) | answered |
| Second review, case 1: no planned run held the binding rows on the extracted core | lna_core, gain_switch and balun have layout keys (parasitics "c") in signoff/pomna.toml, so every section 3 row runs on the whole IP with the extracted blocks and the lumped inductors re-attached, at every corner; each block's own analog configuration adds its DRC, LVS and one row (extracted run, block runs) | every binding row met on the extracted core; DRC clean and LVS matched on all three blocks | answered |

## Review of the first cut

| Finding | Test or run that answers it | Result | Status |
|---|---|---|---|
| R-1 rows measured at code 8, parts ship at their trimmed code | the trimcheck bench (pomna/trimbench.py) repeats the tester's pick and runs .noise, .ac in both modes and the margins at the picked code, at the corner's own condition; the project's rows trim_nf, trim_s11, trim_m1_margin, trim_vb2_margin (extracted run) | at the picked codes: NF worst 3.41 / 4.13 / 3.37 / 2.90 dB, S11 -10.5 / -9.4 / -10.4 / -10.5 dB, M1 margin 0.088 / 0.084 / 0.080 / 0.069 V at tt / ss_hot / ss_cold / ff_cold | met, extracted |
| R-2 the trim's common reach 0.5 dB wide | the reference now tracks what the gain needs over process (1/R of the poly; failures F31), so the tester gains of the three processes lie within 0.9 dB at one code (trim table: code 0 reads 26.84 / 27.30 / 26.44 dB at tt / ss / ff); the row trim_reach (extracted run) | the target 27.9 dB lies 0.60 dB inside the reach at ss (above its code-0 gain), 1.06 at tt, 1.46 at ff_cold (limit 0.5 dB) | met, extracted |
| R-3 five MIM capacitors larger than the kit's largest device | every cap_cmim above 75 x 75 um split into parallel devices in the schematic (lna_core: xcb, xcdec two each, xcdd five, xcisl three; balun: xcfb two), drawn as such; DRC of the drawn blocks (block runs) | zero DRC errors on lna_core, balun and gain_switch | answered |
| R-4 flatness and the NF corner after extraction | flatness and NF at 4.9 GHz on the extracted core at every corner (extracted run); a sweep of each inductor on the extracted core (failures F38) | flatness 1.19-1.35 dB, NF at 4.9 GHz 2.80-3.76 dB (code 8); the sweep moved NF by at most 0.07 dB, so the inductors and dampings stay as they were | answered, extracted; nothing retuned |
| R-5 outputs 60-66 mV apart at DC | the datasheet's pin table (section 2) with the AC-coupling requirement, and its generated table of each output's DC level and the supply current at every corner, from the model bench's operating point of the whole IP (R1) | outp sits 40-51 mV under outn (code 8, high gain): 0.941 / 0.986 V at tt, 0.838 / 0.889 V at ff_hot; M6 carries 20/16 of M4's current into an equal load; the squarer must be AC-coupled, as its replica in every bench is | answered, extracted |
| R-6 trimmed once on the tester, planned at each corner's own temperature and supply | the trim bench takes its two readings at 27 C / 1.2 V with the corner's process and runs the tone at the picked code at the corner's own condition; the rows gain_trimmed, gain_trimmed_tt, gain_trimmed_top and both window goals (extracted run); the reworked bias (failures F31-F37) and balun cascode bias (F39-F43) | trimmed gain 27.87 dB at tt (code 4), 27.07 at ss_hot (code 2), 27.07 at ss_cold (code 2), 27.69 at ff_cold (code 6): window 0.00 dB above and 0.80 dB under tt (limit 1.0 dB). At a fixed code the gain against the same process's tester reading: ss_hot -0.92 dB, ss_cold -0.69, ff_cold -0.19 at code 8, and -0.73 / -0.72 / -0.21 dB at the picked codes; -0.29 / +0.23 dB over 1.14 / 1.26 V at tt (failures F44, F45). The review's "about +-0.5 dB" is not reached at the ss corners after three recorded attempts (F31; F39-F44; F45, which kept nothing) | window met, extracted; the +-0.5 dB hold open, in signoff/pending (r6-gain-hold) with its best figures |
| R-7 the reach counted codes that the headroom forbids | trimcheck prints top_code, the highest code below which every code keeps M1's and vb2's margins in both modes at the corner's own condition, and reach_margin_db against the tester gains of code 0 and of top_code (trim table); tests of top_code and the reach in tests/test_trimbench.py | top_code 15 / 7 / 13 / 15 at tt / ss_hot / ss_cold / ff_cold; reach margin at least 0.60 dB (ss) | met, extracted |
| R-8 device probes do not survive extraction | every figure of the trim and trimcheck benches comes from node voltages (M1's vdsat from a bench-side copy of one M1 finger held at v(d1), v(vb1), v(rfin)); the trim bench prints the trimmed gain from tones alone, the margins and NF sit in the separate trimcheck bench; the balun's block bench reads its margins from bench-side copies too (failures F28) | both benches ran at every corner with the layout keys set (extracted run) | answered |
| R-9 the model row cannot catch a circuit slip; a drawn block's schematic is no longer simulated | the gain-mode fault in the top's wiring, which stays a schematic: the gain switch's bias joined to vb1 instead of vb2 (tests/faults/gain_switch_on_vb1.patch, caught by gain_step); the model's own row model_nf_4g (the model's NF at 4 GHz at most 5.5 dB) with the fault that moves it: Ls entered as 0.59 nH for 5.9 nH in the top (tests/faults/ls_decimal_slip.patch); the row model_pick (the model's trim pick within one code of the whole IP's); the layout fault: the last M6 instance's gate strap left unjoined in layout/balun.py (tests/faults/balun_gate_unjoined.patch, caught by LVS) (extracted run, balun block run) | all three faults caught at every corner: the gain step reads 0.005-0.02 dB with the first; the model's NF reads 7.61-9.35 dB with the second (model_nf, model minus transistors, stays 0.005 dB: the slip moves both alike); a first candidate, a decimal slip in the bias block's branch A, read 4.92 dB at ff_cold and was not kept (F50) | answered |

## Review of the drawn core

Figures from the run of record of the real-inductor landing (make signoff on the sources
of commit 73ced10, then the datasheet's R1; the next landing's R1 reads its own figures)
unless a row names another run: the spread
bench's cases are the inductors' DC resistance at 0.25 and 1.0 of their 4 GHz loss, all
three inductors at -5 % and +5 %, and the tester's readings 0.3 dB low and high, each
trimmed by the procedure at 27 C / 1.2 V and run at the corner's own condition.

| Finding | Test or run that answers it | Result | Status |
|---|---|---|---|
| R-10 the trim reads a power that no tester can read, aims at one absolute number and has no ceiling | The tester's port, load and de-embedding stated (the datasheet, section 5, the tester's table) and put in the trim benches as they are (two 50 ohm channels behind DC blocks on outp and outn; S22 from a 1 A differential injection); the procedure de-embeds each reading, G = P_out - P_in + 3.01 dB + 20 log10 \|2 / (1 - S22)\|; the target 27.85 dB is the typical part's gain read so; the pick is clamped at code 8 (CODE_CEILING) and a target more than 1 dB out of reach fails (pomna/trim.py). Tests: de-embedding known answers, a +-0.5 dB fixture offset moves the pick by two codes at 0.25 dB a code, +-10 dB fails with a clear error, no offset from -10 to +10 dB gives a code above the ceiling (tests/test_trim.py); the rows trim_ceiling (trimcheck) and spread_ceiling (spread: the margins at every code with the full loss at DC) | S22 -8.8 dB at tt, -7.9 at ss, -10.1 at ff: a de-embedding of 9.70 / 10.27 / 9.09 dB; every corner picks code 4; the highest safe code with the full loss at DC is 8 at ss_hot (15 elsewhere), the ceiling's margin 0 codes; at the nominal resistance every corner keeps all 16 codes | answered, extracted |
| R-11 the bias copies the stand-in inductors' DC resistance | ip/inductor.sp: Q = 10 and the inductance at 4 GHz at any DC resistance (tests/test_inductor.py: from the model's own impedance at kdc 0.25, 0.3, 0.5, 1.0); vb1 from a loop that holds the island resistor's drop (the stack current) at 47.4 copies of it carrying the trimmed current (ip/bias.sp, branch A); the spread bench's row spread_istack and its NF, S11 and M1 rows at each case's pick; the loop's stability from its closed-loop response in the stability bench (row loop_peaking); the TopMetal2 spiral estimate and the inductors' table (the datasheet, section 3.1) | stack current at code 8 moves 0.53-0.63 % between kdc 0.25 and 1.0 at the four corners (limit 5 %); the loop's closed-loop response from vb1 to the stack current shows no peaking at any corner, bandwidth 179-234 kHz (stability bench, row loop_peaking, at most 0.4 dB); NF at most 4.43 dB (ss_hot), S11 at most -8.54 dB (ss_hot), M1's margin at least 0.066 V (ss_hot) over every case's pick; spiral estimates 0.25-0.35 of the 4 GHz loss, the locked rows at 0.3 | met, extracted |
| R-12 the room-temperature trim over-corrects process | the de-embedded reading sees the loads' spread that the 50 ohm channels hid (failures F55): on the tester the ss part now reads 0.12 dB over tt and ff 0.04 dB over, and all three pick code 4; the spread bench runs the readings 0.3 dB low and high, and every case at its own pick; the goals spread_window_above_db and spread_window_below_db | window of the locked rows 0.00 dB above and 0.67 dB under tt (limit 1.0); over the spread's cases 0.47 dB above and 1.18 dB under tt's nominal (ss_cold with the readings 0.3 dB high: code 2); at one code the ss corners read 0.72 / 0.78 dB under their tester reading (R-6); three attempts at the hold recorded (failures F58-F60) | window met; the spread's lower side open, in signoff/pending with its best figure |
| R-13 a resistor outside the specification's device list | R1 and R2 of the vbc multiplier are rppd (16.2 and 25.0 kOhm, 0.5 um wide) at 24 uA, four times the former divider current, in ip/bias.sp and in the balun's block bench; the README's device list | no rhigh in ip/ or benches/; vbc 1.01 V at tt as before (op bench) | answered |
| R-14 capacitance-only extraction and ideal wires round the core | not answered by this landing: the whole macro drawn and extracted with resistance is later work | | open |
| R-15 the bias network sets a wake-up of about 0.2 us | not answered by this landing: the power modes are later work; the stack's loop adds a node that a standby must hold (vb1's 2 pF with the loop's 2.6 uA sinks slews about 1.3 V/us) | | open |
| R-16 the model's input compression reads optimistic | the model cascades the blocks' measured AM-AM curves from one input-referred stepped plan instead of adding their 1 dB points as 1/P (pomna/model.py; failures F62, F63); `make ip1db-check` runs one stepped transient of the whole extracted IP through the same plan at each corner (bench ip1dbcheck, too long for CI; runs of 2026-12-21 on this landing's circuits); tests of the curve, cascade and compression point in tests/test_model.py | model -26.62 / -26.39 / -26.76 / -27.09 dBm against the whole IP's -26.72 / -26.41 / -26.84 / -27.24 dBm at tt / ss_hot / ss_cold / ff_cold: 0.10 / 0.02 / 0.08 / 0.15 dB above it (within 0.3 dB). No project row holds it: the check is too long for CI, and the datasheet (section 6) states both figures and the run. The review's own case (15 ns records from rest on the earlier circuit) was not rerun; AM-PM is not matched (0.10-0.59 against 1.12-2.24 deg) | answered, extracted |
| R-17 the balun's imbalance leaves little for mismatch | not answered by this landing: the balun's re-centring comes with the outputs' levelling (later work) | | open |

## Review of the real-inductor landing

Figures from R1 of the datasheet (section 10) unless a row names another run; "trim
mismatch" is `make trim-mismatch` (the trimmc bench on 100 fixed-seed mismatch samples a
corner, the datasheet, section 5.3); "scratch" runs are one operating point of the whole
IP's schematic a mismatch draw, 32 or 64 fixed seeds, made while the loop was sized
(failures F70). R-18, R-21 and R-22 bear on the power modes, later work, and stay open
until that work answers them.

| Finding | Test or run that answers it | Result | Status |
|---|---|---|---|
| R-18 the stack loop drives vb1 to the rail whenever the stack current stops | not answered by this landing: the standby mode (and with it a loop opened with vb1 held, or a loop on something that stays on) is the power-down work | | open |
| R-19 the loop's offset is the largest gain spread under mismatch, and the trim does not cover it | the loop compares 43 mV instead of 21 mV (xriso and R_ref 22 um long), its pair is 64 um / 8 um and its sinks 32 um / 16 um, every PMOS unit of the reference mirror 2 um long (ip/bias.sp, ip/lna_core.sp; failures F70); the trimmc bench runs the tester's procedure on each fixed-seed mismatch sample at the corner's process, then the gain at the pick at the corner's own condition with the same draw and the stack current at code 8, every operating point a DC solution (F68); rows istack_mismatch_pct (sigma over mean, at most 0.02), trimmc_gain_low and trimmc_gain_top with the goals trimmc_window_below_db and trimmc_window_above_db (within 1.0 dB of the typical corner's nominal trimmed gain), 10 samples a corner; the procedure's shortfall limit 0.2 dB, a part beyond it a tester reject (pomna/trim.py, tests/test_trim.py); the target 27.80 dB (F71); `make trim-mismatch`, 100 samples a corner | R1, 10 samples a corner: the stack current's sigma over mean 0.0128 / 0.0103 / 0.0159 / 0.0156 / 0.0092 at tt / ss_hot / ss_cold / ff_cold / ff_hot (row istack_mismatch_pct, at most 0.02; 4.4 % as landed, scratch); trimmed gains 27.03-27.98 dB, 0.64 dB under and 0.31 dB over the centre 27.67 dB (goals trimmc_window_below_db and trimmc_window_above_db, at most 1.0 dB); picks codes 0-6, none on the ceiling, no reject, no failed sample. Trim mismatch run, 100 samples a corner: every sample trimmed inside the window at every corner (share 1.00; the lowest 0.85 dB under the centre at ss_hot, the highest 0.22 dB over it at tt), no reject, no failed sample, the stack current's spread 0.88-1.28 % (the datasheet, section 5.3); the first pass, with the line drawn against the code, left 2 of ss_hot's 100 samples 1.01 dB under (F72) | met, extracted |
| R-20 the loop senses 21 mV across metal that the macro adds | lna_core brings the island resistor's supply end out on a port of its own, vdds, beside vddl, and R_ref's top sits on it (ip/lna_core.sp, ip/bias.sp; lna_core redrawn, DRC and LVS clean, signoff/lna_core.toml); the top carries the straps' estimated resistance (0.05 ohm each, ip/pomna.sp) outside the comparison; the spread bench adds 0.2 ohm to the core's supply strap and to the island's strap (row istack_strap_pct, at most 1 %) | R1: the stack current moves 0.0027-0.0056 % at the five corners with 0.2 ohm added in each strap (row istack_strap_pct, at most 1 %); the review's case, a strap shared by the island resistor's top and R_ref's top, moved it 1 % per 26 mohm (not rerun here) | met, extracted |
| R-21 the outputs cannot be levelled by sizing alone, and their standby level costs current | not answered by this landing: the power-down work | | open |
| R-22 the bias block alone spends the standby budget | not answered by this landing: the power-down work; this landing's larger PMOS mirror units (2 um long) do not change the bias block's currents | | open |
| R-23 supply ripple reaches the squarer larger than it came in | not answered by this landing; the island resistor, now 17 ohm with its 20 pF, filters the core's supply below about 0.5 GHz instead of 0.9 GHz, not measured here | | open |
| ff_hot (corner the locked limits added) balun imbalance at fast, hot, low supply | startup bench's rows balun_m4_margin to balun_m7_margin; balun resized to half density (failures F76-F78) | 1.56 dB before; 0.81 dB over 30 samples, M6 0.108 V (R1) | met, extracted |
