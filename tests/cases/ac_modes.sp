* AC bench case for the `ac` post: two ideal amplifiers standing in for the high-gain
* and low-gain modes, each with a known frequency response (see the test for the
* closed forms). 50 ohm sources; ideal VCVS, R and C only.
.param twopi = 6.283185307179586
.param fch = 8e9   $ pole of the high-gain mode's inverting path
.param fcl = 4e9   $ pole of the low-gain mode's non-inverting path
* high gain: port 75 ohm, voutp = 5 vport, voutn = -4 vport / (1 + j f / fch)
vsh srch 0 dc 0 ac 1
rsh srch porth 50
rinh porth 0 75
ebh bh 0 porth 0 1
rfh bh xh 1k
cfh xh 0 {1 / (twopi * 1k * fch)}
eph outph 0 porth 0 5
enh outnh 0 xh 0 -4
edh d1h 0 porth 0 2
eoh outh 0 porth 0 3
* low gain: port 40 ohm, voutp = 2 vport / (1 + j f / fcl), voutn = -2 vport
vsl srcl 0 dc 0 ac 1
rsl srcl portl 50
rinl portl 0 40
ebl bl 0 portl 0 1
rfl bl xl 1k
cfl xl 0 {1 / (twopi * 1k * fcl)}
epl outpl 0 xl 0 2
enl outnl 0 portl 0 -2
edl d1l 0 portl 0 2
eol outl 0 portl 0 3
.control
set num_threads=1
ac lin 19 3.1e9 4.9e9
let vsrc = v(srch)
let vport = v(porth)
let voutp = v(outph)
let voutn = v(outnh)
let vd1 = v(d1h)
let vout = v(outh)
write ac_hg.raw frequency vsrc vport voutp voutn vd1 vout
let vsrc = v(srcl)
let vport = v(portl)
let voutp = v(outpl)
let voutn = v(outnl)
let vd1 = v(d1l)
let vout = v(outl)
write ac_lg.raw frequency vsrc vport voutp voutn vd1 vout
.endc
.end
