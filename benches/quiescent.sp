quiescent current from the rectified node with the logic idle

.param coil_peak=3.5 load_ua=0 kc=0.035
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=330p
vtarget target 0 {coil_peak}

* front end split at the rectified node, logic held in reset
xrectifier coil_a coil_b vrect_out ibias_rect 0 rectifier
vsense vrect_out vrect 0
xcore coil_a coil_b vrect vdd18 vref mod clk_carrier ibias_rect 0 ratedcoil_core
xlogic clk_carrier rst_n data mod clk_bit vdd18 0 tag_logic
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p
rrst rst_n 0 1k
rdata data 0 1k

.control
set num_threads=1

* tank constants of the coil model
let beta = 1e-3/(4.7e-3*52.36)
let alpha = sqrt(1/4.7)*0.5/52.36
let gtank = 11.8e-6

* first guess
op
let vtarg = v(target)
let csink = 2*20e-6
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

* settled current over whole cycles
alterparam kc = $k1
reset
save v(coil_a) v(coil_b) i(vsense)
tran 100n 1.2m 0 100n
let vab = v(coil_a) - v(coil_b)
meas tran settled max vab from=1.1m to=1.2m
meas tran current avg i(vsense) from=1.104m to=1.2m
let iq = 1e6*current
echo "coil_peak_v = $&settled"
echo "iq_ua = $&iq"
.endc
.end
