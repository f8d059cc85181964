* Stand-in for the block in bench tests: ideal product with a set gain, trimmed
* Template: the test fills in the gain and the voltage of every input pin. The
* trim pins scale the output as the base leg of 120 units and the five segments do.
.subckt muldiv I_A I_B I_C I_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
vpa I_A VSS ${pin}
vpb I_B VSS ${pin}
vpc I_C VSS ${pin}
bout VDD I_OUT i = ${gain} * i(vpa) * i(vpb) / i(vpc)
+ * (120 + (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3) + 16 * v(TRIM4)) / v(VDD))
+ / 136
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
.ends
