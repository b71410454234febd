v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=coil_a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=coil_b}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vrect}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
T {Cross-coupled bridge} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mna L=0.5 W=24 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=coil_b}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=coil_a}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {24u/0.5u x4: about 60 ohm at full gate drive for 0.45 mA peaks} 60 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=Mnb L=0.5 W=24 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=coil_a}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=coil_b}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {24u/0.5u x4: twin of Mna} 60 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=Mpa L=0.5 W=48 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -430 0 1 {name=l9 lab=coil_a}
C {lab_pin.sym} 480 -400 0 0 {name=l10 lab=coil_b}
C {lab_pin.sym} 520 -370 0 1 {name=l11 lab=vbridge}
C {lab_pin.sym} 520 -400 0 1 {name=l12 lab=vbridge}
T {48u/0.5u x4: about 80 ohm, well on vbridge} 560 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -250 0 0 {name=Mpb L=0.5 W=48 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -280 0 1 {name=l13 lab=coil_b}
C {lab_pin.sym} 480 -250 0 0 {name=l14 lab=coil_a}
C {lab_pin.sym} 520 -220 0 1 {name=l15 lab=vbridge}
C {lab_pin.sym} 520 -250 0 1 {name=l16 lab=vbridge}
T {48u/0.5u x4: twin of Mpa} 560 -270 0 0 0.15 0.15 {}
T {Blocking switch and reservoir} 1000 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=Msw L=0.5 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -430 0 1 {name=l17 lab=vbridge}
C {lab_pin.sym} 980 -400 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1020 -370 0 1 {name=l19 lab=vrect}
C {lab_pin.sym} 1020 -400 0 1 {name=l20 lab=vrect}
T {60u/0.5u x6: about 90 ohm, 40 mV at the 0.45 mA peak. Its n-well on vrect is the start-up diode} 1060 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -220 0 0 {name=Cres model=cap_mim_m3_1 W=30 L=30 MF=333 spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 0 {name=l21 lab=vrect}
C {lab_pin.sym} 1000 -190 0 0 {name=l22 lab=vss}
T {333 x 30u x 30u: 600 pF, 0.31 V ripple at 46 uA} 1030 -240 0 0 0.15 0.15 {}
T {Comparator bias} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 40 0 0 {name=Mbias L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 10 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} -20 40 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l26 lab=vss}
T {2u/4u: 0.5 uA from the bias reference} 60 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 190 0 0 {name=Mtaila L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 160 0 1 {name=l27 lab=na}
C {lab_pin.sym} -20 190 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} 20 220 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l30 lab=vss}
T {1u/4u: 0.25 uA into Ma} 60 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=Mtaild L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 1 {name=l31 lab=nd}
C {lab_pin.sym} -20 340 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l34 lab=vss}
T {1u/4u: 0.25 uA into Md, drawn from vbridge} 60 320 0 0 0.15 0.15 {}
T {Common-gate comparator} 500 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 40 0 0 {name=Ma L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 10 0 1 {name=l35 lab=vrect}
C {lab_pin.sym} 480 40 0 0 {name=l36 lab=na}
C {lab_pin.sym} 520 70 0 1 {name=l37 lab=na}
C {lab_pin.sym} 520 40 0 1 {name=l38 lab=vrect}
T {2u/1u: reference diode at vrect, matched to Mb} 560 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 190 0 0 {name=Mb L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 160 0 1 {name=l39 lab=vbridge}
C {lab_pin.sym} 480 190 0 0 {name=l40 lab=na}
C {lab_pin.sym} 520 220 0 1 {name=l41 lab=nb}
C {lab_pin.sym} 520 190 0 1 {name=l42 lab=vrect}
T {2u/1u: current rises as vbridge goes above vrect} 560 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 340 0 0 {name=Md L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 310 0 1 {name=l43 lab=vbridge}
C {lab_pin.sym} 480 340 0 0 {name=l44 lab=nd}
C {lab_pin.sym} 520 370 0 1 {name=l45 lab=nd}
C {lab_pin.sym} 520 340 0 1 {name=l46 lab=vrect}
T {2u/1u: diode that follows vbridge} 560 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 490 0 0 {name=Mup L=1 W=24 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 460 0 1 {name=l47 lab=vrect}
C {lab_pin.sym} 480 490 0 0 {name=l48 lab=nd}
C {lab_pin.sym} 520 520 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 520 490 0 1 {name=l50 lab=vrect}
T {24u/1u: pulls n1 up as vrect goes above vbridge. The ratio to Mdn sets the offset, +6 mV at slow_cold and +24 mV at fast_hot} 560 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 40 0 0 {name=Mc L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 10 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 980 40 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1020 70 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l54 lab=vss}
T {1u/2u: diode load of Mb, holds nb below 1 V} 1060 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 190 0 0 {name=Mdn L=2 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 160 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 980 190 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 1020 220 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 190 0 1 {name=l58 lab=vss}
T {2u/2u: mirrors Mb into n1 at twice the current} 1060 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 490 0 0 {name=Mhys L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 460 0 1 {name=l59 lab=nh}
C {lab_pin.sym} -20 490 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 20 520 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l62 lab=vss}
T {2u/4u: 0.5 uA hysteresis current} 60 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=Mhsw L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 610 0 1 {name=l63 lab=nb}
C {lab_pin.sym} -20 640 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=nh}
C {lab_pin.sym} 20 640 0 1 {name=l66 lab=vss}
T {1u/1u: adds the hysteresis current to nb while the switch is open} 60 620 0 0 0.15 0.15 {}
T {Gate driver} 1000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=Mi1n L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 980 400 0 0 {name=l68 lab=n1}
C {lab_pin.sym} 1020 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l70 lab=vss}
T {2u/0.5u: threshold near 1.2 V against Mi1p} 1060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 550 0 0 {name=Mi1p L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 520 0 1 {name=l71 lab=vrect}
C {lab_pin.sym} 980 550 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 1020 580 0 1 {name=l73 lab=n2}
C {lab_pin.sym} 1020 550 0 1 {name=l74 lab=vrect}
T {0.42u/4u: weak, keeps the trip point low and limits crowbar while n1 slews} 1060 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=Mi2n L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 1 {name=l75 lab=gate}
C {lab_pin.sym} 1480 400 0 0 {name=l76 lab=n2}
C {lab_pin.sym} 1520 430 0 1 {name=l77 lab=ns}
C {lab_pin.sym} 1520 400 0 1 {name=l78 lab=vss}
T {0.42u/2u: closes the switch, weak to limit crowbar at 5 V} 1560 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 550 0 0 {name=Mi2p L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 520 0 1 {name=l79 lab=vrect}
C {lab_pin.sym} 1480 550 0 0 {name=l80 lab=n2}
C {lab_pin.sym} 1520 580 0 1 {name=l81 lab=gate}
C {lab_pin.sym} 1520 550 0 1 {name=l82 lab=vrect}
T {3u/0.5u: opens the switch in a few ns} 1560 530 0 0 0.15 0.15 {}
T {Wire loads} 1500 -500 0 0 0.3 0.3 {}
C {capa.sym} 1500 -400 0 0 {name=Cw1 m=1 value=0.5p}
C {lab_pin.sym} 1500 -430 0 0 {name=l83 lab=vbridge}
C {lab_pin.sym} 1500 -370 0 0 {name=l84 lab=vss}
T {wire load, estimate: bridge to switch} 1530 -420 0 0 0.15 0.15 {}
C {capa.sym} 1500 -250 0 0 {name=Cw2 m=1 value=20f}
C {lab_pin.sym} 1500 -280 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 1500 -220 0 0 {name=l86 lab=vss}
T {wire load, estimate} 1530 -270 0 0 0.15 0.15 {}
C {capa.sym} 1500 -100 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1500 -130 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 1500 -70 0 0 {name=l88 lab=vss}
T {wire load, estimate} 1530 -120 0 0 0.15 0.15 {}
T {Switch held open without bias} 1000 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 850 0 0 {name=Mst L=4 W=32 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 820 0 1 {name=l89 lab=ns}
C {lab_pin.sym} 1480 850 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1520 880 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 850 0 1 {name=l92 lab=vss}
T {32u/4u: 8 uA at full bias lets Mi2n close the switch, a few nA below the bias threshold cannot} 1560 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1000 0 0 {name=Mpu1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 970 0 1 {name=l93 lab=vrect}
C {lab_pin.sym} 980 1000 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1020 1030 0 1 {name=l95 lab=nu1}
C {lab_pin.sym} 1020 1000 0 1 {name=l96 lab=vrect}
T {0.42u/20u, four in series: about 1.2 uA at 5 V and 20 nA at 1.5 V, so it holds the gate high while Mst is off and loses to Mst once the bias runs} 1060 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1150 0 0 {name=Mpu2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1120 0 1 {name=l97 lab=nu1}
C {lab_pin.sym} 980 1150 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1020 1180 0 1 {name=l99 lab=nu2}
C {lab_pin.sym} 1020 1150 0 1 {name=l100 lab=vrect}
T {four in series, see above} 1060 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1300 0 0 {name=Mpu3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1270 0 1 {name=l101 lab=nu2}
C {lab_pin.sym} 980 1300 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1020 1330 0 1 {name=l103 lab=nu3}
C {lab_pin.sym} 1020 1300 0 1 {name=l104 lab=vrect}
T {four in series, see above} 1060 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1450 0 0 {name=Mpu4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1420 0 1 {name=l105 lab=nu3}
C {lab_pin.sym} 980 1450 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1020 1480 0 1 {name=l107 lab=gate}
C {lab_pin.sym} 1020 1450 0 1 {name=l108 lab=vrect}
T {four in series, see above} 1060 1430 0 0 0.15 0.15 {}
