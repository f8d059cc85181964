* Loop A of the block broken at the gate of FA, one grid point
* Template: the test fills in the kit's model library, the process, the
* temperature, the broken netlist, the point and the trim bits.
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
xdut in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

.control
set num_threads=1
ac dec 50 10 1g
let loop = -v(in_a) / v(xdut.gbrk)
let size = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when size=1 fall=last
meas ac angle find phase at=crossing
let margin = 180 + angle
echo margin = $$&margin
quit
.endc
.end
