* bare bridge into the reservoir

* Scratch deck, run by hand from the project root:
*   ngspice -b benches/bridge_only.sp
* It shows why the bridge cannot feed the reservoir directly.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/coil_model.spice

.param coil_peak=3.5 load_ua=45 kc=0.03

* reader drive and tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p

* bridge, sized as in the rectifier cell
xmna coil_b coil_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
xmnb coil_a coil_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0
xmpa vbridge coil_b coil_a vbridge sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0
xmpb vbridge coil_a coil_b vbridge sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0

* current sense between the bridge and the reservoir
vsense vbridge vrect 0

* reservoir, as in the rectifier cell
xcres vrect 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=333 m=333

* load on vrect, fading out below about 0.5 V
bload vrect 0 i = {load_ua}*1e-6*(1 - exp(-max(v(vrect), 0)/0.1))

* conditions, readable from .control
vlevel level 0 {coil_peak}
vloadset loadset 0 {load_ua}

.control
set num_threads=1

* tank constants of the coil model
let beta = 1e-3/(4.7e-3*52.36)
let alpha = sqrt(1/4.7)*0.5/52.36
let target = 0
let load = 0
let vpeak = 0
let kbest = 0
let vbest = 0

* find the strongest field the drive can give
op
let target = v(level)
let load = v(loadset)
foreach ktry 0.05 0.1 0.15 0.2 0.25 0.3
  alterparam kc = $ktry
  reset
  save v(coil_a) v(coil_b)
  tran 20n 1.1m 0 20n
  let vab = v(coil_a) - v(coil_b)
  meas tran vpeak max vab from=1.0m to=1.1m > /dev/null
  echo "coupling $ktry: coil peak $&vpeak V"
  if vpeak > vbest
    let vbest = vpeak
    let kbest = $ktry
  end
end

* aim at the field level, or else at the strongest field
* With the reservoir on the bridge the tank may never reach the level with the
* fixed reader drive. The sink's first guess then puts the tank law's coupling
* at the strongest one, so the first settle repeats that run.
let cal_gtank = 11.8e-6
if target < 0.99*vbest
  let cal_aim = target
  let cal_sink = 2*(load + 1)*1e-6
else
  echo "target coil peak out of reach, taking the strongest field"
  let cal_aim = vbest
  let cal_sink = alpha*kbest - vbest*(cal_gtank + beta*kbest*kbest)
end
set cal_step = 20n
set cal_stop = 1.1m
set cal_end = 1.1m
set cal_saves = ( v(coil_a) v(coil_b) v(vrect) v(level) vsense#branch )
.endc

.include benches/coupling.ctl

.control
* settled peak
let vab = v(coil_a) - v(coil_b)
let settled = -1
meas tran settled max vab from=1.0m to=1.1m > /dev/null

* split the bridge current into its two directions
let isense = vsense#branch
let iforward = (abs(isense) + isense)/2
let ireverse = (abs(isense) - isense)/2
let qforward = -1
let qreverse = -1
let vrmax = -1
let vrmin = -1
meas tran qforward integ iforward from=1.02m to=1.1m > /dev/null
meas tran qreverse integ ireverse from=1.02m to=1.1m > /dev/null
meas tran vrmax max v(vrect) from=1.02m to=1.1m > /dev/null
meas tran vrmin min v(vrect) from=1.02m to=1.1m > /dev/null
if settled < 0 or qforward <= 0 or qreverse < 0 or vrmax < 0
  echo "error: a measurement found no event"
  quit 1
end

* report per cycle, over ten cycles
let qf = qforward/10*1e12
let qr = qreverse/10*1e12
let pct = 100*qreverse/qforward
echo "kc = $&kc"
echo "coil_peak_v = $&settled"
echo "vrect_max_v = $&vrmax"
echo "vrect_min_v = $&vrmin"
echo "forward_charge_pc = $&qf"
echo "reverse_charge_pc = $&qr"
echo "reverse_pct = $&pct"
quit 0
.endc

.end
