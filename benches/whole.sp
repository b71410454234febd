ratedcoil_frontend whole circuit from zero field

.param coil_peak=3.5 load_ua=0 kc=0.035
.param trelease=1.1m tbit=256u
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=330p
vtarget target 0 {coil_peak}
vloadvalue loadvalue 0 {load_ua}

* front end
xdut coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0 ratedcoil_frontend

* reference through its source impedance
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p

* rail load, fading out below 0.2 V so it never drives the rail negative
bload vdd18 0 i = {load_ua*1u} * max(0, min(1, v(vdd18)/0.2))

* reset held through the settle, then the pattern 1101 with changes at mid-bit
vrstsource rstsource 0 pwl(0 0 {trelease} 0 {trelease+20n} 1.8)
rrst rstsource rst_n 1k
vdatasource datasource 0 pwl(0 1.8 {trelease+2.5*tbit} 1.8 {trelease+2.5*tbit+20n} 0
+ {trelease+3.5*tbit} 0 {trelease+3.5*tbit+20n} 1.8)
rdata datasource data 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank constants of the coil model
let beta = 1e-3/(4.7e-3*52.36)
let alpha = sqrt(1/4.7)*0.5/52.36
let gtank = 11.8e-6

* first guess from the load
op
let vtarg = v(target)
let csink = 2*(20e-6 + 1e-6*v(loadvalue))
let k0 = (alpha - sqrt(alpha*alpha - 4*beta*vtarg*(vtarg*gtank + csink)))/(2*beta*vtarg)
set k0 = $&k0
set vtarg = $&vtarg

* settle at the guess
alterparam kc = $k0
reset
save v(coil_a) v(coil_b)
tran 100n 1.1m 0 100n
let vab = v(coil_a) - v(coil_b)
meas tran vpk0 max vab from=1.0m to=1.1m
let csink = alpha*$k0 - vpk0*(gtank + beta*$k0*$k0)
let k1 = (alpha - sqrt(alpha*alpha - 4*beta*$vtarg*($vtarg*gtank + csink)))/(2*beta*$vtarg)
set k1 = $&k1
echo "coupling_k = $k1"

* measured run from zero field
alterparam kc = $k1
reset
save v(coil_a) v(coil_b) v(reader) v(vrect) v(vdd18) v(clk_carrier) v(xdut.mod) v(rst_n) v(data)
tran 100n 2.4m 0 100n
wrdata whole.dat v(coil_a) v(coil_b) v(reader) v(vrect) v(vdd18) v(clk_carrier) v(xdut.mod) v(rst_n) v(data)
.endc
.end
