* squarer_load: bench part, never in the IP.
* A replica of the input pair of the Gilbert-cell squarer that follows Pomna, as the
* architecture gives it (section 2): the load that outp and outn drive in every bench.
* Ports: inp inn vdd vss.
.subckt squarer_load inp inn vdd vss
* gates AC-coupled by 0.5 pF and biased at 0.6 V through 20 kOhm (rppd 0.5 um x 38 um:
* 260 ohm/sq x 76 sq = 19.8 k plus two 70 ohm heads)
xcp inp gp cap_cmim w=18.26u l=18.26u
xcn inn gn cap_cmim w=18.26u l=18.26u
xrbp gp vbsq vss rppd w=0.5u l=38u
xrbn gn vbsq vss rppd w=0.5u l=38u
vbsq vbsq vss 0.6
* the squarer's input pair: w = 4 um, l = 0.13 um, ng = 2
xm1 dp gp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 dn gn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 0.5 mA tail
itail tail vss 0.5m
* drains on 1 kOhm rppd to vdd (0.5 um x 1.65 um: 3.3 sq x 260 plus heads)
xrdp vdd dp vss rppd w=0.5u l=1.65u
xrdn vdd dn vss rppd w=0.5u l=1.65u
.ends squarer_load
