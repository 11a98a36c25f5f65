# Design failures

Each failure met while designing Pomna: symptom, cause, fix, and the run that showed it.
Runs named "scratch" were ngspice decks outside the project, on the schematic at the
corner given, and are not kept; runs named by bench are the project's own
(`signoff sim signoff/pomna.toml BENCH --corner C`). All figures here are from the
schematic.

## LNA core

**F1. Noise figure 4.8-5.5 dB at tt with M1 as one device.**
- Symptom: the first core (M1 100 um as one instance) read NF 4.8 dB at 4 GHz and 5.5 dB at
  3.1 GHz at tt; the per-device noise list gave M1's gate resistance 0.73 of the noise
  factor, more than its channel (0.45).
- Cause: the kit's RF MOS card (rfmode=1) puts a fixed gate resistance (rgo, 40 ohm) on
  each instance whatever its finger count. In a common-gate stage a series gate
  resistance adds Rg/Rs to the noise factor.
- Fix: M1 as eight separate instances (5 ohm together), M2 as four. NF fell to 2.7-3.3 dB
  at tt in the core alone. Signoff simulates an extracted RF device finger by finger
  (signoff help drawn), which lowers the gate resistance further.
- Run: scratch core deck, tt, M1 in 1, 4 and 8 instances.

**F2. Negative input resistance with an undamped load tank.**
- Symptom: S11 above 0 dB (up to +16 dB) in the band with the out tank undamped (Ld 2 to
  2.5 nH, no resistor across it).
- Cause: below the out tank's resonance `out` is inductive, and M2's Cgd turns that into
  a negative conductance at M2's gate, which C2 puts on d1 and the common-gate stage
  carries to the input.
- Fix: a resistor across each tank (rd across Ld, rdd1 across L1); the stagger-tuned
  search keeps S11 below -11 dB at tt.
- Run: scratch core grid over Ld and rd, tt.

**F3. 2.4 dB and 30 degrees of balun imbalance from supply ripple.**
- Symptom: in the first whole-IP run the balun alone read 0.2 dB / 0.5 deg, the whole IP
  2.35 dB / 30 deg at 3.1 GHz; vdd carried 19% of v(out).
- Cause: Ld's circulating current (v(out) / w Ld) closed through the bond wire and the
  supply decoupling, and the balun's loads passed the resulting vdd ripple to both
  outputs as common mode, which the single-ended imbalance reads.
- Fix: a supply island for the core (8.6 ohm rsil and 20 pF; Ld and rd return to it) and
  a filter for the balun's loads (15.6 ohm rsil and 10 pF). Imbalance 0.23 dB / 1.85 deg.
  The core gained the port vddl, which the first plan did not have.
- Run: scratch whole-IP ac deck, tt, with and without island and filter.

**F4. M1 out of saturation at ss_hot above about 2.7 mA.**
- Symptom: with the first core (M1 100 um, L1 12.2 nH, 3.0 mA at tt) the bias block's
  whole-IP table read M1 vds - vdsat of -0.021 V at ss_hot code 8 and -0.089 V at code
  15, and S11 -2.95 dB at ss_hot code 15.
- Cause: the stack on 1.14 V: vb2 <= vdd - 0.05 V caps V(s2) at vb2 - Vgs2 (with body
  effect), and the inductors' DC resistance (2.5 ohm per nH) drops I (R_Ls + R_L1) below
  it; the constant-gm reference raises the current about 9% at ss_hot.
- Tried: M2 at 150 and 200 um (lower Vgs2, more headroom) cost 1 to 2 dB of noise figure
  at 4.9 GHz from its gate capacitance on d1.
- Fix: M1 120 um (lower vdsat), nominal current 2.6 mA, M3's drain moved off the out
  tank (F5) so the tanks could be retuned; the table now comes from `make op` (DR-2).
- Runs: the bias block's whole-IP runs at four corners, codes 0, 8, 15; scratch headroom
  sweep at ss_hot over M1 and M2 widths.

**F5. The gain switch's M3 on the out tank.**
- Symptom: M3 (4 x M2) with its drain on out put about 0.25 pF on the out tank; low-gain
  flatness reached 3.4 dB, and widening M2 for headroom (F4) made it worse.
- Cause: M3's drain junction and overlap capacitance is on the tank in both modes.
- Fix: M3's drain on the core's supply island (an AC ground): it steers current away
  from M2 in low gain and leaves the out tank alone. High-gain NF at 4.9 GHz improved by
  about 0.4 dB in the search; the gain step is set by the width ratio as before.
- Run: scratch whole-IP search, tt, drain on out against drain on vddl.

## Balun (from its block bench, benches/blk_balun.sp)

**F6. vbc above the supply.** With 20 um devices at 1.5 mA the cascode gate needed
1.198 V at tt, above what ss 1.14 V gives. Fix: 25 um devices and vbc = vdd through a
resistor (margin 0.121 V at ss -20 C). Run: block bench, tt and ss corners.

**F7. Devices too wide.** At 40 um the input capacitance was 62 fF and node X's pole near
8.5 GHz tilted the gain 0.5-1 dB. Fix: 25 um. Run: block bench, tt.

**F8. Equal halves unbalanced.** With equal M4-M7 and equal loads outp was 1.4-1.9 dB low:
the coupling divider kc < 1, M5's body effect and gds4/gds6 near saturation. Fix: M6/M7
1.3 x M4/M5 at the same current density. Run: block bench, tt.

**F9. A capacitor on outn for the DR-5 lag tilted the gain.** About 100 fF at outn balanced
the phase but the gain tilted 0.46-0.57 dB over the band. Fix: 281 ohm in series with M5's
gate (the same lag on the outn side), flatness at most 0.13 dB. Run: block bench, four
corners.

**F10. Narrow fingers on M4.** 1.25 um fingers raised the input capacitance and moved the
current away from the 2.5 um-finger replica that sets vbn. Fix: keep 2.5 um fingers.
Run: block bench, tt.

**F11. The balun's first cut was too noisy.** In the whole IP at ss_hot, 4.9 GHz it gave
0.56 of a noise factor excess of 1.8 (3.0 nV/sqrt(Hz) at its input, tt): one 25 um M4 with
the RF card's 40 ohm of gate resistance, a 281 ohm Rg5 whose noise reaches outp through X,
and a gain of 1.6 dB that left the loads' noise large. Fix: M4 split into four instances
(gm4 15 mS), the input divider 0.83, loads 100 ohm (gain 7.3 dB), Rg5 115 ohm: 1.82
nV/sqrt(Hz) at tt, 2.16 at ss 85 C; the whole IP's worst NF at ss_hot fell about 0.5 dB.
Run: block bench noise list at tt and ss 85 C; scratch whole-IP runs, old against new.

**F12. Single-finger instances add gate capacitance.** Splitting M4 into ten one-finger
instances raised the input capacitance from 49 to 58.7 fF and cut the gain 0.6 dB: the
kit's card gives 1- and 2-finger devices about 1.85 fF/um of gate against 1.44 for three
fingers or more. Fix: instances of three or four fingers. Run: scratch scan of 25 um as
n x ng at tt, and the block bench.

**F13. Again a capacitor on outn for the DR-5 lag.** With the wider devices 69 fF at outn
balanced the phase to 0.3 deg but tilted the gain 0.53 dB (tt) and 0.65 dB (ss 85 C); node
Y's lag acts like a delay, while a pole at outn droops its amplitude. Fix: Rg5 alone
(115 ohm). Run: block bench, four corners.

**F14. A narrow M7 starved M6.** M7 at 16 um left M6 at -0.052 V of margin at ss -20 C with
3.4 dB of amplitude imbalance: node Y sits at vbc - Vgs7, which rises as M7 narrows. Fix:
M7 as wide as M6. Run: block bench, tt and ss -20 C.

## Bias (from the whole IP and benches/blk_bias.sp)

**F15. A plain diode replica for vb1 ran the stack 16% low.** The replica sat at
vds = vgs = 0.64 V against M1's 0.24 V, and at L = 0.13 um the current differs by about
20%. Fix: a cascoded replica branch that holds M1r's drain where M1's is (DR-7). Run:
scratch stack comparison, tt.

**F16. One start-up diode leaked.** A single 0.5/4 um diode leaked 0.95 uA at ff_cold and
lifted the reference 20%. Fix: two 0.5/2 um diodes in series, leak 19 nA (0.4%). Run:
block bench, ff_cold.

**F17. The s2 target from one resistor.** A resistor makes V(s2) proportional to the
current; M1 needs a constant part plus a part in I. With a mirror current for the constant
part it tracked 1/(mu R) instead. Fix: a divider from vdd (a ratio of rppd) plus a series
resistor. Runs: whole-IP runs at four corners.

**F18. The rescaled vb1 replica ran the stack 2.4% high.** With M1 at 48 fingers, M2ra at
M2's current density (2.08 um) sat at vds 0.23 V against M2's 0.73 V, which left M1r's
drain 33 mV under M1's. Fix: M2ra 3 um; M1r's drain within 1 mV of M1's at tt code 8 and
6.3 mV over codes and corners. Run: scratch whole-IP DC runs, tt.

**F19. The first s2 target was low at the top code.** 0.185 vdd with a 3.55 kOhm Thevenin
resistance gave M1 0.049 V at tt code 15. Fix: a grid over ratio and resistance in the
whole IP, taking the largest smallest margin: 0.195 vdd and 3.95 kOhm. Run: scratch grid
runs at four corners.

## Benches and product code

**F20. The noise bench's raw file would not read.** The kit's resistor model names its
noise sources with spaces ("nr1_body thermal noise"), and the reader split the header on
white space; the same plot also repeats names (PSP's flicker entry). Fix: the reader
splits the header on tabs (ngspice's separator), with a test; the noise deck writes only
onoise_spectrum and onoise_rsrc. Run: `signoff sim ... noise --corner tt`.

**F21. The stability bench's port 2 had no DC path.** Port 2 sits between two 1 nF
coupling capacitors; the matrix was singular and the operating point fell back to a
transient one. Fix: 1 MOhm from each port node to ground. Run: `signoff sim ... stability
--corner tt`.

**F22. The transient crawled at ss_cold.**
- Symptom: the tone and start-up benches at ss_cold ran for over ten minutes where tt
  took 11 s; 1 ns of the tone took 2 min 45 s, with a median step of 29 fs (tt: about
  250 fs), while every circuit node stayed at its operating point.
- Cause: the kit's RF card (rfmode=1) on the gain switch's M3, which is held off in high
  gain (gate at vss, source at 0.36 V): its internal equations set the step at ss, -20 C.
  Found by setting rfmode=0 block by block: only the gain switch mattered.
- Fix: M3 uses the plain card. It lies between two AC grounds with its gate at AC ground
  and carries no RF, so the RF card's gate resistance does not apply to it.
- Run: the first whole `signoff run`, tone and startup at ss_cold; scratch copies of that
  run's deck with 20 ps of transient, rfmode=0 per block.

## Layout of lna_core (layout/lna_core.py; runs of `signoff run signoff/lna_core.toml`)

**F23. MIM wiring rules.** DRC MIM.e (10) and TM1.b (17), and LVS with isolated capacitor
top plates: TopMetal1 wires joined each top plate at the PCell's edge, 0.04 um from the
MIM. Fix: each unit's TopMetal1 grown to 0.6 um around the MIM, and wires attach there.
Run: `signoff run signoff/lna_core.toml --only drc,lvs`, first layout.

**F24. vdd shorted to vss.** LVS: "ports vdd and vss are shorted". A Metal5 bridge between
two vss bottom plates ran through the supply island resistor's vdd via stack. Fix: the
bottom-plate bridges moved to the lowest 5-15 um of each unit. Run: the second
`--only drc,lvs`.

**F25. Overlapping via arrays.** DRC V3.a (254), the Metal4 end-cap rule (210), V3.b1 (27)
and V3.b (6): overlapping strap pads each placed their own Via3 array. Fix: strap segments
meet end to end, joined by plain metal. Run: the whole run after Metal4 was added to the
straps.

**F26. Wiring capacitance cost gain.** The block row's worst corner fell from 21.88 to
21.48 dB when all four source and drain straps got Metal4: d1 to in rose from 21 to 27 fF
and out to s2 from 17 to 22 fF. Fix: the source straps moved below the transistor rows,
the drain straps Metal3 only, Metal1 widened only where the vias sit: d1 to in 17.1 fF,
worst corner 21.59 dB (extracted). Runs: whole runs and `signoff sim signoff/lna_core.toml
blk_core` at each corner.

**F27. Wasted area.** The first cut was 78,108 um2, about 10,000 um2 of it empty above the
transistor column: C2 beside the M1 row set the column's width. Fix: C2 under the M1 row and
M1's gate capacitor above the rows: 69,756 um2. Run: the final whole run.

## Layout of balun and gain_switch (layout/balun.py, layout/gain_switch.py)

**F28. The balun's block bench broke on the extracted block.** `blk_balun` stopped with "no
such device or model name n.xb.xm4.nsg13_lv_nmos": extracted devices are renumbered and
split finger by finger (design review R-8). Fix: the margins come from bench-side copies
of one finger of M4-M7 held at the block's node voltages; on the schematic at tt they give
the old probes' values exactly (0.18759, 0.21831, 0.18804, 0.14875 V). Run: `signoff sim
signoff/balun.toml blk_balun --corner tt`.

**F29. Layout wiring added phase imbalance to the balun.** The first layout's extracted
phase imbalance was 2.88 deg at tt (0.58 deg on the schematic) and 4.35 deg at ss_hot.
Cause, from the tt extraction rerun with groups of capacitors removed: with no wiring
capacitance 1.02 deg (the finger-by-finger devices account for about 0.4 deg), node y to
vss about 1.0 deg, the x-y coupling about 0.7 deg; the g4-g6 coupling cost 0.2 dB of gain.
Fix: narrow 0.5-1 um risers where nets cross and the g6 bus 1.6 um further from g4: x-y
from 3.8 to 2.5 fF, g4-g6 from 5.3 to 3.4 fF; 2.61 deg at tt and 4.04 deg at ss_hot
(extracted block). Runs: `signoff extract signoff/balun.toml`, then ngspice on the tt
deck with capacitors removed (scratch).

**F30. A short in the gain switch's first draft.** LVS found hgb shorted to vss: the vss
rail was drawn at the 2 um pull-down's height and ran over the 1 um inverter's drain bar.
Fix: the rail at the 1 um devices' source height. Run: `signoff run
signoff/gain_switch.toml --only drc,lvs`.

## Bias rework for the gain's hold over temperature and supply (design review R-6)

Runs named "scratch" here are whole-IP ngspice runs of the schematic outside the project.

**F31. The first cut's reference made the gain follow temperature and supply.** At a fixed
code the gain moved 2.2 dB from 27 C / 1.2 V to -20 C / 1.14 V at ss, and 26.8 / 28.3 /
29.1 dB at -20 / 27 / 85 C at tt (design review R-6). Cause: the strong-inversion
constant-gm loop sets I = 0.5 / (beta Rs^2), which follows the long device's mobility
(+0.41 %/K), falls about 17 % with high-resistance poly, and moved 0.5 % per % of vdd.
Runs with an ideal current in place of the reference showed what the gain needs: about
+0.2 %/K, about 1/R over process (at one current ss reads 1.1 dB above tt and ff 1.0 dB
below, through the load resistors), and no supply term. Fix: a cascoded beta multiplier in
weak inversion, I = n VT ln(K') / Rs, with a fifth of Rs in rsil for the temperature slope;
the s2 target from a fixed current into an rppd instead of a divider of vdd; a cascoded
vbn replica. Result at tt, code 8, schematic: 28.96 / 29.53 / 29.42 dB at -20 / 27 / 85 C
and 29.05 / 29.90 dB at 1.14 / 1.26 V (tone bench), about +-1.0 dB over the whole box.
Runs: scratch runs with an ideal reference current; `signoff sim signoff/pomna.toml tone
--corner tt --at temp=-20,27,85`.

**F32. A cascoded strong-inversion loop drifted.** Iref fell to 13.9 uA and drifted
0.44 %/K: MNb's and MP1's drain voltages differed from the diodes', an error that changes
with temperature. Fix: weak inversion, with the cascode gates taken from the diode nodes
themselves. Run: scratch block runs.

**F33. The start-up diodes conducted in the weak-inversion loop.** Iref moved -2.7 / +3.3 %
over the supply: vp - vn is 0.53-0.65 V with vn at a weak-inversion 0.1-0.26 V, so the two
diodes from vp to vn conducted while running. Fix: a detector start-up (a weak long NMOS
holds a node low until four reference units pull it up and turn the start-up PMOS off).
Run: scratch block runs over 1.14-1.26 V.

**F34. Quarter-unit feeds for the cascode gates.** +-1.7 % of supply drift, and the
operating point failed at ss -20 C (gmin stepping, source stepping and transient op all
failed): channel-length modulation in the small feeds, and sub-uA nodes. Fix: a long NMOS
off vn for the PMOS cascode's diode and one full unit for the NMOS one; the 81-point grid
(3 processes x 3 temperatures x 3 supplies x codes 0, 8, 15) then solved. Run: scratch
grid.

**F35. MNb's drain held at vn starved the loop at ff, 85 C.** The loop lost its current and
the gain fell about 2 dB: vn drops to 0.10 V there, leaving MNb 0.04 V. Fix: the NMOS
cascode's diode at about 9 times the cascode's current density, nb 0.18 V above vn. Run:
scratch grid.

**F36. A supply feed-forward in the vbn replica, tried and dropped.** A resistor diverting
X/R from the replica took M4's margin to 0.05 V at ss_hot and cost ff_cold about 0.9 dB of
gain: X varies more across corners than across the supply. Run: scratch grid.

**F37. The rsil share of Rs.** A third of Rs in rsil balanced tt but left ss_hot 0.2 dB
below ss_cold: ss needs a steeper rise of current with temperature than tt. Fix: a fifth.
Run: scratch grid.

## The tanks on the extracted core (design review R-4)

**F38. Wiring capacitance and the stagger-tuned tanks: nothing to retune.** The design
review expected the extracted wiring on d1 and out to pull both tanks down and tilt the
gain and the noise figure towards 4.9 GHz. Removing the estimated wire capacitors from
the schematics (R-3's step) first raised the gain at tt from 28.3 to 29.5 dB and the
flatness from 1.79 to 2.12 dB (schematic, ac bench); the extracted core then put back
about 0.5 dB and flattened the response: at tt, code 8, gain 28.97 dB, flatness 1.37 dB,
S11 -10.2 dB, NF 3.04 / 3.15 dB at 3.1 / 4.9 GHz; at ss_hot 28.14 dB, 1.32 dB, -8.8 dB and
3.59 / 3.74 dB. A sweep of each inductor on the extracted core (L1 12.3 and 14.3 nH, Ld 2.4
and 2.8 nH, Ls 5.4 and 6.4 nH, one at a time) moved the worst NF by at most 0.07 dB and
traded gain against flatness and S11 (L1 12.3 nH: +0.6 dB, flatness +0.25 dB, S11 +0.26 dB
at ss_hot; Ld 2.8 nH: +0.7 dB, flatness +0.14 dB, S11 +0.26 dB at ss_hot), with no row near
its limit either way; the first-cut values (Ls 5.9, L1 13.3, Ld 2.6 nH) and dampings stay.
Runs: scratch whole-IP ac and noise runs at tt and ss_hot from the extracted blocks of
`signoff sim signoff/pomna.toml trimcheck trim` (bias of the R-6 rework, before the supply
hold of F39 onwards).

## Holding the gain over the supply (design review R-6, second attempt)

**F39. The balun's cascode gate followed the supply.** After the bias rework the gain at
code 8 still moved -0.47 / +0.36 dB from 1.2 V to 1.14 / 1.26 V (tt, extracted core), 0.31
dB of the -0.47 in the balun: vbc was vdd through 39.2 kOhm, so M4's and M6's drains
(vbc - vgs5, vbc - vgs7) followed the supply, and vbc could not sit lower with vgs5 at
0.79 V and M4's margin at 0.08 V at ss_hot. Fix: M5 and M7 twice as wide (vgs5 0.1 V
lower) and vbc from a vgs multiplier in the bias block (about 1.0 V, not following vdd):
-0.29 / +0.23 dB at tt, -0.37 / +0.26 dB at ss, -0.26 / +0.22 dB at ff. Against each
process's tester reading at code 8: ss_hot -0.92 dB (was -1.02), ss_cold -0.69 (-0.89),
ff_cold -0.19 (-0.35). Runs: `signoff sim signoff/pomna.toml ac --corner tt --samples 0
--at vdd=1.14,1.2,1.26` (and at ss and ff), extracted core; the trimcheck bench's
per-code table at the four corners.

**F40. Widening M5 unbalanced the balun.** The wider M5 lowered the impedance at node X,
and outp fell 0.5-0.75 dB under outn: nominal imbalance 0.67 / 0.87 / 0.36 / 0.85 dB at
tt / ss_hot / ss_cold / ff_cold. Fix: M6 from 21 to 27 fingers, Cc from 19 x 19 to 19 x 26
um, Rg5 shortened to about 90 ohm; with Cc at 19 x 28 um ss_cold reached 0.90 dB over 30
samples, at 19 x 26 um 0.80 dB. Runs: `signoff sim signoff/pomna.toml ac` at the four
corners, extracted core, with and without mismatch.

**F41. Rg5's best length differs between the schematic and the extracted block.** The
schematic's best was 0.8 um; on the extracted netlist it gave 2.5 deg at tt and 4.5 deg at
ss_hot, where 1.1 um gives 0.7-2.2 deg (nominal, four corners). Runs: the extracted netlist
with Rg5's length edited (scratch), then the ac bench at the four corners.

**F42. The first vbc generator followed temperature.** A fixed current through an rppd
plus a diode rose about 1 mV/K, and X fell to 0.24 V, leaving M4's and M6's margins at or
under 0.01 V at ss_cold and ff_cold. Fix: the vgs multiplier (a diode-connected device at
M5's current density with rhigh feedback). Run: scratch whole-IP runs.

**F43. The redrawn cascode row shorted outp to outn.** LVS: outp's Metal3 plate overlapped
a load resistor's head stack once the wider cascode row moved left. Fix: the plate stays
below that head. Run: the first `signoff run signoff/balun.toml` after the redraw.

**F44. What is left of R-6.** At a fixed code the gain still moves -0.29 / +0.23 dB over
the supply at tt; about 0.2 dB of it is the bias block's own supply sensitivity (with the
bias alone on a fixed 1.2 V the stack's and M4's currents move about +-1.2 %: half of it
the reference, through its cascode feed's current and the drain of its PMOS cascode's
feed, the rest channel-length modulation in the 1 um PMOS output units), about 0.05 dB
branch B's PMOS feed, which loses current with vb2 0.1 V under vdd at 1.14 V. ss_hot reads
0.92 dB under its tester reading, 0.37 dB of it the supply and 0.45 dB the temperature
(27 to 85 C at 1.2 V), the latter in the balun (outp -0.67, outn -0.25 dB). Tried and
dropped: a 16 um long reference cascode feed (Iref from 21 to 28 uA), a 4 um long PMOS
cascode feed (the stack from 2.62 to 2.43 mA), every PMOS 2 um long (-0.26 / +0.21 dB,
against -0.29 / +0.23). The trim's window holds (0.80 dB under tt at the worst corner, with
the target of pomna.trim), but not with the +-0.5 dB that the review asked for. Runs:
scratch tt supply sweeps; the trimcheck bench at the four corners.

**F45. The third attempt at R-6: nothing beat the present state.** At the codes that the
trim picks, ss_hot reads 0.73 dB and ss_cold 0.72 dB under their tester readings (ff_cold
0.21 dB), and in every variant tried the two ss deviations added to about -1.45 dB (-1.41
at best): the loss at 85 C is in the balun (outp -0.67, outn -0.25 dB at ss, code 2,
1.2 V) and the loss at -20 C in the core (d1 -0.23, out -0.18 dB), so any change of how the
current follows temperature trades one against the other. Tried, each in scratch copies on
the extracted netlists, none kept: the balun's 15 ohm supply-filter rsil halved or removed
(ss_hot at code 8 from -0.92 to -0.87 / -0.84 dB, but the ss pick moved from code 2 to 1
and the window's lower side widened to 1.11 / 0.87 dB); the reference's cascode feed
xmncs a quarter as wide (its supply shift from -1.03 % to -0.38 % of Iref, but Iref fell
12 %, and with Rs re-cut the ss corners read -0.53 / -0.92 dB with a fifth of Rs in rsil and
-0.77 / -0.64 dB with a third), xmncs longer at the same W/L (worse: -1.30 and -3.20 %); a
double vbc feed (X's fall at ss_cold from 20 to 14 mV, at ss_hot from 18 to 20.5 mV); the
balun's current 12 % lower (ss_hot -0.61, ss_cold -0.78, ff_cold -0.32 dB; the lowest
corner 0.84 dB under tt). With the whole bias block on an ideal 1.2 V supply the supply
part at code 2 shrinks from -0.38 to -0.12 dB (ss_hot) and from -0.33 to -0.06 dB
(ss_cold): a fourth attempt would need a bias block whose vbc feed, branch B's feed and the
reference's PMOS cascode feed hold their currents at 1.14 V, not another temperature slope.
Runs: `signoff sim signoff/pomna.toml trimcheck trim` and `ac noise stability startup` in
a scratch copy of the project, and whole-IP AC runs at 4 GHz, codes 0-15, at the tester's
and each corner's condition on that run's extracted netlists with each edit applied.

## The trim benches (pomna/trimbench.py)

**F46. The trimcheck run could not find its noise plot.** ngspice stopped with "no such
plot named noise1" and wrote no noise record: the margins' 32 operating points ran first
in the same run, so the noise spectrum was no longer the plot noise1. Fix: the picked
code's .ac and .noise run first, the operating points after them. Run: `make sim
BENCH=trimcheck CORNER=tt`, first version of the bench.

## The model bench (pomna/modelbench.py)

**F47. The first compression transient ran ten minutes and failed its own check.** The
pad's stepped transient at tt took about 10 minutes (77,000 time points) and its first step
read +0.22 dB off the pad's AC gain. Cause: the pad drove the whole IP behind it, so from
its first step (-17 dBm at the input) the core and the balun were deep in compression: the
time step fell to 1.7 ps, and the pad's "gain" to rfin carried the core's input
nonlinearity. Fix: each block's transient has its next stage's small-signal input impedance
(from the block runs) as its load, the pad alone on the core's, the core on the balun's,
the balun on the squarer's pair itself, and each block's steps are set by its own output
swing. Run: `signoff sim signoff/pomna.toml model --corner tt`, first version of the bench.
The same first version changed code by `alterparam` and `reset` (34 resets, 90 s for the
core's run); the pins' sources are now set by `alter` without a reset (one case checked
against a reset: the same v(out) within 4e-8).

**F48. A floating input held the operating point for ten minutes.** A scratch deck of the
core's run without the balun's DC path stayed in gmin stepping for over 10 minutes: the
balun's input `bin`, cut from `out`, touches only its input capacitor. Fix: a noiseless
1 MOhm from bin to ground in every block run that does not drive it (rbin, `noisy=0`).
Run: scratch deck of the core block, tt.

**F49. The compression steps read 0.3 dB low at a 12 ps time step.** The core's first step
read 15.06 dB against its AC gain of 15.45 dB; the same transient at 8 ps read 15.27 dB and
at 4 ps 15.38 dB. Cause: gear integration damps the tanks numerically at 20 points a cycle.
Fix: a 4 ps maximum step, as the tone bench has. Runs: the core's transient deck of the
model bench at tt, at 12, 8 and 4 ps.

**F50. The first model-moving fault was not caught at every corner.** A decimal slip in the
bias block's fixed mirror of branch A (xmpa 13.68 um instead of 136.8 um, the stack at a
third of its current) put the model's NF at 4 GHz at 5.60 dB at tt but 4.92 dB at ff_cold,
under the 5.5 dB of the row model_nf_4g. The fault kept is a decimal slip in Ls (0.59 nH
for 5.9 nH in the top), which reads 8.30 dB at tt and 7.61 dB at ff_cold. Runs: the model
bench outside signoff on the extracted core's tt and ff_cold corners, each slip applied to
a scratch copy.

## Inductors as built, the stack's loop and the tester (design review R-10 to R-13)

Runs named "op scratch" are the op bench's deck (`make op CORNER=...`, schematic) with a
control block of their own; "ac scratch" the ac bench's deck on the extracted core at the
temperature and supply given, gain at 4 GHz, code 8, high gain.

**F51. The trim benches spent their time in operating points.** The first spread bench
took 7 min 44 s at tt (one thread). Cause: each of its 77 analyses starts with an
operating point of the whole IP, 7950 equations on the extracted core, which direct Newton
never reaches and dynamic gmin stepping reaches in about 480 iterations, 4 s a time at tt;
each `alterparam` and `reset` also read and expanded the netlist again (2.3 s). Tried and
not kept: `.nodeset` on every named node from a first operating point (6 iterations at the
same code, 471 at the next code, where the extractor's internal nodes start from zero);
`.option noopiter`, `itl1=300` or `reltol=1e-3` (no fewer iterations); DC sweeps of the two
low pins, four codes a sweep (107 s against 131 s for 32 codes at tt, but at ss_cold a
sweep's first point in low gain failed gmin and source stepping and fell back to a
transient operating point, 11 min and 3.8 GB). Kept: pins set by `alter` (no reset), the
tester's readings by .ac in small signal, the per-code table at the tester's condition on
the product's load, and a run that falls back to a transient operating point now fails
(the trim benches' `_run`). Runs: `signoff sim signoff/pomna.toml spread --corner tt`,
scratch decks of its corner run with `rusage`.

**F52. The first stack loop let the current move 7 % over the DC resistance range.** With
the common-gate pair at l = 2 um and its sinks copies of MNa at l = 1 um, the stack read
3.27 / 3.04 mA at ind_kdc 0.25 / 1.0 (tt, code 8). Cause: the amplifier's gain, about 20
(vb1 moved 38 mV for a 1.9 mV error), times M1's degenerated gm times the island
resistor's 8.6 ohm gave a loop gain near 3. Fix: the pair at l = 4 um, the sinks from a
diode of their own at l = 4 um, cascoded at vcn: 3.06 / 3.04 mA (0.6 %). Runs: op scratch,
tt.

**F53. The uncascoded NMOS mirror of the loop's reference read 8-14 % high.** MNs, with
its drain near vdd, carried 54.2 uA against MNt's 48.8 uA at tt (53.5 / 49.4 at ss_hot,
55.9 / 48.9 at ff_cold), more at the higher supply. Fix: both cascoded at vcn (a
low-voltage cascode): within 1 %. Runs: op scratch at the four corners.

**F54. M1 lost its margin at ff_cold with the inductors' full loss at DC.** With the loop
in place and the s2 target of the reworked reference (a fixed current into rppd, no vdd),
M1's vds - vdsat read 0.044 / 0.038 / 0.031 V at codes 0 / 8 / 15, ff_cold, ind_kdc 1.0,
while ss_hot kept 0.054 V at code 8 with vb2 only 0.078 V under vdd. Cause: the target
falls about 10 % at ff_cold (bcs rppd, -20 C), where the stack sits at 1.26 V and has
room above it, and cannot rise at ss_hot. Fix: the target takes 0.17 vdd (Rtop from vdd to
s2b), with 4 fixed units instead of 27: M1 at least 0.071 V at ff_cold, 0.054 V at
ss_hot code 8, every corner and code with ind_kdc 0.25. Runs: op scratch at the four
corners, ind_kdc 0.25 and 1.0, codes 0, 8, 15.

**F55. The tester's 50 ohm channels hide the loads' spread.** Read on the tester's two
50 ohm channels without de-embedding, the gain at code 8 sat 9.71 / 10.27 / 9.11 dB under
the product's gain (squarer alone) at tt / ss / ff at 27 C and 1.2 V: the ss part read
0.46 dB under tt on the tester but 0.10 dB over it in the product. Cause: the balun's
output resistance is its 100 ohm rppd loads, which move with the resistor corner; the
tester's 50 ohm in parallel hides two thirds of that. Fix: the tester also reads the
output's reflection S22 and de-embeds, G = P_out - P_in + 3.01 dB + 20 log10 |2 / (1 -
S22)| (pomna.trim): the reading then is the product's gain. Runs: trimcheck bench at the
four corners (tester's load) against the ac bench (product's load).

**F56. The transient tone reads 0.1 dB under the small-signal gain.** At the picked code
the trim bench's -40 dBm tone read 0.092-0.101 dB under .ac at 4 GHz at the four corners
(tone_minus_ac_db). Cause: gear integration's numerical damping at a 4 ps step (F49), not
compression (the input compresses near -27 dBm). Kept as it is for the locked row's tone;
the tester's readings, the per-code table and the spread bench use .ac, so that the pick
does not carry the integrator's loss. Runs: `signoff sim signoff/pomna.toml trim`, the
four corners.

**F57. The first ceiling, code 9, was one code too high.** With the inductors' full loss
at DC, ss_hot keeps M1's margin up to code 8 (spread bench, top_code_rdc_high = 8,
ceiling_margin_codes = -1). Fix: CODE_CEILING = 8. Run: `signoff sim signoff/pomna.toml
spread`, the four corners.

**F58. R-6 and the spread's window, first attempt: the loop and the freed headroom as
designed.** With the stack held by the loop and ind_kdc 0.3, the gain at code 8 from the
tester's condition (27 C, 1.2 V) to the corner's own reads -0.73 dB at ss_hot, -0.74 dB
at ss_cold and -0.24 dB at ff_cold (ac scratch: ss 28.80 dB at 27 C / 1.2 V, 28.07 at
ss_hot, 28.06 at ss_cold; ff 28.75 and 28.51): the same ss loss as before the loop
(F44, F45). Its parts at ss: -0.37 dB from 1.2 to 1.14 V (stack current -2.1 %: d1
-0.10 dB, the common-source stage -0.09 dB, the balun -0.18 dB) and -0.32 dB from 27 to
85 C; at tt, -0.49 dB at -20 C. With the tester's readings 0.3 dB high the ss part picks
two codes under tt's nominal pick, and the spread's lowest trimmed gain lies 1.08 dB under
tt's nominal (ss_hot). Runs: ac scratch at 27 C / 1.2 V and at each corner; spread bench.

**F59. Second attempt: a supply feed-forward into the loop.** A resistor from vddl to vss
draws vddl / R through the island resistor, so the loop lowers the stack by the same
current: the stack then rises as vdd falls, spending the headroom that a spiral's lower
resistance frees at ss. With 1 kOhm (R_ref narrowed to keep the current; ideal resistor,
scratch): -0.14 dB at ss_hot, but -1.09 dB at ss_cold and -0.76 dB at ff_cold. Cause: the
loop subtracts a current that does not follow temperature from one that rises 0.24 %/K,
so the stack's own temperature slope steepens. Not kept. Runs: ac scratch, the six
conditions above.

**F60. Third attempt: the feed-forward through a diode, and cascoded feeds.** An NMOS
diode (20 um / 1 um) in series with 750 ohm from vddl draws (vddl - vgs) / R, whose slope
follows temperature like the reference: -0.39 dB at ss_hot, -0.88 dB at ss_cold, -0.64 dB
at ff_cold; the tt supply slope fell from -0.31 / +0.27 to -0.19 / +0.15 dB at 1.14 /
1.26 V, but the cold corners lost more than ss_hot gained. Cascoding the trimmed current's
legs, the vbn feed and the s2 target's feed at vpc (their vsd held at the diode's) moved
ss_hot to -0.69, ss_cold to -0.73 and ff_cold to -0.31 dB (tt -0.27 / +0.23 dB over
supply): the stack's supply slope is not in the PMOS feeds. Not kept. What is left: the
balun's share of the supply slope (its cascode gate vbc is held, so M5's and M7's vds
fall with vdd) and the gain's fall at both ends of the temperature range, which no linear
slope of the reference removes. Runs: ac scratch, the eight conditions above.

**F61. One operating point at ss_cold failed every DC method.** In the spread bench's
margin table with the inductors' full loss at DC, the operating point at code 0, high gain,
ss_cold, failed dynamic gmin, true gmin and source stepping and fell back to a transient
operating point (5 min, then the bench fails: a transient-op fallback is no answer);
`.nodeset` on the reference's gates, `alterparam code=0` with a reset, and more gmin and
source steps failed the same way. `.option rshunt=1e12` (1e-12 S from every node to
ground) made it converge but slowed every operating point six to eight times (25-30 s at
tt). Fix: `.option gmin=1e-10` in the trim benches' decks (ngspice's junction conductance,
1e-12 S by default): dynamic gmin stepping completes (vb1 0.6720 V, d1 0.2754 V, rfin
0.0219 V, the same within 10 uV as with rshunt) at the usual speed. But the raised gmin
lost another point: in the trimcheck bench's corner run at ss_cold (nominal inductors),
low gain, code 0 then failed every method and ngspice's transient operating point ended in
"timestep too small" (run R1's first attempt); without it that run converges at every
corner. So the spread and trim benches take gmin = 1e-10 S and the trimcheck bench's
corner run does not. Runs: scratch copies of the spread bench's ss_cold corner deck and of
its tt deck; the trimcheck bench at ss_cold with and without the option.

## The model bench's compression and cost (design review R-16)

Runs: `signoff sim signoff/pomna.toml model` and `ip1dbcheck` (make ip1db-check) at the
corners named, extracted core; "scratch" whole-IP decks at tt.

**F62. The whole IP's 1 dB point followed the stepped tone's timing.** At tt the whole IP
read -26.28 dBm with 6-cycle steps, -26.76 dBm with 8-cycle steps of 1 dB and -26.88 dBm
with 40-cycle steps; against the AC gain instead of its first step, -27.33 to -27.38 dBm.
Cause: the core's gain keeps falling while a tone stays on, about 0.1 dB at -30 dBm with a
time constant of about 9 cycles (where in the circuit was not traced); short steps catch
only part of it, and the gear, 4 ps transient reads 0.06-0.09 dB under the AC gain at small
signal. Fix: one input-referred plan for the core's run and the whole-IP check, long enough
to settle (24 cycles, then 14 a step), every curve against its own first step. Runs:
scratch decks at tt; ip1dbcheck at tt with 6-cycle steps (model -26.13, IP -26.28 dBm) and
with the final plan (-26.60, -26.73 dBm).

**F63. Adding the blocks' 1 dB points as 1/P reads 0.19-0.31 dB pessimistic.** On the same
runs the 1/P = sum 1/P_k rule (ip1db_sum_dbm) read 0.19-0.31 dB under the whole IP at the
four corners. Cause: the rule assumes third-order curves, and each block's own point lies
2-4 dB above where it works when the chain is 1 dB down. Fix: the model cascades the
blocks' measured AM-AM curves (monotone cubic in dB between steps). Run: make ip1db-check.

**F64. At ss_cold, code 0, the model bench's operating point fell back to a transient
one.** vb1 came out 1.3 mV low and the gain 0.12 dB low, in the old bench's whole-IP deck
and then in the new core deck. Cause: gmin and source stepping fail there, and ngspice's
fallback transient operating point (10 us) leaves the bias unsettled (100 us: still 6 uV
short). Fix: `itl2=200` in the model bench's runs of the IP, with which gmin stepping
converges (within about 2 nV of the whole-IP solution); a run that still falls back fails.
The same point failed in the spread bench (F61), which takes gmin = 1e-10 S instead.
Runs: the model bench at ss_cold, scratch operating-point decks.

**F65. The Ls fault stopped applying, and once re-cut, the trim pick hid the NF row.**
`git apply` failed on ip/pomna.sp after the inductor lines gained their parameters; with
the patch re-cut, the model bench stopped on "target 27.90 dB lies 3.38 dB beyond the
line's reach" (the procedure's new refusal), so model_nf_4g read "not measured" rather
than missed. Fix: the patch re-cut, and model_nf_4g moved to the bench modelnf (the
model's NF alone: the pad, core and balun runs, no transient, no trim), which the fault
reruns at every corner. The gain-switch fault's patch was re-cut the same way for the
top's new bias line (caught: gain step 0.0009 dB at ff_cold). Runs: the modelnf bench with
each patch applied to a copy; the ac bench at ff_cold with the gain-switch patch.

**F66. The model bench cost 545-670 CPU-s a corner.** Cause: every operating point
solved from cold (about 466 Newton iterations: 100 failed direct tries, then gmin
stepping; the old `_pins` docstring's "the op starts warm" was wrong), two operating points
a code, and 19 ns gear transients at 4 ps. Fix: `noopiter`, KLU in the runs without
`.noise`, one S-parameter analysis a code, trapezoidal integration at 8 ps for the
compression steps (its curves within 0.009 dB of gear at 4 ps; gear at 8 ps damps by level
and cannot be referred to a first step), and the bench modelnf for the fault: 231 / 200 /
277 / 213 CPU-s a corner, modelnf 16-23 s, the fault's rerun 18-27 s (machine shared).

**F67. On the schematic the trimmed tone's operating point at ss_cold falls back to a
transient one.** In R2 (`make schematic-runs`) the trim bench at ss_cold printed no figure:
the tone transient's operating point at code 4 failed dynamic and true gmin stepping and
source stepping, and ngspice's transient operating point finished it, which the trim
benches now refuse (F51). gmin = 1e-10 S, `itl2=200`, `noopiter` and `rshunt=1e12`, alone
and together, did not make it converge in scratch copies of that deck. The extracted core
converges at the same point (R1). Not fixed: R2's trim at ss_cold stays unmeasured, and the
datasheet's schematic column says so; the stack loop's high DC gain is the likely reason
that Newton's method and its stepping lose the operating point there, not traced further.
Runs: R2; scratch copies of R2's ss_cold trimmed deck with each option.

**F68. Mismatch draws at ss_cold lost their operating point.** Symptom: of 32 fixed-seed
mismatch draws of the whole IP's schematic at ss_cold, code 8 (scratch runs of one
operating point each), 6 fell back on ngspice's transient op after the first Newton try met
a singular matrix on R_ref's chain (nodes rr4, rr5) and dynamic gmin, true gmin and source
stepping failed; 3 of them ended in NaN. R-19 saw one such draw run 30 minutes. gmin =
1e-10 S, `rshunt=1e12`, `noopiter itl2=200` each saved some draws and lost others (64
draws: 8 and 7 fell back with the first two). Initial guesses (`.nodeset`) for R_ref's chain
and the island resistor's ends in the harness took the 32 draws' fall-backs from 6 to 1,
but ngspice's KLU solver refuses a nodeset on a node that it has no matrix element for,
and the model bench's KLU runs of the whole IP aborted (R1 of this landing's first run):
withdrawn. Fix: in the trimmc bench every analysis runs between two markers that no
transient op may cross, and a run in which one did is run again with other solver
settings in turn (pomna.trimbench.ATTEMPTS: the first direct Newton try skipped or not, a
warm-up `op` before each analysis, whose state the analysis's own operating point starts
from, the benches' gmin or ngspice's own); a draw that none converges is a failed sample
(tests in tests/test_trimbench.py). In a 10-sample trimmc run at ss_cold before R1,
sample 9 converged on the second attempt; in R1 none of the 40 samples needed one. Skipping the first Newton try
(`noopiter`, as the model bench does, F66) cut a trimmc sample's corner run from 39 s to
12 s. Runs: scratch decks of the schematic (32-64 seeds a corner), the trimmc bench at
ss_cold with 4 and 10 samples, the first whole run of this landing.

**F69. The bias block's own bench had one port too few.** benches/blk_bias.sp placed the
bias block with 10 nodes for its 11 ports since the loop's sense port vddl was added (no
row runs it, so nothing failed). Fix: the bench places it with all 12 ports of the current
block, vddl and vdds on its supply (so its loop holds vb1 at a rail: the bench is for the
reference and the other outputs). Found while adding vdds.

**F70. The stack loop's offset (R-19): what each change bought.** The review saw the stack
current spread 4.6-4.8 % (1 sigma) from mismatch at code 8. Scratch runs of the whole IP's
schematic, one operating point a draw, 32 fixed seeds (sigma over mean, tt unless named):
as landed 4.40 %; the pair at 32 um / 8 um and the sinks at 16 um / 16 um 2.04 %; with the
island resistor and R_ref at 22 um (43 mV compared) 1.62 % (ss_hot 1.35, ff_cold 1.94,
ss_cold 1.87 with two draws lost, F68); the pair at 64 um / 8 um and the sinks at
32 um / 16 um 1.52 % (1.30, 1.77, 1.87); the loop's devices made far larger (128 / 16 and
64 / 32) left 1.52 % at 22 um / 11 um, so the rest came from the reference's PMOS mirror
(the units at 1 um long: about 1.1 %) and the NMOS mirror (MNt, MNs: about 0.5 %). Kept: the
latter loop sizes, the 22 um resistors and every PMOS unit of the mirror at 2 um long (W
doubled, the same W/L): 1.18 / 0.98 / 1.44 / 1.40 % at tt / ss_hot / ss_cold / ff_cold
(64 draws at ss_cold and ff_cold, F68's harness). The run of record's figures are the
trimmc bench's (extracted core, 10 samples a corner; the datasheet).

**F71. This landing's circuits lost the nominal operating point at ss_cold, and the trim
target's rounding split tt and ss by two codes.** Symptom: the first whole run of this
landing (make signoff's spec check, 1968 s) had no figure at ss_cold from the stability,
trimcheck and spread benches: gmin and source stepping failed ("singular matrix: check
node xsq.tail", the squarer's tail, in source stepping) and the transient op failed or was
refused; and with the target 27.85 dB tt picked code 5 and ss code 3, 0.93 dB apart
(gain_window_below_db), where the landed circuits had picked code 4 at every corner. Cause:
the operating point's path is chaotic on this circuit (F61, F67, F68): the new loop sizes
and resistor lengths moved it; the loop's precision also moved the processes' tester
readings (ss 0.26 dB over tt at code 4, ff 0.10 dB under, against 0.12 and 0.04 before)
since the landed loop's systematic offset had followed process. Fix: `rshunt=1e12` in
every run (signoff/pomna.toml's [spice] options), which converged the failing operating
points of the stability and spread benches in scratch copies (gmin 1e-10 S, `noopiter`
and the nodesets alone did not); run_settled and the trimmc bench retry a run that fell back
with other solver settings (F68); the target moved to 27.80 dB, code 4.4 on the tt part's
line (section 5 of the datasheet): tt picks code 4 and ss code 3, the centre lands 0.09 dB
under the target and the ss corners keep the most room under the window. Runs: the first
whole run of this landing, scratch copies of its failing decks, the trim bench's readings.

**F72. Two of 100 mismatch samples at ss_hot trimmed 1.01 dB under the window's centre.**
Symptom: `make trim-mismatch` (first run, the line drawn against the code) trimmed 98 of
100 samples at ss_hot inside the window: samples 63 and 94, which read 0.35-0.41 dB
above the nominal ss part at the tester, picked code 1 and landed 26.70-26.71 dB at 85 C
and 1.14 V, 1.01 dB under the centre (27.71 dB); tt's 100 samples all lay inside. Cause: the
gain in dB follows the stack current's logarithm, and the current is 24 + code trim
units: the line through codes 4 and 12 drawn against the code read 0.16 dB above the
tester's gain at code 1 and 0.10 dB at code 2 (the trimcheck bench's per-code table at
ss_cold), so a part that picks a low code lands that much under the target. Fix: the
procedure draws its line against log10(24 + code) (pomna.trim.current_scale): its error is
at most 0.05 dB over codes 0 to 15 there. Runs: the trim mismatch run's first pass (tt and
ss_hot, stopped there); the trimcheck bench at ss_cold.

**F73. Three deck runs at ss_cold still took their operating point from the transient op.**
In R1 signoff noted that the ac bench's mismatch samples 16 and 19 at ss_cold and the
stability bench at ss_cold (two of its eight analyses) converged only by ngspice's
transient op. Those benches are plain decks that signoff runs once, so the solver
attempts of the Python benches (F68, F71) do not reach them; sample 16's gain at 4 GHz read
27.64 dB against 28.02-28.25 dB for its neighbours, a sign of a bias left unsettled, while
its imbalance (0.43 dB, 1.6 deg) lies inside the other samples' range. Not fixed in this
landing: listed in signoff/pending (deck-operating-points). Run: R1.

**F74. A fall-back's 2 ns transient op stalled.** Symptom: in the trim mismatch run, ss_cold
sample 71's corner run sat on "Transient op started" for minutes in its first attempt (the
transient op cut to 2 ns), twice (a first pass of ss_cold, stopped, and the second). Cause:
not traced; the cut transient op does not always end quickly. Fix: a trimmc attempt that
runs over 300 s is a fall-back (CHECKED_TIMEOUT_S), as is one that stops after the
transient op, and the next attempt runs; run_settled's whole-bench runs keep 1200 s. In
the run of record its first attempt was stopped after 3.5 minutes, as the 300 s limit
would have, and the next attempts ran. Run: the trim mismatch run (datasheet, section 10).

**F75. CI over issue 11's CPU budget: every run on ngspice's Sparse solver.** Symptom: the
clean-clone CI of a9063dd took 7690 CPU-s against issue 11's 5836. Cause, from scratch
copies of that CI's extracted decks, one at a time on an idle machine: ngspice's default
solver here is Sparse 1.3, and KLU gives the same answers (the ac bench's figures within
3e-6 dB at tt and two mismatch samples, the stability bench's K within 2e-6 of itself at
tt, the tone's gain within 1e-6 dB; under KLU `.noise` stops with an error) in fewer seconds: the ac deck at tt 7.9 s against 3.7 s,
the spread, trimcheck and trim benches' tester runs at tt 93, 84 and 16 s against 34, 36
and 7 s, their corner runs without `.noise` 310 and 150 s against 154 and 71 s, the tone
104 s against 81 s. Under KLU the stability deck's `rshunt=1e12` (F71) cost more than it
saved: one operating point at tt took 1344 Newton iterations with it and 160 without, and
without it all twelve of the deck's operating points at tt and ss_cold converged under KLU
(ss_cold's six in 20 s, none on the transient op), where Sparse with rshunt took 266 s for
ss_cold's six, two on the transient op. The tone's 15 ns record read 0.0009 dB lower at
tt than a 10 ns one, which ran in 70 s against 81 s (both under KLU, two runs at once). Fix: signoff/pomna.toml's [spice] options
select KLU; a run with a noise analysis selects Sparse again (benches/noise.sp,
benches/blk_balun.sp; pomna.trimbench.run_settled runs a deck's noise analyses apart, with
every state line, in a run NAME_noise under Sparse, and `_run` refuses a noise analysis
without it); the stability deck has no rshunt; the tone and the trim bench's tone run
10 ns. Tried and left out: ngspice's gmin-stepping options (`gminfactor`, `gminsteps`,
`itl1`, `noopiter`), which helped one corner and cost another, and `.nodeset`s taken from
one code's solution, which did not bring another code's operating point to converge
without stepping. A whole `signoff run` of pomna.toml on a scratch tree of the change: every
figure within 0.1 % of the a9063dd CI's (values.csv), SIGNOFF PASS; the stability bench
took 158 s of bench time (782 s in the a9063dd CI) and fell back nowhere; the ac bench's
ss_cold samples 7 and 8 fell back on the transient op (16 and 19 in that CI). The fall-back
moves a sample's gain at 4 GHz by about 0.014 dB (samples 7, 8 and 19 under the two solvers,
one of each pair on the transient op); sample 16, which converged directly under KLU, reads
27.64 dB as it did on the transient op: its low gain is its draw's, not the unsettled bias
that F73 supposed. The clean-clone CI of this change (R1) gave the same figures. Runs: the
scratch decks above; two whole runs on a scratch tree (the first without the stability and
tone changes); R1.

## The balun at fast, hot, low supply (corner ff_hot)

Runs named "extracted scratch" here were copies of a `signoff sim` run's deck of the whole
IP (balun, gain_switch and lna_core extracted, bias and inductors schematic) with its
netlist edited, run by hand and read by the ac bench's post; "schematic scratch" the same
with every block a schematic. "Run of record" is the datasheet's R1 (section 10).

**F76. Amplitude imbalance 1.31 dB at ff_hot (limit 1.0 dB).**
- Symptom: the locked limits added ff_hot (ff, bcs, 85 C, 1.14 V). With the circuit as it
  stood, the ac bench read 1.31 dB nominal and 0.94-1.56 dB over 30 mismatch samples (29
  over 1.0 dB), outp the lower; M6 kept 0.024 V and M7 0.035 V of vds - vdsat (startup
  bench, rows balun_m6_margin and balun_m7_margin). Runs: `signoff sim` ac and startup at
  ff_hot on commit ee4e45a, extracted core.
- Cause: outp / outn = kc gm6 T_Y / gm5', T_Y the share of M6's current that M7 passes.
  Extracted scratch, 4 GHz, ff_hot against tt: kc -0.21 dB (the MIM's bcs corner against
  M6's gate), gm6 RL -0.90 dB, gm5' RL -0.01 dB. M6 carried 171 uA a 2.5 um finger near
  triode, and M5, twice M4's width at M4's current, ran at half M6's density, so gm6 / gm5'
  also fell with temperature: on the schematic outp - outn at 4 GHz was +0.71 dB at
  ss_cold and -0.77 dB at ff_hot.
- Attempt 1, headroom alone: an ideal 1.0 / 1.5 / 1.9 mA into node Y (extracted scratch,
  ff_hot) gave M6 0.055-0.086 V and M7 0.10-0.16 V, and 0.98 / 0.89 / 0.85 dB; outp stayed
  0.69 dB low at 4 GHz, from the density mismatch. Not kept.
- Attempt 2, kept: M4 and M6 at half the density (the bias block's replica of two fingers,
  67 uA a finger), M5 at M4's width (40 um), so that M4, M5 and M6 share one density, M7
  52 um, M6 20 fingers, RL 155 ohm (12 um) for the same gain. Schematic scratch: the corner
  spread of outp - outn at 4 GHz fell from 1.48 to 0.62 dB; margins 0.10 V or more at
  every corner. On the extracted core the phase and the tilt over the band trade through
  Rg5: 1.6 um left 7-9 deg; 2.8 um 3-4 deg with outp 0.5 dB higher at 4.9 than at
  3.1 GHz. Also tried there and not kept: 5 x 5 um MIM on outp (tilt 0.16 dB, phase to
  15.6 deg), on outn (tilt 0.9 dB), Cc 19 x 20 to 19 x 34 um, M6 of 19 fingers, and the
  replica at a third and at two thirds of the first density (76 units: 2.2-3.3 deg, but
  ff_hot back to 0.81 dB under at 4 GHz with M4 and M6 at 0.05 V). Kept: Rg5 2.5 um, Cc
  19 x 20 um. The mismatch spread doubled (sigma 0.06-0.11 dB against 0.03 at tt on the
  schematic): at the lower density a threshold offset moves gm more.
- Result (run of record, extracted core, 30 samples a corner): amplitude imbalance at
  most 0.46 / 0.59 / 0.84 / 0.71 / 0.81 dB at tt / ss_hot / ss_cold / ff_cold / ff_hot
  (nominal 0.26 / 0.42 / 0.60 / 0.47 / 0.65), phase at most 6.50 deg (ss_hot); M6 keeps
  0.109 V and M7 0.254 V at ff_hot. The balun draws 2.46 mA instead of 5.8 (power 6.45 mW
  at tt against 10.36 mW). Its noise is higher: NF, worst over the band at code 8, 3.50 /
  4.20 / 3.30 / 2.97 dB at tt / ss_hot / ss_cold / ff_cold against 3.37 / 3.98 / 3.18 /
  2.91 in the former run of record (4.67 dB at ss_hot at the trimmed code 2). At tt,
  85 C and 1.14 V: 0.30 dB nominal, 0.22-0.47 dB over 30 samples, phase at most 5.85 deg
  (`signoff sim signoff/pomna.toml ac --corner tt --at temp=85 --at vdd=1.14`, extracted
  core, the circuits of ff792bb); the report that brought ff_hot gave 0.73 dB and 1.01 dB
  there for the circuit before this change, a figure not rerun here.
- The balun's block bench at ff_hot (a corner that signoff/balun.toml does not list; its
  vbn from an ideal 150 uA that does not rise as the bias block's replica does) read
  0.69 dB and 7.1 deg (scratch `signoff run` with ff_hot added): over its own 7 deg bound.
  The whole IP reads 3.9 deg there nominal.

**F77. Two ac samples at ss_cold found no operating point.** Symptom: after F78's change of
Rs, `signoff sim ... ac --corner ss_cold` left samples 3 and 26 without a value: gmin and
source stepping failed ("singular matrix" at the squarer's internal gate node) and the
transient op stopped on "timestep too small". Cause: not traced; the path of ngspice's
operating point moves with every change of the circuit (F61, F68, F71). Tried on those
decks: Sparse (samples 3 and 26 converged, but a 30-sample run then lost samples 14 and
another and took 13.5 minutes), `rshunt=1e12` (all four tried converged, four times the
time), `noopiter` and a longer optran (one of two failed). Fix: `.option gmin=1e-10` in
the ac deck: all four converged directly, a converging sample's figures moved by under
1e-6 dB, about 13 % more time a run; every corner's 30 samples then converged with no
transient op. Runs: extracted scratch copies of the failed samples; `signoff sim` ac at
every corner.

**F78. The trimmed gain fell 1.06 dB under tt at ss_cold.** Symptom: the first whole run
after F76 (`signoff run signoff/pomna.toml`, working tree) missed the goals
gain_window_below_db (1.06), spread_window_below_db (1.33) and trimmc_window_below_db
(1.07). Cause: at half its first density the balun's gain rises with temperature: its
share of the gain (ac bench, gain_4g_db - gain_out_db) went from 7.84 / 7.37 dB at ss_cold
/ ss_hot to 7.89 / 8.05, so the part trimmed at 27 C lost more at -20 C. Fix: Rs with a
third of rsil instead of a fifth (the reference current's TC about 0.2 %/K instead of
0.24): the trim bench then read 27.58 / 26.98 / 27.00 / 27.46 / 27.76 dB at tt / ss_hot /
ss_cold / ff_cold / ff_hot. (The first sizing had found a third of rsil left ss_hot
0.2 dB under ss_cold, when the balun's gain fell with temperature.) Runs: that whole run;
`signoff sim` trim at each corner; the run of record.

**F79. M1's headroom at ff_hot with the inductors' full loss at DC.** Symptom: the spread
bench at ff_hot reads M1's vds - vdsat 0.038 V at its picks and no code above 0.05 V with
the full loss (spread_m1_margin, spread_ceiling). Cause: the LNA core at fast, hot and
1.14 V carries the most stack current on the least supply; the circuit before this change
read 0.032 V and the same ceiling (`signoff sim` spread at ff_hot on commit ee4e45a). Not
worked on: the issue that brought ff_hot asks for the balun alone; the rows stand in
signoff/pending.

## Layout rules that the sign-off command's DRC passed

**F80. Metal2 0.23 um beside wide lines in the balun and the gain switch (rule M2.e).**
Symptom: a DRC run on a clean checkout of commit 3b64fbe, reported in an issue, listed
13 places in the balun and 5 in the gain switch where Metal2 lies 0.23 um beside a line
wider than 0.39 um over more than 1.0 um (M2.e asks 0.24 um), while `signoff run` on
signoff/balun.toml and signoff/gain_switch.toml passed DRC. Cause: the shared MOS drawing
step (layout/kit.py) put every drain bar 0.23 um above its source band, and both are wider
than 0.39 um (the balun's input and cascode rows, the gain switch's M3 row); the gain
switch's gate plate stopped 0.23 um under its source band. The kit's deck checks M2.e as a
shielded separation between the metal and its own wide part, in which the wide line's
own edge hides the gap: run alone on this machine (`run_drc.py`, deep and flat, no
density) it passed both GDS too, and KLayout's separation check with shielding off found
the 13 and 5. Fix: drain bars 0.24 um from the source band, the gate plate 0.24 um from
the band; `layout/wide_space.py` (`make wide-space`, run by `make signoff`) checks M1.e,
M1.f and Mn.e, Mn.f on every drawn block and found the same 13 and 5 places in the old
GDS, none in the new. The 10 nm moved the ss process's tester readings by 0.0002-0.0003 dB,
where the line meets the target halfway between codes 2 and 3: the ss corners' pick went
from 2 to 3 (the datasheet, section 5.1; trim bench at ss_hot on 3b64fbe against the run of
record). Runs: the kit's deck and the check on the GDS of 3b64fbe and of this change;
`signoff run` on the two block configurations (SIGNOFF PASS); the run of record.

**F81. The stability bench lost its first operating point at ss_cold after F80.** Symptom:
the first clean-clone CI of F80's change ended SIGNOFF FAIL: at ss_cold the stability
deck's first operating point (high gain, code 0) failed gmin and source stepping (a
singular matrix at the squarer's gate node) and the transient op stopped on "timestep too
small", so stability and loop_peaking had no value there. Cause: not traced; F80 moved no
device, only Metal2 by 10 nm, and which deck's operating point needs ngspice's fall-backs
moves with every change of the extracted netlist (F73, F75, F77). Fix: gmin 1e-10 S in
the stability deck, as in the ac deck (F77): that run's deck converged every operating
point directly, in 15 s instead of 101 s, and `signoff sim` stability at the other four
corners gave every figure equal to the CI's to five digits. In the run of record no plain
deck's operating point came from the transient op, and the row deck-operating-points
(F73) left signoff/pending. Runs: that CI; the failed run's deck copied and run with and
without the option; `signoff sim` stability at each corner; the run of record.
