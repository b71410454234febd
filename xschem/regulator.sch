v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1700 0 1 {name=p1 lab=vrect}
C {ipin.sym} 0 -1000 0 0 {name=p2 lab=vref}
C {opin.sym} 3760 -700 0 0 {name=p3 lab=vdd18}
C {ipin.sym} 3760 -940 0 1 {name=p4 lab=sense}
C {ipin.sym} 0 -620 0 0 {name=p5 lab=ibias}
C {iopin.sym} 0 -450 0 1 {name=p6 lab=vss}
T {Regulator} 0 -1900 0 0 0.4 0.4 {}
T {Start-up hold and soft start} 120 -1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1600 0 0 {name=MDP L=1 W=40 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {40u/1u: diode, wide so its Vsg sits
near threshold at 0.25 uA} 330 -1615 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1600 0 1 {name=MDH L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: shorts MDP once released,
so the detector holds its state
down to the bias's own headroom} 660 -1630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1330 0 0 {name=MDS L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA copy of ibias against MDP} 330 -1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 -1330 0 0 {name=l1 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -1600 0 0 {name=MDU L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA pull-up of hold} 1090 -1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -1460 0 0 {name=MDN L=1 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10u/1u: wide, trips hold near threshold,
2.0 V at slow_cold and 1.4 V at fast_hot} 1130 -1475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -1330 0 0 {name=MDNB L=4 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x2: twice the pull-up,
and no pull-down until the bias runs} 1070 -1345 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 -1600 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 1060 -1460 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 900 -1330 0 0 {name=l4 lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1560 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10u/10u: 0.2 pF, lifts hold with vrect
before the bias runs} 1400 -1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -1600 0 0 {name=MRP L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/2u: inverter, small,
static only while switching} 1730 -1615 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -1460 0 0 {name=MRN L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/2u: inverter} 1730 -1470 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -1400 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -1470 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {10u/10u: 0.2 pF, keeps run low
before the bias runs} 2020 -1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -1420 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -1330 0 0 {name=MHS L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10u/0.5u: enables the clamp while held, wide so
that it holds vsoft down until run has risen} 2150 -1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -1410 0 0 {name=MSR L=8 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/8u: clamp diode, holds vsoft near the pair's
input threshold while held} 2150 -1425 0 0 0.15 0.15 {}
C {lab_pin.sym} 2110 -1410 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2220 -1620 0 0 {name=MSP L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10u/0.5u: charges CSS from vref while held} 2270 -1690 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 -1665 0 0 {name=l33 lab=vref}
C {lab_pin.sym} 2180 -1620 0 0 {name=l29 lab=run}
C {sky130_fd_pr/res_high_po.sym} 2240 -1520 0 0 {name=RPC W=0.35 L=330 model=res_high_po spiceprefix=X mult=1}
T {0.35u/330u: 300 kohm, bounds the
charge current to about 1 uA} 2350 -1545 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 -1520 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -1620 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: lifts vsoft from vrect while held, when the
reference comes up with vrect, and never feeds it back} 2720 -1665 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 -1620 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 2640 -1620 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2680 -1480 0 0 {name=RSS W=0.35 L=2600 model=res_high_po spiceprefix=X mult=1}
T {0.35u/2600u: 2.4 Mohm, with CSS a 50 us ramp
from the clamp level up to vref} 2790 -1475 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 -1390 0 0 {name=CSS model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {100u/100u: 20 pF soft-start capacitor} 2790 -1400 0 0 0.15 0.15 {}
C {lab_pin.sym} 2680 -1525 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 2640 -1480 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 2100 -1450 0 1 {name=l9 lab=vsoft}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -1600 0 1 {name=MHX L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: holds x through MXD,
second stage off until the release} 3030 -1620 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -1500 0 1 {name=MXD L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u: diode, parks x near M7's threshold
while held, so the rail rises at the release} 3030 -1520 0 1 0.15 0.15 {}
C {lab_pin.sym} 3140 -1500 0 0 {name=l31 lab=vrect}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -1600 0 0 {name=MHG L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: holds the pass gate on vrect} 3490 -1610 0 0 0.15 0.15 {}
C {lab_pin.sym} 3180 -1430 0 0 {name=l10 lab=x}
C {lab_pin.sym} 3380 -1550 0 1 {name=l11 lab=g}
C {lab_pin.sym} 3280 -1570 0 1 {name=l32 lab=run}
C {lab_pin.sym} 120 -1260 0 0 {name=l12 lab=vss}
T {First stage} 120 -1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -990 0 1 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/4u: mirror diode, Vsg about 1.05 V
for headroom at vrect 2.0 V} 370 -1005 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -990 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/4u: matches M3, so x sits on vrect} 900 -1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -850 0 1 {name=M5 L=0.5 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20u/0.5u: low Vgs,
leaves the pair 0.2 V of Vds} 370 -865 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -850 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20u/0.5u: current buffer
for the Miller current into x} 930 -865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 -710 0 1 {name=M1A L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/8u: weak inversion at 0.5 uA,
32 um2 for offset} 370 -725 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -710 0 0 {name=M1B L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/8u: matches M1A,
gate on the soft-start node} 930 -725 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 630 -550 0 0 {name=MTAIL L=4 W=2 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x4: 1 uA tail, slews x fast enough
to hold the start-up overshoot} 770 -565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -550 0 1 {name=MB0 L=4 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x2: sinks the 0.5 uA bias,
long for mirror accuracy} 190 -565 0 1 0.15 0.15 {}
C {lab_pin.sym} 420 -850 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 880 -850 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 -710 0 1 {name=l15 lab=fb}
C {lab_pin.sym} 720 -710 0 0 {name=l16 lab=vsoft}
C {lab_pin.sym} 420 -710 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 880 -710 0 1 {name=l18 lab=vss}
T {Compensation} 1120 -1180 0 0 0.3 0.3 {}
C {devices/capa.sym} 1160 -750 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load, estimate} 1215 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -750 0 0 {name=CC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF: Miller current into
the cascode source,
ground-referred} 1450 -770 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 -700 0 1 {name=l19 lab=vdd18}
C {sky130_fd_pr/res_high_po.sym} 1460 -1030 2 1 {name=RX W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
T {0.35u/600u: 590 kohm, damps the Miller loop,
body on an n-well at vrect} 1380 -1045 0 1 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -950 2 1 {name=CX model=cap_mim_m3_1 W=46.2 L=46.2 MF=1 spiceprefix=X}
T {4.3 pF: holds x on vrect,
zero with RX near 50 kHz} 1370 -965 0 1 0.15 0.15 {}
C {devices/capa.sym} 1600 -890 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
T {wire load, estimate} 1660 -910 0 0 0.15 0.15 {}
T {Second stage and limiter} 1700 -1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -990 0 1 {name=M7L L=4 W=2 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u x20: twenty copies of MB2, so width and length match,
caps the second stage at 3.6 uA at slow_cold and vrect 2.0 V,
twice the 1.7 uA that 20 uA needs} 1830 -1010 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1940 -850 0 0 {name=M7 L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8u/2u: second stage,
about 0.3 uA at no load} 2130 -865 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -710 0 1 {name=M8 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/2u: diode, pole above 10 MHz} 1830 -720 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -710 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/2u: copies M7 current
into the pass diode} 2270 -725 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2330 -990 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: limiter reference diode,
same length as M7L} 2460 -1005 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2330 -850 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.25 uA copy of ibias
for the limiter} 2460 -865 0 0 0.15 0.15 {}
C {lab_pin.sym} 2290 -850 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 2370 -810 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2060 -850 0 1 {name=l22 lab=vrect}
T {Pass device and divider} 2560 -1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 -990 0 1 {name=M10 L=2 W=15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {15u/2u: pass diode,
holds g on vrect for rejection} 2680 -945 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -990 0 0 {name=M11 L=2 W=15 nf=1 mult=20 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {15u/2u x20: pass, 45 uA below 0.15 V drop,
wide so it leaves triode sooner
at vrect 2.0 V and 20 uA} 3010 -1020 0 0 0.15 0.15 {}
C {devices/capa.sym} 2440 -750 0 0 {name=Cw3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
T {wire load, estimate} 2500 -770 0 0 0.15 0.15 {}
C {lab_pin.sym} 2900 -930 0 0 {name=l23 lab=vdd18}
C {sky130_fd_pr/res_high_po.sym} 3000 -880 0 0 {name=R1 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -895 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -800 0 0 {name=R2 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -815 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -720 0 0 {name=R3 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -735 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -640 0 0 {name=R4 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -655 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -560 0 0 {name=R5 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -575 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -480 0 0 {name=R6 W=0.69 L=160 model=res_high_po spiceprefix=X mult=1}
T {0.69u/160u: 74 kohm unit,
6 units set 4 uA least pass current} 3110 -495 0 0 0.15 0.15 {}
C {lab_wire.sym} 3000 -830 0 0 {name=n1 sig_type=std_logic lab=r1}
C {lab_wire.sym} 3000 -670 0 0 {name=n2 sig_type=std_logic lab=r3}
C {lab_wire.sym} 3000 -590 0 0 {name=n3 sig_type=std_logic lab=r4}
C {lab_wire.sym} 3000 -510 0 0 {name=n4 sig_type=std_logic lab=r5}
C {devices/capa.sym} 3280 -720 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {wire load, estimate} 3340 -740 0 0 0.15 0.15 {}
C {lab_pin.sym} 3360 -760 0 1 {name=l24 lab=fb}
T {Rail capacitor} 3460 -1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 -600 0 0 {name=CRAIL model=cap_mim_m3_1 W=30 L=30 MF=63 spiceprefix=X}
T {30u/30u x63: 114 pF rail capacitor,
101 pF at the low MIM corner, 0.057 mm2} 3620 -620 0 0 0.15 0.15 {}
C {lab_wire.sym} 400 -1540 0 0 {name=n5 sig_type=std_logic lab=arm}
C {lab_wire.sym} 1200 -1520 0 0 {name=n6 sig_type=std_logic lab=hold}
C {lab_wire.sym} 960 -1390 0 0 {name=n7 sig_type=std_logic lab=hsrc}
C {lab_wire.sym} 2200 -990 0 0 {name=n8 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 2040 -1540 0 0 {name=n9 sig_type=std_logic lab=run}
C {lab_wire.sym} 520 -900 0 0 {name=n10 sig_type=std_logic lab=pa}
C {lab_wire.sym} 520 -770 0 0 {name=n11 sig_type=std_logic lab=da}
C {lab_wire.sym} 1060 -780 0 0 {name=n12 sig_type=std_logic lab=db}
C {lab_wire.sym} 720 -640 0 0 {name=n13 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1460 -990 0 0 {name=n14 sig_type=std_logic lab=xr}
C {lab_wire.sym} 1960 -920 0 0 {name=n15 sig_type=std_logic lab=limit}
C {lab_wire.sym} 1960 -790 0 0 {name=n16 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2040 -1370 0 0 {name=n17 sig_type=std_logic lab=clamp}
C {lab_wire.sym} 2240 -1570 0 0 {name=n18 sig_type=std_logic lab=pre}
C {lab_wire.sym} 3180 -1550 0 0 {name=n19 sig_type=std_logic lab=xhold}
C {lab_pin.sym} 650 -810 0 0 {name=l25 lab=vref}
C {lab_pin.sym} 1700 -960 0 1 {name=l26 lab=x}
C {lab_pin.sym} 2560 -820 0 1 {name=l27 lab=g}
N 220 -1700 220 -1630 {lab=vrect}
N 220 -1630 220 -1600 {lab=vrect}
N 580 -1700 580 -1630 {lab=vrect}
N 580 -1630 580 -1600 {lab=vrect}
N 180 -1600 180 -1540 {lab=arm}
N 180 -1540 220 -1540 {lab=arm}
N 220 -1570 220 -1540 {lab=arm}
N 580 -1570 580 -1540 {lab=arm}
N 580 -1540 220 -1540 {lab=arm}
N 220 -1540 220 -1460 {lab=arm}
N 220 -1460 220 -1360 {lab=arm}
N 220 -1330 220 -1300 {lab=vss}
N 220 -1300 220 -1260 {lab=vss}
N 180 -1330 160 -1330 {lab=ibias}
N 960 -1700 960 -1630 {lab=vrect}
N 960 -1630 960 -1600 {lab=vrect}
N 920 -1600 900 -1600 {lab=pbias}
N 620 -1600 640 -1600 {lab=hold}
N 640 -1600 640 -1520 {lab=hold}
N 640 -1520 960 -1520 {lab=hold}
N 960 -1570 960 -1520 {lab=hold}
N 960 -1520 960 -1490 {lab=hold}
N 220 -1460 920 -1460 {lab=arm}
N 960 -1460 1060 -1460 {lab=vss}
N 960 -1430 960 -1360 {lab=hsrc}
N 960 -1330 960 -1300 {lab=vss}
N 960 -1300 960 -1260 {lab=vss}
N 920 -1330 900 -1330 {lab=ibias}
N 1300 -1700 1300 -1590 {lab=vrect}
N 1300 -1530 1300 -1520 {lab=hold}
N 1620 -1700 1620 -1630 {lab=vrect}
N 1620 -1630 1620 -1600 {lab=vrect}
N 960 -1520 1300 -1520 {lab=hold}
N 1300 -1520 1560 -1520 {lab=hold}
N 1580 -1600 1560 -1600 {lab=hold}
N 1560 -1600 1560 -1520 {lab=hold}
N 1560 -1520 1560 -1460 {lab=hold}
N 1560 -1460 1580 -1460 {lab=hold}
N 1620 -1570 1620 -1540 {lab=run}
N 1620 -1540 1620 -1490 {lab=run}
N 1620 -1460 1620 -1430 {lab=vss}
N 1620 -1430 1620 -1400 {lab=vss}
N 1920 -1500 1920 -1540 {lab=run}
N 1920 -1440 1920 -1420 {lab=vss}
N 1560 -1460 1560 -1330 {lab=hold}
N 1560 -1330 2000 -1330 {lab=hold}
N 2040 -1330 2040 -1300 {lab=vss}
N 2040 -1300 2040 -1260 {lab=vss}
N 2040 -1380 2040 -1360 {lab=clamp}
N 2040 -1440 2040 -1450 {lab=vsoft}
N 2000 -1410 2000 -1450 {lab=vsoft}
N 2000 -1450 2040 -1450 {lab=vsoft}
N 2040 -1450 2240 -1450 {lab=vsoft}
N 2240 -1450 2600 -1450 {lab=vsoft}
N 2600 -1450 2680 -1450 {lab=vsoft}
N 2040 -1410 2110 -1410 {lab=vss}
N 2240 -1650 2240 -1665 {lab=vref}
N 2240 -1650 2240 -1620 {lab=vref}
N 2200 -1620 2180 -1620 {lab=run}
N 2240 -1590 2240 -1550 {lab=pre}
N 2240 -1490 2240 -1450 {lab=vsoft}
N 2220 -1520 2200 -1520 {lab=vss}
N 2600 -1700 2600 -1650 {lab=vrect}
N 2560 -1620 2540 -1620 {lab=hold}
N 2600 -1590 2600 -1450 {lab=vsoft}
N 2600 -1620 2640 -1620 {lab=vss}
N 2680 -1510 2680 -1525 {lab=vref}
N 2660 -1480 2640 -1480 {lab=vss}
N 2680 -1450 2680 -1420 {lab=vsoft}
N 2680 -1360 2680 -1260 {lab=vss}
N 3180 -1700 3180 -1630 {lab=vrect}
N 3180 -1630 3180 -1600 {lab=vrect}
N 3380 -1700 3380 -1630 {lab=vrect}
N 3380 -1630 3380 -1600 {lab=vrect}
N 3220 -1600 3280 -1600 {lab=run}
N 3280 -1600 3340 -1600 {lab=run}
N 3280 -1600 3280 -1570 {lab=run}
N 1620 -1540 1920 -1540 {lab=run}
N 1920 -1540 2040 -1540 {lab=run}
N 3180 -1570 3180 -1530 {lab=xhold}
N 3180 -1500 3140 -1500 {lab=vrect}
N 3220 -1500 3240 -1500 {lab=x}
N 3240 -1500 3240 -1450 {lab=x}
N 3180 -1470 3180 -1450 {lab=x}
N 3180 -1450 3240 -1450 {lab=x}
N 3180 -1450 3180 -1430 {lab=x}
N 3380 -1570 3380 -1550 {lab=g}
N 0 -1700 40 -1700 {lab=vrect}
N 40 -1700 220 -1700 {lab=vrect}
N 220 -1700 580 -1700 {lab=vrect}
N 580 -1700 960 -1700 {lab=vrect}
N 960 -1700 1300 -1700 {lab=vrect}
N 1300 -1700 1620 -1700 {lab=vrect}
N 1620 -1700 2600 -1700 {lab=vrect}
N 2600 -1700 3180 -1700 {lab=vrect}
N 3180 -1700 3380 -1700 {lab=vrect}
N 220 -1260 960 -1260 {lab=vss}
N 960 -1260 2040 -1260 {lab=vss}
N 2040 -1260 2680 -1260 {lab=vss}
N 220 -1260 120 -1260 {lab=vss}
N 40 -1700 40 -1090 {lab=vrect}
N 520 -1090 520 -1020 {lab=vrect}
N 520 -1020 520 -990 {lab=vrect}
N 780 -1090 780 -1020 {lab=vrect}
N 780 -1020 780 -990 {lab=vrect}
N 560 -990 580 -990 {lab=pa}
N 580 -990 740 -990 {lab=pa}
N 580 -990 580 -940 {lab=pa}
N 580 -940 520 -940 {lab=pa}
N 520 -960 520 -940 {lab=pa}
N 520 -940 520 -880 {lab=pa}
N 780 -960 780 -920 {lab=x}
N 780 -920 780 -880 {lab=x}
N 560 -850 650 -850 {lab=vref}
N 650 -850 740 -850 {lab=vref}
N 520 -850 420 -850 {lab=vss}
N 780 -850 880 -850 {lab=vss}
N 520 -820 520 -740 {lab=da}
N 780 -820 780 -780 {lab=db}
N 780 -780 780 -740 {lab=db}
N 560 -710 580 -710 {lab=fb}
N 740 -710 720 -710 {lab=vsoft}
N 520 -710 420 -710 {lab=vss}
N 780 -710 880 -710 {lab=vss}
N 520 -680 520 -640 {lab=tail}
N 520 -640 650 -640 {lab=tail}
N 650 -640 780 -640 {lab=tail}
N 780 -640 780 -680 {lab=tail}
N 650 -640 650 -580 {lab=tail}
N 340 -550 360 -550 {lab=ibias}
N 360 -550 610 -550 {lab=ibias}
N 360 -550 360 -600 {lab=ibias}
N 360 -600 300 -600 {lab=ibias}
N 300 -580 300 -600 {lab=ibias}
N 300 -600 300 -620 {lab=ibias}
N 300 -620 0 -620 {lab=ibias}
N 650 -550 650 -520 {lab=vss}
N 650 -520 650 -450 {lab=vss}
N 300 -550 300 -520 {lab=vss}
N 300 -520 300 -450 {lab=vss}
N 780 -780 1160 -780 {lab=db}
N 1160 -780 1340 -780 {lab=db}
N 1340 -720 1340 -700 {lab=vdd18}
N 1160 -720 1160 -450 {lab=vss}
N 1460 -1090 1460 -1060 {lab=vrect}
N 1440 -1030 1440 -1090 {lab=vrect}
N 1460 -1000 1460 -980 {lab=xr}
N 780 -920 1460 -920 {lab=x}
N 1460 -920 1600 -920 {lab=x}
N 1600 -920 1900 -920 {lab=x}
N 1600 -860 1600 -450 {lab=vss}
N 1960 -1090 1960 -1020 {lab=vrect}
N 1960 -1020 1960 -990 {lab=vrect}
N 2350 -1090 2350 -1020 {lab=vrect}
N 2350 -1020 2350 -990 {lab=vrect}
N 2000 -990 2290 -990 {lab=pbias}
N 2290 -990 2310 -990 {lab=pbias}
N 2290 -990 2290 -940 {lab=pbias}
N 2290 -940 2350 -940 {lab=pbias}
N 2350 -960 2350 -940 {lab=pbias}
N 2350 -940 2350 -880 {lab=pbias}
N 2310 -850 2290 -850 {lab=ibias}
N 2350 -850 2350 -820 {lab=vss}
N 2350 -820 2350 -810 {lab=vss}
N 2350 -810 2370 -810 {lab=vss}
N 1960 -960 1960 -880 {lab=limit}
N 1900 -920 1900 -850 {lab=x}
N 1900 -850 1920 -850 {lab=x}
N 1960 -850 2060 -850 {lab=vrect}
N 1960 -820 1960 -760 {lab=n1}
N 1960 -760 1960 -740 {lab=n1}
N 2000 -710 2020 -710 {lab=n1}
N 2020 -710 2120 -710 {lab=n1}
N 2020 -710 2020 -760 {lab=n1}
N 2020 -760 1960 -760 {lab=n1}
N 1960 -710 1960 -680 {lab=vss}
N 1960 -680 1960 -450 {lab=vss}
N 2160 -710 2160 -680 {lab=vss}
N 2160 -680 2160 -450 {lab=vss}
N 2700 -1090 2700 -1020 {lab=vrect}
N 2700 -1020 2700 -990 {lab=vrect}
N 2900 -1090 2900 -1020 {lab=vrect}
N 2900 -1020 2900 -990 {lab=vrect}
N 2740 -990 2760 -990 {lab=g}
N 2760 -990 2860 -990 {lab=g}
N 2760 -990 2760 -940 {lab=g}
N 2760 -940 2700 -940 {lab=g}
N 2700 -960 2700 -940 {lab=g}
N 2700 -940 2700 -780 {lab=g}
N 2160 -740 2160 -780 {lab=g}
N 2160 -780 2440 -780 {lab=g}
N 2440 -780 2700 -780 {lab=g}
N 2440 -720 2440 -450 {lab=vss}
N 2900 -960 2900 -930 {lab=vdd18}
N 3000 -910 3000 -940 {lab=sense}
N 3000 -940 3760 -940 {lab=sense}
N 3000 -850 3000 -830 {lab=r1}
N 3000 -770 3000 -760 {lab=fb}
N 3000 -760 3000 -750 {lab=fb}
N 3000 -690 3000 -670 {lab=r3}
N 3000 -610 3000 -590 {lab=r4}
N 3000 -530 3000 -510 {lab=r5}
N 2980 -880 2960 -880 {lab=vss}
N 2980 -800 2960 -800 {lab=vss}
N 2980 -720 2960 -720 {lab=vss}
N 2980 -640 2960 -640 {lab=vss}
N 2980 -560 2960 -560 {lab=vss}
N 2980 -480 2960 -480 {lab=vss}
N 2960 -880 2960 -450 {lab=vss}
N 3000 -760 3280 -760 {lab=fb}
N 3280 -750 3280 -760 {lab=fb}
N 3280 -760 3360 -760 {lab=fb}
N 3280 -690 3280 -450 {lab=vss}
N 3520 -630 3520 -700 {lab=vdd18}
N 3520 -700 3760 -700 {lab=vdd18}
N 3520 -570 3520 -450 {lab=vss}
N 0 -450 300 -450 {lab=vss}
N 300 -450 650 -450 {lab=vss}
N 650 -450 1160 -450 {lab=vss}
N 1160 -450 1600 -450 {lab=vss}
N 1600 -450 1960 -450 {lab=vss}
N 1960 -450 2160 -450 {lab=vss}
N 2160 -450 2440 -450 {lab=vss}
N 2440 -450 2960 -450 {lab=vss}
N 2960 -450 3000 -450 {lab=vss}
N 3000 -450 3280 -450 {lab=vss}
N 3280 -450 3520 -450 {lab=vss}
N 40 -1090 520 -1090 {lab=vrect}
N 520 -1090 780 -1090 {lab=vrect}
N 780 -1090 1440 -1090 {lab=vrect}
N 1440 -1090 1460 -1090 {lab=vrect}
N 1460 -1090 1960 -1090 {lab=vrect}
N 1960 -1090 2350 -1090 {lab=vrect}
N 2350 -1090 2700 -1090 {lab=vrect}
N 2700 -1090 2900 -1090 {lab=vrect}
N 650 -850 650 -810 {lab=vref}
N 1700 -920 1700 -960 {lab=x}
N 2560 -780 2560 -820 {lab=g}
