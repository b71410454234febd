# ratedcoil_frontend

ratedcoil_frontend is the analog front end of a passive 125 kHz immobilizer
transponder, designed at transistor level on the SKY130 5 V devices
(g5v0d10v5), so that the tuned tag coil can swing to 5 V peak without a
limiter. The reader field reaches the tag coil, a cross-coupled bridge and a
reverse-blocking switch charge the on-chip reservoir (vrect), a series
regulator makes the 1.8 V logic rail (vdd18), a hysteretic comparator turns
the coil voltage into the carrier clock, and the tag logic Manchester-encodes
its data pin onto an adaptive-load modulator across the coil. The reader sees
the data as load modulation on its own coil.

```
 reader coil ~~k~~ tag coil (L2, Q, C2)               testbench (coil model)
                 coil_a | | coil_b
   +--------------------+-+------------------------------------------+
   | rectifier: bridge -> vbridge -> blocking switch -> vrect (MIM)   |
   | modulator <-- mod              clock_comparator (res_high_po     |
   |                                dividers) --> clk_carrier         |
   | bias_reference --ibias--> regulator, comparators                 |
   | regulator <-- vref  --> vdd18 (rail, rail capacitor)             |
   | tag_logic (sky130_fd_sc_hd, transistors) <-- data, rst_n         |
   |           --> mod, clk_bit                                       |
   +------------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic (xschem netlists, no layout yet)
in the CI rehearsal of this revision (`signoff run signoff/frontend.toml` on a
clean clone, through `.ci/run`); "all corners" means tt (27 C), slow_cold
(ss, -40 C, R and C high) and fast_hot (ff, 85 C, R and C low). Rows that are
not met are on the pending list in `signoff/pending`.

| figure | limit | result | bench |
|---|---|---|---|
| settled modulation depth | 15% to 30% | 18.5% to 23.7% at tt, 21.4% to 26.4% at slow_cold, 13.6% to 18.5% at fast_hot (not met at 3.5 V and 20 uA) | mod, all corners, 3.5 and 5.0 V, 0 and 20 uA |
| modulator on-conductance | | 3.4 to 4.2 uS at 3.5 V, 4.7 to 5.4 uS at 5.0 V | mod, all corners |
| reader's reflected conductance | | 0.8 to 3.6 uS at 3.5 V, 1.5 to 6.7 uS at 5.0 V | mod, all corners |
| rejection, vrect to rail, 250 kHz | at least 25 dB (35 dB stretch) | 26.4 dB at tt, 28.0 dB at slow_cold, 24.6 dB at fast_hot (not met), worst at vrect 2.0 V and 20 uA | psrr, all corners (ideal 0.5 uA bias) |
| rejection at 3 kHz | | 52.9 dB or more | psrr, all corners |
| regulator phase margin | at least 45 degrees | 64.2 degrees or more | loop, all corners, vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator gain margin | at least 10 dB | 15.1 dB or more | loop, all corners |
| rail over mismatch | 1.71 V to 1.89 V | 1.789 V to 1.812 V | reg_dc, tt, 30 samples |
| quiescent current from vrect, logic idle | at most 20 uA | 11.1 uA at 3.5 V, 12.5 uA at 5.0 V | quiescent, tt |
| rectifier drop at 45 uA | at most 0.25 V (own row) | 0.026 V to 0.066 V | rectifier, all corners, 2.8 and 5.0 V |
| rectifier reverse charge | at most 5% (own row) | 0.26% or less | rectifier, all corners |
| bias start-up ratio | 0.9 to 1.1 | 0.9998 to 1.0000 | bias, all corners, 10 us and 1 ms ramps |
| clock edges over mismatch | 0 missing or extra | 0 in every sample | clock (block level), tt, 10 samples at 3.5 and 5.0 V |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | logic (Icarus) |

The whole circuit (coil model, five analog blocks and the logic as kit-cell
transistors, from zero field) in the same run, with mod checked half-bit by
half-bit in every run. The step column gives the smallest bit step less the
drift, the drift and the scatter; a bit counts when its step exceeds ten
times the scatter. The device margin is 5.5 V less the largest terminal
voltage of any g5v0d10v5 device after the restart, and the stress margin
also holds 1.95 V less the rail's peak:

| corner, condition | coil peak | rail min to max | ripple | rail peak | vrect min | bits | step, drift, scatter | device margin | stress margin |
|---|---|---|---|---|---|---|---|---|---|
| tt, 3.2 V, 20 uA | 3.181 V | 1.797 V to 1.803 V | 6.67 mV | 1.870 V | 2.44 V | 4 of 4 | 0.254%, 0.0172%, 0.0069% | 2.32 V | 0.080 V |
| tt, 3.5 V, 0 uA | 3.475 V | 1.798 V to 1.802 V | 3.75 mV | 1.871 V | 2.68 V | 4 of 4 | 0.145%, 0.0152%, 0.0045% | 1.97 V | 0.079 V |
| tt, 3.5 V, 20 uA | 3.480 V | 1.797 V to 1.803 V | 6.44 mV | 1.872 V | 2.63 V | 4 of 4 | 0.341%, 0.0171%, 0.0076% | 2.02 V | 0.078 V |
| tt, 5.0 V, 0 uA | 5.117 V | 1.799 V to 1.802 V | 3.63 mV | 1.901 V | 3.80 V | 4 of 4 | 0.478%, 0.0415%, 0.0163% | 0.38 V | 0.049 V |
| tt, 5.0 V, 20 uA | 5.139 V | 1.797 V to 1.803 V | 5.75 mV | 1.882 V | 3.85 V | 4 of 4 | 1.161%, 0.0751%, 0.0449% | 0.36 V | 0.068 V |
| slow_cold, 3.2 V, 20 uA | 3.169 V | 1.797 V to 1.803 V | 6.01 mV | 1.866 V | 2.39 V | 4 of 4 | 0.220%, 0.0130%, 0.0046% | 2.25 V | 0.084 V |
| slow_cold, 3.5 V, 0 uA | 3.460 V | 1.798 V to 1.801 V | 2.87 mV | 1.866 V | 2.72 V | 0 of 4 | 0.138%, 0.5300%, 0.1699% | 1.89 V | 0.084 V |
| slow_cold, 3.5 V, 20 uA | 3.468 V | 1.797 V to 1.803 V | 5.56 mV | 1.881 V | 2.57 V | 4 of 4 | 0.281%, 0.0157%, 0.0060% | 1.94 V | 0.069 V |
| slow_cold, 5.0 V, 0 uA | 5.081 V | 1.799 V to 1.802 V | 2.93 mV | 1.873 V | 3.71 V | 4 of 4 | 0.307%, 0.0649%, 0.0241% | 0.37 V | 0.077 V |
| slow_cold, 5.0 V, 20 uA | 5.083 V | 1.798 V to 1.803 V | 5.05 mV | 1.963 V | 3.72 V | 4 of 4 | 0.851%, 0.0313%, 0.0143% | 0.34 V | -0.013 V |
| fast_hot, 3.2 V, 20 uA | 3.186 V | 1.796 V to 1.805 V | 8.80 mV | 1.889 V | 2.48 V | 4 of 4 | 0.365%, 0.0122%, 0.0079% | 2.31 V | 0.061 V |
| fast_hot, 3.5 V, 0 uA | 3.475 V | 1.798 V to 1.803 V | 5.40 mV | 1.879 V | 2.77 V | 4 of 4 | 0.245%, 0.0062%, 0.0025% | 2.02 V | 0.071 V |
| fast_hot, 3.5 V, 20 uA | 3.472 V | 1.796 V to 1.805 V | 8.49 mV | 1.897 V | 2.70 V | 4 of 4 | 0.509%, 0.0094%, 0.0060% | 2.03 V | 0.053 V |
| fast_hot, 5.0 V, 0 uA | 5.071 V | 1.798 V to 1.804 V | 5.35 mV | 1.906 V | 3.97 V | 4 of 4 | 0.863%, 0.0083%, 0.0048% | 0.43 V | 0.044 V |
| fast_hot, 5.0 V, 20 uA | 5.072 V | 1.797 V to 1.804 V | 7.67 mV | 1.920 V | 3.95 V | 4 of 4 | 1.844%, 0.0128%, 0.0128% | 0.43 V | 0.030 V |

In every run mod followed the pattern in every half-bit, stayed low for the
32 edges after the release, and no carrier cycle missed its clock edge. At
slow_cold, 3.5 V and 0 uA the front end stalls in dropout near a 1.74 V coil
peak until 0.66 ms, so the field still rises when the pattern starts and no
step clears ten times the envelope's scatter. At slow_cold, 5.0 V and 20 uA
the rail overshoots the logic cells' 1.95 V at start-up. Both are on the
pending list. The worst device is the bridge or the modulator load, at about
the coil peak from gate to drain. The plot of a tt run at 3.5 V and 20 uA
(`doc/plots/whole_tt_3p5V_20uA.png`, drawn by `python3 -m ratedcoil.plots`
from the run's whole.dat) shows the reader envelope's step, the coil, mod and
the rail.

One whole run at slow_cold (3.5 V, 20 uA) took 25 minutes on one ngspice
thread in the CI rehearsal, with eight runs on the eight cores: 7 minutes of
settles at the default tolerances (three settles) and 18 minutes after the
restart. The plan's aim is 10 minutes. The runs at fast_hot took 40 to
63 minutes, because the blocking comparator chatters for about 200 ns in
every carrier cycle there, which the tight tolerances resolve in steps of a
nanosecond. The CI rehearsal took 83 minutes on 8 cores, over the 30-minute
aim, for the same reason: the fifteen whole runs alone need about
470 processor-minutes, and the fast_hot ones set the end.

## Running it

You need the machine's EDA tools on the PATH (xschem, Yosys, ngspice, Icarus
Verilog), the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item is on the pending list in `signoff/pending`.

Run the whole circuit at the typical corner (netlists, logic synthesis, then
the whole-circuit bench at its five tt points through `signoff sim`, about
half an hour on five cores):

    make whole

Run the tests of the measurement code:

    make test

Two shorter checks are make targets too. `make logic-bench` runs the logic's
self-checking testbench in Icarus. `make logic-count` runs the clock
comparator and the logic at transistor level for 580 us with the whole
run's solver options and fails unless clk_bit toggles 4 times and mod 3
times (CORNER, TEMP and SOLVER select the corner, temperature and options).

CI (`.ci/run`) installs the packages, builds everything from source, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`.

## Whole-circuit testbench

The whole bench simulates the coil model, the five analog blocks and the
logic as kit-cell transistors from zero field, in two ngspice runs that
`python3 -m ratedcoil.whole_bench` makes for each point.

1. `benches/whole_settle.sp` settles the field at ngspice's default
   tolerances with rst_n held low, and calibrates the coupling with
   `benches/coupling.ctl` until the settled coil peak lands within 0.3% of
   its aim (1.1% inside the field row).
2. `benches/whole_run.sp` restarts from the settled state at 0.72 ms (every
   node voltage and both coil currents) with `chgtol=1e-17 trtol=0.5`,
   releases rst_n at 0.844 ms, 32 carrier cycles before the 1.1 ms settle
   ends, sends 1101 with the data pin changing at mid-bit, and stops two
   carrier cycles after the fourth bit.

At the default tolerances the kit's flip-flops change state on the wrong
edges, so the pattern is only decided at the tight options (see the design
notes). A bit counts in bits_correct only when mod, read half-bit by
half-bit between clk_bit's edges with one carrier cycle of lag, sent it,
mod stayed low for the 32 edges after the release, and the reader-envelope
step, less the settling drift, has the right sign and exceeds ten times the
envelope's half-to-half scatter over the last 256 us before the first bit.

| figure | meaning |
|---|---|
| coil_target_v, coupling_k, coil_peak_default_v | field level asked for, calibrated coupling, settled peak at the default tolerances |
| coil_peak_v | settled unmodulated coil peak at the tight tolerances, over the 100 us before the first bit |
| rail_min_v, rail_max_v, ripple_mv | rail from the release to the end of the fourth bit |
| rail_peak_v | rail's peak from zero field |
| vrect_min_v | rectified node from the release to the end |
| bits_correct | bits of 1101 counted as above |
| envelope_step_pct, envelope_drift_pct, envelope_scatter_pct | smallest bit step less the drift, the drift, the scatter |
| edge_errors | carrier cycles without exactly one clock edge after the release |
| device_margin_v | 5.5 V less the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any g5v0d10v5 device at the tight tolerances (the device is named in the run's command.log) |
| stress_margin_v | the smaller of device_margin_v and 1.95 V less rail_peak_v |

## Ports

| port | direction | meaning |
|---|---|---|
| coil_a, coil_b | analog | tag coil ends, up to 5.0 V peak differential |
| vrect | analog | rectified node on the reservoir, 2.0 V to 5.0 V |
| vdd18 | supply out | regulated 1.8 V logic rail |
| vref | in | 1.2 V reference from the testbench, through 100 kohm |
| data | in | data bit to send, sampled at each bit boundary |
| rst_n | in | active-low reset of the tag logic |
| clk_carrier | out | carrier clock on the rail, one rising edge per carrier cycle |
| clk_bit | out | carrier divided by 32 (3.9 kbit/s) |
| vss | ground | |

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics: rectifier, bias_reference, regulator, clock_comparator, modulator |
| spice/ | top level and the coil model (a testbench fixture) |
| rtl/ | tag_logic.sv |
| scripts/ | logic synthesis and its conversion to a SPICE subcircuit of kit cells |
| benches/ | ngspice testbenches and the logic testbench |
| ratedcoil/ | measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests, cases/ written here, faults/ planted for sign-off |
