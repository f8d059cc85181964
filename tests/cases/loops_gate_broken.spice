* Gate line of the block broken at the gate of MNB1, one grid point
* Template: the test fills in the kit's model library, the process, the
* temperature, the broken netlist, the point and the trim bits. The netlist
* brings m and the gate of MNB1 out as the last two pins of muldiv.
.lib ${models} ${process}
.temp ${temp}
.include ${netlist}

vdd  vdd 0 3.3
ia   0 in_a ${i_a}
ib   0 in_b ${i_b}
ic   0 in_c ${i_c}
vout out 0 1.0
vt0  t0 0 ${trim0}
vt1  t1 0 ${trim1}
vt2  t2 0 ${trim2}
vt3  t3 0 ${trim3}
vt4  t4 0 ${trim4}
xdut in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 m gate muldiv

* voltage in series with the gate, then current into it
vz   gate m dc 0 ac 0
iz   0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vz ac = 1
ac dec 50 10 1g
wrdata gate_voltage.dat v(m) v(gate) i(vz)
alter vz ac = 0
alter iz ac = 1
ac dec 50 10 1g
wrdata gate_current.dat v(m) v(gate) i(vz)
quit
.endc
.end
