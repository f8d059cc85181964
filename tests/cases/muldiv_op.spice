* Operating point of the block from its schematic netlist, tt, 27 C
* Template: the test fills in the kit's model library, the netlist and the code.
.lib ${models} tt
.temp 27
.include ${netlist}

vdd  vdd 0 3.3
ia   vdd in_a 100n
ib   vdd in_b 100n
ic   vdd in_c 100n
vout out 0 1.0
vt0  t0 0 ${trim0}
vt1  t1 0 ${trim1}
vt2  t2 0 ${trim2}
vt3  t3 0 ${trim3}
vt4  t4 0 ${trim4}
x1 in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
op
let iout = i(vout)
let idd = -i(vdd) - 300n
wrdata op.dat iout idd v(in_a) v(in_b) v(in_c) v(x1.n1) v(x1.n2) v(x1.vk) v(x1.vcp) v(x1.m) v(x1.q) v(x1.d_o)
quit
.endc
.end
