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
