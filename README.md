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
transistors, from zero field) was run in the CI rehearsal of this revision
(`signoff run signoff/frontend.toml`, default ngspice tolerances). At tt:

| condition | coil peak | rail min to max | ripple | vrect min | bits | clock edge errors | stress margin |
|---|---|---|---|---|---|---|---|
| 3.5 V, 0 uA | 3.468 V | 1.763 V to 1.829 V | 65.1 mV | 3.02 V | 3 of 4 | 0 | 0.081 V |
| 3.5 V, 20 uA | 3.482 V | 1.749 V to 1.845 V | 96.0 mV | 2.80 V | 4 of 4 | 0 | 0.077 V |
| 5.0 V, 0 uA | 5.010 V | 1.710 V to 1.874 V | 163.8 mV | 4.06 V | 3 of 4 | 0 | 0.052 V |
| 5.0 V, 20 uA | 5.035 V | 1.758 V to 1.832 V | 73.5 mV | 4.10 V | 1 of 4 | 0 | 0.070 V |

The pattern is not sent correctly yet, so the main-function and ripple rows
are open; the four bits at 3.5 V and 20 uA are decoded by chance, as the plot
of that run shows (`doc/plots/whole_tt_3p5V_20uA.png`, drawn by
`python3 -m ratedcoil.plots` from the run's waveform file). At these tolerances the transistor-level counter misses or doubles
some clock edges, and the modulator then switches at random, which is also
what moves the rail. With Gear integration and tight tolerances the counter
followed every edge in a shortened whole-circuit run, and a tt run at 5.0 V
and 0 uA with tight tolerances (trapezoidal) sent all four bits with 3.6 mV
of rail ripple, but those settings take about an hour per run; the design
notes give the details.

One whole run at slow_cold (3.5 V, 0 uA) took 7 minutes of wall time on one
ngspice thread, on the 8-core CI machine loaded with seven other runs, with
three settles of 1.1 ms before the measured run. The plan's budget is 10
minutes. The CI rehearsal of this revision took 49 minutes on 8 cores, over the
30-minute aim, because the fifteen whole-circuit runs (four conditions at
three corners and the stretch point) each take 5 to 25 minutes, the fast_hot
runs longest because their coupling needs three or four settles.

## Running it

You need the machine's EDA tools on the PATH (xschem, Yosys, ngspice, Icarus
Verilog), the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command that
judges the benches against the specification's limits. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that
every failing item is on the pending list in `signoff/pending`.

Run the whole circuit at the typical corner (netlists, logic synthesis, then
the whole-circuit bench through `signoff sim`):

    make whole

Run the tests of the measurement code and the logic testbench:

    make test

CI (`.ci/run`) installs the packages, builds everything from source, runs
`make test`, then `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`.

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
