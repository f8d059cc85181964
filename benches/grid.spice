* Largest error of reading over a grid of input currents, included by the
* transfer and wide benches
*
* The including deck sets grid, the list of currents, and out_low and
* out_high, the range of ideal outputs that count. Points with an input at
* out_high repeat with I_OUT held at 1.6 V.

.control
* Each op opens a new plot, so the running figures are kept as variables.
set worst = 0
set pin_max = 0
foreach a $grid
  foreach b $grid
    foreach c $grid
      let ideal = $a * $b / $c
      if ideal >= $out_low * 0.999
        if ideal <= $out_high * 1.001
          alter ia dc = $a
          alter ib dc = $b
          alter ic dc = $c
          set holds = ( 1.0 )
          let edge = max($a, max($b, $c))
          if edge >= $out_high * 0.999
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
