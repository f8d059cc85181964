* Step bench of the multiplier/divider, output into 1 pF and a quad-size diode
.param ia=100n ib=100n ic=100n trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

* VDD ramps up from 0 V in the transient, so a bias that does not start fails.
* The mirror gate line slews down from VDD on the loop current alone, about
* 22 us at ss_cold, so the step waits until 40 us.
vdd  vdd 0 dc {vdd} pwl(0 0 5u {vdd})
ia   0 in_a dc {ia} pwl(0 100n 40u 100n 40.001u 200n)
ib   0 in_b {ib}
ic   0 in_c {ic}
bt0  t0 0 v = trim0 * v(vdd)
bt1  t1 0 v = trim1 * v(vdd)
bt2  t2 0 v = trim2 * v(vdd)
bt3  t3 0 v = trim3 * v(vdd)
bt4  t4 0 v = trim4 * v(vdd)
xdut in_a in_b in_c out t0 t1 t2 t3 t4 vdd 0 muldiv

* the input of a following cell; vout reads the diode's current
cload out 0 1p
vout out load 0
xload load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=100 nf=10 m=2

.include $ROOT/benches/calibration.spice

.control
alter ib dc = 100n
alter ic dc = 100n
tran 10n 60u 0 10n uic
meas tran before find i(vout) at=39.9u
meas tran after find i(vout) at=59.9u

* settle_us only when the output starts and follows the step
if abs(before / 100n - 1) > 0.05
  echo the load current before the step lies outside 5 % of 100 nA
  quit 1
end
if abs(after / 200n - 1) > 0.05
  echo the load current after the step lies outside 5 % of 200 nA
  quit 1
end
let outside = (abs(i(vout) / after - 1) gt 0.01) * (time gt 40u) * time
let settle_us = (vecmax(outside) - 40u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo settle_us = $&settle_us
.endc
.end
