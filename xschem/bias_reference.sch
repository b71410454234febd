v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 170 -600 0 1 {name=p1 lab=vrect}
C {iopin.sym} 170 400 0 1 {name=p2 lab=vss}
C {opin.sym} 2960 -140 0 0 {name=p3 lab=ibias_reg}
C {opin.sym} 2960 -220 0 0 {name=p4 lab=ibias_clk}
C {opin.sym} 2960 -300 0 0 {name=p5 lab=ibias_rect}
T {Bias reference} -130 -820 0 0 0.4 0.4 {}
T {Core} 940 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -500 0 1 {name=M4 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: matches M3} 925 -510 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -500 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: long for output resistance over 2 to 5 V} 1390 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -200 0 1 {name=M1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: unit device, moderate inversion at 0.5 uA} 925 -210 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -200 0 0 {name=M2 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8u/4u: K = 4 against M1} 1440 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -80 0 0 {name=R1 W=0.69 L=300 model=res_high_po spiceprefix=X mult=1}
T {0.69u/300u, 140k: 0.5 uA per branch from the gate-source difference} 1410 -90 0 0 0.15 0.15 {}
N 1060 -500 1260 -500 {lab=gate_p}
N 1300 -470 1300 -230 {lab=gate_p}
N 1300 -440 1100 -440 {lab=gate_p}
N 1100 -440 1100 -500 {lab=gate_p}
N 1020 -470 1020 -230 {lab=gate_n}
N 1060 -200 1260 -200 {lab=gate_n}
N 1100 -200 1100 -260 {lab=gate_n}
N 1100 -260 1020 -260 {lab=gate_n}
N 1300 -170 1300 -110 {lab=degen}
N 1300 -200 1410 -200 {lab=vss}
C {lab_pin.sym} 1410 -200 0 1 {name=l1 lab=vss}
N 1280 -80 1260 -80 {lab=vss}
N 1260 -80 1260 400 {lab=vss}
N 1300 -50 1300 400 {lab=vss}
N 1020 -200 1020 -170 {lab=vss}
N 1020 -170 1020 400 {lab=vss}
N 1300 -500 1300 -530 {lab=vrect}
N 1300 -530 1300 -600 {lab=vrect}
N 1020 -500 1020 -530 {lab=vrect}
N 1020 -530 1020 -600 {lab=vrect}
T {Start-up} -30 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 1 {name=M11 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u, one of eight in series: weakest long device, about 0.3 uA at 5 V} 155 -510 0 1 0.15 0.15 {}
N 280 -500 170 -500 {lab=vrect}
N 320 -500 340 -500 {lab=gate_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 1 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 -410 0 1 0.15 0.15 {}
N 280 -400 170 -400 {lab=vrect}
N 320 -400 340 -400 {lab=gate_n}
N 280 -470 280 -430 {lab=pull1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 1 {name=M13 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 -310 0 1 0.15 0.15 {}
N 280 -300 170 -300 {lab=vrect}
N 320 -300 340 -300 {lab=gate_n}
N 280 -370 280 -330 {lab=pull2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 1 {name=M14 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 -210 0 1 0.15 0.15 {}
N 280 -200 170 -200 {lab=vrect}
N 320 -200 340 -200 {lab=gate_n}
N 280 -270 280 -230 {lab=pull3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 1 {name=M15 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 -110 0 1 0.15 0.15 {}
N 280 -100 170 -100 {lab=vrect}
N 320 -100 340 -100 {lab=gate_n}
N 280 -170 280 -130 {lab=pull4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 1 {name=M16 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 -10 0 1 0.15 0.15 {}
N 280 0 170 0 {lab=vrect}
N 320 0 340 0 {lab=gate_n}
N 280 -70 280 -30 {lab=pull5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 1 {name=M17 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 90 0 1 0.15 0.15 {}
N 280 100 170 100 {lab=vrect}
N 320 100 340 100 {lab=gate_n}
N 280 30 280 70 {lab=pull6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 1 {name=M18 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 155 190 0 1 0.15 0.15 {}
N 280 200 170 200 {lab=vrect}
N 320 200 340 200 {lab=gate_n}
N 280 130 280 170 {lab=pull7}
N 280 -530 280 -600 {lab=vrect}
N 170 -600 170 200 {lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 330 0 1 {name=M10 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u: holds start near vss against the pull-up once gate_n is up} 360 345 0 0 0.15 0.15 {}
N 280 230 280 300 {lab=start}
N 320 330 340 330 {lab=gate_n}
N 340 -500 340 330 {lab=gate_n}
N 280 330 280 360 {lab=vss}
N 280 360 280 400 {lab=vss}
N 340 -450 1020 -450 {lab=gate_n}
C {capa.sym} 420 -390 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load, estimate"}
T {gate_n route} 480 -395 0 0 0.15 0.15 {}
N 420 -450 420 -420 {lab=gate_n}
N 420 -360 420 -330 {lab=vss}
C {lab_pin.sym} 420 -330 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -350 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/1u: passes current from gate_p into gate_n while start is high} 800 -360 0 0 0.15 0.15 {}
N 280 260 580 260 {lab=start}
N 580 260 580 -350 {lab=start}
N 580 -350 620 -350 {lab=start}
N 660 -380 660 -410 {lab=gate_p}
N 660 -410 1300 -410 {lab=gate_p}
N 660 -320 660 -290 {lab=gate_n}
N 660 -290 1020 -290 {lab=gate_n}
N 660 -350 770 -350 {lab=vss}
C {lab_pin.sym} 770 -350 0 1 {name=l3 lab=vss}
T {Output mirrors} 1860 -700 0 0 0.3 0.3 {}
C {capa.sym} 1720 -380 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load, estimate"}
T {gate_p route to the mirrors} 1780 -385 0 0 0.15 0.15 {}
N 1300 -440 2520 -440 {lab=gate_p}
N 1720 -440 1720 -410 {lab=gate_p}
N 1720 -350 1720 400 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -500 0 0 {name=M5 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the regulator} 2070 -510 0 0 0.15 0.15 {}
N 1940 -500 1920 -500 {lab=gate_p}
N 1920 -500 1920 -440 {lab=gate_p}
N 1980 -500 1980 -530 {lab=vrect}
N 1980 -530 1980 -600 {lab=vrect}
N 1980 -470 1980 -140 {lab=ibias_reg}
N 1980 -140 2960 -140 {lab=ibias_reg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 -500 0 0 {name=M6 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the clock comparator} 2370 -510 0 0 0.15 0.15 {}
N 2240 -500 2220 -500 {lab=gate_p}
N 2220 -500 2220 -440 {lab=gate_p}
N 2280 -500 2280 -530 {lab=vrect}
N 2280 -530 2280 -600 {lab=vrect}
N 2280 -470 2280 -220 {lab=ibias_clk}
N 2280 -220 2960 -220 {lab=ibias_clk}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -500 0 0 {name=M7 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the blocking comparator} 2670 -510 0 0 0.15 0.15 {}
N 2540 -500 2520 -500 {lab=gate_p}
N 2520 -500 2520 -440 {lab=gate_p}
N 2580 -500 2580 -530 {lab=vrect}
N 2580 -530 2580 -600 {lab=vrect}
N 2580 -470 2580 -300 {lab=ibias_rect}
N 2580 -300 2960 -300 {lab=ibias_rect}
N 170 -600 2580 -600 {lab=vrect}
N 170 400 1720 400 {lab=vss}
C {lab_wire.sym} 1300 -140 0 0 {name=n1 sig_type=std_logic lab=degen}
C {lab_wire.sym} 680 -450 0 0 {name=n2 sig_type=std_logic lab=gate_n}
C {lab_wire.sym} 1910 -440 0 0 {name=n3 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 280 -450 0 0 {name=n4 sig_type=std_logic lab=pull1}
C {lab_wire.sym} 280 -350 0 0 {name=n5 sig_type=std_logic lab=pull2}
C {lab_wire.sym} 280 -250 0 0 {name=n6 sig_type=std_logic lab=pull3}
C {lab_wire.sym} 280 -150 0 0 {name=n7 sig_type=std_logic lab=pull4}
C {lab_wire.sym} 280 -50 0 0 {name=n8 sig_type=std_logic lab=pull5}
C {lab_wire.sym} 280 50 0 0 {name=n9 sig_type=std_logic lab=pull6}
C {lab_wire.sym} 280 150 0 0 {name=n10 sig_type=std_logic lab=pull7}
C {lab_wire.sym} 430 260 0 0 {name=n11 sig_type=std_logic lab=start}
