v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vrect}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -260 0 0 {name=p3 lab=ibias_reg}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=ibias_clk}
C {iopin.sym} -600 -220 0 0 {name=p5 lab=ibias_rect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: unit device, moderate inversion at 0.5 uA} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=gate_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8u/4u: K = 4 against M1} 340 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=gate_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=degen}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R1 W=0.69 L=300 model=res_high_po spiceprefix=X mult=1}
T {0.69u/300u, 140k: 0.5 uA per branch from the gate-source difference} 340 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 120 0 1 {name=l9 lab=degen}
C {lab_pin.sym} 300 180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: long for output resistance over 2 to 5 V} 340 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 1 {name=l12 lab=vrect}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 320 -170 0 1 {name=l14 lab=gate_p}
C {lab_pin.sym} 320 -200 0 1 {name=l15 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M4 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: matches M3} 40 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 1 {name=l16 lab=vrect}
C {lab_pin.sym} -20 -200 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=gate_n}
C {lab_pin.sym} 20 -200 0 1 {name=l19 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M5 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the regulator} 640 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 1 {name=l20 lab=vrect}
C {lab_pin.sym} 580 -200 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 620 -170 0 1 {name=l22 lab=ibias_reg}
C {lab_pin.sym} 620 -200 0 1 {name=l23 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -200 0 0 {name=M6 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the clock comparator} 840 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l24 lab=vrect}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=gate_p}
C {lab_pin.sym} 820 -170 0 1 {name=l26 lab=ibias_clk}
C {lab_pin.sym} 820 -200 0 1 {name=l27 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M7 L=8 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: 0.5 uA to the blocking comparator} 1040 -210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l28 lab=vrect}
C {lab_pin.sym} 980 -200 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 1020 -170 0 1 {name=l30 lab=ibias_rect}
C {lab_pin.sym} 1020 -200 0 1 {name=l31 lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -500 0 0 {name=M9 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/1u: passes current from gate_p into gate_n while start is high} 340 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -530 0 1 {name=l34 lab=gate_p}
C {lab_pin.sym} 280 -500 0 0 {name=l35 lab=start}
C {lab_pin.sym} 320 -470 0 1 {name=l36 lab=gate_n}
C {lab_pin.sym} 320 -500 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=M10 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u: holds start near vss against the pull-up once gate_n is up} 640 -510 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -530 0 1 {name=l38 lab=start}
C {lab_pin.sym} 580 -500 0 0 {name=l39 lab=gate_n}
C {lab_pin.sym} 620 -470 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 620 -500 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -800 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u, one of eight in series: weakest long device, about 0.3 uA at 5 V} -260 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -830 0 1 {name=l46 lab=vrect}
C {lab_pin.sym} -320 -800 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} -280 -770 0 1 {name=l48 lab=pull1}
C {lab_pin.sym} -280 -800 0 1 {name=l49 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -800 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} -60 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} -80 -830 0 1 {name=l50 lab=pull1}
C {lab_pin.sym} -120 -800 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} -80 -770 0 1 {name=l52 lab=pull2}
C {lab_pin.sym} -80 -800 0 1 {name=l53 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -800 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 140 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -830 0 1 {name=l54 lab=pull2}
C {lab_pin.sym} 80 -800 0 0 {name=l55 lab=gate_n}
C {lab_pin.sym} 120 -770 0 1 {name=l56 lab=pull3}
C {lab_pin.sym} 120 -800 0 1 {name=l57 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -800 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 340 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -830 0 1 {name=l58 lab=pull3}
C {lab_pin.sym} 280 -800 0 0 {name=l59 lab=gate_n}
C {lab_pin.sym} 320 -770 0 1 {name=l60 lab=pull4}
C {lab_pin.sym} 320 -800 0 1 {name=l61 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -800 0 0 {name=M15 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 540 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -830 0 1 {name=l62 lab=pull4}
C {lab_pin.sym} 480 -800 0 0 {name=l63 lab=gate_n}
C {lab_pin.sym} 520 -770 0 1 {name=l64 lab=pull5}
C {lab_pin.sym} 520 -800 0 1 {name=l65 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -800 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 740 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -830 0 1 {name=l66 lab=pull5}
C {lab_pin.sym} 680 -800 0 0 {name=l67 lab=gate_n}
C {lab_pin.sym} 720 -770 0 1 {name=l68 lab=pull6}
C {lab_pin.sym} 720 -800 0 1 {name=l69 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -800 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 940 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -830 0 1 {name=l70 lab=pull6}
C {lab_pin.sym} 880 -800 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} 920 -770 0 1 {name=l72 lab=pull7}
C {lab_pin.sym} 920 -800 0 1 {name=l73 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -800 0 0 {name=M18 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u: same as M11} 1140 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -830 0 1 {name=l74 lab=pull7}
C {lab_pin.sym} 1080 -800 0 0 {name=l75 lab=gate_n}
C {lab_pin.sym} 1120 -770 0 1 {name=l76 lab=start}
C {lab_pin.sym} 1120 -800 0 1 {name=l77 lab=vrect}
C {capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load, estimate"}
T {gate_p route to the mirrors} 1240 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l42 lab=gate_p}
C {lab_pin.sym} 1200 30 0 1 {name=l43 lab=vss}
C {capa.sym} 1200 150 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load, estimate"}
T {gate_n route} 1240 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 120 0 1 {name=l44 lab=gate_n}
C {lab_pin.sym} 1200 180 0 1 {name=l45 lab=vss}
