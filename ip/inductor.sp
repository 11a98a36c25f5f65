* inductor: the specification's lumped inductor model (section 2: "lumped models with a Q of
* 10 at 4 GHz, kept outside the drawn core"), with its DC resistance as a parameter of its
* own (design review R-11). Never drawn.
* Ports: a b. Parameters:
*   lval  the inductance at 4 GHz (the imaginary part of Z over 2 pi 4 GHz)
*   kdc   the DC resistance as a share of the 4 GHz series loss R4 = 2 pi 4 GHz lval / 10
*         (2.513 ohm per nH): 0.25 to 1.0. A TopMetal2 spiral sits near 0.3 (the
*         datasheet, Inductors)
* Circuit: rdc in series with lser, rpar across lser. rdc = kdc R4 is what a DC current
* sees. The rest of the 4 GHz loss, R4 (1 - kdc), is rpar's share, a loss that grows as
* f^2 below the corner rpar / (2 pi lser), as a spiral's skin, proximity and substrate
* losses grow with frequency. With X0 = 2 pi 4 GHz lval, the parallel pair's Q at 4 GHz is
* q = rpar / (2 pi 4 GHz lser); its real part must be X0 (1 - kdc) / 10 and its imaginary
* part X0, so q = 10 / (1 - kdc), lser = lval (1 + 1/q^2) and rpar = q 2 pi 4 GHz lser:
* Q = 10 and the inductance lval at 4 GHz exactly, at any kdc (tests/test_inductor.py
* reads both from the model's own impedance). At kdc = 1 rpar is 1e7 X0 (q capped at 1e7)
* and the model is the old series R-L.
.subckt inductor a b lval=1n kdc=0.3
* w0 = 2 pi 4e9 = 2.5132741e10 rad/s (ngspice .param has no pi)
.param w0 = 2.5132741e10
.param q = {10 / max(1 - kdc, 1e-6)}
.param lin = {lval * (1 + 1 / (q * q))}
rdc a mid {kdc * w0 * lval / 10}
lser mid b {lin}
rpar mid b {q * w0 * lin}
.ends inductor
