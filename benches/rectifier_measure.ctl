* Rectifier figures over the last ten carrier cycles

* Set figure_prefix before each include, since every figure is printed with it.

.control

* settled peak
let vab = v(coil_a) - v(coil_b)
let settled = -1
meas tran settled max vab from=1.0m to=1.1m > /dev/null

* split the switch current into its two directions
* The kit reports the magnitude of the channel current whichever way it
* flows, so the direction is taken from the voltage across the switch.
let vrmax = -1
let qforward = -1
let qreverse = -1
meas tran vrmax max v(vrect) from=1.02m to=1.1m > /dev/null
let iswitch = @m.x1.xmsw.msky130_fd_pr__pfet_g5v0d10v5[id]
let iforward = iswitch*(v(x1.vbridge) gt v(vrect))
let ireverse = iswitch*(v(x1.vbridge) le v(vrect))
meas tran qforward integ iforward from=1.02m to=1.1m > /dev/null
meas tran qreverse integ ireverse from=1.02m to=1.1m > /dev/null

* add up the comparator's current from vrect
* The cell has a single vrect pin, so the schematic's devices whose source
* sits on vrect are summed: the comparator's reference diode, pull-up and
* hysteresis source, both inverters' pull-ups and the top of the pull-up
* stack. A drawn cell's devices are renumbered, so this list holds for the
* schematic only. Each magnitude takes its sign from the device's own drain
* to vrect, because the solver rings on the gate for a while after each edge
* and swings the drain of xmi2p either side of vrect at every step.
let icomparator = @m.x1.xma.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.na)) - (v(vrect) lt v(x1.na)))
let icomparator = icomparator + @m.x1.xmup.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.n1)) - (v(vrect) lt v(x1.n1)))
let icomparator = icomparator + @m.x1.xmi1p.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.n2)) - (v(vrect) lt v(x1.n2)))
let icomparator = icomparator + @m.x1.xmi2p.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.gate)) - (v(vrect) lt v(x1.gate)))
let icomparator = icomparator + @m.x1.xmpu1.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.nu1)) - (v(vrect) lt v(x1.nu1)))
let icomparator = icomparator + @m.x1.xmhys.msky130_fd_pr__pfet_g5v0d10v5[id]*((v(vrect) gt v(x1.nh)) - (v(vrect) lt v(x1.nh)))
let qcomparator = -1
meas tran qcomparator integ icomparator from=1.02m to=1.1m > /dev/null
if settled < 0 or vrmax < 0 or qforward <= 0 or qreverse < 0 or qcomparator < 0
  echo "error: a measurement found no event"
  quit 1
end

* count the switch's turn-offs with a Schmitt rule on its gate drive
* A turn-off is the drive falling below 0.5 V after it last rose above
* 1.0 V, about the switch's threshold, so a gate that hangs half-on and
* swings through the threshold counts each time. The state starts at
* 1.0 ms and turn-offs count from 1.02 ms, each in the half-cycle of the
* coil end that is high at that point. Every whole half-cycle after
* 1.02 ms must hold exactly one.
let drive = v(vrect) - v(x1.gate)
let points = length(time)
let index = 0
let conducting = 0
let started = 0
let turnoffs_a = 0
let turnoffs_b = 0
let high_a = -1
let in_half = 0
let halves = -1
let half_errors = 0
while index < points
  if time[index] ge 1.0m
    if started = 0
      let conducting = drive[index] gt 0.5
      let started = 1
    end
    if time[index] ge 1.02m
      if (vab[index] gt 0) ne high_a
        if halves ge 1
          if in_half ne 1
            let half_errors = half_errors + 1
          end
        end
        let halves = halves + 1
        let in_half = 0
        let high_a = vab[index] gt 0
      end
    end
    if conducting = 0
      if drive[index] gt 1.0
        let conducting = 1
      end
    else
      if drive[index] lt 0.5
        let conducting = 0
        if time[index] ge 1.02m
          let in_half = in_half + 1
          if vab[index] gt 0
            let turnoffs_a = turnoffs_a + 1
          else
            let turnoffs_b = turnoffs_b + 1
          end
        end
      end
    end
  end
  let index = index + 1
end
if started = 0 or halves lt 18
  echo "error: the run ended before the counting window"
  quit 1
end

* report per cycle, over ten cycles
let drop = settled - vrmax
let qf = qforward/10*1e12
let qr = qreverse/10*1e12
let pct = 100*qreverse/qforward
let turnoffs = (turnoffs_a + turnoffs_b)/10
let turnoffs_a = turnoffs_a/10
let turnoffs_b = turnoffs_b/10
let comparator_ua = qcomparator/80u*1e6
echo "{$figure_prefix}kc = $&kc"
echo "{$figure_prefix}coil_peak_v = $&settled"
echo "{$figure_prefix}drop_v = $&drop"
echo "{$figure_prefix}forward_charge_pc = $&qf"
echo "{$figure_prefix}reverse_charge_pc = $&qr"
echo "{$figure_prefix}reverse_pct = $&pct"
echo "{$figure_prefix}turnoffs_per_cycle = $&turnoffs"
echo "{$figure_prefix}turnoffs_a = $&turnoffs_a"
echo "{$figure_prefix}turnoffs_b = $&turnoffs_b"
echo "{$figure_prefix}half_cycle_errors = $&half_errors"
echo "{$figure_prefix}comparator_ua = $&comparator_ua"
.endc
