clock extraction on the coil model and the analog front end

.param coil_peak=3.5 kc=0.035 load_ua=0
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil primed reader coil_a coil_b coil_model kc={kc} ctune=344p
vlevel level 0 {coil_peak}
btemperature temperature 0 v = temper

* start both tanks at the aimed peak, as the modulation bench does
vprime primed drive pwl(0 {-(0.5 - kc*coil_peak*sqrt(1/4.7))*785.4/52.36} 10n 0)
iprime coil_a coil_b pwl(0 {coil_peak/(785398*4.7m)} 10n 0)
.ic v(vrect)={coil_peak - 0.09} v(vdd18)=1.8

* analog front end, reference through its source impedance
xdut coil_a coil_b vrect vdd18 vref mod clk_carrier 0 ratedcoil_analog
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p

* toggle mod every 64 us, half the Manchester half-bit, from 40 us on
vmodsource modsource 0 pulse(0 1.8 40u 20n 20n 64u 128u)
rmod modsource mod 1k

* load clk_carrier with the logic's clock buffer and its eight flip-flop clock pins
xbuffer clk_carrier 0 0 vdd18 vdd18 clk_tree sky130_fd_sc_hd__clkbuf_2
ctree clk_tree 0 14.3f

* second comparator with its own reference on bench supplies, inputs ramped slowly
vsupply supply 0 3.5
rsupply supply vrect_ramp 100
creservoir vrect_ramp 0 500p
vrail rail_source 0 1.8
rrail rail_source rail_ramp 10
crail rail_ramp 0 100p
xbias_ramp vrect_ramp 0 ibias_reg_ramp ibias_ramp ibias_rect_ramp bias_reference
xreg_ramp ibias_reg_ramp ibias_reg_ramp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect_ramp ibias_rect_ramp ibias_rect_ramp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
vramp_a ramp_a 0 pwl(0 -0.45 20u -0.45 140u 0.45 160u 0.45 280u -0.45 300u -0.45)
vramp_b ramp_b 0 pwl(0 0.45 20u 0.45 140u -0.45 160u -0.45 280u 0.45 300u 0.45)
rramp_a ramp_a hys_a 1k
rramp_b ramp_b hys_b 1k
xramp hys_a hys_b vrect_ramp rail_ramp ibias_ramp hys_clk 0 clock_comparator
xbuffer_ramp hys_clk 0 0 rail_ramp rail_ramp hys_tree sky130_fd_sc_hd__clkbuf_2
ctree_ramp hys_tree 0 14.3f

.control
set num_threads=1

* coupling from the tank law with the front end's current at this temperature
* The coupling is solved once from V (gtank + beta k^2) = c k - sink, with no
* settle, taking the currents that the whole bench's calibration found at -40,
* 27 and 85 C. The primed peak then lands within 0.5% of the aim at every
* corner (3.48 V to 3.52 V, and 4.99 V to 5.00 V), which coil_peak_v reports.
op
let celsius = v(temperature)
let aim = v(level)
let fraction = (celsius + 40)/67
let quiescent = 6.8 + fraction*1.55
let rise = -1.5 + fraction*1.5
if celsius > 27
  let fraction = (celsius - 27)/58
  let quiescent = 8.35 + fraction*5.05
  let rise = fraction*3.4
end
let sink = 2*(quiescent + (aim - 3.5)/1.5*rise)*1e-6
let beta = 1e-3/(4.7e-3*52.36)
let c_tank = sqrt(1/4.7)*0.5/52.36
let root = c_tank*c_tank - 4*beta*aim*(aim*13.3e-6 + sink)
if root < 0
  echo "error: the tank law has no coupling for the aim"
  quit 1
end
let kc = (c_tank - sqrt(root))/(2*beta*aim)
echo "coupling_k = $&kc"
alterparam kc = $&kc
reset

save coil_a coil_b clk_carrier mod hys_clk xramp.div_a xramp.div_b
* limit the step to 10 ns because ngspice otherwise steps over a whole clock edge
tran 10n 300u 0 10n
echo "clock: transient done, counting edges"

* primed coil peak before mod first switches on, and late in the first mod pulse
let vab = v(coil_a) - v(coil_b)
let settled = -1
let modulated = -1
meas tran settled max vab from=12u to=40u > /dev/null
meas tran modulated max vab from=80u to=104u > /dev/null

* anchor the carrier cycles on a rising zero crossing of the coil
let period = 8u
let anchor = -1
meas tran anchor when vab=0 rise=1 from=12u > /dev/null
if settled < 0 or modulated < 0 or anchor < 0
  echo "error: a measurement found no event"
  quit 1
end

* find rising and falling crossings of mid-rail
let npoints = length(time)
let clock = v(clk_carrier)
let high = clock gt 0.9
let t0 = time[0,npoints-2]
let t1 = time[1,npoints-1]
let v0 = clock[0,npoints-2]
let v1 = clock[1,npoints-1]
let rising = (high[1,npoints-1] - high[0,npoints-2]) eq 1
let falling = (high[0,npoints-2] - high[1,npoints-1]) eq 1
let slope = v1 - v0 + (1 - rising - falling)
let crossing = t0 + (0.9 - v0)*(t1 - t0)/slope

* find rising zero crossings of the coil voltage
let coil0 = vab[0,npoints-2]
let coil1 = vab[1,npoints-1]
let coil_rising = (coil0 lt 0)*(coil1 ge 0)
let coil_slope = coil1 - coil0 + (1 - coil_rising)
let zero_crossing = t0 - coil0*(t1 - t0)/coil_slope

* count rising edges in each carrier cycle, each cycle centred on a rising zero crossing
* A falling edge belongs to the cycle whose rising edge precedes it.
let rise_window = floor((t1 - anchor)/period + 0.5)
let fall_window = floor((t1 - anchor)/period)
let last = floor((300u - anchor)/period - 0.5) - 1
let cycles = last + 1
let errors = 0
let delay_min = 1
let delay_max = -1
let duty_min = 2
let duty_max = -1
let j = 0
while j <= last
  let in_cycle = (rise_window eq j)*rising
  let count = floor(mean(in_cycle)*length(in_cycle) + 0.5)
  let in_coil = (rise_window eq j)*coil_rising
  let coil_count = floor(mean(in_coil)*length(in_coil) + 0.5)
  if coil_count ne 1
    echo "error: carrier cycle $&j holds $&coil_count coil zero crossings, so the cycles have lost the coil"
    quit 1
  end
  if count ne 1
    let errors = errors + 1
  else
    let t_rise = mean(in_cycle*crossing)*length(in_cycle)
    let delay = t_rise - mean(in_coil*zero_crossing)*length(in_coil)
    let delay_min = (delay lt delay_min) ? delay : delay_min
    let delay_max = (delay gt delay_max) ? delay : delay_max
    let in_half = (fall_window eq j)*falling
    if floor(mean(in_half)*length(in_half) + 0.5) eq 1
      let duty = (mean(in_half*crossing)*length(in_half) - t_rise)/period
      let duty_min = (duty lt duty_min) ? duty : duty_min
      let duty_max = (duty gt duty_max) ? duty : duty_max
    end
  end
  let j = j + 1
end
echo "clock: $&errors of $&cycles cycles in error"

* read the hysteresis at the divided inputs of the ramped copy
let hys_diff = v(xramp.div_a) - v(xramp.div_b)
let trip_up = 99
let trip_down = 99
meas tran trip_up find hys_diff when v(hys_clk)=0.9 rise=1 from=20u > /dev/null
meas tran trip_down find hys_diff when v(hys_clk)=0.9 fall=1 from=20u > /dev/null
if trip_up eq 99 or trip_down eq 99
  echo "error: the ramped comparator did not trip both ways"
  quit 1
end

* print figures
let hysteresis = (trip_up - trip_down)*1e3
let centre = (trip_up + trip_down)*500
echo "coil_peak_v = $&settled"
echo "modulated_peak_v = $&modulated"
echo "edge_errors = $&errors"
echo "hysteresis_mv = $&hysteresis"
echo "trip_centre_mv = $&centre"
if delay_max ge 0
  let delay_min_ns = delay_min*1e9
  let delay_max_ns = delay_max*1e9
  echo "edge_delay_min_ns = $&delay_min_ns"
  echo "edge_delay_max_ns = $&delay_max_ns"
end
if duty_max ge 0
  let duty_min_pct = duty_min*100
  let duty_max_pct = duty_max*100
  echo "duty_min_pct = $&duty_min_pct"
  echo "duty_max_pct = $&duty_max_pct"
end
.endc
.end
