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

## Bias (from the whole IP and benches/blk_bias.sp)

**F11. A plain diode replica for vb1 ran the stack 16% low.** The replica sat at
vds = vgs = 0.64 V against M1's 0.24 V, and at L = 0.13 um the current differs by about
20%. Fix: a cascoded replica branch that holds M1r's drain where M1's is (DR-7). Run:
scratch stack comparison, tt.

**F12. One start-up diode leaked.** A single 0.5/4 um diode leaked 0.95 uA at ff_cold and
lifted the reference 20%. Fix: two 0.5/2 um diodes in series, leak 19 nA (0.4%). Run:
block bench, ff_cold.

**F13. The s2 target from one resistor.** A resistor makes V(s2) proportional to the
current; M1 needs a constant part plus a part in I. With a mirror current for the constant
part it tracked 1/(mu R) instead. Fix: a divider from vdd (a ratio of rppd) plus a series
resistor. Runs: whole-IP runs at four corners.

## Benches and product code

**F14. The noise bench's raw file would not read.** The kit's resistor model names its
noise sources with spaces ("nr1_body thermal noise"), and the reader split the header on
white space; the same plot also repeats names (PSP's flicker entry). Fix: the reader
splits the header on tabs (ngspice's separator), with a test; the noise deck writes only
onoise_spectrum and onoise_rsrc. Run: `signoff sim ... noise --corner tt`.

**F15. The stability bench's port 2 had no DC path.** Port 2 sits between two 1 nF
coupling capacitors; the matrix was singular and the operating point fell back to a
transient one. Fix: 1 MOhm from each port node to ground. Run: `signoff sim ... stability
--corner tt`.

**F16. The transient crawled at ss_cold.**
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
