v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=coil_a}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=coil_b}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vrect}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd18}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=clk_carrier}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
T {clock_comparator: coil dividers, hysteretic comparator on vrect, inverters on vdd18} -400 -700 0 0 0.3 0.3 {}
T {coil dividers} -400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=coil_a}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=tap_a}
C {lab_pin.sym} -320 -300 0 0 {name=l3 lab=vss}
T {0.35u/500u: 500 kohm, 1.5 Mohm a side loads the tank by 0.7 uS} -210 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 -180 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -210 0 1 {name=l4 lab=tap_a}
C {lab_pin.sym} -300 -150 0 1 {name=l5 lab=div_a}
C {lab_pin.sym} -320 -180 0 0 {name=l6 lab=vss}
T {0.35u/500u: upper two thirds of the divider} -210 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 -60 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -90 0 1 {name=l7 lab=div_a}
C {lab_pin.sym} -300 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -320 -60 0 0 {name=l9 lab=vss}
T {0.35u/500u: lower third, same unit for ratio match} -210 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 70 0 1 {name=l10 lab=coil_b}
C {lab_pin.sym} -300 130 0 1 {name=l11 lab=tap_b}
C {lab_pin.sym} -320 100 0 0 {name=l12 lab=vss}
T {0.35u/500u: 500 kohm, matches R1} -210 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 220 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 190 0 1 {name=l13 lab=tap_b}
C {lab_pin.sym} -300 250 0 1 {name=l14 lab=div_b}
C {lab_pin.sym} -320 220 0 0 {name=l15 lab=vss}
T {0.35u/500u: matches R2} -210 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 340 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 310 0 1 {name=l16 lab=div_b}
C {lab_pin.sym} -300 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -320 340 0 0 {name=l18 lab=vss}
T {0.35u/500u: matches R3} -210 330 0 0 0.15 0.15 {}
T {bias from ibias} 400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -300 0 0 {name=M1 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=ibias}
C {lab_pin.sym} 480 -300 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 520 -270 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 -300 0 1 {name=l22 lab=vss}
T {2u/4u: 0.5 uA diode, long for matching} 590 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -180 0 0 {name=M2 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -210 0 1 {name=l23 lab=pbias}
C {lab_pin.sym} 480 -180 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 520 -150 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 -180 0 1 {name=l26 lab=vss}
T {2u/4u: copies 0.5 uA into M3} 590 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -60 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -90 0 1 {name=l27 lab=vrect}
C {lab_pin.sym} 480 -60 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 520 -30 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 520 -60 0 1 {name=l30 lab=vrect}
T {2u/4u: pmos reference, gate follows vrect} 590 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 60 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 30 0 1 {name=l31 lab=vrect}
C {lab_pin.sym} 480 60 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 520 90 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 520 60 0 1 {name=l34 lab=vrect}
T {4u/4u: 1 uA tail, twice M3} 590 50 0 0 0.15 0.15 {}
T {comparator} 1200 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1280 -300 0 0 {name=l36 lab=div_a}
C {lab_pin.sym} 1320 -270 0 1 {name=l37 lab=drain_a}
C {lab_pin.sym} 1320 -300 0 1 {name=l38 lab=tail}
T {4u/1u: pair near weak inversion, bulk on tail so it works with inputs at -0.07 V} 1390 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -180 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -210 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1280 -180 0 0 {name=l40 lab=div_b}
C {lab_pin.sym} 1320 -150 0 1 {name=l41 lab=drain_b}
C {lab_pin.sym} 1320 -180 0 1 {name=l42 lab=tail}
T {4u/1u: matches M5} 1390 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -60 0 0 {name=M7 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -90 0 1 {name=l43 lab=drain_a}
C {lab_pin.sym} 1280 -60 0 0 {name=l44 lab=drain_a}
C {lab_pin.sym} 1320 -30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1320 -60 0 1 {name=l46 lab=vss}
T {2u/4u: diode load, long for matching} 1390 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 1 {name=l47 lab=drain_b}
C {lab_pin.sym} 1280 60 0 0 {name=l48 lab=drain_b}
C {lab_pin.sym} 1320 90 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1320 60 0 1 {name=l50 lab=vss}
T {2u/4u: diode load} 1390 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 180 0 0 {name=M9 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 150 0 1 {name=l51 lab=drain_a}
C {lab_pin.sym} 1280 180 0 0 {name=l52 lab=drain_b}
C {lab_pin.sym} 1320 210 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 180 0 1 {name=l54 lab=vss}
T {4u/4u: cross-coupled, twice the diode, sets about 70 mV hysteresis} 1390 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=M10 L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 270 0 1 {name=l55 lab=drain_b}
C {lab_pin.sym} 1280 300 0 0 {name=l56 lab=drain_a}
C {lab_pin.sym} 1320 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l58 lab=vss}
T {4u/4u: matches M9} 1390 290 0 0 0.15 0.15 {}
T {output stage} 2000 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -300 0 0 {name=M11 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 1 {name=l59 lab=mirror}
C {lab_pin.sym} 2080 -300 0 0 {name=l60 lab=drain_b}
C {lab_pin.sym} 2120 -270 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l62 lab=vss}
T {2u/4u: copies the b side current} 2190 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -180 0 0 {name=M12 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -210 0 1 {name=l63 lab=vrect}
C {lab_pin.sym} 2080 -180 0 0 {name=l64 lab=mirror}
C {lab_pin.sym} 2120 -150 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 2120 -180 0 1 {name=l66 lab=vrect}
T {2u/1u: mirror diode} 2190 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -60 0 0 {name=M13 L=1 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -90 0 1 {name=l67 lab=vrect}
C {lab_pin.sym} 2080 -60 0 0 {name=l68 lab=mirror}
C {lab_pin.sym} 2120 -30 0 1 {name=l69 lab=cmp_out}
C {lab_pin.sym} 2120 -60 0 1 {name=l70 lab=vrect}
T {2u/1u: pulls cmp_out up to vrect} 2190 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 60 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 1 {name=l71 lab=cmp_out}
C {lab_pin.sym} 2080 60 0 0 {name=l72 lab=drain_a}
C {lab_pin.sym} 2120 90 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2120 60 0 1 {name=l74 lab=vss}
T {2u/4u: pulls cmp_out down from the a side} 2190 50 0 0 0.15 0.15 {}
T {inverters on vdd18} 2800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -300 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -330 0 1 {name=l75 lab=vdd18}
C {lab_pin.sym} 2880 -300 0 0 {name=l76 lab=cmp_out}
C {lab_pin.sym} 2920 -270 0 1 {name=l77 lab=clk_n}
C {lab_pin.sym} 2920 -300 0 1 {name=l78 lab=vdd18}
T {2u/0.5u: level shifter, gate swings 0 V to vrect, off above 1.8 V} 2990 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -180 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -210 0 1 {name=l79 lab=clk_n}
C {lab_pin.sym} 2880 -180 0 0 {name=l80 lab=cmp_out}
C {lab_pin.sym} 2920 -150 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2920 -180 0 1 {name=l82 lab=vss}
T {1u/0.5u: level shifter pull-down} 2990 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 -60 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 -90 0 1 {name=l83 lab=vdd18}
C {lab_pin.sym} 2880 -60 0 0 {name=l84 lab=clk_n}
C {lab_pin.sym} 2920 -30 0 1 {name=l85 lab=clk_carrier}
C {lab_pin.sym} 2920 -60 0 1 {name=l86 lab=vdd18}
T {2u/0.5u: buffer, sharpens the edge into 10 fF} 2990 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 60 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2920 30 0 1 {name=l87 lab=clk_carrier}
C {lab_pin.sym} 2880 60 0 0 {name=l88 lab=clk_n}
C {lab_pin.sym} 2920 90 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2920 60 0 1 {name=l90 lab=vss}
T {1u/0.5u: buffer pull-down} 2990 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 2000 270 0 1 {name=l91 lab=div_a}
C {lab_pin.sym} 2000 330 0 1 {name=l92 lab=vss}
T {5fF wire load, estimate} 2040 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 420 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 2000 390 0 1 {name=l93 lab=div_b}
C {lab_pin.sym} 2000 450 0 1 {name=l94 lab=vss}
T {5fF wire load, estimate} 2040 410 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 300 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2400 270 0 1 {name=l95 lab=cmp_out}
C {lab_pin.sym} 2400 330 0 1 {name=l96 lab=vss}
T {2fF wire load, estimate} 2440 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 420 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 2400 390 0 1 {name=l97 lab=clk_carrier}
C {lab_pin.sym} 2400 450 0 1 {name=l98 lab=vss}
T {5fF wire load, estimate} 2440 410 0 0 0.15 0.15 {}
