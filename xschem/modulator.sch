v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=coil_a}
C {iopin.sym} -400 -340 0 1 {name=p2 lab=coil_b}
C {iopin.sym} -400 -440 0 1 {name=p3 lab=vrect}
C {ipin.sym} -400 20 0 0 {name=p4 lab=mod}
C {iopin.sym} -400 80 0 1 {name=p5 lab=vss}
T {Modulator} -420 -560 0 0 0.4 0.4 {}
T {not used in this cell} -380 -470 0 0 0.15 0.15 {}
T {Adaptive load, coil_a} -60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=Ra W=0.69 L=265 model=res_high_po spiceprefix=X mult=1}
T {0.69u/265u, 125k: over half the on-resistance, and low at fast_hot where the tank loss is high} 110 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 -250 0 0 {name=l1 lab=vss}
N 0 -300 0 -280 {lab=coil_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -150 0 0 {name=Mla L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u diode load: its threshold drop trims the weak end, and costs less of a larger swing and less when hot} 170 -160 0 0 0.15 0.15 {}
N 0 -220 0 -200 {lab=load_a}
N 0 -200 0 -180 {lab=load_a}
N -40 -150 -40 -200 {lab=load_a}
N -40 -200 0 -200 {lab=load_a}
N 0 -150 100 -150 {lab=vss}
C {lab_pin.sym} 100 -150 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -50 0 0 {name=Msa L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: about 3k at 1.8 V gate, near 1% of the branch} 170 -60 0 0 0.15 0.15 {}
N 0 -120 0 -80 {lab=switch_a}
N 0 -50 100 -50 {lab=vss}
C {lab_pin.sym} 100 -50 0 1 {name=l3 lab=vss}
N 0 -20 0 80 {lab=vss}
N -40 -50 -40 20 {lab=mod}
T {Adaptive load, coil_b} 640 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=Rb W=0.69 L=265 model=res_high_po spiceprefix=X mult=1}
T {0.69u/265u, 125k: over half the on-resistance, and low at fast_hot where the tank loss is high} 810 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 -250 0 0 {name=l4 lab=vss}
N 700 -340 700 -280 {lab=coil_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -150 0 0 {name=Mlb L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u diode load: its threshold drop trims the weak end, and costs less of a larger swing and less when hot} 870 -160 0 0 0.15 0.15 {}
N 700 -220 700 -200 {lab=load_b}
N 700 -200 700 -180 {lab=load_b}
N 660 -150 660 -200 {lab=load_b}
N 660 -200 700 -200 {lab=load_b}
N 700 -150 800 -150 {lab=vss}
C {lab_pin.sym} 800 -150 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -50 0 0 {name=Msb L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: about 3k at 1.8 V gate, near 1% of the branch} 870 -60 0 0 0.15 0.15 {}
N 700 -120 700 -80 {lab=switch_b}
N 700 -50 800 -50 {lab=vss}
C {lab_pin.sym} 800 -50 0 1 {name=l6 lab=vss}
N 700 -20 700 80 {lab=vss}
N 660 -50 660 20 {lab=mod}
N -400 -300 -200 -300 {lab=coil_a}
N -200 -300 0 -300 {lab=coil_a}
N -400 -340 -280 -340 {lab=coil_b}
N -280 -340 700 -340 {lab=coil_b}
N -400 20 -200 20 {lab=mod}
N -200 20 -40 20 {lab=mod}
N -40 20 660 20 {lab=mod}
N -400 80 -200 80 {lab=vss}
N -200 80 0 80 {lab=vss}
N 0 80 700 80 {lab=vss}
T {Wire loads} -330 -200 0 0 0.3 0.3 {}
C {capa.sym} -200 -270 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load, estimate"}
C {lab_pin.sym} -200 -240 0 1 {name=l7 lab=vss}
T {coil_a route} -150 -280 0 0 0.15 0.15 {}
C {capa.sym} -280 -370 2 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load, estimate"}
C {lab_pin.sym} -280 -400 0 1 {name=l8 lab=vss}
T {coil_b route} -250 -365 0 0 0.15 0.15 {}
C {capa.sym} -200 50 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load, estimate"}
T {mod route from the logic} -150 40 0 0 0.15 0.15 {}
C {lab_wire.sym} -40 -200 0 0 {name=n1 sig_type=std_logic lab=load_a}
C {lab_wire.sym} 660 -200 0 0 {name=n2 sig_type=std_logic lab=load_b}
C {lab_wire.sym} 0 -100 0 0 {name=n3 sig_type=std_logic lab=switch_a}
C {lab_wire.sym} 700 -100 0 0 {name=n4 sig_type=std_logic lab=switch_b}
