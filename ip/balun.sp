* balun: Pomna's two-stage cascode active balun
.subckt balun in outp outn vbn vbc vdd vss

* --- supply filter for the loads: 15 ohm rsil and 10 pF, corner 1 GHz. The loads pass any
* ripple of their supply to both outputs as common mode, which the single-ended imbalance
* reads; the LNA's tank current left about 4% of v(out) on vdd even with the core's island
* (design failures, F3). 37 mV drop at the balun's 2.46 mA (tt)
xrfb vdd vddb vss rsil w=10u l=21u
* (10 pF as two MIM devices of 57.74 um square: DRC rule MIM.g, design review R-3)
xcfb vddb vss cap_cmim w=57.74u l=57.74u
xcfbb vddb vss cap_cmim w=57.74u l=57.74u

* --- input: AC coupling and bias of M4
* 541 fF MIM: kin = 0.83 against M4's gate and its own bottom plate; 94 fF loads the LNA tank
xcin in g4 cap_cmim w=19u l=19u
* 39.2 kOhm rppd (260 ohm/sq x 154 sq): bias feed, corner about 6 MHz with g4's 0.65 pF
xrb4 vbn g4 vss rppd w=0.5u l=77u
* M4, common source: 16 fingers of 2.5 um at half the density of the first sizing (the
* replica's 67 uA a finger, F76): 1.09 mA, gm4 10.1 mS, vdsat 0.21 V (tt); four instances of
* 4 fingers: 10 ohm of gate resistance, the per-finger gate load of the 25 um device
xm4 x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4b x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4c x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm4d x g4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
* M5, cascode into outn: 40 um, M4's width and current, so M4, M5 and M6 share one current
* density and gm6 / gm5' holds over temperature (F76); vgs5 0.66 V puts X at 0.34-0.35 V
* with vbc (M4 keeps 0.10 V at ff_hot); two instances of 8 fingers of 2.5 um
xm5 outn g5 x vss sg13_lv_nmos w=20u l=0.13u ng=8 rfmode=1
xm5b outn g5 x vss sg13_lv_nmos w=20u l=0.13u ng=8 rfmode=1
* Rg5, rppd 4 um x 2.5 um (about 160 ohm): with M5's gate resistance it makes M5's source
* inductive, leading X against node Y's lag C_Y/gm7' (DR-5); 2.5 um puts the phase at
* 3.6-5.4 deg over the five corners (nominal); longer tilts outp up over the band (F76)
xrg5 vbc g5 vss rppd w=4u l=2.5u
* RL, 155 ohm rppd: differential gain 7.4 dB (block bench, tt) at 1.09 mA; 20 um wide for
* matching
xrln vddb outn vss rppd w=20u l=12u

* --- second branch: M6 a replica of M4 (DR-4: gate AC-coupled from X, DC from vbn)
* 0.58 pF MIM (19 um x 20 um): kc 0.85 against M6's gate at tt (0.83 at ff, 0.86 at ss, the
* MIM's corners); its length centres the amplitude imbalance between ss_cold (outp high)
* and ff_hot (outp low); bottom plate on X
xcc g6 x cap_cmim w=19u l=20u
* 39.2 kOhm rppd, as xrb4: M6 sits at M4's vbn, so it is a replica of M4 (DR-4)
xrb6 vbn g6 vss rppd w=0.5u l=77u
* M6, common source: 20 fingers of M4's 2.5 um at M4's density (1.37 mA, gm6 12.7 mS):
* gm6 kc / gm5' = 1 with M5 as wide as M4; five instances of 4 fingers (drains inside)
xm6 y g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm6b y g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm6c y g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm6d y g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
xm6e y g6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
* M7, cascode into outp: 52 um, near M5's density, so Y sits at X (within 10 mV) and M6
* keeps 0.11 V at ff_hot; two instances of 8 fingers of 3.25 um
xm7 outp vbc y vss sg13_lv_nmos w=26u l=0.13u ng=8 rfmode=1
xm7b outp vbc y vss sg13_lv_nmos w=26u l=0.13u ng=8 rfmode=1
* RL, equal to outn's: 1.37 mA, 0.21 V drop; outp sits 45 mV under outn (tt)
xrlp vddb outp vss rppd w=20u l=12u

* --- outputs and cascode gate
* 0.94 pF MIM: cascode gates at AC ground, 42 ohm at 4 GHz (a 2 pF bypass changed the noise
* by +1 % and the imbalance by 0.05 dB)
xcbyp vbc vss cap_cmim w=25u l=25u
.ends balun
