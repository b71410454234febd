quiescent current from the rectified node with the logic idle

.param coil_peak=3.5 kc=0.035
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p
vlevel level 0 {coil_peak}
vloadset loadset 0 0

* front end with the logic held in reset
xdut coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0 ratedcoil_frontend
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p
rrst rst_n 0 1k
rdata data 0 1k


.control
set num_threads=1

* aim at the field level, with the front end's own conductance and current
* (about 13.3 uS, and 8.3 uA plus 1.13 times the rail load, at tt) for the
* first guess
op
let cal_aim = v(level)
let cal_sink = 2*(8.3 + 1.13*v(loadset))*1e-6
let cal_gtank = 13.3e-6
set cal_step = 100n
set cal_stop = 1.1m
set cal_end = 1.2m
set cal_saves = ( v(coil_a) v(coil_b) v(vrect) v(xdut.xanalog.xrectifier.vbridge) @m.xdut.xanalog.xrectifier.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id] )
.endc

.include benches/coupling.ctl

.control
echo "coupling_k = $&kc"
resume

* settled peak and the mean current through the blocking switch over twelve whole cycles
* Every consumer on vrect, the blocking comparator included, is fed through
* that switch. The kit reports the magnitude of the channel current, so its
* direction is taken from the voltage across the switch.
let vab = v(coil_a) - v(coil_b)
let settled = -1
let current = -1
let iswitch = @m.xdut.xanalog.xrectifier.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id]
let forward = v(xdut.xanalog.xrectifier.vbridge) gt v(vrect)
let isigned = iswitch*(2*forward - 1)
meas tran settled max vab from=1.1m to=1.2m > /dev/null
meas tran current avg isigned from=1.104m to=1.2m > /dev/null
if settled <= 0 or current <= 0
  echo "error: a measurement found no event"
  quit 1
end
let iq = 1e6*current
echo "coil_peak_v = $&settled"
echo "iq_ua = $&iq"
.endc
.end
