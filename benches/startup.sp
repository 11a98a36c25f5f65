startup: Pomna bias start-up on a slow supply ramp, and supply power, high gain, code 8
* First the forced-on operating point at full vdd: .nodeset (never .ic, DR-10) puts the
* constant-gm reference's gate nodes near their running values; ngspice's op must
* converge from there (the post withholds iref_pct if the log shows a fallback to a
* transient op). Then the supply ramps from 0 V (zero current, no .ic) to vdd in 1 ms
* through the bond wire and is held for 20 us. The reference current is the drain
* current of the reference's diode device MNa. Writes op.raw (iref) and tran.raw (iref,
* the supply current idd into the IP and the source's voltage vsup) for the post
* (python3 -m pomna.measure startup): iref_pct, the end of the ramp against the forced-on
* value, and p_mw, the supply power over the last 20 ns.
.include benches/harness.sp
vs vs 0 dc 0
rsrc vs port 50
.nodeset v(xdut.xbias.vn)=0.55 v(xdut.xbias.vp)={vdd-0.75}

.control
set num_threads=1
op
let iref = @n.xdut.xbias.xmna.nsg13_lv_nmos[ids]
write op.raw iref
alterparam ramp=1
reset
save @n.xdut.xbias.xmna.nsg13_lv_nmos[ids] i(vsup) v(vsupply)
tran 1u 1.02m 0 1u
let iref = @n.xdut.xbias.xmna.nsg13_lv_nmos[ids]
let idd = -i(vsup)
let vsup = v(vsupply)
write tran.raw iref idd vsup
.endc
.end
