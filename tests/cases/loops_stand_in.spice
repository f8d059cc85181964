* Stand-in for the block in loop bench tests: three loops of known gain
* Template: the test fills in, for loops A and C and the gate line, the
* unity frequency f0 and the pole p of L = 2 pi f0 / (s (1 + s / 2 pi p)),
* the pole of NK's source, all in Hz, the one trim pin that drives g and the
* code at which the output is at unity gain.
.subckt muldiv I_A I_B I_C I_OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
.param two_pi = 6.283185307179586

* loop A: the pin integrates on 1 pF, a follows it through a pole
cpa I_A VSS 1p
gfa VSS a I_A VSS 1u
rfa a VSS 1meg
cfa a VSS {1 / (two_pi * 1meg * ${a_pole})}
gma I_A VSS a VSS {two_pi * ${a_unity} * 1p}

* loop C, the same
cpc I_C VSS 1p
gfc VSS c I_C VSS 1u
rfc c VSS 1meg
cfc c VSS {1 / (two_pi * 1meg * ${c_pole})}
gmc I_C VSS c VSS {two_pi * ${c_unity} * 1p}

* gate line: NK draws from m on v(vk) - v(d_o), d_o follows a through a pole
* and vk follows half of d_o through a pole at 1 MHz, g follows m through the
* buffer's pole, and the input leg answers v(g)
gdo VSS d_o a VSS -1u
rdo d_o VSS 1meg
cdo d_o VSS {1 / (two_pi * 1meg * ${nk_pole})}
gvk VSS vk d_o VSS 0.5u
rvk vk VSS 1meg
cvk vk VSS {1 / (two_pi * 1meg * 1meg)}
gnk m VSS vk d_o 1u
cm  m VSS 1p
gbf VSS g m VSS 1u
rbf g VSS 1meg
cbf g VSS {1 / (two_pi * 1meg * ${gate_pole})}
gin m VSS g VSS {two_pi * ${gate_unity} * 1p}

* one trim pin drives g, as a set bit's pass does in the block
gtr VSS g TRIM${driven_pin} VSS 1u

* unit-point output for the calibration, at unity gain with the given code
biout VDD I_OUT I = 100n * (120 + (16 * v(TRIM4) + 8 * v(TRIM3) + 4 * v(TRIM2)
+ + 2 * v(TRIM1) + v(TRIM0)) / v(VDD)) / (120 + ${unity_code})

* loads on the other pins
rb  I_B VSS 1meg
rt0 TRIM0 VSS 1meg
rt1 TRIM1 VSS 1meg
rt2 TRIM2 VSS 1meg
rt3 TRIM3 VSS 1meg
rt4 TRIM4 VSS 1meg
.ends
