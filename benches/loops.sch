v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop testbench, AC current into I_A and I_C, I_OUT held at 1.0 V by vout} -400 -120 0 0 0.4 0.4 {}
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
C {isource.sym} -100 300 0 0 {name=ic value=\{ic\}}
C {lab_pin.sym} -100 270 0 0 {name=l18 lab=0}
C {lab_pin.sym} -100 330 0 0 {name=l19 lab=in_c}
C {bsource.sym} 0 300 0 0 {name=bt0 VAR=V FUNC="trim0 * v(vdd)" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l20 lab=t0_dc}
C {vsource.sym} 0 180 0 0 {name=vtrim0 value=0 savecurrent=false}
C {lab_pin.sym} 0 150 0 0 {name=l32 lab=t0}
C {lab_pin.sym} 0 210 0 0 {name=l33 lab=t0_dc}
C {lab_pin.sym} 0 330 0 0 {name=l21 lab=0}
C {bsource.sym} 100 300 0 0 {name=bt1 VAR=V FUNC="trim1 * v(vdd)" m=1}
C {lab_pin.sym} 100 270 0 0 {name=l22 lab=t1_dc}
C {vsource.sym} 100 180 0 0 {name=vtrim1 value=0 savecurrent=false}
C {lab_pin.sym} 100 150 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 100 210 0 0 {name=l35 lab=t1_dc}
C {lab_pin.sym} 100 330 0 0 {name=l23 lab=0}
C {bsource.sym} 200 300 0 0 {name=bt2 VAR=V FUNC="trim2 * v(vdd)" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l24 lab=t2_dc}
C {vsource.sym} 200 180 0 0 {name=vtrim2 value=0 savecurrent=false}
C {lab_pin.sym} 200 150 0 0 {name=l36 lab=t2}
C {lab_pin.sym} 200 210 0 0 {name=l37 lab=t2_dc}
C {lab_pin.sym} 200 330 0 0 {name=l25 lab=0}
C {bsource.sym} 300 300 0 0 {name=bt3 VAR=V FUNC="trim3 * v(vdd)" m=1}
C {lab_pin.sym} 300 270 0 0 {name=l26 lab=t3_dc}
C {vsource.sym} 300 180 0 0 {name=vtrim3 value=0 savecurrent=false}
C {lab_pin.sym} 300 150 0 0 {name=l38 lab=t3}
C {lab_pin.sym} 300 210 0 0 {name=l39 lab=t3_dc}
C {lab_pin.sym} 300 330 0 0 {name=l27 lab=0}
C {bsource.sym} 400 300 0 0 {name=bt4 VAR=V FUNC="trim4 * v(vdd)" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=t4_dc}
C {vsource.sym} 400 180 0 0 {name=vtrim4 value=0 savecurrent=false}
C {lab_pin.sym} 400 150 0 0 {name=l40 lab=t4}
C {lab_pin.sym} 400 210 0 0 {name=l41 lab=t4_dc}
C {isource.sym} 500 180 0 0 {name=igate value=0}
C {lab_pin.sym} 500 150 0 0 {name=l42 lab=0}
C {lab_pin.sym} 500 210 0 0 {name=l43 lab=xdut.g}
C {lab_pin.sym} 400 330 0 0 {name=l29 lab=0}
C {code_shown.sym} -400 420 0 0 {name=bench only_toplevel=false value="
.param ia=100n ib=100n ic=100n trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.include $ROOT/benches/calibration.spice

.control
* the input leg's gates, the diode node m until the gate line is buffered
set gate = xdut.g

* Each loop has its least margin where its loop device carries 500 nA, so
* loop A is swept from the I_A pin at I_A = 500 nA, loop C from the I_C pin
* at I_C = 500 nA, and the gate line where the output is 500 nA. Loop A and
* loop C files hold a row at 0 Hz, which the closed loop is taken against,
* and then the sweep. Each analysis opens a new plot, so the count of sweeps
* is kept as a variable.
set wr_singlescale
set wr_vecnames
set n = 0

* The gate line takes two sweeps at one point. The I_A pin drives m alone,
* through NK, and igate drives the inner net g alone, with no DC current and
* no load. A trim pin is no such drive: on the extracted block every trim
* line couples about 1 fF into the input cascode's source PI, whose current
* reaches m directly, and T at 10 Hz then read about 0.3 in place of 1.

foreach a 20n 50n 100n 200n 500n
  foreach b 20n 50n 100n 200n 500n
    foreach c 20n 50n 100n 200n 500n
      let ideal = $a * $b / $c
      if ideal >= 20n * 0.999
        if ideal <= 500n * 1.001
          alter ia dc = $a
          alter ib dc = $b
          alter ic dc = $c

          * loop A, and the gate line's drive at m
          if $a >= 500n * 0.999
            let next = $n + 1
            set n = \\"$&next\\"
            echo loops sweep $n a $a $b $c
            alter ia ac = 1
            alter ic ac = 0
            ac lin 1 0 0
            wrdata loops_\{$n\}.dat v(xdut.a) v(xdut.m) v($gate) v(xdut.vk) v(xdut.d_o)
            set appendwrite
            ac dec 10 10 1g
            wrdata loops_\{$n\}.dat v(xdut.a) v(xdut.m) v($gate) v(xdut.vk) v(xdut.d_o)
            unset appendwrite

            * the gate line's drive at g, on the same frequencies
            if $a * $b / $c >= 500n * 0.999
              let next = $n + 1
              set n = \\"$&next\\"
              echo loops sweep $n g $a $b $c
              alter ia ac = 0
              alter igate ac = 1
              ac dec 10 10 1g
              wrdata loops_\{$n\}.dat v(xdut.m) v($gate)
              alter igate ac = 0
            end
          end

          * loop C
          if $c >= 500n * 0.999
            let next = $n + 1
            set n = \\"$&next\\"
            echo loops sweep $n c $a $b $c
            alter ia ac = 0
            alter ic ac = 1
            ac lin 1 0 0
            wrdata loops_\{$n\}.dat v(xdut.c)
            set appendwrite
            ac dec 10 10 1g
            wrdata loops_\{$n\}.dat v(xdut.c)
            unset appendwrite
          end
        end
      end
    end
  end
end
.endc
.end
"}
