bias reference start-up from a vrect ramp

.param vfinal=3.3 tramp=10u

* vrect ramp through the rectifier's output resistance
vsupply supply 0 dc {vfinal} pwl(0 0 {tramp} {vfinal})
rsupply supply vrect 10
xdut vrect 0 ibias_reg ibias_clk ibias_rect bias_reference

* consumers: diode-connected mirror inputs
vprobe ibias_reg reg_in 0
xreg reg_in reg_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect ibias_rect ibias_rect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4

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
.endc
.end
