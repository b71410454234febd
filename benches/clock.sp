clock_comparator testbench
.param coil_peak=3.5
.param carrier=125k

* step the field envelope to 80% every 128 us, slowed to a 50 us time constant
Vstep envelope_step 0 PULSE({coil_peak} {0.8*coil_peak} 128u 2u 2u 126u 256u)
Renvelope envelope_step envelope 50k
Cenvelope envelope 0 1n

* drive the coil ends as the bridge leaves them, clamped near -0.2 V in the low half
.func halfwave(x) {0.5*(x - 0.2 + sqrt((x + 0.2)*(x + 0.2) + 1e-4))}
Bcoil_a coil_a_source 0 V = halfwave(v(envelope)*sin({2*pi*carrier}*time))
Bcoil_b coil_b_source 0 V = halfwave(-v(envelope)*sin({2*pi*carrier}*time))
Rcoil_a coil_a_source coil_a 1k
Rcoil_b coil_b_source coil_b 1k

* make vrect follow the envelope, with a sawtooth ripple recharged at each coil peak
Vripple ripple 0 PULSE(0.17 -0.17 2.2u 3.55u 0.4u 50n 4u)
Bvrect vrect_source 0 V = v(envelope) - 0.3 + v(ripple)
Rvrect vrect_source vrect_bus 100
Creservoir vrect_bus 0 500p
Vsense_vrect vrect_bus vrect 0

* supply the rail
Vrail rail_source 0 1.8
Rrail rail_source rail_bus 10
Crail rail_bus 0 100p
Vsense_rail rail_bus vdd18 0

* load the block with a flip-flop clock pin and a buffer
Ibias vrect_bus ibias 0.5u
x1 coil_a coil_b vrect vdd18 ibias clk_carrier 0 clock_comparator
Cload clk_carrier 0 10f

* ramp a second copy slowly around 0 V to find its trip points
Vramp_a ramp_a 0 PWL(0 -0.45 100u -0.45 500u 0.45 600u 0.45 1000u -0.45 1200u -0.45)
Vramp_b ramp_b 0 PWL(0 0.45 100u 0.45 500u -0.45 600u -0.45 1000u 0.45 1200u 0.45)
Rramp_a ramp_a hys_a 1k
Rramp_b ramp_b hys_b 1k
Ibias_hys vrect_bus ibias_hys 0.5u
x2 hys_a hys_b vrect_bus rail_bus ibias_hys hys_clk 0 clock_comparator
Cload_hys hys_clk 0 10f

.control
set num_threads=1
save coil_a coil_b clk_carrier hys_clk x2.div_a x2.div_b vsense_vrect#branch vsense_rail#branch
* limit the step to 10 ns because ngspice otherwise steps over a whole clock edge
tran 10n 1.2m
echo "clock: transient done, counting edges"

* find rising and falling crossings of mid-rail
let period = 8u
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
let coil = v(coil_a) - v(coil_b)
let coil0 = coil[0,npoints-2]
let coil1 = coil[1,npoints-1]
let coil_rising = (coil0 lt 0)*(coil1 ge 0)
let coil_slope = coil1 - coil0 + (1 - coil_rising)
let zero_crossing = t0 - coil0*(t1 - t0)/coil_slope

* count rising edges per carrier cycle, each cycle centred on a rising zero crossing of the coil
let rise_window = floor((t1 - period/2)/period)
let fall_window = floor(t1/period)
let first = 12
let last = 148
let cycles = last - first + 1
let errors = 0
let delay_min = 1
let delay_max = -1
let duty_min = 2
let duty_max = -1
let j = first
while j <= last
  let in_cycle = (rise_window eq j)*rising
  let count = floor(mean(in_cycle)*length(in_cycle) + 0.5)
  let in_coil = (rise_window eq j)*coil_rising
  let coil_count = floor(mean(in_coil)*length(in_coil) + 0.5)
  if count ne 1
    let errors = errors + 1
  else
    let t_rise = mean(in_cycle*crossing)*length(in_cycle)
    if coil_count eq 1
      let delay = t_rise - mean(in_coil*zero_crossing)*length(in_coil)
      let delay_min = (delay lt delay_min) ? delay : delay_min
      let delay_max = (delay gt delay_max) ? delay : delay_max
    end
    let in_half = (fall_window eq j + 1)*falling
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
let hys_diff = v(x2.div_a) - v(x2.div_b)
let trip_up = 99
let trip_down = 99
meas tran trip_up find hys_diff when v(hys_clk)=0.9 rise=1 from=50u
meas tran trip_down find hys_diff when v(hys_clk)=0.9 fall=1 from=50u

* average the supply currents after the start
meas tran vrect_mean avg vsense_vrect#branch from=100u to=1.2m
meas tran rail_mean avg vsense_rail#branch from=100u to=1.2m

* print figures, leaving out any whose event was not found
echo "edge_errors = $&errors"
if (trip_up ne 99) and (trip_down ne 99)
  let hysteresis = (trip_up - trip_down)*1e3
  let centre = (trip_up + trip_down)*500
  echo "hysteresis_mv = $&hysteresis"
  echo "trip_centre_mv = $&centre"
else
  echo "clock: hysteresis trip points not found"
end
let iq = vrect_mean*1e6
let rail = rail_mean*1e6
echo "iq_ua = $&iq"
echo "rail_ua = $&rail"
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
