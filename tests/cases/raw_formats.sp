* Raw-file reader case: one RC network written in every form the reader takes.
* Binary and ASCII, complex (AC) and real (transient, operating point), and a file
* that holds two plots. Ideal elements only.
vsrc src 0 dc 1 ac 1 sin(0 1 1g)
rsrc src port 50
rin port 0 50
r1 port mid 1k
c1 mid 0 159.155f  $ pole at 1 GHz with r1
.control
set num_threads=1
ac lin 19 3.1e9 4.9e9
let vport = v(port)
write ac_bin.raw frequency vport v(mid)
set filetype=ascii
write ac_ascii.raw frequency vport v(mid)
set filetype=binary
tran 10p 2n 0 10p
write tran_bin.raw time v(port) v(mid)
set filetype=ascii
write tran_ascii.raw time v(port) v(mid)
set filetype=binary
op
let iref = -i(vsrc)
write op.raw iref
* two plots in one file: the AC plot, then the transient appended
setplot ac1
write two.raw frequency v(port)
set appendwrite
setplot tran1
write two.raw time v(port)
.endc
.end
