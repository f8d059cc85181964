* Trim of the multiplier/divider at 27 C, included by every bench
*
* The including deck names its input current parameters ia, ib and ic, its
* trim parameters trim0 to trim4, and the voltage source that holds I_OUT and
* reads its current vout. The trim leaves ia, ib and ic at the unit point, so
* the deck sets its own stimulus after this file.

.control
set corner_temp = $temp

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
let gain_untrimmed = i(vout) / 100n
if gain_untrimmed <= 0
  echo calibration failed: the unit point gives no output current
  quit 1
end

* nearest code for ln k(code) = -ln G, with k(code) = (100 + code) / 116
let code = 0
let best = 1e9
let candidate = 0
while candidate < 32
  let miss = abs(ln((100 + candidate) / 116) + ln(gain_untrimmed))
  if miss < best
    let code = candidate
    let best = miss
  end
  let candidate = candidate + 1
end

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

* back to the corner
option temp=$corner_temp
reset
echo gain_untrimmed = $&gain_untrimmed
echo code = $&code
.endc
