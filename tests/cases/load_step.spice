* Load of the step bench at tt: 1 pF beside its diode-connected nfet
* Template: the test fills in the kit's model library.
.lib ${models} tt
.temp 27

iload 0 load pwl(0 100n 1u 100n 1.001u 200n)
cload load 0 1p
vsense load d 0
xm d load 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=${l} W=${w} nf=${nf}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
tran 2n 12u 0 2n
let idiode = i(vsense)
wrdata step.dat idiode
quit
.endc
.end
