* wiring_cell: a diode-connected pfet with its mirror, and an enable inverter driving an nfet
* written for the wiring tests; MID and ENB are its internal nets
.subckt wiring_cell VDD VSS IN OUT EN
XM1 MID MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1
XM2 OUT MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1
XM3 MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
XM4 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
XM5 ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1
XM6 OUT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
.ends
