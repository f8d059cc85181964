v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration testbench, unit point, I_OUT held at 1.0 V by vout} -400 -120 0 0 0.4 0.4 {}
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
C {vsource.sym} -400 300 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l13 lab=0}
C {vsource.sym} 500 300 0 0 {name=vout value=1.0 savecurrent=false}
C {lab_pin.sym} 500 270 0 0 {name=l30 lab=out}
C {lab_pin.sym} 500 330 0 0 {name=l31 lab=0}
C {isource.sym} -300 300 0 0 {name=ia value=\{ia\}}
C {lab_pin.sym} -300 270 0 0 {name=l14 lab=0}
C {lab_pin.sym} -300 330 0 0 {name=l15 lab=in_a}
C {isource.sym} -200 300 0 0 {name=ib value=\{ib\}}
C {lab_pin.sym} -200 270 0 0 {name=l16 lab=0}
C {lab_pin.sym} -200 330 0 0 {name=l17 lab=in_b}
C {isource.sym} -100 300 0 0 {name=ic value=\{ic*ic_scale\}}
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
C {code_shown.sym} -400 420 0 0 {name=bench only_toplevel=false value="
.param ia=100n ib=100n ic=100n ic_scale=1 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.param trim_sweep=0
.csparam sweep=trim_sweep
.include $ROOT/benches/calibration.spice

.control
op
let gain_error_pct = abs(i(vout) / 100n - 1) * 100
echo gain_error_pct = $&gain_error_pct
echo recovery_pct = $&gain_error_pct

* Code sweep of the row trim_step, at 27 C as the trim runs. Only that row
* sets trim_sweep, so the Monte Carlo runs of the gain row skip the 33 ops.
* The scale k(code) takes the base leg that the trim script sets.
if sweep > 0
  alterparam trim0=0
  alterparam trim1=0
  alterparam trim2=0
  alterparam trim3=0
  alterparam trim4=1
  reset
  option temp=27
  op
  let gain = i(vout) / 100n
  if gain <= 0
    echo trim sweep failed: code 16 gives no output current
    quit 1
  end
  set gain_middle = \\"$&gain\\"
  set step_worst = 0
  set step_code = 0
  set code_now = 0

  repeat 32
    let code = $code_now
    let trim_0 = code - 2 * floor(code / 2)
    let trim_1 = floor(code / 2) - 2 * floor(code / 4)
    let trim_2 = floor(code / 4) - 2 * floor(code / 8)
    let trim_3 = floor(code / 8) - 2 * floor(code / 16)
    let trim_4 = floor(code / 16)
    alterparam trim0=$&trim_0
    alterparam trim1=$&trim_1
    alterparam trim2=$&trim_2
    alterparam trim3=$&trim_3
    alterparam trim4=$&trim_4
    reset
    option temp=27
    op
    let gain = i(vout) / 100n
    if gain <= 0
      echo trim sweep failed: code $code_now gives no output current
      quit 1
    end

*   error of the measured step against k(code) / k(16); the first code wins a tie
    let miss = abs(ln(gain / $gain_middle) - ln(($base + $code_now) / ($base + 16))) * 100
    if miss > $step_worst
      set step_worst = \\"$&miss\\"
      set step_code = $code_now
    end
    let next = $code_now + 1
    set code_now = \\"$&next\\"
  end
  echo trim_step_pct = $step_worst
  echo trim_step_code = $step_code
end
.endc
.end
"}
