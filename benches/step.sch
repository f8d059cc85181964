v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Step testbench, VDD ramped from 0 V so a bias that fails to start fails here, I_OUT into 1 pF and a quad-size diode, vout reads the diode current} -400 -120 0 0 0.4 0.4 {}
C {muldiv.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=in_a}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=in_b}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=in_c}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=t0}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=t1}
C {lab_pin.sym} -100 100 0 0 {name=l6 lab=t2}
C {lab_pin.sym} -100 120 0 0 {name=l7 lab=t3}
C {lab_pin.sym} -100 140 0 0 {name=l8 lab=t4}
C {lab_pin.sym} 100 0 0 1 {name=l9 lab=out}
C {lab_pin.sym} 100 20 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 100 40 0 1 {name=l11 lab=0}
C {vsource.sym} -400 300 0 0 {name=vdd value="dc \{vdd\} pwl(0 0 5u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l13 lab=0}
C {isource.sym} -300 300 0 0 {name=ia value="dc \{ia\} pwl(0 100n 100u 100n 100.001u 200n)"}
C {lab_pin.sym} -300 270 0 0 {name=l14 lab=0}
C {lab_pin.sym} -300 330 0 0 {name=l15 lab=in_a}
C {isource.sym} -200 300 0 0 {name=ib value=\{ib\}}
C {lab_pin.sym} -200 270 0 0 {name=l16 lab=0}
C {lab_pin.sym} -200 330 0 0 {name=l17 lab=in_b}
C {isource.sym} -100 300 0 0 {name=ic value=\{ic\}}
C {lab_pin.sym} -100 270 0 0 {name=l18 lab=0}
C {lab_pin.sym} -100 330 0 0 {name=l19 lab=in_c}
C {bsource.sym} 0 300 0 0 {name=bt0 VAR=V FUNC="trim0 * v(vdd)" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l20 lab=t0}
C {lab_pin.sym} 0 330 0 0 {name=l21 lab=0}
C {bsource.sym} 100 300 0 0 {name=bt1 VAR=V FUNC="trim1 * v(vdd)" m=1}
C {lab_pin.sym} 100 270 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 100 330 0 0 {name=l23 lab=0}
C {bsource.sym} 200 300 0 0 {name=bt2 VAR=V FUNC="trim2 * v(vdd)" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l24 lab=t2}
C {lab_pin.sym} 200 330 0 0 {name=l25 lab=0}
C {bsource.sym} 300 300 0 0 {name=bt3 VAR=V FUNC="trim3 * v(vdd)" m=1}
C {lab_pin.sym} 300 270 0 0 {name=l26 lab=t3}
C {lab_pin.sym} 300 330 0 0 {name=l27 lab=0}
C {bsource.sym} 400 300 0 0 {name=bt4 VAR=V FUNC="trim4 * v(vdd)" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=t4}
C {lab_pin.sym} 400 330 0 0 {name=l29 lab=0}
C {capa.sym} 500 300 0 0 {name=cload value=1p m=1}
C {lab_pin.sym} 500 270 0 0 {name=l30 lab=out}
C {lab_pin.sym} 500 330 0 0 {name=l31 lab=0}
C {vsource.sym} 600 300 0 0 {name=vout value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l32 lab=out}
C {lab_pin.sym} 600 330 0 0 {name=l33 lab=load}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=load L=2 W=100 nf=10 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l34 lab=load}
C {lab_pin.sym} 680 300 0 0 {name=l35 lab=load}
C {lab_pin.sym} 720 330 0 1 {name=l36 lab=0}
C {lab_pin.sym} 720 300 0 1 {name=l37 lab=0}
C {code_shown.sym} -400 420 0 0 {name=bench only_toplevel=false value="
.param ia=100n ib=100n ic=100n trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.include $ROOT/benches/calibration.spice

* The block starts slowest at the cold corners, where the mirror gate line
* slews down from VDD on the buffer's bias alone. The extracted block reaches
* 98 % of its output 80 us after power-up at ss_cold, so the step waits until
* 100 us.
.control
alter ib dc = 100n
alter ic dc = 100n
tran 10n 120u 0 10n uic
meas tran before find i(vout) at=99.9u
meas tran after find i(vout) at=119.9u

* settle_us only when the output starts and follows the step
if abs(before / 100n - 1) > 0.05
  echo the load current before the step lies outside 5 % of 100 nA
  quit 1
end
if abs(after / 200n - 1) > 0.05
  echo the load current after the step lies outside 5 % of 200 nA
  quit 1
end
let outside = (abs(i(vout) / after - 1) gt 0.01) * (time gt 100u) * time
let settle_us = (vecmax(outside) - 100u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo settle_us = $&settle_us
.endc
.end
"}
