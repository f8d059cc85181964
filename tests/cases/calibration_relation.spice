* Calibration script on an output of planted gain and segment errors, no block
* Template: the test fills in the gain, the relative error of each segment,
* the temperature and the script; a doubled dollar sign stands for one.
.temp ${temp}
.param ia=100n ib=100n ic=100n trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

vout out 0 1.0
bout 0 out i = ${gain} * (${base} + trim0 * 1 * (1 + ${error0}) + trim1 * 2 * (1 + ${error1})
+ + trim2 * 4 * (1 + ${error2}) + trim3 * 8 * (1 + ${error3}) + trim4 * 16 * (1 + ${error4}))
+ / (${base} + 16) * ia * ib / ic

* the diode's current tells the temperature of the calibration's op
vd d 0 0.5
dd d 0 dmodel
.model dmodel d

.include ${script}

.control
echo bits = $$&trim_4 $$&trim_3 $$&trim_2 $$&trim_1 $$&trim_0
echo temp_after = $$temp
let diode = -op1.vd#branch
echo diode = $$&diode
quit
.endc
.end
