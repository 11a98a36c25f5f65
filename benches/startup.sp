startup: Pomna bias start-up on a slow supply ramp, and supply power, high gain, code 8
* First the forced-on operating point at full vdd: .nodeset (never .ic, DR-10) puts the
* constant-gm reference's gate nodes near their running values; ngspice's op must
* converge from there (the post withholds iref_pct if the log shows a fallback to a
* transient op). Then the supply ramps from 0 V (zero current, no .ic) to vdd in 1 ms
* through the bond wire and is held for 20 us. The reference current is the drain
* current of the reference's diode device MNa. Writes op.raw (iref) and tran.raw (iref,
* the supply current idd into the IP and the source's voltage vsup) for the post
* (python3 -m pomna.measure startup): iref_pct, the end of the ramp against the forced-on
* value, and p_mw, the supply power over the last 20 ns. At the forced-on operating point it
* also prints m4_margin_v..m7_margin_v, vds - vdsat of one finger of the balun's M4 to M7
* (design review R-8: an extracted balun's devices are renumbered, so each is a bench-side
* copy of one finger held at the balun's own node voltages by ideal buffers, drawing no
* current from it, as benches/blk_balun.sp reads its margins).
.include benches/harness.sp
vs vs 0 dc 0
rsrc vs port 50
.nodeset v(xdut.xbias.vn)=0.55 v(xdut.xbias.vp)={vdd-0.75}

* the balun's margins: bench-side copies of one finger of M4, M5, M6 and M7
e4g r4g 0 xdut.xbal.g4 0 1
e4d r4d 0 xdut.xbal.x 0 1
xr4 r4d r4g 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e5g r5g 0 xdut.xbal.g5 0 1
e5d r5d 0 outn 0 1
e5s r5s 0 xdut.xbal.x 0 1
xr5 r5d r5g r5s 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e6g r6g 0 xdut.xbal.g6 0 1
e6d r6d 0 xdut.xbal.y 0 1
xr6 r6d r6g 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e7g r7g 0 xdut.vbc 0 1
e7d r7d 0 outp 0 1
e7s r7s 0 xdut.xbal.y 0 1
xr7 r7d r7g r7s 0 sg13_lv_nmos w=3.25u l=0.13u ng=1 rfmode=1

.control
set num_threads=1
op
let iref = @n.xdut.xbias.xmna.nsg13_lv_nmos[ids]
write op.raw iref
let m4_margin_v = @n.xr4.nsg13_lv_nmos[vds] - @n.xr4.nsg13_lv_nmos[vdss]
let m5_margin_v = @n.xr5.nsg13_lv_nmos[vds] - @n.xr5.nsg13_lv_nmos[vdss]
let m6_margin_v = @n.xr6.nsg13_lv_nmos[vds] - @n.xr6.nsg13_lv_nmos[vdss]
let m7_margin_v = @n.xr7.nsg13_lv_nmos[vds] - @n.xr7.nsg13_lv_nmos[vdss]
echo "m4_margin_v = $&m4_margin_v"
echo "m5_margin_v = $&m5_margin_v"
echo "m6_margin_v = $&m6_margin_v"
echo "m7_margin_v = $&m7_margin_v"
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
