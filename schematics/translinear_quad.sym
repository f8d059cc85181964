v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=D_A dir=inout}
T {D_A} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=G_A dir=inout}
T {G_A} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=S_A dir=inout}
T {S_A} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=D_B dir=inout}
T {D_B} 75 54 0 1 0.2 0.2 {}
L 7 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=G_B dir=inout}
T {G_B} 75 74 0 1 0.2 0.2 {}
L 7 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=S_B dir=inout}
T {S_B} 75 94 0 1 0.2 0.2 {}
L 7 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=D_C dir=inout}
T {D_C} 75 114 0 1 0.2 0.2 {}
L 7 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=G_C dir=inout}
T {G_C} 75 134 0 1 0.2 0.2 {}
L 7 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=S_C dir=inout}
T {S_C} 75 154 0 1 0.2 0.2 {}
L 7 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=D_OUT dir=inout}
T {D_OUT} 75 174 0 1 0.2 0.2 {}
L 7 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=G_OUT dir=inout}
T {G_OUT} 75 194 0 1 0.2 0.2 {}
L 7 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=S_OUT dir=inout}
T {S_OUT} 75 214 0 1 0.2 0.2 {}
L 7 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=VDD dir=inout}
T {VDD} 75 234 0 1 0.2 0.2 {}
L 7 100 260 80 260 {}
B 5 97.5 257.5 102.5 262.5 {name=VSS dir=inout}
T {VSS} 75 254 0 1 0.2 0.2 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
