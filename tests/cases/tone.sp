* Tone case: a 4 GHz sine of 10 mV EMF from 50 ohm into a 50 ohm port, and two ideal
* balanced amplifiers: outputs +-5 vport (differential 10x the incident wave, 20 dB) and
* +-10 vport (26.02 dB). 25 cycles, time step at most 1/125 cycle.
vsrc src 0 dc 0 sin(0 10m 4g)
rsrc src port 50
rin port 0 50
ep1 outp1 0 port 0 5
en1 outn1 0 port 0 -5
ep2 outp2 0 port 0 10
en2 outn2 0 port 0 -10
.control
set num_threads=1
tran 1p 6.25n 0 2p
let vsrc = v(src)
let voutp = v(outp1)
let voutn = v(outn1)
write tone.raw time vsrc voutp voutn
let voutp = v(outp2)
let voutn = v(outn2)
write tone_x2.raw time vsrc voutp voutn
.endc
.end
