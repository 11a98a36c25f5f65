blk_gsw: block bench of the gain switch, M3's share of a stack current in both modes
* The sign-off tool supplies the kit models, the cell gain_switch, the corner temperature
* and the parameter vdd.
* Set-up: as in the LNA core, M3's source shares the node s with an M2-like bench device
* (100 um, l = 0.13 um, 2.5 um fingers: M2's width and finger) whose gate sits on the same
* bias vbias; an ideal sink draws the stack current (2.6 mA, the tt stack current at code 8,
* `make op`) out of s. M3's drain goes to the island d, M2's to a supply of its own at the
* same voltage (out sits at the island's DC level through Ld), so that vsup feeds only the
* logic. vbias sits
* 0.12 V under vdd (vb2 at tt, code 8; 0.07 V at ss_hot and 0.20 V at ff_cold).
* Prints: share_lg and share_hg (the share of the stack current that M3 takes, low and
* high gain), split (share_lg - share_hg), vs_lg and vs_hg (V(s)), idd_ua (the logic's
* static supply current in low gain, uA).

vsup vdd 0 {vdd}
* the island: a supply of its own, so that its current is M3's drain current alone
vd d 0 {vdd}
vb vbias 0 {vdd-0.12}
* the gain pin: CMOS high (high gain) first, then low
vhg hg 0 {vdd}
xdut d s vbias hg vdd 0 gain_switch
* M2-like device: same source and gate bias as M3
vd2 d2 0 {vdd}
xm2 d2 vbias s 0 sg13_lv_nmos w=100u l=0.13u ng=40
istack s 0 2.6m

.control
set num_threads=1
* high gain: kept in shell variables, as the second op starts a new plot
op
let share_hg = -i(vd)/2.6e-3
let vs_hg = v(s)
echo "share_hg = $&share_hg"
echo "vs_hg = $&vs_hg"
set sh = "$&share_hg"
alter vhg dc = 0
op
let share_lg = -i(vd)/2.6e-3
let vs_lg = v(s)
let idd_ua = -i(vsup)*1e6
let split = share_lg - $sh
echo "share_lg = $&share_lg"
echo "split = $&split"
echo "vs_lg = $&vs_lg"
echo "idd_ua = $&idd_ua"
.endc
.end
