Crossings
=========

.. This file is written by scripts/crossings.py (make crossings). Do not edit it by hand.

These runs take each block's benches to the crossings of process, temperature and passives
that the field and temperature ranges allow but the three sign-off corners do not reach. They
run outside CI with ``make crossings``, through ``signoff sim`` on the corners of
benches/crossings.toml, on the schematic. Each status below is the one that ``signoff sim``
printed for the row. The clock bench runs its nominal sample only, so its mismatch row is not
judged here and its printed figures are listed instead.

ss_cold: ss at -40 C with typical resistors and capacitors
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - rectifier
     - Coil peak less the top of vrect at 45 uA, the headroom budget's rectifier drop
     - at most 0.25 V
     - 0.033389 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 0.23376 %
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 1
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.784 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 27.935 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 27.935 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 67.435 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 12.261 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8008 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 25.37 %
     - met on the schematic

Figures printed:

- bias: final=4.3387e-07..5.0281e-07, start_ratio=1, start_vrect_v=1.4089
- psrr: carrier_db=27.935..35.001, modulation_db=56.963..63.316, rejection_db=27.935..35.001, rejection_3k_db=56.963..63.316
- loop: unity_hz=1.5509e+05..2.8417e+05, phase_hz=1.0315e+06..2.8412e+06, unity_deg=-112.57..-93.695, phase_margin_deg=67.435..86.305, phase_db=-19.523..-12.261, gain_margin_db=12.261..19.523
- startup: bias_end=5.0215e-07..5.0291e-07, release_at=1.0988e-05..0.00040143, release=2.001..2.5938, rail_peak=1.7996..1.8008, rail_end=1.7995..1.8006, rail_up=0.00016374..0.00055354, release_v=2.001..2.5938, rail_peak_v=1.7996..1.8008, rail_end_v=1.7994..1.8006, rail_up_us=163.74..553.54
- clock: coupling_k=0.014318, coil_peak_v=3.4639, modulated_peak_v=3.1354, edge_errors=0, hysteresis_mv=75.088, trip_centre_mv=0.30685, edge_delay_min_ns=244.74, edge_delay_max_ns=275.58, duty_min_pct=50.113, duty_max_pct=50.296

ff_hot: ff at 85 C with typical resistors and capacitors, weak field
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - rectifier
     - Coil peak less the top of vrect at 45 uA, the headroom budget's rectifier drop
     - at most 0.25 V
     - 0.075449 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 2.5257e-05 %
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 0.99982
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.8178 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 26.59 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 26.59 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 63.751 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 14.853 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8014 V
     - met on the schematic
   * - clock
     - every row
     - 
     - 
     - no row judged and no figure printed
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 20.179 %
     - met on the schematic

Figures printed:

- bias: final=5.6998e-07..6.4171e-07, start_ratio=0.99982..0.99994, start_vrect_v=1.2243
- psrr: carrier_db=26.59..35.289, modulation_db=55.524..63.207, rejection_db=26.59..35.289, rejection_3k_db=55.524..63.207
- loop: unity_hz=1.2595e+05..2.3272e+05, phase_hz=7.9279e+05..2.4159e+06, unity_deg=-116.25..-95.173, phase_margin_deg=63.751..84.827, phase_db=-19.388..-14.853, gain_margin_db=14.853..19.388
- startup: bias_end=6.4093e-07..6.419e-07, release_at=8.5027e-06..0.00027256, release=1.3567..1.9727, rail_peak=1.7989..1.8014, rail_end=1.7986..1.8012, rail_up=0.00018095..0.00044362, release_v=1.3567..1.9727, rail_peak_v=1.7989..1.8014, rail_end_v=1.7986..1.8012, rail_up_us=180.95..443.62

ss_cold_passives_low: ss at -40 C with resistors and capacitors low
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - rectifier
     - Coil peak less the top of vrect at 45 uA, the headroom budget's rectifier drop
     - at most 0.25 V
     - 0.031242 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 2.2054e-12 %
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 1
     - met on the schematic
   * - reg_dc
     - every row
     - 
     - 
     - run failed (exit 1): Not a sign-off. Schematic of bias_reference, regulator; runs in build/crossings/ss_cold_passives_low/reg_dc/spec
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 28.334 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 28.334 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 65.682 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 12.371 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8008 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 27.589 %
     - met on the schematic

Figures printed:

- bias: final=5.38e-07..6.1919e-07, start_ratio=1..1, start_vrect_v=1.4277
- psrr: carrier_db=28.334..34.93, modulation_db=58.987..64.488, rejection_db=28.334..34.93, rejection_3k_db=58.987..64.489
- loop: unity_hz=1.9605e+05..3.5116e+05, phase_hz=1.2315e+06..3.1901e+06, unity_deg=-114.32..-95.482, phase_margin_deg=65.682..84.518, phase_db=-18.96..-12.371, gain_margin_db=12.371..18.96
- startup: bias_end=6.1837e-07..6.1926e-07, release_at=1.0717e-05..0.00040474, release=2.0166..2.526, rail_peak=1.8002..1.8008, rail_end=1.8002..1.8007, rail_up=0.00012716..0.00052047, release_v=2.0166..2.526, rail_peak_v=1.8002..1.8008, rail_end_v=1.8002..1.8007, rail_up_us=127.16..520.47
- clock: coupling_k=0.014318, coil_peak_v=3.4079, modulated_peak_v=2.9187, edge_errors=0, hysteresis_mv=76.162, trip_centre_mv=0.28412, edge_delay_min_ns=215.73, edge_delay_max_ns=258.45, duty_min_pct=49.994, duty_max_pct=50.283

ff_hot_passives_high: ff at 85 C with resistors and capacitors high
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - Status
   * - rectifier
     - Coil peak less the top of vrect at 45 uA, the headroom budget's rectifier drop
     - at most 0.25 V
     - 0.074179 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 3.7926e-05 %
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 0.99987
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.8176 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 26.491 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 26.491 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 65.292 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 15.095 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8012 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 18.724 %
     - met on the schematic

Figures printed:

- bias: final=4.7947e-07..5.4251e-07, start_ratio=0.99987..1, start_vrect_v=1.1955
- psrr: carrier_db=26.491..35.492, modulation_db=53.59..62.414, rejection_db=26.491..35.492, rejection_3k_db=53.59..62.414
- loop: unity_hz=1.0167e+05..1.9194e+05, phase_hz=6.8186e+05..2.1932e+06, unity_deg=-114.71..-93.697, phase_margin_deg=65.292..86.303, phase_db=-20.052..-15.095, gain_margin_db=15.095..20.052
- startup: bias_end=5.4186e-07..5.4272e-07, release_at=8.6951e-06..0.00027007, release=1.3445..2.0208, rail_peak=1.7937..1.8012, rail_end=1.7927..1.8011, rail_up=0.00022716..0.00048685, release_v=1.3445..2.0208, rail_peak_v=1.7937..1.8012, rail_end_v=1.7927..1.8011, rail_up_us=227.16..486.85
- clock: coupling_k=0.017659, coil_peak_v=3.6414, modulated_peak_v=3.5648, edge_errors=0, hysteresis_mv=77.263, trip_centre_mv=-0.23256, edge_delay_min_ns=238.02, edge_delay_max_ns=254.83, duty_min_pct=50.183, duty_max_pct=50.415
