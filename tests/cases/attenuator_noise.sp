* Noise-figure case: a matched 6.02 dB T attenuator (voltage ratio 1/2) between a 50 ohm
* source and a noiseless 50 ohm load. IEEE: at 290 K its noise figure equals its loss;
* at a physical temperature T it is F = 1 + (L - 1) T / T0 with L = 4 (power).
* params.inc, written by the test, sets the temperature with .temp.
.include params.inc
vsrc src 0 dc 0 ac 1
rsrc src port 50
r1 port mid 16.6667    $ series arm Z0 (K - 1) / (K + 1), K = 2
r2 mid 0 66.6667       $ shunt arm 2 Z0 K / (K^2 - 1)
r3 mid out 16.6667
rl out 0 50 noisy=0    $ the load's own noise belongs to the next stage
.control
set num_threads=1
noise v(out) vsrc lin 19 3.1e9 4.9e9 1
setplot noise1
write noise.raw frequency onoise_spectrum onoise_rsrc
.endc
.end
