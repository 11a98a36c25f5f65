* pomna: the top of the Pomna IP, wiring only (not drawn as a cell of its own).
* A 3.1-4.9 GHz low-noise amplifier for an impulse-radio UWB energy-detection receiver:
* single-ended rfin to differential outp/outn, one 1.14-1.26 V supply.
* Ports: rfin outp outn hg t3 t2 t1 t0 vdd vss
*   rfin     RF input, from the pad; DC-grounded through Ls
*   outp/n   differential output, to the squarer's input pair
*   hg       1 selects high gain (CMOS levels)
*   t3..t0   LNA current trim code, nominal 8 (1000), set on the production tester
* The three inductors are the specification's lumped models (Q = 10 at 4 GHz) and stay
* outside the drawn core; their values come from the first-cut search at tt. Two global
* parameters set what a build of the spirals varies (design review R-11, R-12):
*   ind_kdc    each inductor's DC resistance as a share of its 4 GHz series loss
*              (2.513 ohm per nH): 0.3, a TopMetal2 spiral's (the datasheet, Inductors);
*              the spread bench runs 0.25 and 1.0
*   ind_scale  every inductor's value against its nominal: 1; the spread bench runs 0.95
*              and 1.05
.param ind_kdc=0.3 ind_scale=1
* Two more give the resistance of the straps that the stack current crosses outside the
* island resistor, an estimate (a TopMetal2 strap about 20 um x 100 um, 0.05 ohm) until
* the macro is drawn (design review R-14, R-20); the spread bench adds 0.2 ohm to each:
*   rw_core    from vdd to the core's vdds port, the island resistor's supply end
*   rw_isl     from the core's vddl port to Ld's top and the gain switch
.param rw_core=0.05 rw_isl=0.05
.subckt pomna rfin outp outn hg t3 t2 t1 t0 vdd vss

* Ls: M1's source inductor, 5.9 nH, resonates the input node's capacitance (M1, pad, ESD)
* in the band; it carries M1's DC current (4.4 ohm of DC resistance at ind_kdc = 0.3)
xls rfin vss inductor lval={5.9n*ind_scale} kdc={ind_kdc}
* L1: the interstage inductor, 13.3 nH from d1 to s2, resonates d1 near the bottom of the
* band; carries the stack current (10.0 ohm of DC resistance at ind_kdc = 0.3, DR-3)
xl1 d1 s2 inductor lval={13.3n*ind_scale} kdc={ind_kdc}
* Ld: the load inductor, 2.6 nH from out to the core's supply island (vddi, at the end of the
* island's strap from vddl), resonates out
* (with the balun's 94 fF input) near the top of the band
xld out vddi inductor lval={2.6n*ind_scale} kdc={ind_kdc}

* the straps (estimates, above): the stack's feed, and the island's run to Ld and the gain
* switch. The bias loop senses vdds and vddl at the core's own ports, on lines of their
* own, so that neither strap lies in its comparison (R-20)
rwc vdd vdds {rw_core}
rwi vddl vddi {rw_isl}

* the blocks, one a file under ip/
xcore rfin d1 s2 out vb1 vb2 vddl vdds vdd vss lna_core
xgsw vddi s2 vb2 hg vdd vss gain_switch
xbal out outp outn vbn vbc vdd vss balun
* the bias block senses vdds and vddl, the core's island resistor's two ends, for the
* stack's loop
xbias t3 t2 t1 t0 vb1 vb2 vbn vbc vddl vdds vdd vss bias
.ends pomna
