* Input pin of a stacked loop against a pfet output at VDD = 3.0 V, ss, -40 C
* Template: ngspice reads no environment variable in .lib, so the test fills
* in the kit's model library before the run.
.lib ${models} ss
.temp -40

* pfet_g5v0d10v5 diode at 500 nA, as in an output mirror
vdd  vdd 0 3.0
ip   pgate 0 500n
xp   pgate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=20 nf=2

* two quad-size loop devices stacked, bodies tied to sources, at 500 nA
ib   vdd top 500n
xlow mid mid 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=200 nf=20
xtop top top mid mid sky130_fd_pr__nfet_g5v0d10v5 L=2 W=200 nf=20

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
op
let vsg = v(vdd) - v(pgate)
wrdata headroom.dat vsg v(mid) v(top)
quit
.endc
.end
