* The block's four loop devices closed by ideal sources, one grid point at tt
* Template: the test fills in the kit's model library, the currents and each device.
.lib ${models} tt
.temp 27

vref ref 0 1
ia   0 da ${i_a}
ib   0 db ${i_b}
ic   0 dc ${i_c}

* each gate is driven until its drain sits at 1 V
ea ga 0 da ref 1000
eb gb 0 db ref 1000
ec gc 0 dc ref 1000
xa da ga 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=${l} W=${w_a} nf=${nf_a}
xb db gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=${l} W=${w_b} nf=${nf_b}
xc dc gc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=${l} W=${w_c} nf=${nf_c}

* V_GS,OUT = V_GS,A + V_GS,B - V_GS,C, drain held at 1 V
bo go 0 v = v(ga) + v(gb) - v(gc)
vo do 0 1
xo do go 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=${l} W=${w_out} nf=${nf_out}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
op
let iout = -i(vo)
wrdata loop.dat iout v(da) v(db) v(dc)
quit
.endc
.end
