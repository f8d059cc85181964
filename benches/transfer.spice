* Transfer bench of the multiplier/divider, 20 nA to 500 nA
.param ia=100n ib=100n ic=100n trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

vdd  vdd 0 {vdd}
ia   0 in_a {ia}
ib   0 in_b {ib}
ic   0 in_c {ic}
bt0  t0 0 v = trim0 * v(vdd)
bt1  t1 0 v = trim1 * v(vdd)
bt2  t2 0 v = trim2 * v(vdd)
bt3  t3 0 v = trim3 * v(vdd)
bt4  t4 0 v = trim4 * v(vdd)
vout out 0 1.0
xdut in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

.include $ROOT/benches/calibration.spice

.control
set grid = ( 20n 50n 100n 200n 500n )
set out_low = 20n
set out_high = 500n
.endc

.include $ROOT/benches/grid.spice
.end
