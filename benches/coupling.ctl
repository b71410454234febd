* Coupling calibration
*
* Included by every coil-driven testbench after a .control block that sets
*   cal_aim    settled coil peak to land on (V), within 0.3%
*   cal_sink   first guess of twice the current drawn from the tank (A)
*   cal_gtank  first guess of the tank's conductance, coil and IP (S)
*   cal_step   time step and step limit of the settle
*   cal_stop   end of the settle; the peak is read over its last 100 us
*   cal_end    end of the transient, at or after cal_stop
*   cal_saves  vectors to save
* It leaves kc set and the transient paused at cal_stop (or finished there).

.control

* move to the constants plot
* A vector made while an analysis plot is current, as after an op that reads
* the field level, drops out of sight once the first settle makes its own plot.
* The settings are copied into the constants plot, where the loop keeps its own.
set cal_aim_value = $&cal_aim
set cal_sink_value = $&cal_sink
set cal_gtank_value = $&cal_gtank
setplot const
let cal_aim = $cal_aim_value
let cal_sink = $cal_sink_value
let cal_gtank = $cal_gtank_value

* tank law of the coil model, V (gtank + beta k^2) = c k - sink,
* with beta = Q1/(w L2) and c = drive/R1 sqrt(L1/L2) from the fixture
let beta = 1e-3/(4.7e-3*52.36)
let c_tank = sqrt(1/4.7)*0.5/52.36
let sink = cal_sink
let cal_runs = 0
let cal_miss = 1
let kc = 0
let klast = 0
let alast = 0
let vpeak = 0
let apeak = 0
let knext = 0
let root = 0
let cal_from = $cal_stop - 100u

* first guess from the law
let root = c_tank*c_tank - 4*beta*cal_aim*(cal_aim*cal_gtank + sink)
if root < 0
  echo "error: the tank law has no coupling for the aim"
  quit 1
end
let kc = (c_tank - sqrt(root))/(2*beta*cal_aim)
alterparam kc = $&kc
reset

* settle and correct the coupling until the peak lands
* The first correction fits the sink with the fixture's c, later ones fit
* both c and the sink to the last two settles.
while cal_miss > 0.003
  if cal_runs > 7
    echo "error: coupling calibration did not converge"
    quit 1
  end
  let cal_runs = cal_runs + 1
  save $cal_saves
  stop when time > $cal_stop
  tran $cal_step $cal_end 0 $cal_step
  let vab = v(coil_a) - v(coil_b)
  let vpeak = -1
  meas tran vpeak max vab from=$&cal_from to=$cal_stop > /dev/null
  if vpeak < 0
    echo "error: no coil peak found"
    quit 1
  end
  let cal_miss = abs(vpeak/cal_aim - 1)
  echo "calibration run $&cal_runs: kc = $&kc, coil peak $&vpeak V, aim $&cal_aim V"
  if cal_miss > 0.003
    let apeak = vpeak*(cal_gtank + beta*kc*kc)
    if cal_runs > 1
      let c_tank = (apeak - alast)/(kc - klast)
    end
    let sink = c_tank*kc - apeak
    echo "calibration run $&cal_runs: sink fitted as $&sink A"
    let klast = kc
    let alast = apeak
    let root = c_tank*c_tank - 4*beta*cal_aim*(cal_aim*cal_gtank + sink)
    if root < 0 or c_tank <= 0
      echo "error: the tank law has no coupling for the aim"
      quit 1
    end
    let knext = (c_tank - sqrt(root))/(2*beta*cal_aim)
    let kc = min(max(knext, 0.5*kc), 2*kc)
    delete all
    alterparam kc = $&kc
    reset
  end
end
delete all
.endc
