* Supply bench of the multiplier/divider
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
* line change for VDD from 3.0 V to 3.6 V with the trimmed code
set line = 0
foreach current 100n 500n
  alter ia dc = $current
  alter ib dc = $current
  alter ic dc = $current
  foreach hold 1.0 1.6
    alter vout dc = $hold
    alter vdd dc = 3.0
    op
    let low = i(vout)
    set low = "$&low"
    alter vdd dc = 3.6
    op
    let change = abs(i(vout) / $low - 1) * 100
    if change > $line
      set line = "$&change"
    end
  end
end
echo line_pct = $line

* largest supply current over the transfer grid with code 31
alterparam trim0=1
alterparam trim1=1
alterparam trim2=1
alterparam trim3=1
alterparam trim4=1
reset
set largest = 0
foreach a 20n 50n 100n 200n 500n
  foreach b 20n 50n 100n 200n 500n
    foreach c 20n 50n 100n 200n 500n
      let ideal = $a * $b / $c
      if ideal >= 20n * 0.999
        if ideal <= 500n * 1.001
          alter ia dc = $a
          alter ib dc = $b
          alter ic dc = $c
          op
          let idd = -i(vdd) * 1e6
          if idd > $largest
            set largest = "$&idd"
          end
        end
      end
    end
  end
end
echo idd_ua = $largest
.endc
.end
