* Whole-circuit testbench circuit

.param coil_peak=3.5 load_ua=0 kc=0.035
.param trelease=0.844m tbit=256u
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p
vlevel level 0 {coil_peak}
vloadset loadset 0 {load_ua}

* front end
xdut coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0 ratedcoil_frontend

* reference through its source impedance
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p

* rail load, fading out below 0.2 V so it never drives the rail negative
bload vdd18 0 i = {load_ua*1u} * max(0, min(1, v(vdd18)/0.2))

* reset held low, then the pattern 1101 with its changes at mid-bit after the release
vrstsource rstsource 0 pwl(0 0 {trelease} 0 {trelease+20n} 1.8)
rrst rstsource rst_n 1k
vdatasource datasource 0 pwl(0 1.8 {trelease+2.5*tbit} 1.8 {trelease+2.5*tbit+20n} 0
+ {trelease+3.5*tbit} 0 {trelease+3.5*tbit+20n} 1.8)
rdata datasource data 1k
