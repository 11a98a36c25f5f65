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
