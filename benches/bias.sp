bias reference start-up from a vrect ramp and from the zero-current state

.param vfinal=3.3 vstart=0 tramp=10u icgate=0

* vrect through the rectifier's output resistance
vsupply supply 0 dc {vfinal} pwl(0 {vstart} {tramp} {vfinal})
rsupply supply vrect 10
xdut vrect 0 ibias_reg ibias_clk ibias_rect bias_reference

* consumers: diode-connected mirror inputs
vprobe ibias_reg reg_in 0
xreg reg_in reg_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect ibias_rect ibias_rect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4

* Zero-current state for the run with vrect already up: both core gates off
* and start discharged, as XM10 leaves it when the core collapses. The ramps
* set icgate to 0, which is where uic puts every node anyway.
.ic v(xdut.gate_p)={icgate} v(xdut.gate_n)=0 v(xdut.start)=0
.nodeset v(xdut.gate_p)=2.0 v(xdut.gate_n)=0.95

.control
set num_threads=1
save i(vprobe) v(vrect)

* settled value, from the running operating point
alterparam tramp=1n
reset
op
let settled = i(vprobe)
if abs(settled) < 50n
  echo "bias: no running operating point found"
  quit 1
end
set settled = $&settled

* fast ramp, then slow ramp
foreach ramp 10u 1m
  alterparam tramp=$ramp
  reset
  let tstop = $ramp + 200u
  let tfrom = $ramp + 150u
  set tstop = $&tstop
  set tfrom = $&tfrom
  tran 200n $tstop uic
  meas tran final avg i(vprobe) from=$tfrom to=$tstop
  let ratio = final/$settled
  echo "start_ratio = $&ratio"
end

* vrect at which a 10 ms ramp brings the current to half its settled value
alterparam tramp=10m
reset
tran 1u 10m 0 10u uic
let start_vrect = -1
let half = 0.5*$settled
meas tran start_vrect find v(vrect) when i(vprobe)=$&half rise=1 > /dev/null
if start_vrect < 0
  echo "error: the reference did not start on the 10 ms ramp"
  quit 1
end
echo "start_vrect_v = $&start_vrect"

* zero-current state with vrect steady at each end of its range
foreach level 2.0 5.0
  alterparam vfinal=$level
  alterparam vstart=$level
  alterparam icgate=$level
  alterparam tramp=1n
  reset
  op
  let held = i(vprobe)
  set held = $&held
  tran 200n 200u
  meas tran final avg i(vprobe) from=150u to=200u
  let ratio = final/$held
  echo "zero state at vrect $level V: settled $held A"
  echo "start_ratio = $&ratio"
end
.endc
.end
