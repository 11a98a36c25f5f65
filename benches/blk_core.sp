blk_core: block bench of the amplifying core alone, the three inductors re-attached
* The sign-off tool supplies the kit models, the cell (lna_core, extracted once drawn), the
* corner temperature and the parameter vdd; the deck includes only the specification's
* lumped inductor model (never drawn).
* Prints: gain_out_db (|v(out)| over the incident wave, 4.0 GHz, high gain), gain_3g1_db and
* gain_4g9_db (the same at the band edges), f_check_hz (the frequency of the 4 GHz point),
* idd_ma (the core's supply current) and vd1, vs2, vout (DC levels, V).
.include ip/inductor.sp

* the inductors, as ip/pomna.sp places them (values from the first-cut search)
xls in 0 inductor lval=5.9n
xl1 d1 s2 inductor lval=13.3n
xld out vddl inductor lval=2.6n

* supply: bond wire 1 nH, 0.2 ohm; an ammeter for the core's own current
vsup vsup 0 {vdd}
lbond vsup vbw 1n
rbond vbw vddb 0.2
vmeas vddb vddc 0

* bias: the whole IP's vb1 and vb2 at trim code 8, high gain, read from its schematic
* operating point at this configuration's three corners (tt 1.2 V, ss_hot 1.14 V, ff_cold
* 1.26 V: the supply tells them apart), so that the core carries the stack current that the
* bias block gives it at each corner (2.46, 2.50 and 2.47 mA in the whole IP)
.param vb1v = {vdd < 1.17 ? 0.65294 : (vdd > 1.23 ? 0.5865 : 0.62007)}
.param vb2v = {vdd < 1.17 ? 1.0525 : (vdd > 1.23 ? 1.0012 : 1.0427)}
vb1 vb1 0 {vb1v}
vb2 vb2 0 {vb2v}

* source: 50 ohm through 1 nF; the incident wave at `in` is half the source voltage
vs src 0 dc 0 ac 1
rs src srcr 50
cblk srcr in 1n

xcore in d1 s2 out vb1 vb2 vddl vddc vddc 0 lna_core
* the balun's input on out (its 541 fF MIM in series with M4's gate: 94 fF)
cload out 0 94f

* the band, 50 MHz steps: point 0 is 3.1 GHz, 18 is 4.0 GHz, 36 is 4.9 GHz
.ac lin 37 3.1e9 4.9e9

.control
set num_threads=1
op
let idd_ma = i(vmeas)*1e3
let vd1 = v(d1)
let vs2 = v(s2)
let vout = v(out)
echo "idd_ma = $&idd_ma"
echo "vd1 = $&vd1"
echo "vs2 = $&vs2"
echo "vout = $&vout"
* runs the .ac card above
run
let f4 = frequency[18]
echo "f_check_hz = $&f4"
let gdb = db(2*mag(v(out)))
let gain_out_db = gdb[18]
let gain_3g1_db = gdb[0]
let gain_4g9_db = gdb[36]
echo "gain_out_db = $&gain_out_db"
echo "gain_3g1_db = $&gain_3g1_db"
echo "gain_4g9_db = $&gain_4g9_db"
.endc
.end
