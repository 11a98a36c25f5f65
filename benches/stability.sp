stability: Pomna S-parameters 0.1-20 GHz, both gain modes, trim codes 0, 8, 15 (DR-8)
* Port 1 (50 ohm) drives the pad's outer terminal; port 2 (100 ohm) takes the
* differential output through 1 nF on each side, so that the outputs keep their own DC.
* Writes sp_<mode>_c<code>.raw for the post (python3 -m pomna.measure stability), which
* prints the lowest Rollett K and mu over all six; and zvdd.raw, the impedance of the
* supply node as the core sees it (bond wire and on-chip decoupling, DR-9), from a 1 A
* AC current injected at vdd. The sweeps run to 21.1 GHz so that the grid covers 20 GHz;
* the post takes 0.1-20 GHz. And loop.raw: the stack loop's closed-loop response (design
* review R-11), the island resistor's drop vdds - vddl (the stack current) for a 1 A AC
* current injected into vb1, the loop's output node, 1 kHz to 1 GHz; the post prints its
* peaking and its -3 dB bandwidth.
.include benches/harness.sp
vp1 port 0 dc 0 ac 1 portnum 1 z0 50
cp2p outp p2p 1n
cp2n outn p2n 1n
vp2 p2p p2n dc 0 ac 0 portnum 2 z0 100
* DC paths for the port's two nodes (1 MOhm each: common mode only, far above 100 ohm)
rbp p2p 0 1meg
rbn p2n 0 1meg
iz 0 vdd dc 0 ac 0
iloop 0 xdut.vb1 dc 0 ac 0
* No rshunt: under Sparse it saved the first operating point at ss_cold (failures F71), and
* with it each took about eight times the Newton iterations (F75)
* gmin 1e-10 S (ngspice's default 1e-12), as in the ac deck: at ss_cold the first operating
* point failed gmin and source stepping and the transient op stopped on "timestep too
* small"; with it every operating point converges directly (failures F81)
.option gmin=1e-10

.control
set num_threads=1
foreach mode 1 0
  foreach code 0 8 15
    alterparam hg=$mode
    alterparam code=$code
    reset
    sp dec 40 0.1e9 22e9
    if $mode = 1
      write sp_hg_c{$code}.raw S_1_1 S_1_2 S_2_1 S_2_2
    else
      write sp_lg_c{$code}.raw S_1_1 S_1_2 S_2_1 S_2_2
    end
  end
end
* supply impedance: high gain, code 8, ports silent, 1 A into vdd
alterparam hg=1
alterparam code=8
reset
alter vp1 acmag=0
alter iz acmag=1
ac dec 40 0.1e9 22e9
let zvdd = v(vdd)
write zvdd.raw zvdd
* the stack loop: ports and supply injection silent, 1 A into vb1
alter iz acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e9
let hloop = v(xdut.vdds) - v(xdut.vddl)
write loop.raw hloop
.endc
.end
