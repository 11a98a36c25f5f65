* bias: Pomna's bias block (architecture, section 2; design review findings DR-2, DR-3,
* DR-7, DR-10, R-6). It stays a schematic until the specification stands (architecture).
* Ports: t3 t2 t1 t0 vb1 vb2 vbn vbc vdd vss
*   t3..t0  LNA current trim, CMOS levels, t3 the MSB, a pin high = 1; nominal code 8
*   vb1     gate bias of M1 (the core's common-gate device), through the core's 2 kOhm
*   vb2     gate bias of M2 (the core's common-source device) and, in low gain, of M3
*   vbn     the balun's bias: gate of a cascoded replica of one M4 finger, 133 uA at tt
*   vbc     the balun's cascode gate: about 1.0 V from a vgs multiplier, not following vdd
* No DC current is drawn from any output by the other blocks.
*
* Why this reference (R-6). The part is trimmed once, at 27 C and 1.2 V, and must then hold
* its gain at a fixed code over -20..85 C and 1.14..1.26 V. Runs of the whole IP with an
* ideal current in place of the reference (schematic, code 8) showed what that needs:
* - over temperature, a current that rises about 0.2 %/K (tt: -0.31 / -0.34 dB at -20 / 85 C
*   for 0.2 %/K; the first cut's strong-inversion constant-gm loop rose 0.41 %/K, 2.2 dB);
* - over process, about 1/R of the poly resistors: at one current, ss (wcs resistors, higher
*   loads) reads 1.1 dB above tt and ff (bcs) 1.0 dB below, so a current that falls 10 % with
*   wcs and rises 10 % with bcs gives one gain to all three (the first cut's 1/(beta R^2)
*   fell 13 % at ss and rose 16 % at ff, and left ff 1.2 dB above ss on the tester, R-2);
* - over supply, a reference current that does not move (the first cut's moved 0.5 % per %
*   of vdd, about +-0.2 dB of the +-0.6 dB that the supply moved at tt).
* Hence a beta multiplier in weak inversion, I = n VT ln(K') / Rs: proportional to T (0.33 %/K)
* and to 1/Rs. Rs is rppd (170 ppm/K) in series with rsil (3100 ppm/K); the rsil share (a
* fifth of Rs) brings the current's TC to about 0.24 %/K. Both mirrors of the loop are
* cascoded with their drains held near the diodes' own voltages, so the loop sees no vdd.
*
* How it works.
* 1. The loop: MNa (1x, diode, 200 um / 1 um) and MNb (8 copies of MNa, K = 8) in weak
*    inversion (0.1 uA per square at 21 uA, about a fifth of 2 n muCox VT^2, 0.5 uA per
*    square by hand), Rs (rppd + rsil) under MNb, a 1:1 PMOS mirror MP2 (diode) / MP1.
*    Cascodes: MNbc holds MNb's drain nb about 0.18 V above vn (its gate vcn is vn plus the
*    vgs of MNcd, a diode at about 9 times MNbc's current density), so that MNb's vds (0.29 V at
*    tt, 0.22 V at ff 85 C) stays clear of the 4 VT that weak inversion needs, also where vn
*    falls to 0.10 V (ff, 85 C: with nb at vn, MNb's vds was 0.04 V there and the loop lost
*    its current); MP1c holds MP1's drain pa at vp (its gate vpc is vp less the vsg of
*    MPcd, a diode at MP1c's density), so MP1 sits at MP2's vsd. MNcd's and MPcd's feeds
*    (one unit, and a long NMOS off vn) add to MNa's current, which raises the effective K:
*    Rs x I = 71 mV at tt. Whole-IP runs (schematic, code 8): Iref (MNa's drain current,
*    the feeds included) 21.1 uA at tt; 20.9 / 21.2 uA at 1.14 / 1.26 V (+-0.7 %);
*    18.7 / 21.1 / 24.0 uA at -20 / 27 / 85 C; 19.2 / 21.1 / 23.3 uA at ss / tt / ff, 27 C.
* 2. One reference PMOS unit (8 um / 1 um) carries MP2's current / 8, 2.3 uA at tt (MNa gets
*    eight through MP1 and one through MNcd); vbn takes 57 of them. The two LNA replicas
*    use a narrower unit, 5.7 um / 1 um at the same gate (5.7/8 of a reference unit),
*    each (24 + code) units, code 0..15 by binary legs of 1, 2, 4 and 8 units (code 0:
*    0.75x, code 8: 1.00x, code 15: 1.22x of nominal); code 8 is 32 units, and the stack
*    carries 2.62 mA at tt. A leg is switched at its gate (to the mirror gate or to vdd),
*    so no switch sits in a current path.
* 3. vb1 comes from branch A, a 1/48 replica of the stack's lower half (DR-7): M1r (one
*    2.5 um finger of M1's 48) with 48 x R_Ls in its source, M1r's drain on 48 x R_L1 up to
*    M2ra whose gate is vb2. M1r's gate is tied to the drain of M2ra (a cascoded diode), so
*    M1r sits at M1's gate, source and drain voltages and the stack carries 48 times the
*    branch current.
* 4. vb2 comes from branch B, M2rb (M2's current density at I_stack / 48, diode-connected,
*    body at vss) whose source s2b sits on a 3.46 kOhm rppd that also carries a fixed
*    27 units (63 uA at tt) from the reference mirror: v(s2b) = 3.46 kOhm x (63 uA + I_B),
*    0.22 V + 72 ohm x I_stack at tt. The source of M2rb then sits where M2's source should:
*    s2 must clear the inductor drops I x (R_Ls + R_L1) = 48.3 ohm x I plus M1's vdsat
*    + 0.05 V, which an ideal vb2 gives at about 0.200 V + 71 ohm x I at tt, 0.206 V +
*    72 ohm x I at ss_hot, 0.177 V + 74 ohm x I at ss_cold. The first cut took the constant
*    part from a divider of vdd (0.195 vdd), which moved M1's vds, and so the gain, with the
*    supply, and gave the same constant at hot and cold; the fixed current times an rppd
*    does not follow vdd and rises about 0.24 %/K, 55 mV from -20 to 85 C, near the 29 mV
*    that M1 needs. M2rb carries about M2's current density at M2's source voltage, so
*    vb2 = v(s2b) + vgs2 includes M2's body effect. The feed is a PMOS mirror, which carries
*    vb2 to within 0.05 V of vdd (an NMOS follower could not); below about 0.15 V across it,
*    it gives less current, which holds vb2 down near vdd. That costs gain at low vdd: at
*    1.14 V, tt, code 8, vb2 sits 0.10 V under vdd, branch B carries 5 % less than at 1.2 V,
*    and s2 sits 13 mV under where an ideal current in place of the feed holds it, about
*    0.05 dB of gain (whole-IP runs, extracted core, R-6).
* 5. vbn: a cascoded replica of one finger of M4 and M5 (R-6). M5r, at vbc, holds the
*    replica M4r's drain where M5 holds M4's drain X, and M4r's gate (vbn) is tied to M5r's
*    drain: M4 carries 16 x the branch current whatever X is (a diode-connected replica at
*    vds = vgs had let M4's current move +-5 % with X). 57 units (133 uA at tt) give M4
*    2.14 mA, as the balun was sized for.
* 6. vbc (R-6): the balun's cascode gate was vdd through 39.2 kOhm, so X = vdd - vgs5 moved
*    with the supply (0.38 / 0.43 / 0.49 V at 1.14 / 1.2 / 1.26 V, tt) and with it M4's gain:
*    the balun took 0.31 dB of the 0.47 dB that the whole IP lost from 1.2 to 1.14 V
*    (extracted, tt, code 8). Now vbc is a vgs multiplier, vbc = vgs(MVM) (1 + R1 / R2),
*    with MVM at M5's current density (its vgs follows vgs5 over process and temperature)
*    and R1, R2 of one material (the ratio holds over temperature and resistor corners).
*    vbc is 1.01 V at tt and 0.96 / 1.05 / 1.08 V at ff_cold / ss_hot / ss_cold, and
*    X = vbc - vgs5 stays at 0.35-0.38 V at the four corners (whole IP, extracted balun);
*    vbc falls about 0.3 mV/K (ss, 1.2 V: 1.085 V at 27 C, 1.066 V at 85 C). Its feed is
*    a PMOS mirror of 14 units with 0.09 V across it at ss_hot and 0.06 V at ss_cold
*    (1.14 V), where it runs short: at ss, 27 C, vbc is 1.064 V at 1.14 V against 1.085 V
*    at 1.2 V, so X still falls 20 mV there (0.006 V at tt).
* Limit (DR-2, DR-3): with an ideal vb2, M1 vds - vdsat >= 0.05 V and vb2 <= vdd - 0.05 V
* together allow at most 3.57 mA at tt, 2.70 mA at ss_hot, 2.56 mA at ss_cold and 4.57 mA
* at ff_cold (high gain).
* Start-up: with the loop off (vn = 0, vp at vdd) the detector node sdet is held low by a
* weak long NMOS (xsa), so the PMOS xsu conducts from vp into vn and turns both mirrors on;
* once the loop runs, four reference units (xsb) pull sdet to within 15 mV of vdd and
* xsu is off (its gate 0.33-0.46 V above its source vp). The first cut's two diodes from vp
* to vn leaked: vp - vn is now 0.41-0.81 V, since vn sits at a weak-inversion 0.10-0.26 V,
* and with them an earlier version of this loop moved -2.7 / +3.3 % over 1.14..1.26 V.
.subckt bias t3 t2 t1 t0 vb1 vb2 vbn vbc vdd vss

* --- reference: weak-inversion beta multiplier, cascoded ------------------------------
* PMOS mirror, 8 units each (18.7 uA at tt); L = 1 um as every unit it mirrors to
xmp2 vp vp vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xmp1 pa vp vdd vdd sg13_lv_pmos w=64u l=1u ng=8
* MP1c: cascode of MP1, so that MP1's drain pa sits at vp (MP2's vsd) whatever vdd is
xmp1c vn vpc pa vdd sg13_lv_pmos w=64u l=1u ng=8
* vpc = vp - vsg of MPcd, one unit at MP1c's current density, source on vp (so that
* MP1c's source lands on vp); fed by a long NMOS off vn (about 2 uA; l = 4 um so that its
* current does not follow its drain, which moves with vdd)
xmpcd vpc vpc vp vdd sg13_lv_pmos w=8u l=1u ng=1
xmncs vpc vn vss vss sg13_lv_nmos w=20u l=4u ng=2
* MNa: 200 um / 1 um (W/L = 200) at about 20 uA: weak inversion, where the loop gives
* I = n VT ln(K') / Rs. Twenty fingers
xmna vn vn vss vss sg13_lv_nmos w=200u l=1u ng=20
* MNb: K = 8, eight separate copies of MNa (each mismatches on its own); K = 4 put only
* 49 mV across Rs, where a mV of offset or DIBL is 2 % of the current
xmnb1 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb2 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb3 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb4 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb5 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb6 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb7 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
xmnb8 nb vn ns vss sg13_lv_nmos w=200u l=1u ng=20
* MNbc: cascode of MNb (l = 2 um for a high output resistance), its source nb held near vn
xmnbc vp vcn nb vss sg13_lv_nmos w=64u l=2u ng=8
* vcn = vn + vgs of MNcd: one unit (2.3 uA) into 0.5 um / 1 um, about 9 times MNbc's
* density (about 17 uA in 64 um / 2 um), so that nb sits 0.18 V above vn (tt); its current
* joins MNa's.
* A quarter unit here left vcn at 0.6 uA, and ngspice's operating point failed at ss,
* -20 C (gmin stepping, source stepping and the transient op all failed)
xmpcn vcn vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmncd vcn vcn vn vss sg13_lv_nmos w=0.5u l=1u ng=1
* Rs: 3.4 kOhm rppd (12.9 um at 1 um) in series with 0.75 kOhm rsil (53 um at 0.5 um): the
* rsil share sets the TC of the current, about 0.24 %/K. A third of rsil put tt's gain at
* -0.33 / -0.33 dB at -20 / 85 C (1.2 V, code 8) but ss_hot 0.2 dB under ss_cold; this fifth
* puts the two ss corners level (ss_hot and ss_cold 0.87 and 0.89 dB under the ss tester
* reading, code 3). Both are poly, so the current follows 1/R over the resistor corners
xrs ns nsm vss rppd w=1u l=12.9u
xrs2 nsm vss vss rsil w=0.5u l=53u
* start-up: detector xsb (4 units) against the weak pull-down xsa (0.5 um / 50 um, its gate at
* vdd: far weaker than the four units); xsu injects from vp into vn while sdet is low
xsb sdet vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xsa sdet vdd vss vss sg13_lv_nmos w=0.5u l=50u ng=1
xsu vn sdet vp vdd sg13_lv_pmos w=1u l=1u ng=1

* --- vbn: the balun's M4 bias, a cascoded replica of one finger of M4 and of M5 ----------
* 57 units from the reference mirror (138 uA at tt; M4's 16 fingers carry 16 x that)
xmpbn vbn vp vdd vdd sg13_lv_pmos w=456u l=1u ng=57
* M5r: one 5 um finger of M5 (80 um at 2.14 mA, 16 x this branch) at M5's current density,
* gate at vbc as M5's: it holds M4r's drain xr where M5 holds M4's drain X
xm5r vbn vbc xr vss sg13_lv_nmos w=5u l=0.13u ng=1
* M4r: one 2.5 um finger of M4, l = 0.13 um; its gate (vbn) on M5r's drain
xmbn xr vbn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* --- vbc: the balun's cascode gate, a vgs multiplier that does not follow vdd (R-6) -------
* feed: 14 reference units (33 uA at tt, by hand): 27 uA into MVM, 6 uA into R1 + R2
xpvc vbc vp vdd vdd sg13_lv_pmos w=112u l=1u ng=14
* R1 (65 kOhm) and R2 (100 kOhm), rhigh 0.5 um wide: R1 / R2 = 0.65 sets vbc = 1.65 vgs(MVM),
* 1.01 V at tt (R1 of 21 um, X 14 mV lower, left the gain's fall from 1.2 to 1.14 V within
* 0.01 dB of this one at tt and ss, 27 C); rhigh for its area (165 kOhm in 56 um)
xrv1 vbc gvm vss rhigh w=0.5u l=22u
xrv2 gvm vss vss rhigh w=0.5u l=34u
* MVM: 1 um at 27 uA, M5's current density (80 um at 2.14 mA), so that its vgs follows
* vgs5 over process and temperature (source at vss: M5's body effect at X is not copied)
xmvm vbc gvm vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* --- trim: bit k switches the gate gk of the 2^k-unit legs between vp and vdd ------------
* minimum inverters make tkb from each pin (the pins see only these gates and the pull-ups)
* pass PMOS vp -> gk, on when tk = 1 (tkb low): passes vp (0.7-0.9 V) with no DC current
* pull-up PMOS gk -> vdd, on when tk = 0: holds the legs off
xi0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs0 g0 t0b vp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu0 g0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1 g1 t1b vp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu1 g1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2 g2 t2b vp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu2 g2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3p t3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs3 g3 t3b vp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xu3 g3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* --- branch A: vb1, I_stack / 48 through the replica of M1, L1 and M2 --------------------
* fixed 24 units (0.75x) plus the binary legs, units of 5.7 um / 1 um: about 55 uA at code
* 8, so that the stack carries 48 times that, 2.62 mA at tt (whole IP)
xmpa vb1 vp vdd vdd sg13_lv_pmos w=136.8u l=1u ng=24
xmpa0 vb1 g0 vdd vdd sg13_lv_pmos w=5.7u l=1u ng=1
xmpa1 vb1 g1 vdd vdd sg13_lv_pmos w=11.4u l=1u ng=2
xmpa2 vb1 g2 vdd vdd sg13_lv_pmos w=22.8u l=1u ng=4
xmpa3 vb1 g3 vdd vdd sg13_lv_pmos w=45.6u l=1u ng=8
* M2ra: the cascode at vb2 that holds M1r's drain where M1's is. M2's density at I/48 would
* be 2.08 um, but M2ra's drain sits at vb1 (vds about 0.23 V against M2's 0.73 V) and at
* L = 0.13 um that costs 30 mV of vgs (with 2.08 um: M1r's drain 33 mV under M1's, the
* stack 2.4 % over 48 x the branch, tt, code 8). 3 um puts M1r's drain on M1's within
* 1 mV at tt code 8 and within 6.3 mV over codes 0, 8, 15 at the four corners (runs of
* the first cut's reference; this branch did not change).
xm2ra vb1 vb2 s2a vss sg13_lv_nmos w=3u l=0.13u ng=1
* 48 x R_L1 = 1605 ohm (L1's 33.43 ohm of DC resistance; rppd 257 ohm/um + 70 ohm of ends
* at 1 um width). rppd spreads -9 % (ff_cold) to +9 % (ss_hot) against the specification's
* fixed inductor resistance: with R_Ls's copy below, the stack is 2.6 % over 48 x the
* branch at ss_hot and 2.6 % under at ff_cold (code 8)
xrl1a s2a d1a vss rppd w=1u l=5.94u
* M1r: one 2.5 um finger of M1 (48 fingers, eight instances of 6), gate tied to the
* branch's top (vb1)
xm1r d1a vb1 sa vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* 48 x R_Ls = 712 ohm (Ls's 14.83 ohm of DC resistance, DR-7)
xrlsa sa vss vss rppd w=1u l=2.48u

* --- branch B: vb2, I_stack / 48 through a replica of M2 on the s2 target ---------------
* fixed 24 units plus the binary legs, as branch A
xmpb vb2 vp vdd vdd sg13_lv_pmos w=136.8u l=1u ng=24
xmpb0 vb2 g0 vdd vdd sg13_lv_pmos w=5.7u l=1u ng=1
xmpb1 vb2 g1 vdd vdd sg13_lv_pmos w=11.4u l=1u ng=2
xmpb2 vb2 g2 vdd vdd sg13_lv_pmos w=22.8u l=1u ng=4
xmpb3 vb2 g3 vdd vdd sg13_lv_pmos w=45.6u l=1u ng=8
* M2rb: 2.08 um = 2.5 um x 40/48, M2's current density at I_stack / 48, diode-connected,
* its source at the s2 target (its vds = vgs, 0.6-0.7 V, is near M2's: no correction)
xm2rb vb2 vb2 s2b vss sg13_lv_nmos w=2.08u l=0.13u ng=1
* s2 target: 27 reference units (66 uA at tt) and I_B into 3.45 kOhm rppd (1 um wide):
* 0.23 V + 72 ohm x I_stack at tt, with no vdd in it (R-6)
xpfix s2b vp vdd vdd sg13_lv_pmos w=216u l=1u ng=27
xrbot s2b vss vss rppd w=1u l=13.2u

* --- bypass (whole-IP runs at tt, code 8: noise with and without each capacitor) ---------
* vb1: 2 pF. With it the bias block adds 4e-5 to the noise factor at 3.1 GHz; without it
* 3.0e-3 (0.002 dB of noise figure), the largest bias share, from the mirror and M1r
* through the core's 2 kOhm / 3 pF gate filter. Branch A's output resistance is 2.85 kOhm
* (tt, code 8): with the gate filter the pole at vb1 is at 12.6 MHz without this capacitor
* and 9.1 MHz with it; branch A settles without overshoot either way (code step 8-15-0 on
* the block with its IP loads, tt).
xcb1 vb1 vss cap_cmim w=36.51u l=36.51u
* vb2: 2 pF. In low gain the gain switch connects M3's 2 pF gate capacitor, discharged, to
* vb2: with this capacitor vb2 dips to 0.67 V and the stack to 2.19 mA at the switch to low
* gain (under 2.5 mA for 11 ns, then 3.37 mA, settled within 0.3 us); without it to 0.16 V,
* 1.28 mA and 4.18 mA. It also holds the node that M2's gate, M3's gate and branch A share
* at 20 ohm at 4 GHz (without it the bias block's noise share at 3.1 GHz is 1.5e-3).
xcb2 vb2 vss cap_cmim w=36.51u l=36.51u
* vbn: no capacitor. The balun's own 39.7 kOhm feeds with its gate capacitances filter
* vbn at 15 MHz; a 1 pF here changed the noise factor by 2e-5 and the imbalance by 0.002 dB
* (run before the replicas were re-scaled to 1/48; vbn's branch did not change).

* estimated wire load (2 fF a node) on the outputs
cw_vb1 vb1 vss 2f
cw_vb2 vb2 vss 2f
cw_vbn vbn vss 2f
cw_vbc vbc vss 2f
.ends bias
