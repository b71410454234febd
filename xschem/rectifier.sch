v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 250 0 1 {name=p1 lab=coil_a}
C {iopin.sym} 0 490 0 1 {name=p2 lab=coil_b}
C {iopin.sym} 0 0 0 1 {name=p3 lab=vrect}
C {ipin.sym} 0 800 0 0 {name=p4 lab=ibias}
C {iopin.sym} 0 1240 0 1 {name=p5 lab=vss}
T {Rectifier} 0 -170 0 0 0.4 0.4 {}
T {Cross-coupled bridge} 250 -60 0 0 0.3 0.3 {}
T {Blocking switch and reservoir} 1250 -60 0 0 0.3 0.3 {}
T {Wire loads} 980 -60 0 0 0.3 0.3 {}
T {Comparator bias} 100 700 0 0 0.3 0.3 {}
T {Common-gate comparator} 660 580 0 0 0.3 0.3 {}
T {Gate driver} 2180 580 0 0 0.3 0.3 {}
T {Switch held open without bias} 2970 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 380 0 0 {name=Mna L=0.5 W=24 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {24u/0.5u x4: about 60 ohm at full gate drive
for 0.45 mA peaks} 850 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 380 0 1 {name=Mnb L=0.5 W=24 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {24u/0.5u x4: twin of Mna} 260 370 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 180 2 0 {name=Mpa L=0.5 W=48 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {48u/0.5u x4: about 80 ohm,
well on vbridge} 260 170 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 180 2 1 {name=Mpb L=0.5 W=48 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {48u/0.5u x4: twin of Mpa} 850 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 80 2 1 {name=Msw L=0.5 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {60u/0.5u x6: about 90 ohm, 40 mV at the 0.45 mA peak.
Its n-well on vrect is the start-up diode} 1450 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 80 0 0 {name=Cres model=cap_mim_m3_1 W=30 L=30 MF=333 spiceprefix=X}
T {333 x 30u x 30u: 600 pF,
0.31 V ripple at 46 uA} 1910 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 860 0 1 {name=Mbias L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.5 uA from the bias reference} 300 850 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 860 0 0 {name=Mtaila L=6 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/6u: about 0.17 uA into Ma} 770 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 860 0 0 {name=Mtaild L=6 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/6u: twin of Mtaila into Md,
drawn from vbridge} 1630 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 740 0 1 {name=Ma L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: reference diode at vrect,
matched to Mb} 540 730 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 740 0 0 {name=Mb L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: current rises as
vbridge goes above vrect} 1090 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 740 0 1 {name=Md L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: diode that
follows vbridge} 1340 730 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 740 0 0 {name=Mup L=1 W=6 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6u/1u as three 2u fingers, each the size of Md:
pulls n1 up as vbridge falls to vrect. Three Md
against two Mc open the switch at +4 mV (slow_cold)
to +10 mV (fast_hot), below its on-state drop} 1900 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 960 0 1 {name=Mc L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/2u: diode load of Mb,
holds nb below 1 V} 800 950 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 960 0 0 {name=Mdn L=2 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/2u as two 1u fingers, each the size of Mc:
mirrors Mb into n1 at twice the current} 1900 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1060 0 0 {name=Mhys L=1 W=10 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10u/1u as five 2u fingers, each the size of Ma:
five times Ma's current into n1 while the switch is open
lifts the turn-on point to 40 to 60 mV above vrect} 1330 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1150 0 0 {name=Mhsw L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/4u: on while n2 is low. Long and narrow,
so it cuts off before Mi2p lets the gate fall} 1330 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 960 0 0 {name=Mi1n L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: trip point 0.7 V to 1.05 V against Mi1p} 2530 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 760 0 0 {name=Mi1p L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/4u: weak, keeps the trip point low
and limits crowbar while n1 slews} 2530 750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2770 960 0 0 {name=Mi2n L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/2u: closes the switch,
weak to limit crowbar at 5 V} 2960 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2770 760 0 0 {name=Mi2p L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3u/0.5u: opens the switch in a few ns} 2900 750 0 0 0.15 0.15 {}
C {capa.sym} 1060 180 0 0 {name=Cw1 m=1 value=0.5p}
T {wire load, estimate: bridge to switch} 1130 170 0 0 0.15 0.15 {}
C {capa.sym} 3110 890 0 0 {name=Cw2 m=1 value=20f}
T {wire load, estimate} 3180 900 0 0 0.15 0.15 {}
C {capa.sym} 2180 890 0 0 {name=Cw3 m=1 value=5f}
T {wire load, estimate} 2250 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2770 1080 0 0 {name=Mst L=4 W=32 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {32u/4u: 8 uA at full bias lets Mi2n
close the switch, a few nA below
the bias threshold cannot} 2900 1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3270 150 0 1 {name=Mpu1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {0.42u/20u, four in series: about 1.2 uA at 5 V
and 20 nA at 1.5 V, so it holds the gate high
while Mst is off and loses to Mst once the bias runs} 3330 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3270 250 0 1 {name=Mpu2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four in series, see above} 3330 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3270 350 0 1 {name=Mpu3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four in series, see above} 3330 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3270 450 0 1 {name=Mpu4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four in series, see above} 3330 440 0 0 0.15 0.15 {}
N 400 180 400 150 {lab=vbridge}
N 700 180 700 150 {lab=vbridge}
N 400 150 700 150 {lab=vbridge}
N 0 250 400 250 {lab=coil_a}
N 400 250 660 250 {lab=coil_a}
N 400 210 400 250 {lab=coil_a}
N 400 250 400 350 {lab=coil_a}
N 660 180 660 250 {lab=coil_a}
N 660 250 660 380 {lab=coil_a}
N 700 210 700 310 {lab=coil_b}
N 700 310 700 350 {lab=coil_b}
N 700 310 820 310 {lab=coil_b}
N 820 310 820 490 {lab=coil_b}
N 820 490 440 490 {lab=coil_b}
N 440 490 440 380 {lab=coil_b}
N 440 380 440 180 {lab=coil_b}
N 0 490 440 490 {lab=coil_b}
N 400 380 400 410 {lab=vss}
N 400 410 400 440 {lab=vss}
N 700 380 700 410 {lab=vss}
N 700 410 700 440 {lab=vss}
N 1340 80 1340 50 {lab=vrect}
N 1340 50 1340 0 {lab=vrect}
N 1340 110 1340 150 {lab=vbridge}
N 1340 150 1060 150 {lab=vbridge}
N 1060 150 700 150 {lab=vbridge}
N 1300 80 1260 80 {lab=gate}
N 1340 150 1400 150 {lab=vbridge}
N 1060 210 1060 240 {lab=vss}
N 1780 50 1780 0 {lab=vrect}
N 1780 110 1780 140 {lab=vss}
N 0 800 420 800 {lab=ibias}
N 420 800 420 830 {lab=ibias}
N 460 860 500 860 {lab=ibias}
N 500 860 500 800 {lab=ibias}
N 500 800 420 800 {lab=ibias}
N 420 860 420 890 {lab=vss}
N 420 890 420 1240 {lab=vss}
N 660 740 660 710 {lab=vrect}
N 660 710 660 620 {lab=vrect}
N 660 620 1780 620 {lab=vrect}
N 1780 620 2130 620 {lab=vrect}
N 2130 620 2130 0 {lab=vrect}
N 1780 740 1780 710 {lab=vrect}
N 1780 710 1780 620 {lab=vrect}
N 920 740 1020 740 {lab=vrect}
N 1520 740 1420 740 {lab=vrect}
N 920 710 1200 710 {lab=vbridge}
N 1200 710 1520 710 {lab=vbridge}
N 1200 710 1200 670 {lab=vbridge}
N 700 740 740 740 {lab=na}
N 740 740 880 740 {lab=na}
N 740 740 740 800 {lab=na}
N 740 800 660 800 {lab=na}
N 660 770 660 800 {lab=na}
N 660 800 660 830 {lab=na}
N 1560 740 1600 740 {lab=nd}
N 1600 740 1740 740 {lab=nd}
N 1600 740 1600 800 {lab=nd}
N 1600 800 1520 800 {lab=nd}
N 1520 770 1520 800 {lab=nd}
N 1520 800 1520 830 {lab=nd}
N 500 860 620 860 {lab=ibias}
N 660 860 660 890 {lab=vss}
N 660 890 660 1240 {lab=vss}
N 1480 860 1440 860 {lab=ibias}
N 1520 860 1520 890 {lab=vss}
N 1520 890 1520 910 {lab=vss}
N 920 770 920 900 {lab=nb}
N 920 900 920 930 {lab=nb}
N 960 960 1000 960 {lab=nb}
N 1000 960 1740 960 {lab=nb}
N 1000 960 1000 900 {lab=nb}
N 1000 900 920 900 {lab=nb}
N 920 960 920 990 {lab=vss}
N 920 990 920 1240 {lab=vss}
N 1780 960 1780 990 {lab=vss}
N 1780 990 1780 1240 {lab=vss}
N 1780 770 1780 860 {lab=n1}
N 1780 860 1780 930 {lab=n1}
N 1220 1030 1220 1010 {lab=vrect}
N 1220 1010 1220 1000 {lab=vrect}
N 1220 1090 1220 1120 {lab=nh}
N 1220 1180 1220 1210 {lab=n1}
N 1180 1060 1140 1060 {lab=na}
N 1180 1150 1140 1150 {lab=n2}
N 1220 1060 1250 1060 {lab=vrect}
N 1220 1150 1250 1150 {lab=vrect}
N 1250 1150 1250 1060 {lab=vrect}
N 1250 1060 1250 1010 {lab=vrect}
N 1250 1010 1220 1010 {lab=vrect}
N 1780 860 2180 860 {lab=n1}
N 2180 860 2380 860 {lab=n1}
N 2180 920 2180 1240 {lab=vss}
N 2380 760 2380 860 {lab=n1}
N 2380 860 2380 960 {lab=n1}
N 2420 760 2420 730 {lab=vrect}
N 2420 730 2420 0 {lab=vrect}
N 2420 960 2420 990 {lab=vss}
N 2420 990 2420 1240 {lab=vss}
N 2420 790 2420 860 {lab=n2}
N 2420 860 2420 930 {lab=n2}
N 2420 860 2750 860 {lab=n2}
N 2750 760 2750 860 {lab=n2}
N 2750 860 2750 960 {lab=n2}
N 2790 760 2790 730 {lab=vrect}
N 2790 730 2790 0 {lab=vrect}
N 2790 790 2790 860 {lab=gate}
N 2790 860 2790 930 {lab=gate}
N 2790 960 2890 960 {lab=vss}
N 2790 990 2790 1050 {lab=ns}
N 2750 1080 2690 1080 {lab=ibias}
N 2790 1080 2790 1110 {lab=vss}
N 2790 1110 2790 1240 {lab=vss}
N 3110 920 3110 1240 {lab=vss}
N 3250 150 3130 150 {lab=vrect}
N 3290 150 3290 250 {lab=vss}
N 3250 250 3130 250 {lab=vrect}
N 3290 250 3290 350 {lab=vss}
N 3250 350 3130 350 {lab=vrect}
N 3290 350 3290 450 {lab=vss}
N 3250 450 3130 450 {lab=vrect}
N 3290 450 3290 1240 {lab=vss}
N 3250 120 3250 0 {lab=vrect}
N 3130 0 3130 150 {lab=vrect}
N 3130 150 3130 250 {lab=vrect}
N 3130 250 3130 350 {lab=vrect}
N 3130 350 3130 450 {lab=vrect}
N 3250 180 3250 220 {lab=nu1}
N 3250 280 3250 320 {lab=nu2}
N 3250 380 3250 420 {lab=nu3}
N 2790 860 3110 860 {lab=gate}
N 3110 860 3250 860 {lab=gate}
N 3250 860 3250 480 {lab=gate}
N 0 0 1340 0 {lab=vrect}
N 1340 0 1780 0 {lab=vrect}
N 1780 0 2130 0 {lab=vrect}
N 2130 0 2420 0 {lab=vrect}
N 2420 0 2790 0 {lab=vrect}
N 2790 0 3130 0 {lab=vrect}
N 3130 0 3250 0 {lab=vrect}
N 0 1240 420 1240 {lab=vss}
N 420 1240 660 1240 {lab=vss}
N 660 1240 920 1240 {lab=vss}
N 920 1240 1780 1240 {lab=vss}
N 1780 1240 2180 1240 {lab=vss}
N 2180 1240 2420 1240 {lab=vss}
N 2420 1240 2790 1240 {lab=vss}
N 2790 1240 3110 1240 {lab=vss}
N 3110 1240 3290 1240 {lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 700 440 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1260 80 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 1400 150 0 1 {name=l4 lab=vbridge}
C {lab_pin.sym} 1060 240 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 1780 140 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1020 740 0 1 {name=l7 lab=vrect}
C {lab_pin.sym} 1420 740 0 0 {name=l8 lab=vrect}
C {lab_pin.sym} 1200 670 0 1 {name=l9 lab=vbridge}
C {lab_pin.sym} 1440 860 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 1520 910 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 1060 0 0 {name=l12 lab=na}
C {lab_pin.sym} 1140 1150 0 0 {name=l14 lab=n2}
C {lab_pin.sym} 1220 1000 0 1 {name=l13 lab=vrect}
C {lab_pin.sym} 1220 1210 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 2890 960 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2690 1080 0 0 {name=l16 lab=ibias}
C {lab_wire.sym} 920 150 0 0 {name=n1 sig_type=std_logic lab=vbridge}
C {lab_wire.sym} 820 740 0 0 {name=n2 sig_type=std_logic lab=na}
C {lab_wire.sym} 1680 740 0 0 {name=n3 sig_type=std_logic lab=nd}
C {lab_wire.sym} 1140 960 0 0 {name=n4 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1220 1105 0 0 {name=n5 sig_type=std_logic lab=nh}
C {lab_wire.sym} 1900 860 0 0 {name=n6 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2540 860 0 0 {name=n7 sig_type=std_logic lab=n2}
C {lab_wire.sym} 2790 1020 0 0 {name=n8 sig_type=std_logic lab=ns}
C {lab_wire.sym} 3250 200 0 0 {name=n9 sig_type=std_logic lab=nu1}
C {lab_wire.sym} 3250 300 0 0 {name=n10 sig_type=std_logic lab=nu2}
C {lab_wire.sym} 3250 400 0 0 {name=n11 sig_type=std_logic lab=nu3}
C {lab_wire.sym} 2910 860 0 0 {name=n12 sig_type=std_logic lab=gate}
