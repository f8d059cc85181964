* muldiv, extracted by Magic
.subckt muldiv I_A I_OUT VDD VSS
X0 I_A a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=80 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X3 c c c c sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X4 c c c c sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=10 l=2
X5 x1_n x1_n x1_n x1_n sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58
+ w=20 l=2
X6 VDD a c c sky130_fd_pr__nfet_g5v0d10v5 ad=8.7 pd=61.74 as=8.7 ps=61.74 w=60 l=2
X7 a a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X8 c a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X11 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X12 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4
X13 I_OUT VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
X14 VSS r VSS sky130_fd_pr__res_xhigh_po_0p35 l=154
X15 I_A VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 VDD VSS 5.393e-13
Cw1 c VDD 1.1e-13 $ **FLOATING
.ends muldiv
