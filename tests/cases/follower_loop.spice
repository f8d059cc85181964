* Loop gain of the follower loop at the I_A pin, block netlist, tt, 27 C
* Template: the test fills in the kit's model library, the netlist with the
* follower's gate broken out to gbrk, the point and the code.
.lib ${models} tt
.temp 27
.include ${netlist}

vdd  vdd 0 3.3
ia   vdd in_a ${i_a}
ib   vdd in_b ${i_b}
ic   vdd in_c ${i_c}
vout out 0 1.0
vt0  t0 0 ${trim0}
vt1  t1 0 ${trim1}
vt2  t2 0 ${trim2}
vt3  t3 0 ${trim3}
vt4  t4 0 ${trim4}
x1 in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

.control
set num_threads=1
ac dec 50 1k 1g
let loop = -v(in_a) / v(x1.gbrk)
let size = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when size=1 fall=last
meas ac angle find phase at=crossing
let margin = 180 + angle
echo margin = $$&margin
quit
.endc
.end
