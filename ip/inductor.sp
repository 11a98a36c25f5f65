* inductor: the specification's lumped inductor model (section 2: "lumped models with a Q of
* 10 at 4 GHz, kept outside the drawn core"). Series L and R with R = 2 pi (4 GHz) L / 10,
* the same at every frequency, DC included: 2.513 ohm per nH, so each inductor's DC drop is
* counted in the stack's headroom (design review DR-3). Never drawn.
* Ports: a b. Parameter lval: the inductance.
.subckt inductor a b lval=1n
lser a mid {lval}
* R = 2 pi 4e9 lval / 10 (ngspice .param has no pi: 2 pi 4e9 / 10 = 2.5132741e9)
rser mid b {2.5132741e9*lval}
.ends inductor
