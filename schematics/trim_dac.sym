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
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=G dir=inout}
T {G} 75 34 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=M dir=inout}
T {M} 75 54 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CP dir=in}
T {CP} -75 -6 0 0 0.2 0.2 {}
L 7 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=Q dir=inout}
T {Q} 75 74 0 1 0.2 0.2 {}
L 7 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=OUT dir=out}
T {OUT} 75 94 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM0 dir=in}
T {TRIM0} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM1 dir=in}
T {TRIM1} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM2 dir=in}
T {TRIM2} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM3 dir=in}
T {TRIM3} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM4 dir=in}
T {TRIM4} -75 94 0 0 0.2 0.2 {}
T {@symname} -70 -40 0 0 0.3 0.3 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
