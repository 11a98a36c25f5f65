* gain_switch: Pomna's gain-mode switch (a drawn block: LVS compares its layout with this
* subcircuit).
* M3 sits beside the LNA core's common-source M2: source on s2 with M2's, drain on the
* core's supply island vddl, an AC ground. In high gain (hg = 1) its gate is held at vss
* and it carries nothing. In low gain (hg = 0) its gate goes to vb2, M2's own gate bias,
* through a transmission gate: with 3.5 times M2's width it takes about 3/4 of the stack
* current, and the gain steps down by about 7.5 dB.
* Ports: d (vddl, the core's supply island), s (s2), vbias (vb2), hg (pin, CMOS levels),
* vdd, vss.
* Derivation: the datasheet, Design notes, Gain switch.
.subckt gain_switch d s vbias hg vdd vss

* M3: 350 um / 0.13 um, 3.5 x M2 at M2's gate bias (step 7.0 dB at 3.05 x in the search at
* tt, 8.5 dB at 4 x), four instances of 87.5 um (35 fingers of 2.5 um), M2's finger width.
* rfmode=0: M3 lies between two AC grounds (s2 and vddl) with its gate held at AC ground,
* so it carries no RF and needs no gate-resistance card; with the RF card the kit's model
* held the transient to 30 fs steps at ss_cold (design failures, F22)
xm3a d gsw s vss sg13_lv_nmos w=87.5u l=0.13u ng=35 rfmode=0
xm3b d gsw s vss sg13_lv_nmos w=87.5u l=0.13u ng=35 rfmode=0
xm3c d gsw s vss sg13_lv_nmos w=87.5u l=0.13u ng=35 rfmode=0
xm3d d gsw s vss sg13_lv_nmos w=87.5u l=0.13u ng=35 rfmode=0
* M3's gate held at AC ground in either mode: 2 pF, 20 ohm at 4 GHz against the
* transmission gate's kilohm
xcsw gsw vss cap_cmim w=36.51u l=36.51u

* hg buffer: two minimum inverters give hgb (inverted) and hgd (hg restored) from the pin
xi1p hgb hg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi1n hgb hg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p hgd hgb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n hgd hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* transmission gate vbias -> gsw, on in low gain (hgd low, hgb high): the PMOS passes vb2
* near vdd, the NMOS the lower corners; 4 um / 2 um give about 1 kOhm, which with the 2 pF
* settles M3's gate in 10 ns
xtgp gsw hgd vbias vdd sg13_lv_pmos w=4u l=0.13u ng=2
xtgn gsw hgb vbias vss sg13_lv_nmos w=2u l=0.13u ng=1
* pull-down, on in high gain: holds M3's gate at vss
xpd gsw hgd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends gain_switch
