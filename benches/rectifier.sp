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
set cal_saves = ( v(coil_a) v(coil_b) v(vrect) v(x1.vbridge) v(x1.gate) v(level)
+ v(x1.na) v(x1.n1) v(x1.n2) v(x1.nu1) v(x1.nh)
+ @m.x1.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.x1.xma.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmup.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.x1.xmi1p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmi2p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.x1.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmhys.msky130_fd_pr__pfet_g5v0d10v5[id] )
.endc

.include benches/coupling.ctl

.control
set figure_prefix = ""
.endc

.include benches/rectifier_measure.ctl

* light load
* The whole circuit with no rail load draws about 10 uA from vrect, where the
* switch conducts for a shorter time at a smaller current than at 45 uA. The
* same field level is settled again at 10 uA with its own calibration, and
* its figures are printed with the prefix light_.
.control
let cal_aim = v(level)[0]
alterparam vrect_load_ua = 10
let cal_sink = 2*(10 + 3)*1e-6
set figure_prefix = "light_"
.endc

.include benches/coupling.ctl

.include benches/rectifier_measure.ctl

.control
quit 0
.endc

.end
