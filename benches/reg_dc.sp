regulator rail at both ends of vrect and both loads

* vrect rises from zero past the start-up release to 2.8 V, falls to 2.0 V,
* then steps to 5.0 V, while the bench load steps 0, 20, 20 and 0 uA
.param tramp=400u ttop=2.8
vrect vrect 0 pwl(0 0 {tramp} {ttop} 420u 2.0 920u 2.0 940u 5.0)
vsource vref_source 0 1.2
rsource vref_source vref 100k
cvref vref 0 2p

* bias reference and its other consumers
xbias vrect 0 ibias_reg ibias_clk ibias_rect bias_reference
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect ibias_rect ibias_rect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
vprobe ibias_reg ibias 0

x1 vrect vref vdd18 vdd18 ibias 0 regulator

* Fade the bench load and the logic's 0.1 uA out below 0.2 V, so that they never drive the rail negative.
vloadset loadset 0 pwl(0 0 820u 0 820.02u 20 1040u 20 1040.02u 0)
bload vdd18 0 i = (v(loadset) + 0.1)*1u * max(0, min(1, v(vdd18)/0.2))
clogic vdd18 0 2p

.control
set num_threads=1
save v(vdd18) v(vrect) v(loadset) v(x1.run) v(x1.hold) i(vprobe)
tran 0.5u 1140u 0 0.5u uic

* check that the bias runs at the end
meas tran bias_end avg i(vprobe) from=1120u to=1140u
if abs(bias_end) < 50n
  echo "reg_dc: bias reference did not start"
  quit 1
end

* vrect at which the detector releases on the rise, once vrect has passed 1 V
let release_at = -1
meas tran release_at when v(x1.run)=v(x1.hold) rise=1 td=150u
if release_at < 0 or release_at > 400u
  echo "reg_dc: regulator still held at the top of the ramp"
  quit 1
end
meas tran release find v(vrect) at=release_at
echo "release_v = $&release"

* rail at each point, and the detector still released there
foreach from 800u 900u 1020u 1120u
  let to = $from + 20u
  set to = $&to
  let rail = -1
  let supply = -1
  let sink = -1
  let running = -1
  meas tran rail avg v(vdd18) from=$from to=$to
  meas tran supply avg v(vrect) from=$from to=$to
  meas tran sink avg v(loadset) from=$from to=$to
  meas tran running min v(x1.run) from=$from to=$to
  if rail < 0 or supply < 0 or sink < -0.5 or running < 0
    echo "reg_dc: no reading at $from"
    quit 1
  end
  if running < 0.5*supply
    echo "reg_dc: regulator held again at vrect $&supply V"
    quit 1
  end
  echo "reg_dc: vrect $&supply V, load $&sink uA"
  echo "rail_v = $&rail"
end
.endc

.end
