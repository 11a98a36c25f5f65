* surroundings: the supply and the pins that every bench shares (bench part, never in the
* IP). Included by benches/harness.sp (the whole IP) and by the model bench's block runs
* (pomna.modelbench), which add the IP or its blocks themselves.
*   supply   vdd through the bond wire (1 nH, 0.2 ohm) from the ideal source vsup;
*            the paddle is ground (architecture, section 2). Its DC value is vdd; with
*            the parameter ramp = 1 its transient rises from 0 V to vdd in 1 ms (start-up)
*   pins     hg and t3..t0 driven from vdd or 0 through 1 kOhm; parameters hg (1 high
*            gain, 0 low gain) and code (0-15, nominal 8), changed with alterparam + reset
*   load     the squarer's input pair on outp/outn, on a supply of its own (vsq), so
*            that the IP's supply current is the IP's alone
.include benches/rf_pad.sp
.include benches/squarer_load.sp
.param hg=1 code=8 ramp=0

vsup vsupply 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1m {vdd})
lbond vsupply vbond 1n
rbond vbond vdd 0.2

vhg hgs 0 {vdd*hg}
rhg hgs hg 1k
vt3 t3s 0 {vdd*floor(code/8)}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

vsq vddsq 0 {vdd}
xsq outp outn vddsq 0 squarer_load
