* S11 case: a 50 ohm source of EMF vsrc into a 50 ohm load (matched, S11 = 0) and into
* a 25 ohm load (S11 = (25 - 50) / (25 + 50) = -1/3, -9.54 dB). Ideal elements only.
va srca 0 dc 0 ac 1
rsa srca porta 50
rla porta 0 50
vb srcb 0 dc 0 ac 1
rsb srcb portb 50
rlb portb 0 25
.control
set num_threads=1
ac lin 19 3.1e9 4.9e9
let vsrc = v(srca)
let vport = v(porta)
write s11_50.raw frequency vsrc vport
let vsrc = v(srcb)
let vport = v(portb)
write s11_25.raw frequency vsrc vport
.endc
.end
