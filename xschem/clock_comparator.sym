v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=coil_a dir=in}
T {coil_a} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=coil_b dir=in}
T {coil_b} -95 -6 0 0 0.2 0.2 {}
L 4 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vrect dir=inout}
T {vrect} -55 -46 0 0 0.2 0.2 {}
L 4 40 -70 40 -50 {}
B 5 37.5 -72.5 42.5 -67.5 {name=vdd18 dir=inout}
T {vdd18} 25 -46 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
T {ibias} -95 14 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=clk_carrier dir=out}
T {clk_carrier} 95 -6 0 1 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vss} -10 34 0 0 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.3 0.3 {}
T {@name} 70 -70 0 0 0.2 0.2 {}
