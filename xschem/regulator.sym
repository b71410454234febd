v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vrect dir=inout}
T {vrect} -15 -36 0 0 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vref dir=in}
T {vref} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd18 dir=out}
T {vdd18} 75 4 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sense dir=in}
T {sense} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
T {ibias} -75 4 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} -10 24 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.3 0.3 {}
T {@name} 50 -60 0 0 0.2 0.2 {}
