Design review
=============

The plan was reviewed before design by reviewers who read only the
specification, the plan and the limits, and who worked each case by hand
arithmetic with the kit's model parameters. A second reading of the plan
against the specification added the cases R1 to R3. Nothing was eased to
meet a finding.

The last column names the bench that covers each case and whether it has
been run. Every run named here was made on the schematic through
``signoff run signoff/frontend.toml`` (all corners) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At 3.5 V and 45 uA the bridge PMOS that faces the high coil end stays on
       for the whole half-cycle, so a reservoir on the bridge output is charged
       and discharged every cycle.
     - fatal
     - The bridge drives a light node (vbridge). A comparator-driven PMOS
       switch passes charge to the reservoir only while vbridge is above
       vrect, and its well diode charges vrect at start-up.
     - rectifier bench (drop, reverse charge), run at all corners;
       bridge_only deck, run once outside signoff at tt; whole bench vrect_min_v
   * - DR2
     - At the weak field with 20 uA, a modulated half-bit leaves a vrect trough
       below what the regulator needs, because the headroom line left out the
       vrect ripple.
     - serious
     - Headroom is budgeted on the ripple trough. Rectifier drop at most
       0.25 V at a 2.8 V peak, dropout at most 0.15 V, weak-end depth at most
       21%.
     - whole bench at 3.5 V and 20 uA (vrect_min_v, rail_min_v, ripple_mv);
       psrr and loop at vrect 2.0 V, run at all corners
   * - DR3
     - At fast_hot, 5.0 V and 20 uA the ripple budget added to 24.5 mV, and
       40 dB below 30 kHz cannot be had at 0 uA with 45 degrees of margin.
     - serious
     - Second stage referred to vrect so the pass gate follows it, a least
       pass current of 4 uA, a rail capacitor of at least 100 pF.
     - psrr bench at 3 kHz and 250 kHz; loop bench; whole bench ripple_mv,
       run at all corners; rejection at 250 kHz is 24.6 dB at fast_hot, vrect
       2.0 V and 20 uA, and is on the pending list
   * - DR4
     - A MOS load with its gate on vrect doubles its conductance across the
       field range, so the depth runs from about 16% to 31%.
     - serious
     - A res_high_po resistor in series carries part of the on-resistance
       and the MOS trims it.
     - mod bench (depth_pct, on_conductance_us) at both field ends, run at all
       corners; 13.4% at fast_hot, 3.5 V and 20 uA is on the pending list
   * - DR5
     - Right after reset, mod is 0 XOR clk_bit, so a symbol built from reset
       values precedes the first data bit.
     - serious
     - mod is held off until the first bit boundary after reset. The reader
       envelope rises while the load is on, and the decoder knows it.
     - logic bench (hold-off after reset, every half-bit of a random pattern),
       run; whole bench bits_correct
   * - DR6
     - The reservoir slows the rise of the coil envelope to about 175 us,
       longer than a half-bit, so early readings are low.
     - fatal
     - Every coil-driven bench settles the unmodulated field for at least
       1 ms. The depth is measured settled in the mod bench.
     - whole, mod and quiescent benches; decoder tests on shaped envelopes
   * - DR7
     - At fixed coupling the coil peak falls by 0.185 V for each microampere
       drawn, so a coupling fixed once cannot hold the field levels.
     - serious
     - Each run calibrates its coupling from a first settle and one
       correction of the tank law.
     - whole bench coil_peak_v (field_low, field_high), coupling_k printed
   * - DR8
     - Fifteen whole-circuit runs at 10 minutes each miss the 30-minute CI aim.
     - serious
     - One whole run is timed at slow_cold and the run stops after the
       fourth bit.
     - whole bench timing and the CI time in the README
   * - R1
     - The reader reflects (M/L2)^2/R1 into the tank, about 4.5 uS at 3.5 V
       and 7.4 uS at 5.0 V, so a constant modulator conductance gives 15% at
       the weak end and 12.9% at the strong end.
     - serious
     - One reader drive for every bench, the reflected conductance in the
       depth budget, and a MOS load that carries enough of the on-resistance
       for the conductance to rise with the field.
     - mod bench depth_pct at both field ends, run at all corners; the
       fast_hot weak-field case with 20 uA is still open and listed
   * - R2
     - Nothing in the tag generates rst_n. A real tag has no outside supply
       or timer to hold it, and the bench supplies a perfect reset.
     - serious
     - An on-chip reset released once the rail is in range.
     - not built; on the pending list (on_chip_reset)
   * - R3
     - With the rectifier still conducting, the coil envelope falls with
       2(C2 + Cres)/(Gc + Gm), about 140 us, so a decoder that compares
       half-bit means reads a first '1' after a settled field as '0'.
     - serious
     - The decoder compares the envelope at the ends of the two halves.
     - decoder tests (test_first_one_after_a_settled_field), run; whole bench
       bits_correct; the model's fall time is not built

Review of the first cut
-----------------------

The first cut was reviewed as netlists and waveforms, with short runs on a
copy, and each finding below was reproduced before it was written. Figures
in the last column come from the schematic, in the CI rehearsal named in the
README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - At ngspice's default tolerances the kit's flip-flops change state on
       the wrong edges, so every whole-circuit figure of the first cut came
       from random half-bits.
     - fatal
     - The part of the whole run where the logic runs uses
       ``chgtol=1e-17 trtol=0.5``. The settle runs at the defaults with the
       logic in reset and the run restarts from the settled state.
     - ``make logic-count`` at tt, ss and ff (defaults 0 of 4 toggles, the
       tight options 4 and 3), run; whole bench at every corner with the mod
       check of FC2, run (mod right in all fifteen runs)
   * - FC2
     - bits_correct was the sign of an envelope difference, so random
       half-bits pass one run in sixteen.
     - serious
     - A bit counts only when mod, read half-bit by half-bit, sent it right
       and its envelope step has the right sign beyond the threshold of FC3.
       mod must stay low for the 32 edges after the release.
     - decoder tests (wrong mod half-bit, early mod, a glitch inside a
       half), run; whole bench bits_correct, run at every corner
   * - FC3
     - The envelope step inside a running pattern is 0.35% at 3.5 V and
       20 uA, so a sign alone has no margin, and a larger k takes depth away.
     - serious
     - The reader drive stays at 0.5 V. A step must exceed ten times the
       half-to-half scatter of the unmodulated envelope over the last 256 us
       before the first bit.
     - whole bench envelope_step_pct, envelope_drift_pct and
       envelope_scatter_pct at every corner, decoder tests (a right sign
       under the threshold), run; the model's prediction is not built yet
   * - FC4
     - At slow_cold, 5.0 V and 20 uA the rail reaches 1.960 V at start-up,
       over the 1.95 V rating of the logic cells.
     - serious
     - A detector on the started bias holds the pass device off until
       vrect can carry the loop, then releases it with the reference ramped
       through an RC of about 50 us.
     - startup bench (vrect ramped in 20 us, 100 us and 1 ms, 0 and 20 uA,
       every corner, row startup_rail_peak at most 1.95 V), run; whole bench
       rail_peak_v at every corner, run
   * - FC5
     - The second-stage limiter passes 1.76 uA at slow_cold on the real bias,
       so 24 uA collapses the rail at vrect 2.2 V.
     - serious
     - The limiter is twenty copies of its mirror's input device, so width
       and length match. It passes 3.56 uA at slow_cold and vrect 2.0 V,
       2.1 times the 1.69 uA that 20 uA and the logic need there (design
       notes).
     - psrr, loop and reg_dc on the real bias at every corner, run
   * - FC6
     - The block benches feed an ideal 0.5 uA where the reference gives
       0.37 uA to 0.80 uA.
     - serious
     - loop, psrr, reg_dc, rectifier, startup and clock instantiate
       bias_reference and feed their block from it.
     - the same benches at every corner, run
   * - FC7
     - The clock bench drives the coil ends from behavioural sources and
       never sees the bridge, the switch or the modulator.
     - serious
     - The clock bench runs the coil model and the analog front end on its
       real bias, with mod toggled every 64 us and clk_carrier into the
       logic's clkbuf_2, started near its settled tank.
     - clock bench, 10 samples at 3.5 and 5.0 V (signoff runs mismatch rows
       at tt), run
   * - FC8
     - stress_margin_v bounded the spread of four nodes, not a device
       voltage.
     - moderate
     - The margin is 5.5 V less the largest \|Vgs\|, \|Vgd\| or \|Vds\| of
       every g5v0d10v5 device over the part at the tight tolerances, and
       1.95 V less the rail's peak from zero field. The worst device is
       named in the run log. Device voltages in the settle at the default
       tolerances carry trapezoidal spikes and are not judged (pending).
     - whole bench stress_margin_v, device_margin_v and rail_peak_v, run;
       tests of the worst-device search in both orders, run
   * - FC9
     - The bias bench starts the core even with the kick device's gate on
       vss, so the start-up branch is never shown necessary.
     - serious
     - The bias bench also starts the core from the zero-current state with
       vrect steady at 2.0 V and 5.0 V. The capacitive kick could not start
       it there, so a weak DC branch replaced it.
     - bias bench at every corner, run; [[fault]] startup_gate on
       bias_startup, run
   * - FC10
     - Halving the Miller capacitor moved the phase margin by one degree.
     - moderate
     - The planted fault returns the Miller capacitor to the damping node,
       which its resistor ties to vrect, instead of the cascode source.
     - [[fault]] miller_node on rejection, run; the model's rejection is not
       built yet

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CP1
     - A lower drive and a larger k put the reader's reflected conductance
       k^2 Q1/(w L2) across the tank and take the depth below 15%.
     - fatal
     - The drive stays at 0.5 V. The modulator's load is a resistor in
       series with a diode-connected NMOS, sized for the tank and the
       reflected conductance at the largest k, in three recorded attempts.
     - mod bench prints coupling_k and reflected_us, and depth_pct at every
       corner, run
   * - CP2
     - One correction of the affine law lands 3% off, and the defaults settle
       0.6% below the tight options, so field_low can fail.
     - serious
     - One calibration file with the law V (G + beta k^2) = c k - sink, to
       within 0.3%, aimed 1.1% inside the one-sided field rows. No tight
       retry is made; a miss shows on field_low or field_high.
     - whole bench coil_target_v, coupling_k, coil_peak_default_v and
       coil_peak_v at every corner, run (field_low and field_high met)
   * - CP3
     - With a stronger second-stage limit the pass device tracks vrect before
       the loop wakes, so a soft start of the reference alone cannot hold the
       rail under 1.95 V.
     - serious
     - Hold the pass device off until the loop can run, then release it
       with a ramped reference (FC4).
     - startup bench at every corner, run
   * - CP4
     - Fifteen tight whole runs and the rebuilt clock and mod benches put CI
       at 55 to 70 minutes.
     - serious
     - The settle runs at the defaults and only the running part at the tight
       options. The mod bench starts near its settled tank. Bench and CI
       times are recorded in the README.
     - CI time (91 minutes in the rehearsal of the corner work) and the
       whole runs' times in the README, run
   * - CP5
     - Data timed from the settle's end instead of the release is sampled a
       bit early, and 1101 goes out as 1110.
     - serious
     - rst_n is released 32 carrier cycles before the 1.1 ms settle ends,
       data changes at mid-bit counted from the release, the decoder times
       its half-bits from clk_bit's edges with one cycle of lag for mod, and
       the run stops two carrier cycles after the fourth bit.
     - logic bench (mid-bit data), run; whole bench bits_correct

Review of the corner work
-------------------------

The design after the corner work was read as netlists and waveforms, with
short runs on a copy, and each finding was reproduced before it was written.
Figures in the last column come from the schematic, in the CI run named in
the README unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RW1
     - At slow_cold, 5.0 V and 20 uA the detector releases at about 75 us,
       but the soft start ramps from zero and the input pair conducts only
       near 1.0 V, so the regulator draws nothing until about 195 us and the
       unloaded tank takes the coil to 5.94 V and vrect to 5.91 V.
     - fatal
     - While held, vsoft is clamped near the input pair's threshold by a
       diode of the pair's length and x is parked near M7's threshold, so the
       rail rises within 4 us to 19 us of the release and loads the tank.
     - whole bench start_coil_peak_v and stress_margin_v from zero field at
       every point, run; startup bench rail_peak_v and rail_delay_us at every
       corner, run
   * - RW2
     - stress_margin_v judged gate-source, gate-drain and drain-source only,
       and only after the restart, so the modulator loads' gate-to-body
       voltage and the whole start-up went unjudged.
     - moderate
     - Every terminal pair, body included, of every g5v0d10v5 device is
       judged from zero field. The settle at the defaults now only calibrates
       the coupling, and the run starts again from zero field at the tight
       options, so no figure comes from the trapezoidal spikes of the
       defaults; the worst device, pair and time are printed in the run's
       log.
     - measurement test with a device stressed only gate to body (6 V, must
       fail), run; whole bench at every point, run; six integrator settings
       compared from zero field at slow_cold, 5.0 V, 20 uA (design notes),
       run once outside signoff
   * - RW3
     - At fast_hot and 5.0 V the blocking comparator holds the switch half
       on for about 250 ns after each turn-off, draws several microamperes
       and slows the fast_hot whole runs to 40 to 63 minutes.
     - serious
     - The comparator's mirrors are built of equal fingers, so the switch
       opens below its own on-state drop at every corner, and the hysteresis
       is a PMOS current into the first stage's output, switched by n2.
     - rectifier bench (turn-offs a cycle, half-cycles without exactly one
       turn-off, comparator current, at 45 uA and 10 uA, rows at every
       corner), run; whole-run times in the README
   * - RW4
     - At ss, -40 C with low passives, 5 of 30 reg_dc samples stay held at
       vrect 2.0 V.
     - moderate
     - The release point was kept (at most 2.04 V there, more than 1 V below
       the 3.1 V from which the tag must start), and reg_dc now reaches its
       points from a vrect ramp as the tag does, printing each sample's
       release point.
     - reg_dc over 30 samples at tt (rail_mismatch), run;
       ``make crossings`` at ss_cold_passives_low, run once outside signoff
   * - RW5
     - The rail capacitor is about 90 pF at the low MIM corner against the
       planned 100 pF.
     - moderate
     - 63 units, 101 pF at the low MIM corner. The capacitor now takes
       0.057 mm2, over the 0.05 mm2 that the plan's area budget allows it.
     - loop and psrr at every corner, run; whole bench ripple_mv at fast_hot,
       run
   * - RW6
     - The README named neither the reader drive nor the tuning, and the
       model defaulted to 330 pF.
     - moderate
     - The README names the fixture and its coupling range; the model
       defaults to 344 pF.
     - whole bench coupling_k, all corners, run
