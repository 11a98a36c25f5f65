* lna_core: Pomna's amplifying core (a drawn block: LVS compares its layout with this
* subcircuit).
* A common-gate input stage M1 carrying a stacked common-source stage M2 on one DC current
* (current reuse): vss - Ls - M1 - L1 - M2 - Ld - vddl - vdd. The two stages are
* stagger-tuned: L1 (outside, between d1 and s2) resonates d1 near the bottom of the band,
* Ld (outside, out to the island vddl) resonates out near the top. s2 is M2's source, held
* at AC ground by cb.
* Ports: in (M1's source, the RF input; Ls to vss outside), d1, s2, out, vb1 (M1's gate
* bias), vb2 (M2's gate bias), vddl (the core's own supply island, where Ld's top and the
* out damping return; it keeps Ld's circulating current off vdd), vdds (the island
* resistor's supply end: the stack's feed, and the bias loop's sense point, design review
* R-20), vdd (the decoupling), vss.
* Derivation: the datasheet, Design notes, LNA core.
.subckt lna_core in d1 s2 out vb1 vb2 vddl vdds vdd vss

* M1, common gate, 120 um / 0.13 um in all (48 fingers of 2.5 um), 2.6 mA: gm1 about
* 28 mS so that the input conductance with d1's load sets Rin near 50 ohm; wider than the
* first 100 um for a lower vdsat (M1's headroom at ss_hot, DR-2). Eight separate instances
* of 15 um (6 fingers): the kit's RF card puts a fixed 40 ohm gate resistance on each
* instance, which in a common-gate stage adds Rg/Rs to the noise factor (0.8 for one
* instance); eight give 5 ohm, as eight separately contacted groups in layout do.
xm1a d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1b d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1c d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1d d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1e d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1f d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1g d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
xm1h d1 g1 in vss sg13_lv_nmos w=15u l=0.13u ng=6 rfmode=1
* M1's gate: 2 kOhm from the bias (filters its noise to well under 1 ohm equivalent at
* 3 GHz) and 3 pF to vss, 13 ohm at 4 GHz against Cgs1's 400 ohm: the gate is AC ground
xrg1 vb1 g1 vss rppd w=0.5u l=3.62u
xcg1 g1 vss cap_cmim w=44.72u l=44.72u

* L1 tank damping: 1.1 kOhm across L1 (d1 to s2). Lowers the d1 tank's Q so that the
* stagger-tuned pair stays within 2 dB over 3.1-4.9 GHz; costs about 0.15 in noise factor
* at 4.9 GHz (DR-1 budget: L1 tank 0.27)
xrdd1 d1 s2 vss rppd w=1u l=3.99u

* C2: couples d1 to M2's gate, 1.5 pF >= 10 Cgs2 (Cgs2 about 0.14 pF) so that the
* divider loses under 0.1 dB (DR-1)
xc2 d1 g2 cap_cmim w=31.62u l=31.62u
* M2's gate bias from vb2 through 10 kOhm: 0.1 Rs-equivalent noise after the CG gain
xrb2 vb2 g2 vss rppd w=0.5u l=19.2u

* M2, common source, 100 um / 0.13 um, the same 2.6 mA: gm2 about 27 mS (DR-1 asks
* >= 25 mS); wide enough that vb2 = V(s2) + Vgs2 stays under vdd - 0.05 V with the body
* effect of V(s2) near 0.45 V (DR-3), and no wider: at 150 um its gate capacitance on d1
* cost 1 dB of noise figure at 4.9 GHz in the search. Four instances of 25 um (10 fingers of 2.5 um), for the same
* gate-resistance reason as M1.
xm2a out g2 s2 vss sg13_lv_nmos w=25u l=0.13u ng=10 rfmode=1
xm2b out g2 s2 vss sg13_lv_nmos w=25u l=0.13u ng=10 rfmode=1
xm2c out g2 s2 vss sg13_lv_nmos w=25u l=0.13u ng=10 rfmode=1
xm2d out g2 s2 vss sg13_lv_nmos w=25u l=0.13u ng=10 rfmode=1

* s2 bypass: 10 pF to vss, 5 ohm at 3.1 GHz against 1/gm2 = 33 ohm; two MIM devices of
* 57.74 um square (DRC rule MIM.g: at most 75 x 75 um a device, design review R-3)
xcb s2 vss cap_cmim w=57.74u l=57.74u
xcbb s2 vss cap_cmim w=57.74u l=57.74u

* out damping: 1.39 kOhm across Ld (out to the island): with M2's gds it sets the out
* tank's Q for the stagger-tuned response
xrd out vddl vss rppd w=1u l=5.11u

* Supply decoupling (DR-9): 10 pF beside a damped branch of 35 pF in series with 10 ohm,
* so that the 1 nH bond wire with the on-chip capacitance resonates with Q about 1; the
* 10 pF as two and the 35 pF as five MIM devices of at most 75 um square (MIM.g, R-3)
xcdec vdd vss cap_cmim w=57.74u l=57.74u
xcdecb vdd vss cap_cmim w=57.74u l=57.74u
xcdd vdd dd cap_cmim w=68.31u l=68.31u
xcddb vdd dd cap_cmim w=68.31u l=68.31u
xcddc vdd dd cap_cmim w=68.31u l=68.31u
xcddd vdd dd cap_cmim w=68.31u l=68.31u
xcdde vdd dd cap_cmim w=68.31u l=68.31u
xrdd dd vss vss rsil w=5u l=6u

* Supply island for Ld: 17 ohm rsil from vdds (43 mV at 2.5 mA) and 20 pF to vss (2.6 ohm
* at 3.1 GHz), so the tank's circulating current closes through the island's capacitor and
* the ripple that reaches vdd falls about 6 times. Its drop is the stack loop's measure of
* the stack current (ip/bias.sp): 22 um long, twice the first 11 um, so that the loop's
* offset is half as large a share of it (R-19). Both terminals are ports, vdds and vddl,
* each on a line of its own to the bias block's comparison (R-20)
xriso vdds vddl vss rsil w=10u l=22u
* (20 pF as three MIM devices of 66.68 um square, MIM.g, R-3)
xcisl vddl vss cap_cmim w=66.68u l=66.68u
xcislb vddl vss cap_cmim w=66.68u l=66.68u
xcislc vddl vss cap_cmim w=66.68u l=66.68u

.ends lna_core
