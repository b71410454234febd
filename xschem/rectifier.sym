v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=coil_a dir=inout}
T {coil_a} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=coil_b dir=inout}
T {coil_b} -75 -6 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vrect dir=inout}
T {vrect} 75 -6 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=in}
T {ibias} -75 14 0 0 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} -10 34 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} 50 -70 0 0 0.2 0.2 {}
