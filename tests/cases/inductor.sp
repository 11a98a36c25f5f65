* Inductor case: the lumped model (ip/inductor.sp, included by params.inc) driven by a 1 A
* current at DC and at AC, at four shares of its 4 GHz loss at DC. Z = V / 1 A: at DC the
* model's DC resistance, at 4 GHz its Q (Im Z / Re Z) and inductance (Im Z / 2 pi f).
.include params.inc
i1 0 a1 dc 1 ac 1
x1 a1 0 inductor lval=5.9n kdc=0.25
i2 0 a2 dc 1 ac 1
x2 a2 0 inductor lval=13.3n kdc=0.3
i3 0 a3 dc 1 ac 1
x3 a3 0 inductor lval=2.6n kdc=0.5
i4 0 a4 dc 1 ac 1
x4 a4 0 inductor lval=5.9n kdc=1.0
.control
set num_threads=1
op
let z1 = v(a1)
let z2 = v(a2)
let z3 = v(a3)
let z4 = v(a4)
write inductor_dc.raw z1 z2 z3 z4
ac lin 3 3e9 5e9
let z1 = v(a1)
let z2 = v(a2)
let z3 = v(a3)
let z4 = v(a4)
write inductor_ac.raw z1 z2 z3 z4
.endc
.end
