* balun: Pomna's two-stage cascode active balun (architecture, section 2; design review
* findings DR-4 and DR-5), lower-noise revision. Single-ended in (the LNA core's tank node
* `out`) to differential outp/outn.
* Ports: in outp outn vbn vbc vdd vss
*   vbn  gate voltage of a diode-connected replica of one M4 finger (l = 0.13 um, one
*        2.5 um finger, 150 uA); no DC current is drawn from it. M4 and M6 are built of the
*        same 2.5 um fingers, so their current density is the replica's
*   vbc  cascode gate voltage: vdd through about 40 kOhm (only gate current is drawn); it
*        needs vbc - Vgs5 >= vdsat4 + 0.05 V
*
* How it works: M4 turns v(in) into a current that flows up through the cascode M5 into RL
* (outn, inverted). Node X, M5's source, sits at -i4/gm5': an inverted copy of the input.
* M6, a replica of M4 biased from the same vbn, takes X through the divider
* kc = Cc/(Cc + Cg6) and drives its own cascode M7 into an equal RL (outp, in phase).
* Balance: gm6 * kc * Z_X = 1 with Z_X = 1/(gm5 + gmb5 + gds4). With kc = 0.83, M5's body
* term and the share of M6's current lost in gds6 and C_Y, that takes gm6 = 1.31 gm4:
* 21 fingers of M6 against 16 of M4.
* Noise (input-referred, 4 GHz, tt): M4's channel sets the floor, 4kT gamma/gm4 over kin^2
* (kin = Cin/(Cin + Cg4), 0.83); the loads add 4kT/(2 RL (gm4 kin)^2), M5 and M6 add their
* channel noise at outp only. Hence 16 fingers of M4 (gm4 15 mS) behind a 541 fF Cin, which
* puts 94 fF on the LNA's tank (100 fF allowed), RL 100 ohm (gain 7.3 dB), and every gate
* that carries signal split into several instances: the kit's RF card puts 40 ohm (rgo) on
* each instance, which on one 25 um M4 had been 0.84 of the old 9.1 nV^2/Hz.
* DR-5: node Y (M6 drain, M7 source) adds the lag C_Y/gm7' on outp only. The equal lag on outn
* is made by Rg5 in series with M5's gate: M5's current then follows v(X) through
* 1/(1 + s Rg5 Cgs5), and the source of M5 looks inductive, which also flattens node X.
* Rg5's noise reaches outp through X and M6 (input-referred about gm5 vn/(2 gm4 kin)), so it
* is kept at 115 ohm (plus M5's own 20 ohm); a 69 fF capacitor at outn matched the phase
* with no resistor but tilted the gain 0.44-0.65 dB over the band.
.subckt balun in outp outn vbn vbc vdd vss

* --- supply filter for the loads: 15 ohm rsil and 10 pF, corner 1 GHz. The loads pass any
* ripple of their supply to both outputs as common mode, which the single-ended imbalance
* reads; the LNA's tank current left about 4% of v(out) on vdd even with the core's island
* (design failures, F3). 77 mV drop at 4.95 mA (tt); M5 and M7 keep 0.13 V of margin at ss.
xrfb vdd vddb vss rsil w=10u l=21u
* (10 pF as two MIM devices of 57.74 um square: DRC rule MIM.g, design review R-3)
xcfb vddb vss cap_cmim w=57.74u l=57.74u
xcfbb vddb vss cap_cmim w=57.74u l=57.74u

* --- input: AC coupling and bias of M4
* 541 fF MIM: kin = 0.83 against M4's gate and its own bottom plate; 94 fF loads the LNA tank
xcin in g4 cap_cmim w=19u l=19u
* 39.2 kOhm rppd (260 ohm/sq x 154 sq): bias feed, corner about 6 MHz with g4's 0.65 pF
xrb4 vbn g4 vss rppd w=0.5u l=77u
* M4, common source: 16 fingers of 2.5 um (the replica's) at 2.14 mA, gm4 15.3 mS; four
* instances of 4 fingers: 10 ohm of gate resistance, and 4 fingers keep the per-finger gate
* load of the 25 um device (1, 2-finger instances add 0.4 fF/um)
xm4 x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4b x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4c x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4d x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
* M5, cascode into outn: as wide as M4 (vgs5 sets V(X): M4 keeps 0.10 V of margin at ss);
* two instances of 8 fingers, 20 ohm of gate resistance in series with Rg5
xm5 outn g5 x vss sg13_lv_nmos w=20u l=0.13u ng=8 rfmode=1
xm5b outn g5 x vss sg13_lv_nmos w=20u l=0.13u ng=8 rfmode=1
* Rg5, 115 ohm rppd: with M5's own 20 ohm it sets the lag (Rg5 + rg) Cgs5 that matches node
* Y's C_Y/gm7' (DR-5); 115 ohm centres the phase over the four corners
xrg5 vbc g5 vss rppd w=4u l=1.5u
* RL, 100 ohm rppd: differential gain 7.3 dB at 2.14 mA (0.21 V drop); 20 um wide for
* matching (30 mismatch seeds add 0.16 dB of imbalance at tt)
xrln vddb outn vss rppd w=20u l=7.43u

* --- second branch: M6 a replica of M4 (DR-4: gate AC-coupled from X, DC from vbn)
* 541 fF MIM: kc = 0.83 against M6's gate; its bottom plate on the low-impedance node X
xcc g6 x cap_cmim w=19u l=19u
* 39.2 kOhm rppd, as xrb4: M6 sits at M4's vbn, so it is a replica of M4 (DR-4)
xrb6 vbn g6 vss rppd w=0.5u l=77u
* M6, common source: 21 fingers of M4's 2.5 um at M4's density, gm6 = 1.31 gm4 (balance);
* seven instances of 3 fingers: 6 ohm of gate resistance
xm6 y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6b y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6c y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6d y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6e y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6f y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6g y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
* M7, cascode into outp: as wide as M6 (52 um; 36 um squeezed M6's margin at ss and
* 16 um took it below zero); two instances of 8 fingers to keep node Y small (DR-5)
xm7 outp vbc y vss sg13_lv_nmos w=26u l=0.13u ng=8 rfmode=1
xm7b outp vbc y vss sg13_lv_nmos w=26u l=0.13u ng=8 rfmode=1
* RL, equal to outn's
xrlp vddb outp vss rppd w=20u l=7.43u

* --- outputs and cascode gate
* 0.94 pF MIM: cascode gates at AC ground, 42 ohm at 4 GHz (a 2 pF bypass changed the noise
* by +1 % and the imbalance by 0.05 dB)
xcbyp vbc vss cap_cmim w=25u l=25u
.ends balun
