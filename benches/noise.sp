noise: Pomna noise bench, high gain, trim code 8, 3.1-4.9 GHz
* Writes noise.raw (plot noise1: onoise_spectrum, the total, and onoise_rsrc, the
* source resistor's part; the per-device list also holds names that repeat, so only these
* two are written) for the post (python3 -m pomna.measure noise): NF with the source
* at 290 K from the circuit temperature's output (architecture, section 4), also at 3.1,
* 4.0 and 4.9 GHz (DR-1).
.include benches/harness.sp
* Sparse, not the header's KLU: KLU breaks .noise
.option sparse
vs vs 0 dc 0 ac 1
rsrc vs port 50

.control
set num_threads=1
* the last argument (1) makes ngspice list each noise source, onoise_rsrc among them
noise v(outp,outn) vs lin 37 3.1e9 4.9e9 1
setplot noise1
write noise.raw onoise_spectrum onoise_rsrc
.endc
.end
