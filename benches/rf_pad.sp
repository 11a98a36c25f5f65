* rf_pad: bench part, never in the IP.
* The input pad off the macro, as the architecture gives it (section 2): the kit's bondpad
* model is an empty placeholder, so the pad is the kit's 2 kV ESD diodes plus 50 fF of
* plate capacitance. The 50 ohm source reaches it through a 1 nF DC block, so that all of
* M1's DC current flows in Ls.
* Ports: port (the source side of the DC block, where S11 is taken), pad (to rfin),
* vdd, vss.
.subckt rf_pad port pad vdd vss
* 1 nF DC block: 0.04 ohm at 4 GHz, ideal, part of the bench's source
cblk port pad 1n
* ESD diodes to vdd and to vss: the kit's 2 kV pair (about 30 fF each at 0 V)
xdp vdd pad vss diodevdd_2kv
xdn vdd pad vss diodevss_2kv
* pad plate capacitance to the substrate
cplate pad vss 50f
.ends rf_pad
