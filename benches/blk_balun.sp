blk_balun: block bench of the active balun, squarer_load on outp/outn
* The sign-off tool supplies the kit models, the cells (balun, squarer_load), the corner
* temperature and the parameter vdd; the deck includes only the bench part squarer_load.
* Prints: gain_db (|v(outp) - v(outn)| / |v(in)| at 4 GHz), imb_db_max and imb_deg_max
* (amplitude and phase imbalance, worst over 3.1-4.9 GHz), idd_ma (the block's supply
* current), and flat_db, cin_ff, vn_in_nv (gain flatness, input capacitance at 4 GHz,
* the balun's noise at 4 GHz referred to v(in)), m4_margin..m7_margin (vds - vdsat of the
* first instance of M4, M5, M6 and M7, in V).

.include benches/squarer_load.sp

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

* bias, bench side. vbn: diode-connected replica of one M4 finger (2.5 um, l = 0.13 um; M4
* and M6 are made of such fingers) fed with 150 uA from an ideal current source
ibn vddb vbn 150u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1
* vbc: the block's vdd through a 40 kOhm rppd (the block draws gate current only; its own
* 0.94 pF bypass completes the filter)
xrbc vddb vbc 0 rppd w=0.5u l=77u

xb in outp outn vbn vbc vddblk 0 balun
xsq outp outn vddb 0 squarer_load

* the band, 50 MHz steps: point 18 is 4.0 GHz
.ac lin 37 3.1e9 4.9e9

.control
set num_threads=1
op
let idd_ma = i(vmeas)*1e3
echo "idd_ma = $&idd_ma"
let m4_margin = @n.xb.xm4.nsg13_lv_nmos[vds] - @n.xb.xm4.nsg13_lv_nmos[vdss]
let m5_margin = @n.xb.xm5.nsg13_lv_nmos[vds] - @n.xb.xm5.nsg13_lv_nmos[vdss]
let m6_margin = @n.xb.xm6.nsg13_lv_nmos[vds] - @n.xb.xm6.nsg13_lv_nmos[vdss]
let m7_margin = @n.xb.xm7.nsg13_lv_nmos[vds] - @n.xb.xm7.nsg13_lv_nmos[vdss]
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
