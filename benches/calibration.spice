* Trim of the multiplier/divider at 27 C, included by every bench
*
* The including deck names its input current parameters ia, ib and ic, its
* trim parameters trim0 to trim4, and the voltage source that holds I_OUT and
* reads its current vout. The trim leaves ia, ib and ic at the unit point, so
* the deck sets its own stimulus after this file.

* The gate-line buffer's loop leaves m and g without a DC path of their own,
* so each operating point starts them near their value to spare gmin stepping.
.nodeset v(xdut.m)=2.3 v(xdut.g)=2.3

.control
set corner_temp = $temp

* base leg units, passes of the relation and the weight of its aim, as sized
set base = 120
set passes = 1
set weight = 1.05

* Each op opens a new plot and drops the vectors of the last one, so
* whatever the search carries from pass to pass is kept as a variable.

* unit-point gain at 27 C with code 16; reset reloads the deck's own
* temperature, so the option follows it
alterparam ia=100n
alterparam ib=100n
alterparam ic=100n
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
  echo calibration failed: the unit point gives no output current
  quit 1
end
set gain_untrimmed = "$&gain"
set code_now = 16
set gain_now = "$&gain"
set kept_code = 16
set kept_gain = "$&gain"
set pass = 1
let steps = $passes + 1
set steps = "$&steps"

* The trim aims at ln G = -(weight - 1) ln G(16), past unity: the mismatch
* grows as 1 / (n U_T) on cooling while k(code) is a ratio of unit counts,
* so this splits what returns at -40 C against what falls away at 85 C.
* The aim is worked out from the printed gain at each use.
repeat $steps
  if $pass <= $passes
* nearest code for ln k(code) = ln k(code_now) - ln G + aim, with
* k(code) = (base + code) / (base + 16); a tie keeps the lower code
    let target = ln(($base + $code_now) / ($base + 16)) - ln($gain_now) - ($weight - 1) * ln($gain_untrimmed)
    let code = 0
    let best = 1e9
    let candidate = 0
    while candidate < 32
      let miss = abs(ln(($base + candidate) / ($base + 16)) - target)
      if miss < best
        let code = candidate
        let best = miss
      end
      let candidate = candidate + 1
    end
  else
* last, the kept code's neighbour on the side of the aim, so segments that
* open a gap wider than a step are settled by measurement
    let code = $kept_code + 1
    if ln($kept_gain) > -($weight - 1) * ln($gain_untrimmed)
      let code = $kept_code - 1
    end
    if code < 0
      let code = 0
    end
    if code > 31
      let code = 31
    end
  end
  set code_now = "$&code"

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
    echo calibration failed: code $code_now gives no output current
    quit 1
  end
  set gain_now = "$&gain"
  echo code_$pass = $code_now
  echo gain_$pass = $gain_now

* keep the measured code nearest the aim; the first one wins a tie
  let miss = abs(ln($gain_now) + ($weight - 1) * ln($gain_untrimmed))
  let kept_miss = abs(ln($kept_gain) + ($weight - 1) * ln($gain_untrimmed))
  if miss < kept_miss
    set kept_code = $code_now
    set kept_gain = $gain_now
  end
  let next = $pass + 1
  set pass = "$&next"
end

* the kept code, back at the corner
let code = $kept_code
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
option temp=$corner_temp
reset
echo gain_untrimmed = $gain_untrimmed
echo code = $kept_code
echo gain_trimmed = $kept_gain
.endc
