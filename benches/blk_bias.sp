blk_bias: block bench of the bias block, trim code 8, outputs loaded as in the IP
* The sign-off tool supplies the kit models, the cell (bias), the corner temperature and
* the parameter vdd; this deck has no .lib or .include line of its own.
* Prints: iref_ua (the reference current, MNa's drain current), vb1, vb2, vbn, vbc (the
* outputs, V), idd_ua (the block's supply current) and the reference's cascode conditions
* (ip/bias.sp, section 1): vn (weak-inversion gate voltage), mnb_vds (MNb's drain-source
* voltage, which must stay above 4 VT) and mp1_vsd_err (MP1's vsd less MP2's, near 0).

vsup vsup 0 {vdd}
* ammeter: the block's own supply current
vmeas vsup vddblk 0

* trim pins through 1 kOhm: code 8 (t3 high, the others low)
vt3 t3s 0 {vdd}
rt3 t3s t3 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt0 t0s 0 0
rt0 t0s t0 1k

xb t3 t2 t1 t0 vb1 vb2 vbn vbc vddblk vddblk vddblk 0 bias

* loads as in the IP (gate networks only, no DC current)
* vb1: the core's 2 kOhm / 3 pF at M1's gate
xrg1 vb1 g1 0 rppd w=0.5u l=3.62u
xcg1 g1 0 cap_cmim w=44.72u l=44.72u
* vb2: the core's 10 kOhm to M2's gate (about 0.15 pF) and, in low gain, the gain switch's
* 2 pF at M3's gate (taken as always on)
xrb2 vb2 g2 0 rppd w=0.5u l=19.2u
xcg2 g2 0 cap_cmim w=10u l=10u
xcg3 vb2 0 cap_cmim w=36.51u l=36.51u
* vbn: the balun's two 39.7 kOhm feeds to the gates of M4 and M6 (0.26 and 0.48 pF)
xrb4 vbn g4 0 rppd w=0.5u l=77u
xcg4 g4 0 cap_cmim w=13.2u l=13.2u
xrb6 vbn g6 0 rppd w=0.5u l=77u
xcg6 g6 0 cap_cmim w=17.9u l=17.9u
* vbc: the balun's 0.94 pF bypass
xcbc vbc 0 cap_cmim w=25u l=25u

.control
set num_threads=1
op
let iref_ua = @n.xb.xmna.nsg13_lv_nmos[ids]*1e6
let idd_ua = i(vmeas)*1e6
let vb1 = v(vb1)
let vb2 = v(vb2)
let vbn = v(vbn)
let vbc = v(vbc)
echo "iref_ua = $&iref_ua"
echo "vb1 = $&vb1"
echo "vb2 = $&vb2"
echo "vbn = $&vbn"
echo "vbc = $&vbc"
echo "idd_ua = $&idd_ua"
let vn = v(xb.vn)
let mnb_vds = v(xb.nb) - v(xb.ns)
let mp1_vsd_err = v(xb.vp) - v(xb.pa)
echo "vn = $&vn"
echo "mnb_vds = $&mnb_vds"
echo "mp1_vsd_err = $&mp1_vsd_err"
.endc
.end
