* rectifier testbench

.include spice/coil_model.spice

.param coil_peak=2.8 vrect_load_ua=45 kc=0.03

* reader drive and tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p

* device under test
x1 coil_a coil_b vrect ibias 0 rectifier

* bias reference from vrect, its other outputs on diode-connected mirror inputs
xbias vrect 0 ibias_reg ibias_clk ibias bias_reference
xreg ibias_reg ibias_reg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4

* load on vrect
bload vrect 0 i = {vrect_load_ua}*1e-6*(1 - exp(-max(v(vrect), 0)/0.1))

* conditions, readable from .control
vlevel level 0 {coil_peak}
vloadset loadset 0 {vrect_load_ua}

.control
set num_threads=1

* aim at the field level, with the first guess from the load and the bias
op
let cal_aim = v(level)
let cal_sink = 2*(v(loadset) + 3)*1e-6
let cal_gtank = 11.8e-6
set cal_step = 20n
set cal_stop = 1.1m
set cal_end = 1.1m
set cal_saves = ( v(coil_a) v(coil_b) v(vrect) v(x1.vbridge) v(level) @m.x1.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id] )
.endc

.include benches/coupling.ctl

.control
* settled peak
let vab = v(coil_a) - v(coil_b)
let settled = -1
meas tran settled max vab from=1.0m to=1.1m > /dev/null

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
if settled < 0 or vrmax < 0 or qforward <= 0 or qreverse < 0
  echo "error: a measurement found no event"
  quit 1
end

* report per cycle, over ten cycles
let drop = settled - vrmax
let qf = qforward/10*1e12
let qr = qreverse/10*1e12
let pct = 100*qreverse/qforward
echo "kc = $&kc"
echo "coil_peak_v = $&settled"
echo "drop_v = $&drop"
echo "forward_charge_pc = $&qf"
echo "reverse_charge_pc = $&qr"
echo "reverse_pct = $&pct"
quit 0
.endc

.end
