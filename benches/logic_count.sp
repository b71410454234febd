clock comparator and tag logic toggle count
.param coil_peak=3.5
.param carrier=125k

* hold the field envelope steady
Venvelope envelope 0 {coil_peak}

* drive the coil ends as the bridge leaves them, clamped near -0.2 V in the low half
.func halfwave(x) {0.5*(x - 0.2 + sqrt((x + 0.2)*(x + 0.2) + 1e-4))}
Bcoil_a coil_a_source 0 V = halfwave(v(envelope)*sin({2*pi*carrier}*time))
Bcoil_b coil_b_source 0 V = halfwave(-v(envelope)*sin({2*pi*carrier}*time))
Rcoil_a coil_a_source coil_a 1k
Rcoil_b coil_b_source coil_b 1k

* make vrect follow the envelope, with a sawtooth ripple recharged at each coil peak
Vripple ripple 0 PULSE(0.17 -0.17 2.2u 3.55u 0.4u 50n 4u)
Bvrect vrect_source 0 V = v(envelope) - 0.3 + v(ripple)
Rvrect vrect_source vrect 100
Creservoir vrect 0 500p

* supply the rail
Vrail rail_source 0 1.8
Rrail rail_source vdd18 10
Crail vdd18 0 100p

* comparator and logic
Ibias vrect ibias 0.5u
xclock coil_a coil_b vrect vdd18 ibias clk_carrier 0 clock_comparator
xlogic clk_carrier rst_n data mod clk_bit vdd18 0 tag_logic

* hold data high and release the reset
Vdata data_source 0 1.8
Rdata data_source data 1k
Vrst rst_source 0 PWL(0 0 20u 0 20.02u 1.8)
Rrst rst_source rst_n 1k

.control
set num_threads=1
set norefvalue
save clk_carrier clk_bit mod
echo "logic_count: running 580 us"
tran 100n 580u 0 100n
echo "logic_count: transient done, counting toggles"

* mark crossings of mid-rail between successive points after the release
let npoints = length(time)
let after = time[1,npoints-1] gt 20u
let carrier_high = v(clk_carrier) gt 0.9
let bit_high = v(clk_bit) gt 0.9
let mod_high = v(mod) gt 0.9
let carrier_rising = ((carrier_high[1,npoints-1] - carrier_high[0,npoints-2]) eq 1)*after
let bit_changes = abs(bit_high[1,npoints-1] - bit_high[0,npoints-2])*after
let mod_changes = abs(mod_high[1,npoints-1] - mod_high[0,npoints-2])*after

* count the marks
let carrier_edges = floor(mean(carrier_rising)*length(carrier_rising) + 0.5)
let clk_bit_toggles = floor(mean(bit_changes)*length(bit_changes) + 0.5)
let mod_toggles = floor(mean(mod_changes)*length(mod_changes) + 0.5)
echo "clk_bit_toggles = $&clk_bit_toggles"
echo "mod_toggles = $&mod_toggles"
echo "carrier_edges = $&carrier_edges"
rusage time

* fail the run unless the counter followed every edge
if (clk_bit_toggles ne 4) or (mod_toggles ne 3)
  echo "logic_count: FAIL, expected 4 clk_bit and 3 mod toggles"
  quit 1
end
echo "logic_count: pass"
.endc
.end
