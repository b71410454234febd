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

RESULTS_TABLE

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
