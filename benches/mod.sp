modulation depth and on-conductance with the analog front end

.param coil_peak=3.5 load_ua=0 kc=0.035
.param tmod=500u tend=1.2m
.csparam tmod={tmod} tend={tend}
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil primed reader coil_a coil_b coil_model kc={kc} ctune=344p
vlevel level 0 {coil_peak}
vloadset loadset 0 {load_ua}

* start both tanks at the aimed peak
* At a whole carrier period the settled reader capacitor holds its peak voltage
* and the tag coil its peak current, both negative, while the reader current and
* the coil voltage pass close to zero. The two sources hold that state through the
* operating point and fall to zero in 10 ns, so the front end starts biased, as
* uic would not give. vrect starts at the coil peak less the rectifier's drop
* and half the ripple, which grows with the load.
vprime primed drive pwl(0 {-(0.5 - kc*coil_peak*sqrt(1/4.7))*785.4/52.36} 10n 0)
iprime coil_a coil_b pwl(0 {coil_peak/(785398*4.7m)} 10n 0)
.ic v(vrect)={coil_peak - 0.09 - 0.004*load_ua} v(vdd18)=1.8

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

* aim at the field level, with the front end's own conductance and current
* (about 13.3 uS, and 8.3 uA plus 1.13 times the rail load, at tt) for the
* first guess
op
let cal_aim = v(level)
let cal_sink = 2*(8.3 + 1.13*v(loadset))*1e-6
let cal_gtank = 13.3e-6
set cal_step = 100n
set cal_stop = $&tmod
set cal_end = $&tend
set cal_saves = ( v(coil_a) v(coil_b) i(vsensea) i(vsenseb) )
.endc

.include benches/coupling.ctl

.control
* reflected conductance of the reader, k^2 Q1/(w L2)
let reflected = 1e6*kc*kc*1e-3/(4.7e-3*52.36)
echo "coupling_k = $&kc"
echo "reflected_us = $&reflected"
resume

* settled peaks before and after the switch, power over twelve whole cycles
let vab = v(coil_a) - v(coil_b)
let unmodulated = -1
let modulated = -1
let modulator_power = -1
let settle_from = tmod - 100u
let mod_from = tend - 100u
let power_from = tend - 96u
meas tran unmodulated max vab from=$&settle_from to=$&tmod > /dev/null
meas tran modulated max vab from=$&mod_from to=$&tend > /dev/null
let power = v(coil_a)*i(vsensea) + v(coil_b)*i(vsenseb)
meas tran modulator_power avg power from=$&power_from to=$&tend > /dev/null
if unmodulated <= 0 or modulated <= 0 or modulator_power <= 0
  echo "error: a measurement found no event"
  quit 1
end
let depth = 100*(1 - modulated/unmodulated)
let conductance = 1e6*2*modulator_power/(modulated*modulated)
echo "coil_peak_v = $&unmodulated"
echo "depth_pct = $&depth"
echo "on_conductance_us = $&conductance"
.endc
.end
