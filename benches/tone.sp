tone: Pomna whole IP in transient, a -40 dBm 4 GHz tone, high gain, trim code 8
* The 50 ohm source's available power is -40 dBm: 3.162 mV incident, 6.325 mV open
* circuit. The tone starts at t = 0 from the settled operating point; the post
* (python3 -m pomna.measure tone) takes one Fourier bin at 4 GHz over the last 20 whole
* cycles (5 ns) of the 10 ns record and prints gain_db, the differential output against
* the incident wave. Maximum step 4 ps, 62 points a cycle. 10 ns: a 15 ns record read
* 0.0009 dB lower at tt and took 81 s against 70 s (failures F75).
.include benches/harness.sp
vs vs 0 dc 0 sin(0 6.325m 4e9 0 0 0)
rsrc vs port 50

.control
set num_threads=1
save v(vs) v(outp) v(outn)
tran 1p 10n 0 4p
let vsrc = v(vs)
let voutp = v(outp)
let voutn = v(outn)
write tone.raw vsrc voutp voutn
.endc
.end
