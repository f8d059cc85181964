* The block left at its operating point for 10 us, to see that it holds there
* Template: the test fills in the kit's model library, the process, the
* temperature, the netlist and the input current.
.lib ${models} ${process}
.temp ${temp}
.include ${netlist}

vdd  vdd 0 3.3
ia   vdd in_a ${current}
ib   vdd in_b ${current}
ic   vdd in_c ${current}
vout out 0 1.0
vt0  t0 0 0
vt1  t1 0 0
vt2  t2 0 0
vt3  t3 0 0
vt4  t4 0 3.3
x1 in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
tran 10n 10u 0 10n
wrdata hold.dat i(vout)
quit
.endc
.end
