* Stability case for the `stability` post: six matched T attenuators of voltage ratio a
* (|S21| = a, S11 = S22 = 0, so K = (1 + a^4) / (2 a^2) and mu' = 1 / a^2), one per
* S-parameter file, and a parallel RLC supply network (20 ohm peak at 2 GHz) driven by
* a 1 A AC current, so that zvdd = v(vdd) in ohms; and a first-order loop response, 1 A
* into 1 kOhm with 1 nF (-3 dB at 159.2 kHz, no peaking), written as hloop.
.param twopi = 6.283185307179586
.param a = 0.5
.param r1v = {50 * (1 - a) / (1 + a)}
.param r2v = {2 * 50 * a / (1 - a * a)}
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 m {r1v}
r2 m 0 {r2v}
r3 m p2 {r1v}
iz 0 vdd dc 0 ac 1
rz vdd 0 20
lz vdd 0 1n
cz vdd 0 {1 / ((twopi * 2e9) ** 2 * 1n)}
il 0 hl dc 0 ac 1
rl hl 0 1k
cl hl 0 1n
.control
set num_threads=1
sp lin 200 0.1e9 20e9
write sp_hg_c0.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam a = 0.6
reset
sp lin 200 0.1e9 20e9
write sp_hg_c8.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam a = 0.7
reset
sp lin 200 0.1e9 20e9
write sp_hg_c15.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam a = 0.9
reset
sp lin 200 0.1e9 20e9
write sp_lg_c0.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam a = 0.75
reset
sp lin 200 0.1e9 20e9
write sp_lg_c8.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
alterparam a = 0.8
reset
sp lin 200 0.1e9 20e9
write sp_lg_c15.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
ac lin 200 0.1e9 20e9
let zvdd = v(vdd)
write zvdd.raw frequency zvdd
ac dec 20 1e3 1e9
let hloop = v(hl)
write loop.raw frequency hloop
.endc
.end
