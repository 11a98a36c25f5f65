* balun: Pomna's two-stage cascode active balun (architecture, section 2; design review
* findings DR-4 and DR-5), lower-noise revision. Single-ended in (the LNA core's tank node
* `out`) to differential outp/outn.
* Ports: in outp outn vbn vbc vdd vss
*   vbn  gate voltage of the bias block's cascoded replica of one M4 finger (l = 0.13 um,
*        one 2.5 um finger, about 133 uA at tt); no DC current is drawn from it. M4 and M6
*        are built of the same 2.5 um fingers, so their current density is the replica's
*   vbc  cascode gate voltage from the bias block, about 1.0 V and not following vdd (R-6);
*        only gate current is drawn; it needs vbc - Vgs5 >= vdsat4 + 0.05 V
* Job: M4 turns v(in) into a current through the cascode M5 into RL (outn, inverted); node
* X, M5's source, carries an inverted copy of the input, which Cc takes to M6, a replica of
* M4 biased from vbn, whose cascode M7 drives an equal RL (outp, in phase). Rg5 in series
* with M5's gate puts on outn the lag that node Y (M6 drain, M7 source) puts on outp (DR-5).
* Derivation: the datasheet, Design notes, Balun.
.subckt balun in outp outn vbn vbc vdd vss

* --- supply filter for the loads: 15 ohm rsil and 10 pF, corner 1 GHz. The loads pass any
* ripple of their supply to both outputs as common mode, which the single-ended imbalance
* reads; the LNA's tank current left about 4% of v(out) on vdd even with the core's island
* (design failures, F3). About 87 mV drop at 5.8 mA (tt, by hand, M6 of 27 fingers);
* M7 keeps 0.055 V of margin at ss_hot (op bench, schematic), the least of M4-M7.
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
* M5, cascode into outn: twice M4's width (R-6), 80 um at 2.14 mA, so that vgs5 is about
* 0.1 V under that of an M5 as wide as M4 (0.65 V at tt, 0.69 V at ss_hot, extracted IP):
* vbc, which now comes from the bias block and does not follow vdd, then holds X at
* 0.35-0.38 V with vbc at most 1.05 V at ss_hot (1.14 V), room for the PMOS that feeds it;
* two instances of 8 fingers of 5 um
xm5 outn g5 x vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
xm5b outn g5 x vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
* Rg5, rppd 4 um wide, 1.1 um long (about 90 ohm): with M5's own gate resistance it sets
* the lag (Rg5 + rg) Cgs5 that matches node Y's C_Y/gm7' (DR-5). Runs of the extracted IP
* with Rg5's length edited in the extracted netlist (M6 of 27 fingers): phase imbalance
* 4.1 / 2.5 / 1.0 deg at tt for 0.6 / 0.8 / 1.0 um, 6.2 / 4.5 / 2.8 deg at ss_hot; 1.1 um
* puts the four corners at 0.7-2.2 deg
xrg5 vbc g5 vss rppd w=4u l=1.1u
* RL, 100 ohm rppd: differential gain 7.3 dB at 2.14 mA (0.21 V drop); 20 um wide for
* matching (30 mismatch seeds add 0.16 dB of imbalance at tt)
xrln vddb outn vss rppd w=20u l=7.43u

* --- second branch: M6 a replica of M4 (DR-4: gate AC-coupled from X, DC from vbn)
* 0.75 pF MIM (19 um x 26 um): kc about 0.84 against M6's gate (balance, with M6's 27
* fingers; 28 um long left the worst amplitude imbalance at ss_cold, 0.90 dB over 30
* mismatch samples, and 26 um centres the four corners); its bottom plate on node X
xcc g6 x cap_cmim w=19u l=26u
* 39.2 kOhm rppd, as xrb4: M6 sits at M4's vbn, so it is a replica of M4 (DR-4)
xrb6 vbn g6 vss rppd w=0.5u l=77u
* M6, common source: 27 fingers of M4's 2.5 um at M4's density (balance with the wider M5:
* 24 fingers and kc = 0.91 left outp 0.5-0.75 dB under outn, extracted IP, at tt, ss_hot and
* ff_cold); nine instances of 3 fingers
xm6 y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6b y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6c y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6d y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6e y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6f y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6g y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6h y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
xm6i y g6 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 rfmode=1
* M7, cascode into outp: 104 um, twice its first width with M5 (R-6); it carries 27/16 of
* M5's current, so Y sits 0.02-0.03 V under X (extracted IP, four corners); two instances of
* 8 fingers of 6.5 um, to keep node Y small (DR-5)
xm7 outp vbc y vss sg13_lv_nmos w=52u l=0.13u ng=8 rfmode=1
xm7b outp vbc y vss sg13_lv_nmos w=52u l=0.13u ng=8 rfmode=1
* RL, equal to outn's (it carries M6's 3.6 mA: 0.36 V drop, so M7 has the least margin)
xrlp vddb outp vss rppd w=20u l=7.43u

* --- outputs and cascode gate
* 0.94 pF MIM: cascode gates at AC ground, 42 ohm at 4 GHz (a 2 pF bypass changed the noise
* by +1 % and the imbalance by 0.05 dB)
xcbyp vbc vss cap_cmim w=25u l=25u
.ends balun
