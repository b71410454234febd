modulation depth and on-conductance with the analog front end

.param coil_peak=3.5 load_ua=0 kc=0.035
.param tmod=1.1m
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=330p
vtarget target 0 {coil_peak}
vloadvalue loadvalue 0 {load_ua}

* analog front end, mod from the bench
xdut coil_a coil_b vrect vdd18 vref mod clk_carrier 0 ratedcoil_analog
cclock clk_carrier 0 10f
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p
bload vdd18 0 i = {load_ua*1u} * max(0, min(1, v(vdd18)/0.2))
vmodsource modsource 0 pwl(0 0 {tmod} 0 {tmod+20n} 1.8)
rmod modsource mod 1k

* modulator copy on buffered copies of the coil ends, for its current alone
ecopya copya 0 coil_a 0 1
ecopyb copyb 0 coil_b 0 1
ecopyr copyr 0 vrect 0 1
vsensea copya probea 0
vsenseb copyb probeb 0
xprobe probea probeb copyr mod 0 modulator

.control
set num_threads=1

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

* settle at the guess and correct once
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

* 1 ms settled field, then 1.1 ms modulated
alterparam kc = $k1
reset
save v(coil_a) v(coil_b) i(vsensea) i(vsenseb)
tran 100n 2.2m 0 100n
let vab = v(coil_a) - v(coil_b)
meas tran unmodulated max vab from=1.0m to=1.1m
meas tran modulated max vab from=2.1m to=2.2m
let power = v(coil_a)*i(vsensea) + v(coil_b)*i(vsenseb)
meas tran modulator_power avg power from=2.104m to=2.2m
let depth = 100*(1 - modulated/unmodulated)
let conductance = 1e6*2*modulator_power/(modulated*modulated)
echo "coil_peak_v = $&unmodulated"
echo "depth_pct = $&depth"
echo "on_conductance_us = $&conductance"
.endc
.end
