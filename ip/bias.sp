* bias: Pomna's bias block (architecture, section 2; design review findings DR-2, DR-3,
* DR-7, DR-10, R-6, R-11, R-13, R-19, R-20). It stays a schematic until the specification stands
* (architecture).
* Ports: t3 t2 t1 t0 vb1 vb2 vbn vbc vddl vdds vdd vss
*   t3..t0  LNA current trim, CMOS levels, t3 the MSB, a pin high = 1; nominal code 8
*   vb1     gate bias of M1 (the core's common-gate device), through the core's 2 kOhm
*   vb2     gate bias of M2 (the core's common-source device) and, in low gain, of M3
*   vbn     the balun's bias: gate of a cascoded replica of two M4 fingers, 133 uA at tt
*   vbc     the balun's cascode gate: about 1.0 V from a vgs multiplier, not following vdd
*   vddl    sense input: the core's supply island, below the island resistor xriso that
*           carries the stack current (a PMOS source draws I_b, about 2.6 uA, from it)
*   vdds    sense input: the island resistor's supply end, on a line of its own from the
*           core's vdds port (R_ref's top; it draws I_t + I_b, about 57 uA, design review
*           R-20)
* No DC current is drawn from vb1..vbc by the other blocks.
* Job: a cascoded beta multiplier in weak inversion, I = n VT ln(K') / Rs, with its
* start-up, sets one reference current; mirror units from it feed the outputs: vb1 from a
* loop that holds the stack current at 47.4 times a trimmed current through a copy of the
* island resistor (the 4-bit trim's binary legs: code 0 0.75x, code 8 1.00x, code 15 1.22x
* of nominal), vb2 through a replica of M2 at 1/48 with the same legs, vbn through a
* cascoded replica of M4 and M5, vbc through a vgs multiplier.
* Derivation: the datasheet, Design notes, Bias block.
.subckt bias t3 t2 t1 t0 vb1 vb2 vbn vbc vddl vdds vdd vss

* --- reference: weak-inversion beta multiplier, cascoded ------------------------------
* PMOS mirror, 8 units each (18.7 uA at tt); a unit is 16 um / 2 um, as every unit it
* mirrors to. L = 2 um, four times the first 1 um units' area at the same W/L: the
* mirror's mismatch was about 1.1 % of the stack current (1 sigma, tt, schematic), the
* largest share after the loop's (R-19; the datasheet, Design notes, Bias block)
xmp2 vp vp vdd vdd sg13_lv_pmos w=128u l=2u ng=8
xmp1 pa vp vdd vdd sg13_lv_pmos w=128u l=2u ng=8
* MP1c: cascode of MP1, so that MP1's drain pa sits at vp (MP2's vsd) whatever vdd is
xmp1c vn vpc pa vdd sg13_lv_pmos w=128u l=2u ng=8
* vpc = vp - vsg of MPcd, one unit at MP1c's current density, source on vp (so that
* MP1c's source lands on vp); fed by a long NMOS off vn (about 2 uA; l = 4 um so that its
* current does not follow its drain, which moves with vdd)
xmpcd vpc vpc vp vdd sg13_lv_pmos w=16u l=2u ng=1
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
xmpcn vcn vp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
xmncd vcn vcn vn vss sg13_lv_nmos w=0.5u l=1u ng=1
* Rs: 2.8 kOhm rppd (10.5 um at 1 um) in series with 1.4 kOhm rsil (97.7 um at 0.5 um): the
* rsil share sets the TC of the current, about 0.2 %/K. With the balun at half its first
* current density (F76) its gain rises with temperature: a fifth of rsil left the trimmed
* gain 1.06 dB under tt at ss_cold; this third puts ss_cold and ss_hot level (F78). Both
* are poly, so the current follows 1/R over the resistor corners
xrs ns nsm vss rppd w=1u l=10.5u
xrs2 nsm vss vss rsil w=0.5u l=97.7u
* start-up: detector xsb (4 units) against the weak pull-down xsa (0.5 um / 50 um, its gate at
* vdd: far weaker than the four units); xsu injects from vp into vn while sdet is low
xsb sdet vp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xsa sdet vdd vss vss sg13_lv_nmos w=0.5u l=50u ng=1
xsu vn sdet vp vdd sg13_lv_pmos w=2u l=2u ng=1

* --- vbn: the balun's M4 bias, a cascoded replica of two fingers of M4 and of M5 ---------
* 57 units from the reference mirror (133 uA at tt) into two fingers: 67 uA a finger, half
* the first sizing's density, so that M6 and M7 keep their margins at ff_hot (F76); M4's 16
* fingers carry 8 x this branch
xmpbn vbn vp vdd vdd sg13_lv_pmos w=912u l=2u ng=57
* M5r: two 2.5 um fingers of M5 (40 um at 1.09 mA, 8 x this branch) at M5's current
* density, gate at vbc as M5's: it holds M4r's drain xr where M5 holds M4's drain X
xm5r vbn vbc xr vss sg13_lv_nmos w=5u l=0.13u ng=2
* M4r: two 2.5 um fingers of M4, l = 0.13 um; its gate (vbn) on M5r's drain
xmbn xr vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* --- vbc: the balun's cascode gate, a vgs multiplier that does not follow vdd (R-6) -------
* feed: 22 reference units (51 uA at tt, by hand): 27 uA into MVM, 24 uA into R1 + R2
xpvc vbc vp vdd vdd sg13_lv_pmos w=352u l=2u ng=22
* R1 (16.2 kOhm) and R2 (25.0 kOhm), rppd 0.5 um wide (508 ohm/um and 134 ohm of heads at
* tt): R1 / R2 = 0.65 sets vbc = 1.65 vgs(MVM), 1.01 V at tt. rppd, one of the
* specification's resistors (R-13), at 24 uA, four times the 6 uA of the rhigh divider it
* replaces, so that the divider stays 81 um long; both poly of one kind, so the ratio holds
* over the resistor corners and temperature
xrv1 vbc gvm vss rppd w=0.5u l=31.7u
xrv2 gvm vss vss rppd w=0.5u l=48.9u
* MVM: 1 um at 27 uA, M5's current density (40 um at 1.09 mA), so that its vgs follows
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

* --- branch A: vb1 from a loop on the core's island resistor (design review R-11) -------
* The core's xriso (rsil 10 um x 22 um, 17 ohm at tt) from vdds to vddl carries exactly
* the stack current in both modes (Ld's and M3's currents both return through L1, M1 and
* Ls). The loop drives M1's gate so that its drop equals the drop of I_t + I_b on R_ref,
* 47.4 copies of xriso: I_stack = 47.4 (I_t + I_b) - I_b, whatever the inductors' DC
* resistance, which no replica can copy (the datasheet, Design notes, Bias block).
* I_t: fixed 24 units (0.75x) plus the binary legs, units of 9.9 um / 2 um: about 55 uA at
* code 8 (code 0: 0.75x, code 15: 1.22x of code 8's I_t)
xmpa nt vp vdd vdd sg13_lv_pmos w=237.6u l=2u ng=24
xmpa0 nt g0 vdd vdd sg13_lv_pmos w=9.9u l=2u ng=1
xmpa1 nt g1 vdd vdd sg13_lv_pmos w=19.8u l=2u ng=2
xmpa2 nt g2 vdd vdd sg13_lv_pmos w=39.6u l=2u ng=4
xmpa3 nt g3 vdd vdd sg13_lv_pmos w=79.2u l=2u ng=8
* MNt, MNs: 1:1 NMOS mirror that pulls I_t through R_ref from vdd, cascoded by MNtc and
* MNsc at vcn so that both drains sit at one voltage (MNs's own drain would sit near vdd:
* uncascoded, it read 8-14 % over MNt, more at the higher supply; the datasheet, Design
* notes, Bias block); MNt's gate on the cascode's drain (a low-voltage cascode)
xmnt ntx nt vss vss sg13_lv_nmos w=20u l=4u ng=2
xmntc nt vcn ntx vss sg13_lv_nmos w=20u l=1u ng=2
xmns nsx nt vss vss sg13_lv_nmos w=20u l=4u ng=2
xmnsc vref vcn nsx vss sg13_lv_nmos w=20u l=1u ng=2
* R_ref: six rsil of 1.25 um x 22 um in series, each 1/7.9 of xriso's 10 um x 22 um at the
* same length, so that body and heads scale alike and the ratio 47.4 holds over the
* resistor corners and temperature; 42 mV at code 8 (tt). Its top is vdds, the island
* resistor's own supply end (R-20): no strap of the macro lies between the two
xrr1 vdds rr1 vss rsil w=1.25u l=22u
xrr2 rr1 rr2 vss rsil w=1.25u l=22u
xrr3 rr2 rr3 vss rsil w=1.25u l=22u
xrr4 rr3 rr4 vss rsil w=1.25u l=22u
xrr5 rr4 rr5 vss rsil w=1.25u l=22u
xrr6 rr5 vref vss rsil w=1.25u l=22u
* MLb, MLa: a common-gate PMOS pair, sources on vref and on vddl, both near vdd (an NMOS or
* PMOS differential pair has no room there); MLb diode-connected on a sink I_b, MLa into an
* equal sink at vb1. When vddl falls under vref (stack current high) MLa carries less than
* I_b and vb1 falls: negative feedback. 64 um / 8 um: weak inversion at I_b, 512 um2 a
* device for matching (16 um / 4 um left the loop's offset at about 1.1 mV, 1 sigma, R-19)
xmlb gl gl vref vdd sg13_lv_pmos w=64u l=8u ng=8
xmla vb1 gl vddl vdd sg13_lv_pmos w=64u l=8u ng=8
* the two sinks I_b: one reference unit (2.3 uA at tt) into the diode MLd, copied 1:1;
* 32 um / 16 um: a high overdrive and 512 um2 a device, so that their current mismatch
* over the pair's gm stays a small offset (8 um / 4 um sinks were the largest part of the
* loop's 1.1 mV, R-19), and a high output resistance. The loop's DC gain is gm(MLa)
* (ro(MLa) || ro(MLsa)) times M1's gm over its degeneration times xriso; the pole at vb1 (this output resistance
* with xcb1 and the core's 3 pF gate capacitor) is the loop's dominant pole (the
* datasheet, Design notes, Bias block)
xmpl ld vp vdd vdd sg13_lv_pmos w=16u l=2u ng=1
xmld ld ld vss vss sg13_lv_nmos w=32u l=16u ng=4
xmlsb lsb ld vss vss sg13_lv_nmos w=32u l=16u ng=4
xmlsa lsa ld vss vss sg13_lv_nmos w=32u l=16u ng=4
* their cascodes at vcn (the reference's cascode gate), so that both sinks sit at one
* drain voltage whatever vb1 is, and the output resistance at vb1 is MLa's alone
xmlcb gl vcn lsb vss sg13_lv_nmos w=8u l=1u ng=1
xmlca vb1 vcn lsa vss sg13_lv_nmos w=8u l=1u ng=1

* --- branch B: vb2, I_stack / 48 through a replica of M2 on the s2 target ---------------
* fixed 24 units plus the binary legs, as branch A
xmpb vb2 vp vdd vdd sg13_lv_pmos w=237.6u l=2u ng=24
xmpb0 vb2 g0 vdd vdd sg13_lv_pmos w=9.9u l=2u ng=1
xmpb1 vb2 g1 vdd vdd sg13_lv_pmos w=19.8u l=2u ng=2
xmpb2 vb2 g2 vdd vdd sg13_lv_pmos w=39.6u l=2u ng=4
xmpb3 vb2 g3 vdd vdd sg13_lv_pmos w=79.2u l=2u ng=8
* M2rb: 2.08 um = 2.5 um x 40/48, M2's current density at I_stack / 48, diode-connected,
* its source at the s2 target (its vds = vgs, 0.6-0.7 V, is near M2's: no correction)
xm2rb vb2 vb2 s2b vss sg13_lv_nmos w=2.08u l=0.13u ng=1
* s2 target: 4 reference units (9 uA at tt) and I_B into Rbot (4.17 kOhm) with Rtop
* (20.4 kOhm) from vdd, both rppd: 0.17 vdd + 3.46 kOhm x (I_fix + I_B), about 0.39 V at
* tt. The 0.17 vdd share gives M1 the headroom that the higher supply brings: with the
* inductors' full 4 GHz loss at DC (the spread bench's upper end) M1 kept only 0.038 V at
* ff_cold (1.26 V) with a target that held no vdd, while ss_hot (1.14 V) has no room to
* raise s2 under vb2's margin (the datasheet, Design notes, Bias block)
xpfix s2b vp vdd vdd sg13_lv_pmos w=64u l=2u ng=4
xrbot s2b vss vss rppd w=1u l=15.95u
xrtop vdd s2b vss rppd w=0.5u l=39.9u

* --- bypass (whole-IP runs at tt, code 8: noise with and without each capacitor) ---------
* vb1: 2 pF. With it the bias block adds 4e-5 to the noise factor at 3.1 GHz; without it
* 3.0e-3 (0.002 dB of noise figure), the largest bias share, from the mirror and M1r
* through the core's 2 kOhm / 3 pF gate filter (run with the former replica branch A).
* With the stack loop it also sets the loop's dominant pole with MLa's output resistance:
* the loop's closed-loop response from vb1 to the stack current has no peaking and a
* bandwidth of 179-234 kHz at the four corners (stability bench, R1 of the datasheet).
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
