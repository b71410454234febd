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
       bridge_only deck, run once by hand at tt; whole bench vrect_min_v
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
