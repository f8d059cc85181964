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
* Each op opens a new plot, so the running figures are kept as variables.
set worst = 0
set pin_max = 0
foreach a 20n 50n 100n 200n 500n
  foreach b 20n 50n 100n 200n 500n
    foreach c 20n 50n 100n 200n 500n
      let ideal = $a * $b / $c
      if ideal >= 20n * 0.999
        if ideal <= 500n * 1.001
          alter ia dc = $a
          alter ib dc = $b
          alter ic dc = $c
          set holds = ( 1.0 )
          let edge = max($a, max($b, $c))
          if edge >= 500n * 0.999
            set holds = ( 1.0 1.6 )
          end
          foreach hold $holds
            alter vout dc = $hold
            op
            let miss = abs(i(vout) / ($a * $b / $c) - 1) * 100
            if miss > $worst
              set worst = "$&miss"
            end
            let pin = max(v(in_a), max(v(in_b), v(in_c)))
            if pin > $pin_max
              set pin_max = "$&pin"
            end
          end
        end
      end
    end
  end
end

* an input pin above 1.6 V fails the bench
echo pin_max = $pin_max
if $pin_max > 1.6
  echo an input pin rose above 1.6 V
  quit 1
end
echo error_pct = $worst
.endc
.end
