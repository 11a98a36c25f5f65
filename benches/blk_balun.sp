blk_balun: block bench of the active balun, squarer_load on outp/outn
* The sign-off tool supplies the kit models, the cells (balun, squarer_load), the corner
* temperature and the parameter vdd; the deck includes only the bench part squarer_load.
* Prints: gain_db (|v(outp) - v(outn)| / |v(in)| at 4 GHz), imb_db_max and imb_deg_max
* (amplitude and phase imbalance, worst over 3.1-4.9 GHz), idd_ma (the block's supply
* current), and flat_db, cin_ff, vn_in_nv (gain flatness, input capacitance at 4 GHz,
* the balun's noise at 4 GHz referred to v(in)), m4_margin..m7_margin (vds - vdsat of one
* finger of M4, M5, M6 and M7, in V, read from bench-side copies: see below).

.include benches/squarer_load.sp
* Sparse, not a KLU header's solver: KLU breaks .noise
.option sparse

* supply: bond wire 1 nH, 0.2 ohm; decoupling 10 pF and 35 pF + 10 ohm at the block's vdd
vsup vsup 0 {vdd}
lbond vsup vbw 1n
rbond vbw vddb 0.2
cdec1 vddb 0 10p
cdec2 vddb vdec 35p
rdec2 vdec 0 10
* ammeter: the block's own supply current
vmeas vddb vddblk 0

* source: 100 ohm, at the LNA tank's DC level (vdd - 0.05 V), driving the block's coupling cap
vs src 0 dc {vdd-0.05} ac 1
rs src in 100

* bias, bench side. vbn: diode-connected replica of two M4 fingers (2.5 um, l = 0.13 um; M4
* and M6 are made of such fingers) fed with 150 uA from an ideal current source (the bias
* block's replica carries 133 uA at tt)
ibn vddb vbn 150u
xmbn vbn vbn 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
* vbc: a copy of the bias block's vgs multiplier (ip/bias.sp, its vbc section), fed with
* 51 uA from an ideal current source: about 1.0 V that does not follow vdd (R-6); R1 and R2
* rppd as there (R-13)
ivc vddb vbc 51u
xrv1 vbc gvm 0 rppd w=0.5u l=31.7u
xrv2 gvm 0 0 rppd w=0.5u l=48.9u
xmvm vbc gvm 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xb in outp outn vbn vbc vddblk 0 balun

* margins (design review R-8): an extracted balun's devices are renumbered and split finger
* by finger, so no device probe survives. A bench-side copy of one finger of each device is
* held at the block's own node voltages by ideal buffers (no current drawn from the block)
* and its vdsat read at the operating point.
e4g r4g 0 xb.g4 0 1
e4d r4d 0 xb.x 0 1
xr4 r4d r4g 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e5g r5g 0 xb.g5 0 1
e5d r5d 0 outn 0 1
e5s r5s 0 xb.x 0 1
xr5 r5d r5g r5s 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e6g r6g 0 xb.g6 0 1
e6d r6d 0 xb.y 0 1
xr6 r6d r6g 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 rfmode=1
e7g r7g 0 vbc 0 1
e7d r7d 0 outp 0 1
e7s r7s 0 xb.y 0 1
xr7 r7d r7g r7s 0 sg13_lv_nmos w=3.25u l=0.13u ng=1 rfmode=1

xsq outp outn vddb 0 squarer_load

* the band, 50 MHz steps: point 18 is 4.0 GHz
.ac lin 37 3.1e9 4.9e9

.control
set num_threads=1
op
let idd_ma = i(vmeas)*1e3
echo "idd_ma = $&idd_ma"
let m4_margin = @n.xr4.nsg13_lv_nmos[vds] - @n.xr4.nsg13_lv_nmos[vdss]
let m5_margin = @n.xr5.nsg13_lv_nmos[vds] - @n.xr5.nsg13_lv_nmos[vdss]
let m6_margin = @n.xr6.nsg13_lv_nmos[vds] - @n.xr6.nsg13_lv_nmos[vdss]
let m7_margin = @n.xr7.nsg13_lv_nmos[vds] - @n.xr7.nsg13_lv_nmos[vdss]
echo "m4_margin = $&m4_margin"
echo "m5_margin = $&m5_margin"
echo "m6_margin = $&m6_margin"
echo "m7_margin = $&m7_margin"
* runs the .ac card above
run
let f4 = frequency[18]
echo "f_check_hz = $&f4"
let vdm = mag(v(outp)-v(outn))/mag(v(in))
let gdb = db(vdm)
let gain_db = gdb[18]
let flat_db = vecmax(gdb) - vecmin(gdb)
let ratio = v(outp)/v(outn)
let ia = abs(db(ratio))
let ip = abs(180 - abs(ph(ratio)*180/pi))
let imb_db_max = vecmax(ia)
let imb_deg_max = vecmax(ip)
let yin = (v(src)-v(in))/100/v(in)
let cin_all = imag(yin)/(2*pi*frequency)*1e15
let cin_ff = cin_all[18]
let h4 = vdm[18]
echo "gain_db = $&gain_db"
echo "flat_db = $&flat_db"
echo "imb_db_max = $&imb_db_max"
echo "imb_deg_max = $&imb_deg_max"
echo "cin_ff = $&cin_ff"
set h4v = "$&h4"
* noise of the balun alone: the 100 ohm source made noiseless
alter rs noisy=0
noise v(outp,outn) vs lin 37 3.1e9 4.9e9
setplot noise1
let vn_in_nv = onoise_spectrum[18]/$h4v*1e9
echo "vn_in_nv = $&vn_in_nv"
.endc
.end
