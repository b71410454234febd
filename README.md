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

Every figure below comes from the schematic (xschem netlists, no layout yet),
simulated in ngspice through `signoff sim signoff/frontend.toml BENCH` at the
corners named; "all corners" means tt (27 C), slow_cold (ss, -40 C, R and C
high) and fast_hot (ff, 85 C, R and C low). Rows that are not met are on the
pending list in `signoff/pending`.

| figure | limit | result | run |
|---|---|---|---|
| settled modulation depth | 15% to 30% | 18.4% to 23.5% at tt, 20.3% to 26.3% at slow_cold, 13.4% to 18.4% at fast_hot (not met) | mod bench, all corners, 3.5 and 5.0 V, 0 and 20 uA |
| modulator on-conductance | | 3.5 to 3.7 uS at 3.5 V, 4.8 to 5.1 uS at 5.0 V (tt) | mod bench, tt |
| rejection, vrect to rail, 250 kHz | at least 25 dB (35 dB stretch) | 26.4 dB at tt, 28.0 dB at slow_cold, 24.6 dB at fast_hot (not met), worst at vrect 2.0 V and 20 uA | psrr bench, all corners |
| rejection at 3 kHz | | 52.9 dB or more | psrr bench, all corners |
| regulator phase margin | at least 45 degrees | 64 degrees or more | loop bench, all corners, vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator gain margin | at least 10 dB | 15.1 dB or more | loop bench, all corners |
| rail over mismatch | 1.71 V to 1.89 V | 1.789 V to 1.812 V | reg_dc bench, tt, 30 samples |
| quiescent current from vrect, logic idle | at most 20 uA | 11.2 uA at 3.5 V, 12.3 uA at 5.0 V | quiescent bench, tt |
| rectifier drop at 45 uA | at most 0.25 V (own row) | 0.03 V to 0.07 V | rectifier bench, all corners, 2.8 and 5.0 V |
| rectifier reverse charge | at most 5% (own row) | 0.26% or less | rectifier bench, all corners |
| bias start-up ratio | 0.9 to 1.1 | 0.9998 to 1.0000 | bias bench, all corners, 10 us and 1 ms ramps |
| clock edges over mismatch | 0 missing or extra | 0 | clock bench (block level), tt, 10 samples at 3.5 and 5.0 V |
| clock hysteresis | 50 to 100 mV (plan) | 68.5 mV to 81.2 mV | clock bench, tt, mismatch |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | logic bench (Icarus) |

The whole circuit (coil model, five analog blocks and the logic as kit-cell
transistors, from zero field, mod checked half-bit by half-bit) was run with
`signoff sim signoff/frontend.toml whole --corner tt,slow_cold,fast_hot`,
with `chgtol=1e-17 trtol=0.5` after the restart (the bench now uses
`chgtol=1e-16 trtol=0.5`, see the design notes). Figures from the schematic:

| corner, condition | coil peak | rail min to max | ripple | rail peak from zero field | vrect min | bits | smallest step, scatter |
|---|---|---|---|---|---|---|---|
| tt, 3.5 V, 0 uA | 3.468 V | 1.798 V to 1.802 V | 3.75 mV | 1.868 V | 2.68 V | 4 of 4 | 0.142%, 0.0055% |
| tt, 3.5 V, 20 uA | 3.476 V | 1.797 V to 1.803 V | 6.44 mV | 1.871 V | 2.63 V | 4 of 4 | 0.338%, 0.0079% |
| tt, 5.0 V, 0 uA | 5.111 V | 1.799 V to 1.802 V | 3.63 mV | 1.901 V | 3.80 V | 4 of 4 | 0.480%, 0.0147% |
| tt, 5.0 V, 20 uA | 5.123 V | 1.797 V to 1.803 V | 5.76 mV | 1.882 V | 3.83 V | 4 of 4 | 1.142%, 0.0491% |
| slow_cold, 3.5 V, 0 uA | 3.463 V | 1.799 V to 1.801 V | 2.87 mV | 1.863 V | 2.72 V | 0 of 4 | 0.133%, 0.169% |
| slow_cold, 3.5 V, 20 uA | 3.468 V | 1.797 V to 1.803 V | 5.56 mV | 1.881 V | 2.58 V | 4 of 4 | 0.280%, 0.0063% |
| slow_cold, 5.0 V, 0 uA | 5.081 V | 1.799 V to 1.802 V | 2.93 mV | 1.873 V | 3.71 V | 4 of 4 | 0.307%, 0.0238% |
| slow_cold, 5.0 V, 20 uA | 5.083 V | 1.798 V to 1.803 V | 5.05 mV | 1.963 V | 3.72 V | 4 of 4 | 0.850%, 0.0139% |

In every run mod followed the pattern in every half-bit and no carrier
cycle missed its clock edge. At slow_cold, 3.5 V and 0 uA the front end
stalls in dropout near a 1.74 V coil peak until 0.66 ms, so the field is
still rising when the pattern starts and no step clears ten times the
envelope's scatter. At slow_cold, 5.0 V and 20 uA the rail overshoots the
logic cells' 1.95 V at start-up. Both are on the pending list. The plot of
the tt run at 3.5 V and 20 uA (`doc/plots/whole_tt_3p5V_20uA.png`, drawn by
`python3 -m ratedcoil.plots` from the run's whole.dat) shows the reader
envelope's step, the coil, mod and the rail.

## Running it

You need the machine's EDA tools on the PATH (xschem, Yosys, ngspice, Icarus
Verilog), the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item is on the pending list in `signoff/pending`.

Run the whole circuit at the typical corner (netlists, logic synthesis, then
the whole-circuit bench at its five tt points through `signoff sim`, about
25 minutes on five cores):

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
