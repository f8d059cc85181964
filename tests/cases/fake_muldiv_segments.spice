* Stand-in for the block in bench tests: ideal product with a set gain and trim segments
* Template: the test fills in the gain, the voltage of every input pin, the base leg
* and the units that each of TRIM0 to TRIM4 switches on, so a swapped pair of trim
* lines or a segment error can be planted.
.subckt muldiv I_A I_B I_C I_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
vpa I_A VSS ${pin}
vpb I_B VSS ${pin}
vpc I_C VSS ${pin}
bout VDD I_OUT i = ${gain} * i(vpa) * i(vpb) / i(vpc)
+ * (${base} + (${unit0} * v(TRIM0) + ${unit1} * v(TRIM1) + ${unit2} * v(TRIM2)
+ + ${unit3} * v(TRIM3) + ${unit4} * v(TRIM4)) / v(VDD)) / (${base} + 16)
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
.ends
