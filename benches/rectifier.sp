* rectifier testbench

.include spice/coil_model.spice

.param coil_peak=2.8 vrect_load_ua=45 kc=0.03

* reader drive and tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p

* device under test
x1 coil_a coil_b vrect ibias 0 rectifier

* bias reference stand-in, fed from vrect
* Both sinks fade out below about 0.5 V so that the zero-field operating
* point does not pull vrect below ground.
bbias vrect ibias i = 0.5e-6*(1 - exp(-max(v(vrect), 0)/0.1))

* load on vrect
bload vrect 0 i = {vrect_load_ua}*1e-6*(1 - exp(-max(v(vrect), 0)/0.1))

* conditions, readable from .control
vlevel level 0 {coil_peak}
vloadset loadset 0 {vrect_load_ua}

.control
set num_threads=1

* tank constants of the coil model
let beta = 1e-3/(4.7e-3*52.36)
let alpha = sqrt(1/4.7)*0.5/52.36
let gtank = 11.8e-6
let runs = 0
let miss = 1
let target = 0
let sink = 0
let kc = 0
let vpeak = 0
let rnow = 0
let rlast = 0
let vlast = 0

* guess the coupling from the load alone
op
let target = v(level)
let sink = 2*(v(loadset) + 1)*1e-6
let kc = (alpha - sqrt(alpha*alpha - 4*beta*target*(target*gtank + sink)))/(2*beta*target)
alterparam kc = $&kc
reset

* settle, then correct the coupling until the peak is within 0.5%
* The first correction takes the tank conductance as gtank. Later ones fit
* both the sink and the conductance to the last two runs, because the
* rectifier's own loss grows with the field.
while miss > 0.005
  if runs > 3
    echo "error: coupling calibration did not converge"
    quit 1
  end
  let runs = runs + 1
  * repeat the save list every run because reset drops it
  save v(coil_a) v(coil_b) v(vrect) v(x1.vbridge) v(level) @m.x1.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id]
  tran 20n 1.1m 0 20n
  let vab = v(coil_a) - v(coil_b)
  let vpeak = -1
  meas tran vpeak max vab from=1.0m to=1.1m > /dev/null
  if vpeak < 0
    echo "error: no coil peak found"
    quit 1
  end
  let miss = abs(vpeak/target - 1)
  echo "calibration run $&runs: kc = $&kc, coil peak $&vpeak V"
  if miss > 0.005
    let rnow = alpha*kc - beta*vpeak*kc*kc
    if runs > 1
      let gtank = (rnow - rlast)/(vpeak - vlast)
    end
    let sink = rnow - vpeak*gtank
    let rlast = rnow
    let vlast = vpeak
    let kc = (alpha - sqrt(alpha*alpha - 4*beta*target*(target*gtank + sink)))/(2*beta*target)
    alterparam kc = $&kc
    reset
  end
end

* split the switch current into its two directions
* The kit reports the magnitude of the channel current whichever way it
* flows, so the direction is taken from the voltage across the switch.
let vrmax = -1
let qforward = -1
let qreverse = -1
meas tran vrmax max v(vrect) from=1.02m to=1.1m > /dev/null
let iswitch = @m.x1.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id]
let iforward = iswitch*(v(x1.vbridge) gt v(vrect))
let ireverse = iswitch*(v(x1.vbridge) le v(vrect))
meas tran qforward integ iforward from=1.02m to=1.1m > /dev/null
meas tran qreverse integ ireverse from=1.02m to=1.1m > /dev/null
if vrmax < 0 or qforward <= 0 or qreverse < 0
  echo "error: a measurement found no event"
  quit 1
end

* report per cycle, over ten cycles
let drop = vpeak - vrmax
let qf = qforward/10*1e12
let qr = qreverse/10*1e12
let pct = 100*qreverse/qforward
echo "kc = $&kc"
echo "coil_peak_v = $&vpeak"
echo "drop_v = $&drop"
echo "forward_charge_pc = $&qf"
echo "reverse_charge_pc = $&qr"
echo "reverse_pct = $&pct"
quit 0
.endc

.end
