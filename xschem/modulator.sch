v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=coil_a}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=coil_b}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vrect}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=mod}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Ra W=0.69 L=265 model=res_high_po spiceprefix=X mult=1}
T {0.69u/265u, 125k: over half the on-resistance, and low at fast_hot where the tank loss is high} 40 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=coil_a}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=load_a}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Mla L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u diode load: its threshold drop trims the weak end, and costs less of a larger swing and less when hot} 40 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=load_a}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=load_a}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=switch_a}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=Msa L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: about 3k at 1.8 V gate, near 1% of the branch} 40 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l8 lab=switch_a}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=mod}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=Rb W=0.69 L=265 model=res_high_po spiceprefix=X mult=1}
T {0.69u/265u, 125k: over half the on-resistance, and low at fast_hot where the tank loss is high} 540 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -30 0 1 {name=l12 lab=coil_b}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=load_b}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=Mlb L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4u/1u diode load: its threshold drop trims the weak end, and costs less of a larger swing and less when hot} 540 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 120 0 1 {name=l15 lab=load_b}
C {lab_pin.sym} 480 150 0 0 {name=l16 lab=load_b}
C {lab_pin.sym} 520 180 0 1 {name=l17 lab=switch_b}
C {lab_pin.sym} 520 150 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=Msb L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2u/0.5u: about 3k at 1.8 V gate, near 1% of the branch} 540 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=switch_b}
C {lab_pin.sym} 480 300 0 0 {name=l20 lab=mod}
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vss}
C {capa.sym} 1000 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load, estimate"}
T {mod route from the logic} 1040 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l23 lab=mod}
C {lab_pin.sym} 1000 30 0 1 {name=l24 lab=vss}
C {capa.sym} 1000 150 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire load, estimate"}
T {coil_a route} 1040 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 120 0 1 {name=l25 lab=coil_a}
C {lab_pin.sym} 1000 180 0 1 {name=l26 lab=vss}
C {capa.sym} 1000 300 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load, estimate"}
T {coil_b route} 1040 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 270 0 1 {name=l27 lab=coil_b}
C {lab_pin.sym} 1000 330 0 1 {name=l28 lab=vss}
