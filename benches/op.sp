op: Pomna operating points, codes 0, 8, 15 in both gain modes (DR-2, DR-3, DR-7)
* Prints, for each case <mode>_c<code>: the stack current (the current in Ls's series
* resistor, so that no inductor value is copied here), V(s2), vb2's distance below vdd, and
* vds - vdsat of M1, M2, M3 (low gain only, where it conducts) and the balun's M4-M7; once,
* the bias reference's current iref_ua (MNa's drain current) and the balun's M4 current
* i4_ma (its four instances), which the cascoded replica sets (ip/bias.sp, section 5), and
* vbc_v, x_v, y_v (ip/bias.sp, section 6).
* `make op CORNER=...` runs it with device names kept (signoff sim --schematic).
.include benches/harness.sp
vs vs 0 dc 0 ac 1
rsrc vs port 50

.control
set num_threads=1
foreach mode 1 0
  foreach code 0 8 15
    alterparam hg=$mode
    alterparam code=$code
    reset
    op
    if $mode = 1
      set case = hg_c{$code}
    else
      set case = lg_c{$code}
    end
    let istack_ma = 1e3*@r.xdut.xls.rdc[i]
    let vs2 = v(xdut.s2)
    let vb2_below_vdd = v(vdd) - v(xdut.vb2)
    let m1 = @n.xdut.xcore.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1a.nsg13_lv_nmos[vdss]
    let m2 = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
    let m3 = @n.xdut.xgsw.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xgsw.xm3a.nsg13_lv_nmos[vdss]
    let m4 = @n.xdut.xbal.xm4.nsg13_lv_nmos[vds] - @n.xdut.xbal.xm4.nsg13_lv_nmos[vdss]
    let m5 = @n.xdut.xbal.xm5.nsg13_lv_nmos[vds] - @n.xdut.xbal.xm5.nsg13_lv_nmos[vdss]
    let m6 = @n.xdut.xbal.xm6.nsg13_lv_nmos[vds] - @n.xdut.xbal.xm6.nsg13_lv_nmos[vdss]
    let m7 = @n.xdut.xbal.xm7.nsg13_lv_nmos[vds] - @n.xdut.xbal.xm7.nsg13_lv_nmos[vdss]
    echo "istack_ma_$case = $&istack_ma"
    echo "vs2_$case = $&vs2"
    echo "vb2_below_vdd_$case = $&vb2_below_vdd"
    echo "m1_margin_$case = $&m1"
    echo "m2_margin_$case = $&m2"
    if $mode = 0
      echo "m3_margin_$case = $&m3"
    end
    echo "m4_margin_$case = $&m4"
    echo "m5_margin_$case = $&m5"
    echo "m6_margin_$case = $&m6"
    echo "m7_margin_$case = $&m7"
  end
end
* vbc (the balun's cascode gate, from the bias block's vgs multiplier) and the balun's
* nodes X and Y that it sets (R-6), at the last case
let vbc_v = v(xdut.vbc)
let x_v = v(xdut.xbal.x)
let y_v = v(xdut.xbal.y)
echo "vbc_v = $&vbc_v"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
let iref_ua = 1e6*@n.xdut.xbias.xmna.nsg13_lv_nmos[ids]
let i4_ma = 4e3*@n.xdut.xbal.xm4.nsg13_lv_nmos[ids]
echo "iref_ua = $&iref_ua"
echo "i4_ma = $&i4_ma"
.endc
.end
