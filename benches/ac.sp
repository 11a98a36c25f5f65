ac: Pomna small-signal bench, 3.1-4.9 GHz, both gain modes, trim code 8
* Writes ac_hg.raw and ac_lg.raw for the post (python3 -m pomna.measure ac): the source's
* open-circuit voltage vsrc, the port voltage vport (S11 = 2 vport / vsrc - 1), the
* outputs, and the inner nodes d1 and out for the per-node gains (DR-6).
.include benches/harness.sp
* gmin 1e-10 S (ngspice's default 1e-12): with the header's KLU solver, two of 30 mismatch
* samples at ss_cold found no operating point (gmin and source stepping failed, then the
* transient op stopped on "timestep too small"); this gmin converged them directly, moved a
* converging sample's figures by under 1e-6 dB and costs about 13 % of a run (failures, F77)
.option gmin=1e-10
* 50 ohm source, 1 V open-circuit: the incident wave is 0.5 V
vs vs 0 dc 0 ac 1
rsrc vs port 50

.control
set num_threads=1
* high gain
ac lin 37 3.1e9 4.9e9
let vsrc = v(vs)
let vport = v(port)
let voutp = v(outp)
let voutn = v(outn)
let vd1 = v(xdut.d1)
let vout = v(xdut.out)
write ac_hg.raw vsrc vport voutp voutn vd1 vout
* low gain: the hg pin's source set to 0 V by alter (no reset, which would read and expand
* the whole netlist again)
alter vhg dc = 0
ac lin 37 3.1e9 4.9e9
let vsrc = v(vs)
let vport = v(port)
let voutp = v(outp)
let voutn = v(outn)
let vd1 = v(xdut.d1)
let vout = v(xdut.out)
write ac_lg.raw vsrc vport voutp voutn vd1 vout
.endc
.end
