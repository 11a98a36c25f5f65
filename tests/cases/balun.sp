* Balun case: an ideal balun (outputs +3 and -3 times the port voltage: 0 deg and 0 dB
* imbalance) and a swapped copy whose inverting source has its control pins swapped
* (both outputs in phase: 180 deg off). 50 ohm source into a 50 ohm port.
vsrc src 0 dc 0 ac 1
rsrc src port 50
rin port 0 50
ep outp 0 port 0 3
en outn 0 port 0 -3
ep2 outp2 0 port 0 3
en2 outn2 0 0 port -3   $ swapped control pins
.control
set num_threads=1
ac lin 19 3.1e9 4.9e9
let vsrc = v(src)
let vport = v(port)
let voutp = v(outp)
let voutn = v(outn)
write balun.raw frequency vsrc vport voutp voutn
let voutp = v(outp2)
let voutn = v(outn2)
write balun_swapped.raw frequency vsrc vport voutp voutn
.endc
.end
