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
     - 0.033232 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 0.28071 %
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 45 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 45 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 10 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 10 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 45 uA
     - at most 1 uA
     - 0.77503 uA
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 10 uA
     - at most 1 uA
     - 0.66968 uA
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 1
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.8119 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 27.983 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 27.983 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 66.181 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 13.071 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8008 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 25.534 %
     - met on the schematic

Figures printed:

- bias: final=4.3387e-07..5.0281e-07, start_ratio=1, start_vrect_v=1.4089
- reg_dc: over the mismatch samples, bias_end=4.4104e-07..5.6873e-07(sigma 3.22e-08), release_at=0.00028216..0.00028959(sigma 1.8e-06), release=1.9751..2.0271(sigma 0.0126), release_v=1.9751..2.0271(sigma 0.0126), rail=1.7907..1.8119(sigma 0.00538), supply=2..5(sigma 1.51), sink=0..20(sigma 10), running=2..5(sigma 1.51), rail_v=1.7907..1.8119(sigma 0.00538)
- psrr: carrier_db=27.983..35.101, modulation_db=56.232..61.844, rejection_db=27.983..35.101, rejection_3k_db=56.232..61.844
- loop: unity_hz=1.4638e+05..2.7665e+05, phase_hz=9.9569e+05..2.7155e+06, unity_deg=-113.82..-94.611, phase_margin_deg=66.181..85.389, phase_db=-20.113..-13.071, gain_margin_db=13.071..20.113
- startup: bias_end=5.0215e-07..5.0291e-07, release_at=1.0974e-05..0.00040211, release=2.0032..2.5894, rail_peak=1.8001..1.8008, rail_end=1.8..1.8006, rail_up=7.8273e-05..0.00044863, rail_on=2.9319e-05..0.00040771, release_v=2.0032..2.5894, rail_peak_v=1.8001..1.8008, rail_end_v=1.8..1.8006, rail_up_us=78.273..448.63, rail_delay_us=4.9881..18.867
- clock: coupling_k=0.014318, coil_peak_v=3.4535, modulated_peak_v=3.1356, edge_errors=0, hysteresis_mv=75.146, trip_centre_mv=0.27431, edge_delay_min_ns=244.84, edge_delay_max_ns=274.34, duty_min_pct=50.098, duty_max_pct=50.289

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
     - 0.041537 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 2.77e-05 %
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 45 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 45 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 10 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 10 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 45 uA
     - at most 1 uA
     - 0.58064 uA
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 10 uA
     - at most 1 uA
     - 0.51787 uA
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 0.99982
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.8123 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 26.683 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 26.683 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 62.456 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 15.604 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.7998 V
     - met on the schematic
   * - clock
     - every row
     - 
     - 
     - no row judged and no figure printed
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 24.258 %
     - met on the schematic

Figures printed:

- bias: final=5.6998e-07..6.4171e-07, start_ratio=0.99982..0.99994, start_vrect_v=1.2243
- reg_dc: over the mismatch samples, bias_end=5.8207e-07..7.0456e-07(sigma 3.09e-08), release_at=0.00018795..0.00019808(sigma 2.34e-06), release=1.3156..1.3865(sigma 0.0164), release_v=1.3156..1.3865(sigma 0.0164), rail=1.7888..1.8123(sigma 0.00594), supply=2..5(sigma 1.51), sink=0..20(sigma 10), running=2..5(sigma 1.51), rail_v=1.7888..1.8123(sigma 0.00594)
- psrr: carrier_db=26.683..35.427, modulation_db=54.934..61.267, rejection_db=26.683..35.427, rejection_3k_db=54.934..61.267
- loop: unity_hz=1.1851e+05..2.2556e+05, phase_hz=7.6733e+05..2.3142e+06, unity_deg=-117.54..-96.152, phase_margin_deg=62.456..83.848, phase_db=-19.961..-15.604, gain_margin_db=15.604..19.961
- startup: bias_end=6.4093e-07..6.419e-07, release_at=8.4887e-06..0.00027311, release=1.3581..1.9689, rail_peak=1.7982..1.7998, rail_end=1.7981..1.7996, rail_up=0.0001127..0.000356, rail_on=2.1023e-05..0.00027908, release_v=1.3581..1.9689, rail_peak_v=1.7982..1.7998, rail_end_v=1.7981..1.7996, rail_up_us=112.7..356, rail_delay_us=4.854..13.238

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
     - 0.031188 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 0.048307 %
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 45 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 45 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 10 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 10 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 45 uA
     - at most 1 uA
     - 0.83883 uA
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 10 uA
     - at most 1 uA
     - 0.72025 uA
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 1
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.812 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 28.345 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 28.345 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 64.416 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 13.121 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.8009 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 27.831 %
     - met on the schematic

Figures printed:

- bias: final=5.38e-07..6.1919e-07, start_ratio=1..1, start_vrect_v=1.4293
- reg_dc: over the mismatch samples, bias_end=5.4635e-07..6.9654e-07(sigma 3.78e-08), release_at=0.00028415..0.00029119(sigma 1.75e-06), release=1.9891..2.0383(sigma 0.0123), release_v=1.9891..2.0383(sigma 0.0123), rail=1.7908..1.812(sigma 0.00539), supply=2..5(sigma 1.51), sink=0..20(sigma 10), running=2..5(sigma 1.51), rail_v=1.7908..1.812(sigma 0.00539)
- psrr: carrier_db=28.345..34.957, modulation_db=58.046..62.76, rejection_db=28.345..34.957, rejection_3k_db=58.046..62.76
- loop: unity_hz=1.8506e+05..3.4107e+05, phase_hz=1.188e+06..3.0473e+06, unity_deg=-115.58..-96.451, phase_margin_deg=64.416..83.549, phase_db=-19.532..-13.121, gain_margin_db=13.121..19.532
- startup: bias_end=6.1837e-07..6.1926e-07, release_at=1.0707e-05..0.0004051, release=2.0175..2.5227, rail_peak=1.8002..1.8008, rail_end=1.8002..1.8007, rail_up=6.6619e-05..0.0004396, rail_on=2.8718e-05..0.0004096, release_v=2.0175..2.5227, rail_peak_v=1.8002..1.8009, rail_end_v=1.8002..1.8007, rail_up_us=66.619..439.61, rail_delay_us=4.0483..18.413
- clock: coupling_k=0.014318, coil_peak_v=3.3995, modulated_peak_v=2.916, edge_errors=0, hysteresis_mv=76.121, trip_centre_mv=0.32595, edge_delay_min_ns=216.63, edge_delay_max_ns=256.15, duty_min_pct=49.986, duty_max_pct=50.243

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
     - 0.05184 V
     - met on the schematic
   * - rectifier
     - Charge returned through the blocking switch, over the forward charge, at 45 uA
     - at most 5 %
     - 4.177e-05 %
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 45 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 45 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Turn-offs of the blocking switch a carrier cycle, at 10 uA
     - at least 2, at most 2
     - 2
     - met on the schematic
   * - rectifier
     - Half-cycles of the bridge without exactly one turn-off of the blocking switch, at 10 uA
     - at most 0
     - 0
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 45 uA
     - at most 1 uA
     - 0.79785 uA
     - met on the schematic
   * - rectifier
     - Blocking comparator's current from vrect, against its 1 uA budget, at 10 uA
     - at most 1 uA
     - 0.74539 uA
     - met on the schematic
   * - bias
     - Reference current after a ramp from zero, over its settled value
     - at least 0.9, at most 1.1
     - 0.99987
     - met on the schematic
   * - reg_dc
     - Rail at both ends of the rectified range and 0 and 20 uA load, over mismatch
     - at least 1.71, at most 1.89 V
     - 1.8121 V
     - met on the schematic
   * - psrr
     - Rejection from the rectified node to the rail at 250 kHz (extracted core)
     - at least 25 dB
     - 26.606 dB
     - met on the schematic
   * - psrr
     - Rejection at 250 kHz, stretch goal
     - at least 35 dB
     - 26.606 dB
     - missed on the schematic (stretch)
   * - loop
     - Regulator loop phase margin at 0 and 20 uA load, both ends of the rectified range
     - at least 45 deg
     - 63.99 deg
     - met on the schematic
   * - loop
     - Regulator loop gain margin at 0 and 20 uA load, both ends of the rectified range
     - at least 10 dB
     - 15.878 dB
     - met on the schematic
   * - startup
     - Rail peak while vrect ramps from zero in 20 us, 100 us and 1 ms, at 0 and 20 uA, against the logic cells' 1.95 V rating
     - at most 1.95 V
     - 1.7996 V
     - met on the schematic
   * - mod
     - Settled modulated coil amplitude below unmodulated, at every field level (transistors)
     - at least 15, at most 30 %
     - 20.744 %
     - met on the schematic

Figures printed:

- bias: final=4.7947e-07..5.4251e-07, start_ratio=0.99987..1, start_vrect_v=1.1955
- reg_dc: over the mismatch samples, bias_end=4.9007e-07..5.9796e-07(sigma 2.73e-08), release_at=0.00018628..0.00019623(sigma 2.3e-06), release=1.3039..1.3736(sigma 0.0161), release_v=1.3039..1.3736(sigma 0.0161), rail=1.7885..1.8121(sigma 0.00593), supply=2..5(sigma 1.51), sink=0..20(sigma 10), running=2..5(sigma 1.51), rail_v=1.7885..1.8121(sigma 0.00593)
- psrr: carrier_db=26.606..35.731, modulation_db=53.191..60.484, rejection_db=26.606..35.731, rejection_3k_db=53.191..60.484
- loop: unity_hz=95637..1.864e+05, phase_hz=6.6006e+05..2.1026e+06, unity_deg=-116.01..-94.64, phase_margin_deg=63.99..85.36, phase_db=-20.646..-15.878, gain_margin_db=15.878..20.646
- startup: bias_end=5.4186e-07..5.4272e-07, release_at=8.6797e-06..0.00027065, release=1.3462..2.0161, rail_peak=1.7962..1.7996, rail_end=1.7959..1.7993, rail_up=0.00013808..0.00035665, rail_on=2.348e-05..0.00027792, release_v=1.3462..2.0162, rail_peak_v=1.7962..1.7996, rail_end_v=1.7959..1.7993, rail_up_us=138.08..356.65, rail_delay_us=5.8459..15.735
- clock: coupling_k=0.017659, coil_peak_v=3.6673, modulated_peak_v=3.5979, edge_errors=0, hysteresis_mv=77.141, trip_centre_mv=-0.19611, edge_delay_min_ns=239.7, edge_delay_max_ns=254.77, duty_min_pct=50.214, duty_max_pct=50.415
