regulator start-up from a vrect ramp

.param vfinal=5.0 tramp=20u load=0

* vrect ramp through the rectifier's output resistance and reservoir
vsupply supply 0 dc {vfinal} pwl(0 0 {tramp} {vfinal})
rsupply supply vrect 1k
creservoir vrect 0 600p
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
bload vdd18 0 i = {(load + 0.1)*1u} * max(0, min(1, v(vdd18)/0.2))
clogic vdd18 0 2p

.control
set num_threads=1
save v(vdd18) v(vrect) v(x1.run) v(x1.hold) i(vprobe)

foreach ramp 20u 100u 1m
  foreach sink 0 20
    echo "startup: vrect ramp $ramp to 5.0 V, load $sink uA"
    alterparam tramp=$ramp
    alterparam load=$sink
    reset
    let tstop = $ramp + 400u
    let tlast = tstop - 20u
    let tstep = $ramp / 2000
    set tstop = $&tstop
    set tlast = $&tlast
    set tstep = $&tstep
    tran $tstep $tstop 0 $tstep uic

    * check that the bias runs at the end
    meas tran bias_end avg i(vprobe) from=$tlast to=$tstop
    if abs(bias_end) < 50n
      echo "startup: bias reference did not start"
      quit 1
    end

    * vrect at which the detector releases the pass device
    let release_at = -1
    meas tran release_at when v(x1.run)=v(x1.hold) rise=1
    if release_at < 0
      echo "startup: pass device never released"
      quit 1
    end
    meas tran release find v(vrect) at=release_at

    * peak, settled rail and time to reach the rail's lower limit
    meas tran rail_peak max v(vdd18)
    meas tran rail_end avg v(vdd18) from=$tlast to=$tstop
    let rail_up = -1
    meas tran rail_up when v(vdd18)=1.71 rise=1
    if rail_up < 0
      echo "startup: rail never reached 1.71 V"
      quit 1
    end
    let rail_up_us = rail_up*1e6

    * delay from the release until the rail carries the load
    let rail_on = -1
    meas tran rail_on when v(vdd18)=1.0 rise=1
    if rail_on < release_at
      echo "startup: rail never reached 1.0 V after the release"
      quit 1
    end
    let rail_delay_us = (rail_on - release_at)*1e6
    echo "release_v = $&release"
    echo "rail_peak_v = $&rail_peak"
    echo "rail_end_v = $&rail_end"
    echo "rail_up_us = $&rail_up_us"
    echo "rail_delay_us = $&rail_delay_us"
    if rail_end < 1.71 or rail_end > 1.89
      echo "startup: rail settled outside 1.71 to 1.89 V"
      quit 1
    end
  end
end
.endc

.end
