* a wiring netlist cut off inside a capacitor value
X0 a_10_20# a_10_20# VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
C0 a_10_20# VDD 2.5f
C1 OUT a_10_20# 0.7#5f
