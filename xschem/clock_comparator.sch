v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -370 0 0 {name=p1 lab=coil_a}
C {ipin.sym} 0 20 0 0 {name=p2 lab=coil_b}
C {iopin.sym} 1250 -600 0 1 {name=p3 lab=vrect}
C {iopin.sym} 3650 -600 0 1 {name=p4 lab=vdd18}
C {ipin.sym} 0 -420 0 0 {name=p5 lab=ibias}
C {opin.sym} 4700 0 0 0 {name=p6 lab=clk_carrier}
C {iopin.sym} 260 400 0 1 {name=p7 lab=vss}
T {Clock comparator} 0 -820 0 0 0.4 0.4 {}
T {Coil dividers} 120 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: 500 kohm, 1.5 Mohm a side loads the tank by 0.7 uS} 410 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: upper two thirds of the divider} 410 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: lower third, same unit for ratio match} 410 -110 0 0 0.15 0.15 {}
N 0 -370 300 -370 {lab=coil_a}
N 300 -370 300 -330 {lab=coil_a}
N 300 -270 300 -230 {lab=tap_a}
N 300 -170 300 -130 {lab=div_a}
N 300 -70 300 -30 {lab=vss}
N 260 -30 300 -30 {lab=vss}
N 280 -300 260 -300 {lab=vss}
N 280 -200 260 -200 {lab=vss}
N 280 -100 260 -100 {lab=vss}
N 260 -300 260 -30 {lab=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 80 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: 500 kohm, matches R1} 410 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 180 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: matches R2} 410 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 280 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
T {0.35u/500u: matches R3} 410 270 0 0 0.15 0.15 {}
N 0 20 300 20 {lab=coil_b}
N 300 20 300 50 {lab=coil_b}
N 300 110 300 150 {lab=tap_b}
N 300 210 300 250 {lab=div_b}
N 300 310 300 400 {lab=vss}
N 280 80 260 80 {lab=vss}
N 280 180 260 180 {lab=vss}
N 280 280 260 280 {lab=vss}
N 260 80 260 400 {lab=vss}
C {devices/capa.sym} 800 -60 0 0 {name=Cw1 m=1 value=5f}
T {5fF wire load, estimate} 860 -65 0 0 0.15 0.15 {}
N 800 -150 800 -90 {lab=div_a}
N 800 -30 800 0 {lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l2 lab=vss}
C {devices/capa.sym} 800 300 0 0 {name=Cw2 m=1 value=5f}
T {5fF wire load, estimate} 860 295 0 0 0.15 0.15 {}
N 800 230 800 270 {lab=div_b}
N 800 330 800 400 {lab=vss}
T {Bias from ibias} 880 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -330 0 1 {name=M1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: 0.5 uA diode, long for matching} 885 -340 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -330 0 0 {name=M2 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: copies 0.5 uA into M3} 1390 -340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -500 0 1 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: pmos reference, gate follows vrect} 1205 -510 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2070 -500 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/4u: 1 uA tail, twice M3} 2180 -510 0 0 0.15 0.15 {}
N 0 -420 980 -420 {lab=ibias}
N 980 -420 980 -360 {lab=ibias}
N 1020 -330 1260 -330 {lab=ibias}
N 1060 -330 1060 -390 {lab=ibias}
N 1060 -390 980 -390 {lab=ibias}
N 980 -330 980 -300 {lab=vss}
N 980 -300 980 -270 {lab=vss}
N 1300 -330 1300 -300 {lab=vss}
N 1300 -300 1300 -270 {lab=vss}
N 980 -270 1300 -270 {lab=vss}
C {lab_pin.sym} 980 -270 0 0 {name=l3 lab=vss}
N 1300 -470 1300 -360 {lab=pbias}
N 1340 -500 2050 -500 {lab=pbias}
N 1300 -440 1380 -440 {lab=pbias}
N 1380 -440 1380 -500 {lab=pbias}
N 1300 -500 1300 -530 {lab=vrect}
N 1300 -530 1300 -600 {lab=vrect}
N 2090 -500 2090 -530 {lab=vrect}
N 2090 -530 2090 -600 {lab=vrect}
T {Input pair} 1500 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -150 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u: pair near weak inversion, bulk on tail so it works with inputs at -0.07 V} 1670 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -150 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u: matches M5} 2690 -160 0 0 0.15 0.15 {}
N 1580 -150 1580 -180 {lab=tail}
N 1580 -180 1580 -220 {lab=tail}
N 2600 -150 2600 -180 {lab=tail}
N 2600 -180 2600 -220 {lab=tail}
N 1580 -220 2600 -220 {lab=tail}
N 2090 -470 2090 -220 {lab=tail}
N 300 -150 1540 -150 {lab=div_a}
N 300 230 1460 230 {lab=div_b}
N 1460 230 1460 -100 {lab=div_b}
N 1460 -100 2540 -100 {lab=div_b}
N 2540 -100 2540 -150 {lab=div_b}
N 2540 -150 2560 -150 {lab=div_b}
T {Hysteresis loads} 1500 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 150 0 0 {name=M7 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: diode load, long for matching} 1670 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 150 0 0 {name=M9 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/4u: cross-coupled, twice the diode, sets about 70 mV hysteresis} 1970 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 150 0 0 {name=M10 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/4u: matches M9} 2390 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 150 0 1 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: diode load} 2680 165 0 0 0.15 0.15 {}
N 1580 -120 1580 120 {lab=drain_a}
N 2600 -120 2600 120 {lab=drain_b}
N 1540 150 1520 150 {lab=drain_a}
N 1520 150 1520 90 {lab=drain_a}
N 1520 90 1580 90 {lab=drain_a}
N 1880 120 1880 70 {lab=drain_a}
N 1880 70 1580 70 {lab=drain_a}
N 2300 120 2300 50 {lab=drain_b}
N 2300 70 2600 70 {lab=drain_b}
N 1840 150 1820 150 {lab=drain_b}
N 1820 150 1820 50 {lab=drain_b}
N 1820 50 2300 50 {lab=drain_b}
N 2260 150 2240 150 {lab=drain_a}
N 2240 150 2240 90 {lab=drain_a}
N 2240 90 1880 90 {lab=drain_a}
N 1580 150 1580 180 {lab=vss}
N 1580 180 1580 400 {lab=vss}
N 2600 150 2600 180 {lab=vss}
N 2600 180 2600 400 {lab=vss}
N 1880 150 1880 180 {lab=vss}
N 1880 180 1880 400 {lab=vss}
N 2300 150 2300 180 {lab=vss}
N 2300 180 2300 400 {lab=vss}
T {Output stage} 2800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2960 -500 0 1 {name=M12 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: mirror diode} 2845 -510 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -500 0 0 {name=M13 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/1u: pulls cmp_out up to vrect} 3370 -510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 150 0 0 {name=M11 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: copies the b side current} 3030 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 150 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/4u: pulls cmp_out down from the a side} 3370 140 0 0 0.15 0.15 {}
N 2640 150 2900 150 {lab=drain_b}
N 2670 150 2670 90 {lab=drain_b}
N 2670 90 2600 90 {lab=drain_b}
N 2940 -470 2940 120 {lab=mirror}
N 2980 -500 3240 -500 {lab=mirror}
N 2940 -440 3020 -440 {lab=mirror}
N 3020 -440 3020 -500 {lab=mirror}
N 3280 -470 3280 120 {lab=cmp_out}
N 1580 -60 3200 -60 {lab=drain_a}
N 3200 -60 3200 150 {lab=drain_a}
N 3200 150 3240 150 {lab=drain_a}
N 2940 -500 2940 -530 {lab=vrect}
N 2940 -530 2940 -600 {lab=vrect}
N 3280 -500 3280 -530 {lab=vrect}
N 3280 -530 3280 -600 {lab=vrect}
N 2940 150 2940 180 {lab=vss}
N 2940 180 2940 400 {lab=vss}
N 3280 150 3280 180 {lab=vss}
N 3280 180 3280 400 {lab=vss}
N 1250 -600 3280 -600 {lab=vrect}
T {Inverters on vdd18} 3590 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -80 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: level shifter, gate swings 0 V to vrect, off above 1.8 V} 3910 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 80 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/0.5u: level shifter pull-down} 3910 70 0 0 0.15 0.15 {}
N 3780 -80 3760 -80 {lab=cmp_out}
N 3760 -80 3760 80 {lab=cmp_out}
N 3760 80 3780 80 {lab=cmp_out}
N 3820 -50 3820 50 {lab=clk_n}
N 3820 -80 3820 -110 {lab=vdd18}
N 3820 -110 3820 -600 {lab=vdd18}
N 3820 80 3820 110 {lab=vss}
N 3820 110 3820 400 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4220 -80 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: buffer, sharpens the edge into 10 fF} 4330 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 80 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1u/0.5u: buffer pull-down} 4330 70 0 0 0.15 0.15 {}
N 4200 -80 4180 -80 {lab=clk_n}
N 4180 -80 4180 80 {lab=clk_n}
N 4180 80 4200 80 {lab=clk_n}
N 4240 -50 4240 50 {lab=clk_carrier}
N 4240 -80 4240 -110 {lab=vdd18}
N 4240 -110 4240 -600 {lab=vdd18}
N 4240 80 4240 110 {lab=vss}
N 4240 110 4240 400 {lab=vss}
N 3280 0 3760 0 {lab=cmp_out}
N 3820 0 4180 0 {lab=clk_n}
N 4240 0 4700 0 {lab=clk_carrier}
C {devices/capa.sym} 3560 100 0 0 {name=Cw3 m=1 value=2f}
T {2fF wire load, estimate} 3620 95 0 0 0.15 0.15 {}
N 3560 0 3560 70 {lab=cmp_out}
N 3560 130 3560 400 {lab=vss}
C {devices/capa.sym} 4560 100 0 0 {name=Cw4 m=1 value=5f}
T {5fF wire load, estimate} 4620 95 0 0 0.15 0.15 {}
N 4560 0 4560 70 {lab=clk_carrier}
N 4560 130 4560 400 {lab=vss}
N 3650 -600 4240 -600 {lab=vdd18}
N 260 400 4560 400 {lab=vss}
C {lab_wire.sym} 4000 0 0 0 {name=n1 sig_type=std_logic lab=clk_n}
C {lab_wire.sym} 3520 0 0 0 {name=n2 sig_type=std_logic lab=cmp_out}
C {lab_wire.sym} 920 -150 0 0 {name=n3 sig_type=std_logic lab=div_a}
C {lab_wire.sym} 880 230 0 0 {name=n4 sig_type=std_logic lab=div_b}
C {lab_wire.sym} 2390 -60 0 0 {name=n5 sig_type=std_logic lab=drain_a}
C {lab_wire.sym} 2060 50 0 0 {name=n6 sig_type=std_logic lab=drain_b}
C {lab_wire.sym} 3110 -500 0 0 {name=n7 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 1690 -500 0 0 {name=n8 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 2090 -220 0 0 {name=n9 sig_type=std_logic lab=tail}
C {lab_wire.sym} 300 -250 0 0 {name=n10 sig_type=std_logic lab=tap_a}
C {lab_wire.sym} 300 130 0 0 {name=n11 sig_type=std_logic lab=tap_b}
