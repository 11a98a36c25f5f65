* bias: Pomna's bias block (architecture, section 2; design review findings DR-2, DR-3,
* DR-7, DR-10). It stays a schematic until the specification stands (architecture).
* Ports: t3 t2 t1 t0 vb1 vb2 vbn vbc vdd vss
*   t3..t0  LNA current trim, CMOS levels, t3 the MSB, a pin high = 1; nominal code 8
*   vb1     gate bias of M1 (the core's common-gate device), through the core's 2 kOhm
*   vb2     gate bias of M2 (the core's common-source device) and, in low gain, of M3
*   vbn     the balun's bias: gate voltage of a diode-connected M4 replica at 150 uA
*   vbc     the balun's cascode gate: vdd through 40 kOhm
* No DC current is drawn from any output by the other blocks.
*
* How it works.
* 1. A constant-gm (beta-multiplier) reference: MNa (1x, diode) and MNb (4x) at equal
*    currents, Rs in MNb's source, a 1:1 PMOS mirror on top. In strong inversion
*      Iref = 2 / (muCox (W/L)a Rs^2) * (1 - 1/sqrt(K))^2 = 0.5 / (beta Rs^2),  K = 4,
*    so gm of MNa is 2 (1 - 1/sqrt(K)) / Rs = 1 / Rs, whatever the corner. Iref is 19 uA at
*    tt (beta = 0.54 mA/V2 for 4 um / 2 um, Rs = 6.76 kOhm: 20.1 uA by hand). It moves
*    0.5 % per % of vdd: the drains of MP1 and MNb follow vdd, those of MP2 and MNa do not.
* 2. One reference PMOS unit (8 um / 1 um) carries Iref/8 = 2.37 uA at tt; vbn takes 64 of
*    them (150 uA). The two LNA replicas use a narrower unit, 5.7 um / 1 um at the same
*    gate (5.7/8 of a reference unit, 1.69 uA at tt), each (24 + code) units, code 0..15 by
*    binary legs of 1, 2, 4 and 8 units (code 0: 0.75x, code 8: 1.00x, code 15: 1.22x of
*    nominal; steps of 1/32 of nominal, 0.21 dB of gain a step on average over codes 0-7
*    and 0.16 dB over codes 7-9 in the whole-IP runs at tt, high gain). Code 8 is 32 units,
*    54.2 uA = 2.6 mA / 48: the unit width is what sets the nominal stack current. A leg is
*    switched at its gate (to the mirror gate or to vdd), so no switch sits in a current
*    path.
* 3. vb1 comes from branch A, a 1/48 replica of the stack's lower half (DR-7): M1r (one
*    2.5 um finger of M1's 48) with 48 x R_Ls in its source, M1r's drain on 48 x R_L1 up to
*    M2ra whose gate is vb2. M1r's gate is tied to the drain of M2ra (a cascoded diode), so
*    M1r sits at M1's gate, source and drain voltages and the stack carries 48 times the
*    branch current. (A plain diode-connected M1r runs at vds = vgs, about 0.65 V against
*    M1's 0.29 V: at L = 0.13 um the stack then carries 13 % less than 48 x the branch,
*    tt, code 8.)
* 4. vb2 comes from branch B, M2rb (M2's current density at I_stack / 48, diode-connected,
*    body at vss) on a divider from vdd: v(s2b) = 0.195 vdd + 3.95 kOhm x I_B, with
*    I_B = I_stack / 48, i.e. 0.195 vdd + 82 ohm x I_stack. The source of M2rb then sits
*    where M2's source should: s2 must clear the inductor drops I x (R_Ls + R_L1) =
*    48.3 ohm x I plus M1's vdsat + 0.05 V (the fit below was made with the earlier
*    54.3 ohm of drops, Ls 5.3 nH and L1 16.3 nH; the retuned tanks drop 6 ohm x I less,
*    about 16 mV at 2.6 mA, which adds to M1's margin). With an ideal vb2 (whole IP, high gain,
*    1.2-4 mA) that is 0.200 V + 71.0 ohm x I at tt, 0.206 V + 71.8 ohm x I at ss_hot,
*    0.177 V + 73.7 ohm x I at ss_cold and 0.192 V + 70.9 ohm x I at ff_cold. The divider
*    gives the constant part (a ratio of two rppd, which holds over corners), its Thevenin
*    resistance the part in I; no separate series resistor is needed, one would only add
*    slope and divider current. M2rb carries about M2's current density at M2's source
*    voltage, so vb2 = v(s2b) + vgs2 includes M2's body effect. The feed is a PMOS mirror,
*    which carries vb2 to within 0.05 V of vdd (an NMOS follower could not); below about
*    0.15 V across it, it gives less current (I_B 9 % under I_stack / 48 at tt code 8,
*    vb2 0.12 V under vdd; 37 % under at ss_hot code 15), so the divider's constant and
*    slope sit above the ideal-vb2 fit. The two resistors were chosen in the whole IP by a
*    grid over the ratio (0.17-0.23) and the Thevenin resistance (2.5-5 kOhm), taking the
*    largest smallest margin, min(M1 vds - vdsat - 0.05 V, vdd - vb2 - 0.05 V), over codes
*    0, 8 and 15 at tt, ss_cold and ff_cold and code 0 at ss_hot: 14 mV, met at tt code 15
*    (M1 0.065 V) and at ss_cold code 15 (vb2 0.064 V under vdd).
* Limit (DR-2, DR-3): with an ideal vb2, M1 vds - vdsat >= 0.05 V and vb2 <= vdd - 0.05 V
* together allow at most 3.57 mA at tt, 2.70 mA at ss_hot, 2.56 mA at ss_cold and 4.57 mA
* at ff_cold (high gain). The constant-gm reference gives 2.79 and 3.39 mA at ss_hot codes
* 8 and 15, which no vb2 can serve. At ss_hot, M1's margin falls under 0.05 V from code 4
* (2.45 mA, 0.0498 V) up: 0.022 V at code 8, -0.032 V at code 15; vb2 stays at least
* 0.053 V under vdd there (the feed's loss of current near vdd holds it down). Codes 4-6
* (2.45-2.62 mA) would be within reach of an ideal vb2: the divider gives the same
* constant part at hot and cold, where M1 needs about 25 mV more at hot (2.2 mA).
* Start-up: two long NMOS diodes from vp (the PMOS gates) to vn (the NMOS gates). With the
* reference off, vn = 0 and vp near vdd, they pass current that turns both mirrors on;
* running, vp - vn is 0.2-0.46 V and they carry 3 pA to 19 nA (0.1 % of Iref at most).
.subckt bias t3 t2 t1 t0 vb1 vb2 vbn vbc vdd vss

* --- constant-gm reference -------------------------------------------------------------
* PMOS mirror, 8 units each (Iref = 8 x 2.37 uA at tt); L = 1 um for matching and output
* resistance, W/L = 8 per unit for a low vdsat (0.13 V), which the vb2 feed needs
xmp1 vn vp vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xmp2 vp vp vdd vdd sg13_lv_pmos w=64u l=1u ng=8
* MNa: W/L = 2 at 19 uA, vgs - vth about 0.2 V (strong inversion, so the gm law holds);
* L = 2 um keeps its output conductance and mismatch low
xmna vn vn vss vss sg13_lv_nmos w=4u l=2u ng=1
* MNb: K = 4, four separate copies of MNa (each mismatches on its own)
xmnb1 vp vn ns vss sg13_lv_nmos w=4u l=2u ng=1
xmnb2 vp vn ns vss sg13_lv_nmos w=4u l=2u ng=1
xmnb3 vp vn ns vss sg13_lv_nmos w=4u l=2u ng=1
xmnb4 vp vn ns vss sg13_lv_nmos w=4u l=2u ng=1
* Rs: 6.76 kOhm rppd (260 ohm/sq x 26 sq), sets Iref = 0.5 / (beta Rs^2); rppd for its
* low temperature coefficient (170 ppm/K) and 1.5 % sheet matching
xrs ns vss vss rppd w=1u l=26u
* start-up: two diodes in series, 0.5 um / 2 um, so that the 0.2-0.46 V across the pair when
* running leaves each deep in weak inversion, while at power-up 0.6 V or more turns them on
xsu1 vp vp su vss sg13_lv_nmos w=0.5u l=2u ng=1
xsu2 su su vn vss sg13_lv_nmos w=0.5u l=2u ng=1

* --- vbn: the balun's M4 replica, 150 uA untrimmed -------------------------------------
* 64 units from the reference mirror
xmpbn vbn vp vdd vdd sg13_lv_pmos w=512u l=1u ng=64
* the replica the balun was sized for: one 2.5 um finger of M4, l = 0.13 um
xmbn vbn vbn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* --- vbc: the balun's cascode gate, vdd through 39.2 kOhm rppd ----------------------------
* (the balun draws gate current only; its own 0.94 pF completes the filter)
xrbc vdd vbc vss rppd w=0.5u l=77u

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
* fixed 24 units (0.75x) plus the binary legs, units of 5.7 um / 1 um: 54.2 uA at code 8,
* so that the stack carries 48 x 54.2 uA = 2.6 mA at tt (2.603 mA in the whole IP)
xmpa vb1 vp vdd vdd sg13_lv_pmos w=136.8u l=1u ng=24
xmpa0 vb1 g0 vdd vdd sg13_lv_pmos w=5.7u l=1u ng=1
xmpa1 vb1 g1 vdd vdd sg13_lv_pmos w=11.4u l=1u ng=2
xmpa2 vb1 g2 vdd vdd sg13_lv_pmos w=22.8u l=1u ng=4
xmpa3 vb1 g3 vdd vdd sg13_lv_pmos w=45.6u l=1u ng=8
* M2ra: the cascode at vb2 that holds M1r's drain where M1's is. M2's density at I/48 would
* be 2.08 um, but M2ra's drain sits at vb1 (vds about 0.23 V against M2's 0.73 V) and at
* L = 0.13 um that costs 30 mV of vgs (with 2.08 um: M1r's drain 33 mV under M1's, the
* stack 2.4 % over 48 x the branch, tt, code 8). 3 um puts M1r's drain on M1's within
* 1 mV at tt code 8 and within 6.3 mV over codes 0, 8, 15 at the four corners.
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
* s2 target: 20.26 kOhm from vdd and 4.90 kOhm to vss (both rppd, 1 um wide, so that the
* ratio holds over corners): 0.195 vdd plus 3.95 kOhm x I_B; 38 uA through 20.26 kOhm at
* tt, code 8
xrtop vdd s2b vss rppd w=1u l=78.6u
xrbot s2b vss vss rppd w=1u l=18.8u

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
