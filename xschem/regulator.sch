v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vdd18}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=sense}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=4 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2u/4u x2: sinks the 0.5 uA bias, long for mirror accuracy} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MTAIL L=4 W=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {2u/4u x4: 1 uA tail, slews x fast enough to hold the start-up overshoot} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M1A L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=da}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {4u/8u: weak inversion at 0.5 uA, 32 um2 for offset} 460 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M1B L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=db}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=vsoft}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
T {4u/8u: matches M1A, gate on the soft-start node} 460 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=pa}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=da}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {20u/0.5u: low Vgs, leaves the pair 0.2 V of Vds} 860 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=x}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=db}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vss}
T {20u/0.5u: current buffer for the Miller current into x} 860 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=pa}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=pa}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vrect}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vrect}
T {4u/4u: mirror diode, Vsg about 1.05 V for headroom at vrect 2.0 V} 1260 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=x}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=pa}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=vrect}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vrect}
T {4u/4u: matches M3, so x sits on vrect} 1260 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=M7 L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=limit}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vrect}
T {8u/2u: second stage, about 0.3 uA at no load} 1660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=vss}
T {2u/2u: diode, pole above 10 MHz} 1660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 370 0 1 {name=l41 lab=g}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1620 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l44 lab=vss}
T {2u/2u: copies M7 current into the pass diode} 1660 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M10 L=2 W=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 lab=g}
C {lab_pin.sym} 1980 0 0 0 {name=l46 lab=g}
C {lab_pin.sym} 2020 30 0 1 {name=l47 lab=vrect}
C {lab_pin.sym} 2020 0 0 1 {name=l48 lab=vrect}
T {15u/2u: pass diode, holds g on vrect for rejection} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=M11 L=2 W=15 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 1 {name=l49 lab=vdd18}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=g}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=vrect}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vrect}
T {15u/2u x20: pass, 45 uA below 0.15 V drop, wide so it leaves triode sooner at vrect 2.0 V and 20 uA} 2060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l53 lab=db}
C {lab_pin.sym} 2400 30 0 1 {name=l54 lab=vdd18}
T {2 pF: Miller current into the cascode source, ground-referred} 2440 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CX model=cap_mim_m3_1 W=46.2 L=46.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l55 lab=x}
C {lab_pin.sym} 2400 230 0 1 {name=l56 lab=xr}
T {4.3 pF: holds x on vrect, zero with RX near 50 kHz} 2440 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RX W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 370 0 1 {name=l57 lab=xr}
C {lab_pin.sym} 2400 430 0 1 {name=l58 lab=vrect}
C {lab_pin.sym} 2380 400 0 0 {name=l59 lab=vrect}
T {0.35u/600u: 590 kohm, damps the Miller loop, body on an n-well at vrect} 2440 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R1 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l60 lab=sense}
C {lab_pin.sym} 2800 30 0 1 {name=l61 lab=r1}
C {lab_pin.sym} 2780 0 0 0 {name=l62 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=R2 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 170 0 1 {name=l63 lab=r1}
C {lab_pin.sym} 2800 230 0 1 {name=l64 lab=fb}
C {lab_pin.sym} 2780 200 0 0 {name=l65 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=R3 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 0 1 {name=l66 lab=fb}
C {lab_pin.sym} 2800 430 0 1 {name=l67 lab=r3}
C {lab_pin.sym} 2780 400 0 0 {name=l68 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=R4 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 1 {name=l69 lab=r3}
C {lab_pin.sym} 2800 630 0 1 {name=l70 lab=r4}
C {lab_pin.sym} 2780 600 0 0 {name=l71 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 800 0 0 {name=R5 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 1 {name=l72 lab=r4}
C {lab_pin.sym} 2800 830 0 1 {name=l73 lab=r5}
C {lab_pin.sym} 2780 800 0 0 {name=l74 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1000 0 0 {name=R6 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 970 0 1 {name=l75 lab=r5}
C {lab_pin.sym} 2800 1030 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2780 1000 0 0 {name=l77 lab=vss}
T {0.69u/160u: 74 kohm unit, 6 units set 4 uA least pass current} 2840 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=CRAIL model=cap_mim_m3_1 W=30 L=30 MF=56 spiceprefix=X}
C {lab_pin.sym} 3200 170 0 1 {name=l80 lab=vdd18}
C {lab_pin.sym} 3200 230 0 1 {name=l81 lab=vss}
T {30u/30u x56: 102 pF rail capacitor, 0.05 mm2} 3240 180 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 0 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -30 0 1 {name=l82 lab=fb}
C {lab_pin.sym} 3600 30 0 1 {name=l83 lab=vss}
T {wire load, estimate} 3630 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 170 0 1 {name=l84 lab=x}
C {lab_pin.sym} 3600 230 0 1 {name=l85 lab=vss}
T {wire load, estimate} 3630 190 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 400 0 0 {name=Cw3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 370 0 1 {name=l86 lab=g}
C {lab_pin.sym} 3600 430 0 1 {name=l87 lab=vss}
T {wire load, estimate} 3630 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 600 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 570 0 1 {name=l88 lab=db}
C {lab_pin.sym} 3600 630 0 1 {name=l89 lab=vss}
T {wire load, estimate} 3630 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -700 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA copy of ibias for the limiter} 1640 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -730 0 1 {name=l901 lab=pbias}
C {lab_pin.sym} 1580 -700 0 0 {name=l902 lab=ibias}
C {lab_pin.sym} 1620 -670 0 1 {name=l903 lab=vss}
C {lab_pin.sym} 1620 -700 0 1 {name=l904 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -700 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: limiter reference diode, same length as M7L} 1940 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -730 0 1 {name=l905 lab=vrect}
C {lab_pin.sym} 1880 -700 0 0 {name=l906 lab=pbias}
C {lab_pin.sym} 1920 -670 0 1 {name=l907 lab=pbias}
C {lab_pin.sym} 1920 -700 0 1 {name=l908 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -700 0 0 {name=M7L L=4 W=2 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x20: twenty copies of MB2, so width and length match, caps the second stage at 3.6 uA at slow_cold and vrect 2.0 V, twice the 1.7 uA that 20 uA needs} 2240 -710 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -730 0 1 {name=l909 lab=vrect}
C {lab_pin.sym} 2180 -700 0 0 {name=l910 lab=pbias}
C {lab_pin.sym} 2220 -670 0 1 {name=l911 lab=limit}
C {lab_pin.sym} 2220 -700 0 1 {name=l912 lab=vrect}
T {Start-up hold and soft start} 0 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=MDP L=1 W=40 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {40u/1u: diode, wide so its Vsg sits near threshold at 0.25 uA} 40 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -1230 0 1 {name=l1001 lab=vrect}
C {lab_pin.sym} -20 -1200 0 0 {name=l1002 lab=arm}
C {lab_pin.sym} 20 -1170 0 1 {name=l1003 lab=arm}
C {lab_pin.sym} 20 -1200 0 1 {name=l1004 lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MDS L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA copy of ibias against MDP} 40 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -1030 0 1 {name=l1005 lab=arm}
C {lab_pin.sym} -20 -1000 0 0 {name=l1006 lab=ibias}
C {lab_pin.sym} 20 -970 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 20 -1000 0 1 {name=l1008 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=MDH L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: shorts MDP once released, so the detector holds its state down to the bias's own headroom} 40 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -830 0 1 {name=l1009 lab=vrect}
C {lab_pin.sym} -20 -800 0 0 {name=l1010 lab=hold}
C {lab_pin.sym} 20 -770 0 1 {name=l1011 lab=arm}
C {lab_pin.sym} 20 -800 0 1 {name=l1012 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1200 0 0 {name=MDU L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA pull-up of hold} 440 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -1230 0 1 {name=l1013 lab=vrect}
C {lab_pin.sym} 380 -1200 0 0 {name=l1014 lab=pbias}
C {lab_pin.sym} 420 -1170 0 1 {name=l1015 lab=hold}
C {lab_pin.sym} 420 -1200 0 1 {name=l1016 lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -1000 0 0 {name=MDN L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10u/1u: wide, trips hold near threshold, 2.0 V at slow_cold and 1.4 V at fast_hot} 440 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -1030 0 1 {name=l1017 lab=hold}
C {lab_pin.sym} 380 -1000 0 0 {name=l1018 lab=arm}
C {lab_pin.sym} 420 -970 0 1 {name=l1019 lab=hsrc}
C {lab_pin.sym} 420 -1000 0 1 {name=l1020 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -800 0 0 {name=MDNB L=4 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x2: twice the pull-up, and no pull-down until the bias runs} 440 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -830 0 1 {name=l1021 lab=hsrc}
C {lab_pin.sym} 380 -800 0 0 {name=l1022 lab=ibias}
C {lab_pin.sym} 420 -770 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l1024 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1200 0 0 {name=MRP L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/2u: inverter, small, static only while switching} 840 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1230 0 1 {name=l1025 lab=vrect}
C {lab_pin.sym} 780 -1200 0 0 {name=l1026 lab=hold}
C {lab_pin.sym} 820 -1170 0 1 {name=l1027 lab=run}
C {lab_pin.sym} 820 -1200 0 1 {name=l1028 lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -1000 0 0 {name=MRN L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/2u: inverter} 840 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -1030 0 1 {name=l1029 lab=run}
C {lab_pin.sym} 780 -1000 0 0 {name=l1030 lab=hold}
C {lab_pin.sym} 820 -970 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 820 -1000 0 1 {name=l1032 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=MHX L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: holds x on vrect, second stage off} 1240 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -1230 0 1 {name=l1033 lab=vrect}
C {lab_pin.sym} 1180 -1200 0 0 {name=l1034 lab=run}
C {lab_pin.sym} 1220 -1170 0 1 {name=l1035 lab=x}
C {lab_pin.sym} 1220 -1200 0 1 {name=l1036 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MHG L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: holds the pass gate on vrect} 1240 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -1030 0 1 {name=l1037 lab=vrect}
C {lab_pin.sym} 1180 -1000 0 0 {name=l1038 lab=run}
C {lab_pin.sym} 1220 -970 0 1 {name=l1039 lab=g}
C {lab_pin.sym} 1220 -1000 0 1 {name=l1040 lab=vrect}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -800 0 0 {name=MHS L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/1u: discharges the soft-start capacitor while held} 1240 -810 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -830 0 1 {name=l1041 lab=vsoft}
C {lab_pin.sym} 1180 -800 0 0 {name=l1042 lab=hold}
C {lab_pin.sym} 1220 -770 0 1 {name=l1043 lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l1044 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -1200 0 0 {name=RSS W=0.35 L=2600 model=res_high_po spiceprefix=X mult=1}
T {0.35u/2600u: 2.4 Mohm, with CSS a 50 us ramp, longer than the first stage takes to slew} 1640 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -1230 0 1 {name=l1045 lab=vref}
C {lab_pin.sym} 1600 -1170 0 1 {name=l1046 lab=vsoft}
C {lab_pin.sym} 1580 -1200 0 0 {name=l1047 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1000 0 0 {name=CSS model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {100u/100u: 20 pF soft-start capacitor} 1640 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -1030 0 1 {name=l1048 lab=vsoft}
C {lab_pin.sym} 1600 -970 0 1 {name=l1049 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1200 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10u/10u: 0.2 pF, lifts hold with vrect before the bias runs} 2040 -1210 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -1230 0 1 {name=l1050 lab=vrect}
C {lab_pin.sym} 2000 -1170 0 1 {name=l1051 lab=hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1000 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10u/10u: 0.2 pF, keeps run low before the bias runs} 2040 -1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 -1030 0 1 {name=l1052 lab=run}
C {lab_pin.sym} 2000 -970 0 1 {name=l1053 lab=vss}
