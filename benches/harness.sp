* harness: the whole IP in its bench surroundings (bench part, never in the IP). The deck
* that includes it adds its own RF source on node `port` (or a port for S-parameters) and
* its own analyses.
*   surroundings  supply through the bond wire, pins, the squarer's input pair on
*                 outp/outn (benches/surroundings.sp)
*   input         the pad (ESD diodes, 50 fF, 1 nF DC block) between `port` and rfin
.include benches/surroundings.sp
.include ip/pomna.sp

xpad port rfin vdd 0 rf_pad
xdut rfin outp outn hg t3 t2 t1 t0 vdd 0 pomna

* initial guesses for the operating point (no figure moves: each is a starting value of
* Newton's iteration, which then converges on the circuit's own DC solution): the stack
* loop's comparison, R_ref's chain and the island resistor's two ends, a few tens of mV
* under the supply. From cold, ngspice's first iteration met a singular matrix on R_ref's
* chain, gmin and source stepping failed on some mismatch draws at ss_cold and the run fell
* back on the transient op (failures F68)
.nodeset v(xdut.xbias.rr1)={vdd-0.04} v(xdut.xbias.rr2)={vdd-0.04} v(xdut.xbias.rr3)={vdd-0.04}
+ v(xdut.xbias.rr4)={vdd-0.04} v(xdut.xbias.rr5)={vdd-0.04} v(xdut.xbias.vref)={vdd-0.04}
+ v(xdut.vdds)={vdd-0.01} v(xdut.vddl)={vdd-0.05}
