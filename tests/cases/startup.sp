* Start-up case for the `startup` post: a supply ramp from 0 V to vdd in 1 us, a
* reference branch rref in series with lref (tau = lref / rref = 100 ns = ramp / 10)
* and a 1 kohm supply load. Forced-on operating point: iref_op = vdd / rref. At the top
* of the ramp iref = iref_op (1 - (tau / T) (1 - exp(-T / tau))), 90.0005 % of it.
* params.inc, written by the test, sets vdd and rref (and may add options).
.include params.inc
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
vref sup a dc 0        $ ammeter of the reference branch
rref a b {rref}
lref b 0 {100n * rref}
rload sup 0 1k
.control
set num_threads=1
op
let iref = i(vref)
write op.raw iref
tran 1n 1u 0 1n
let iref = i(vref)
let idd = -i(vsup)
let vsup = v(sup)
write tran.raw time iref idd vsup
.endc
.end
