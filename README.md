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

## Start-up

From zero field the blocks come up in a fixed order. While the bias
reference is off, the rectifier's blocking switch is held open and the
reservoir charges through the switch's well diode, so the bridge cannot
load the tank both ways. A weak DC branch starts the reference from any
state, and once it runs the switch's comparator takes over. The regulator
holds its pass device off until a detector on the started bias sees vrect
high enough for the loop (about 1.4 V at fast_hot to 2.0 V at slow_cold).
While it holds, the soft-start node is clamped near the input pair's
threshold and the amplifier's output is parked near the second stage's
threshold, so the rail starts to rise within a few microseconds of the
release and carries the rail load from then on. The soft start then ramps
the reference up to vref through an RC of about 50 us, so the rail rises
without passing the logic cells' 1.95 V rating, and the tank is loaded
before the coil can rise above its settled peak. The logic stays in reset
until rst_n is released (from the testbench, since an on-chip reset is not
built yet).

## Results

Every figure below comes from the schematic (xschem netlists, no layout yet)
in the CI rehearsal of this revision's circuits (`.ci/run` on a clean clone,
`signoff run signoff/frontend.toml`, SIGNOFF FAIL only on the two circuit
faults, whose fault runs had no `build` step and so simulated the unpatched
netlists; every specification row was met or on the pending list). The
corners are tt (27 C), slow_cold (ss, -40 C, R and C high) and fast_hot
(ff, 85 C, R and C low). The block benches run on the real bias reference.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| settled modulation depth | 15% to 30% | 21.9% to 24.7% | 20.7% to 23.6% | 21.3% to 25.8% | mod, 3.5 and 5.0 V, 0 and 20 uA |
| rejection, vrect to rail, 250 kHz | at least 25 dB (35 dB stretch) | 27.4 dB | 27.7 dB | 26.8 dB | psrr, worst of vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator phase margin | at least 45 degrees | 65.7 degrees | 69.0 degrees | 62.0 degrees | loop, worst of vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator gain margin | at least 10 dB | 14.4 dB | 12.4 dB | 14.8 dB | loop, worst of the same four |
| rail peak at start-up | at most 1.95 V (own row) | 1.801 V | 1.801 V | 1.802 V | startup, vrect ramps of 20 us, 100 us and 1 ms, 0 and 20 uA |
| bias start-up ratio | 0.9 to 1.1 | 0.9999 to 1.0000 | 1.0000 | 0.9999 to 1.0000 | bias, ramps and the zero-current state |
| rectifier drop at 45 uA | at most 0.25 V (own row) | 0.040 V to 0.043 V | 0.027 V to 0.036 V | 0.074 V to 0.086 V | rectifier, 2.8 and 5.0 V |
| rectifier reverse charge | at most 5% (own row) | under 0.001% | 0.38% to 0.76% | under 0.001% | rectifier, 2.8 and 5.0 V |
| quiescent current from vrect, logic idle | at most 20 uA | 11.7 uA at 3.5 V, 13.3 uA at 5.0 V | | | quiescent |
| rail over mismatch | 1.71 V to 1.89 V | 1.783 V to 1.817 V | | | reg_dc, 30 samples at vrect 2.0 and 5.0 V, 0 and 20 uA |
| clock edges over mismatch | 0 missing or extra | 0 in all 20 runs | | | clock, 10 samples at 3.5 and 5.0 V |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | | | logic (Icarus) |

These figures were made before the leaf schematics were redrawn with wires.
The drawing tests show that every cell is the same circuit, but xschem now
writes the devices in another order, and at ngspice's default tolerances
that moves the figures a little. The mod bench at tt
(`signoff sim signoff/frontend.toml mod --corner tt`, schematic) gave 21.8%
to 24.4% on the redrawn cells against 21.8% to 24.7% from the earlier
drawing's netlists run the same way, and the psrr and loop benches at tt gave the figures in
the table.

signoff runs the mismatch rows at tt only, and the quiescent row is bound at
tt by the specification. The rejection, loop, rectifier and quiescent
figures above are worst cases over the conditions named.

The whole circuit (coil model, five analog blocks and the logic as kit-cell
transistors, from zero field) in the same run, with mod checked half-bit by
half-bit in every run. The step column gives the smallest bit step less the
drift, the drift and the scatter; a bit counts when its step exceeds ten
times the scatter. The device margin is 5.5 V less the largest terminal
voltage of any g5v0d10v5 device after the restart, and the stress margin
also holds 1.95 V less the rail's peak. The 3.2 V rows are the stretch
point:

| corner, condition | coil peak | rail min to max | ripple | rail peak | vrect min | bits | step, drift, scatter | device margin | stress margin | edge errors |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 3.2 V, 20 uA | 3.177 V | 1.797 V to 1.803 V | 6.21 mV | 1.803 V | 2.30 V | 4 of 4 | 0.326%, 0.0083%, 0.0035% | 2.32 V | 0.147 V | 0 |
| tt, 3.5 V, 0 uA | 3.479 V | 1.798 V to 1.802 V | 3.83 mV | 1.804 V | 2.58 V | 4 of 4 | 0.175%, 0.0094%, 0.0028% | 2.02 V | 0.146 V | 0 |
| tt, 3.5 V, 20 uA | 3.477 V | 1.797 V to 1.803 V | 5.82 mV | 1.803 V | 2.51 V | 4 of 4 | 0.409%, 0.0086%, 0.0034% | 2.02 V | 0.147 V | 0 |
| tt, 5.0 V, 0 uA | 5.123 V | 1.799 V to 1.802 V | 3.65 mV | 1.802 V | 3.76 V | 4 of 4 | 0.556%, 0.0407%, 0.0177% | 0.38 V | 0.148 V | 0 |
| tt, 5.0 V, 20 uA | 5.093 V | 1.797 V to 1.802 V | 5.09 mV | 1.802 V | 3.77 V | 4 of 4 | 1.266%, 0.0325%, 0.0205% | 0.41 V | 0.148 V | 0 |
| slow_cold, 3.2 V, 20 uA | 3.170 V | 1.797 V to 1.802 V | 4.81 mV | 1.802 V | 2.39 V | 4 of 4 | 0.233%, -0.0153%, 0.0065% | 2.30 V | 0.148 V | 0 |
| slow_cold, 3.5 V, 0 uA | 3.458 V | 1.798 V to 1.801 V | 2.82 mV | 1.801 V | 2.66 V | 4 of 4 | 0.108%, 0.0051%, 0.0015% | 2.04 V | 0.149 V | 0 |
| slow_cold, 3.5 V, 20 uA | 3.460 V | 1.797 V to 1.802 V | 4.53 mV | 1.802 V | 2.60 V | 4 of 4 | 0.287%, -0.0132%, 0.0057% | 2.02 V | 0.148 V | 0 |
| slow_cold, 5.0 V, 0 uA | 5.077 V | 1.799 V to 1.801 V | 2.87 mV | 1.801 V | 3.83 V | 4 of 4 | 0.357%, 0.0204%, 0.0072% | 0.42 V | 0.149 V | 0 |
| slow_cold, 5.0 V, 20 uA | 5.070 V | 1.798 V to 1.802 V | 4.49 mV | 1.802 V | 3.82 V | 4 of 4 | 0.834%, 0.0074%, 0.0028% | 0.43 V | 0.148 V | 0 |
| fast_hot, 3.2 V, 20 uA | 3.181 V | 1.796 V to 1.805 V | 8.57 mV | 1.805 V | 2.23 V | 4 of 4 | 0.593%, 0.0048%, 0.0025% | 2.32 V | 0.145 V | 0 |
| fast_hot, 3.5 V, 0 uA | 3.463 V | 1.798 V to 1.803 V | 5.82 mV | 1.803 V | 2.50 V | 4 of 4 | 0.334%, 0.0053%, 0.0021% | 2.04 V | 0.147 V | 0 |
| fast_hot, 3.5 V, 20 uA | 3.480 V | 1.796 V to 1.804 V | 8.01 mV | 1.804 V | 2.45 V | 4 of 4 | 0.715%, 0.0119%, 0.0069% | 2.02 V | 0.146 V | 0 |
| fast_hot, 5.0 V, 0 uA | 5.104 V | 1.798 V to 1.804 V | 5.52 mV | 1.804 V | 3.63 V | 4 of 4 | 0.870%, 0.0230%, 0.0121% | 0.40 V | 0.146 V | 0 |
| fast_hot, 5.0 V, 20 uA | 5.081 V | 1.797 V to 1.803 V | 6.64 mV | 1.803 V | 3.61 V | 4 of 4 | 1.896%, 0.0173%, 0.0129% | 0.42 V | 0.147 V | 0 |

Every binding row of the whole circuit is met at every corner: 4 of 4 bits,
mod right in every half-bit and low for the 32 edges after the release, no
carrier cycle without exactly one clock edge, the rail within 1.796 V to
1.805 V and at most 8.6 mV of ripple. The worst device is a bridge transistor
(xmna or xmpa of the rectifier), at about the coil peak from gate to drain.
The plot of a tt run at 3.5 V and 20 uA
(`doc/plots/whole_tt_3p5V_20uA.png`, drawn by `python3 -m ratedcoil.plots`
from an earlier run's whole.dat, before the corner work) shows the reader
envelope's step, the coil, mod and the rail.

Each whole run is two ngspice runs on one thread. In the CI rehearsal, with
eight runs on the eight cores, the settles at the default tolerances took
4 to 6 minutes at tt and slow_cold at 3.5 V and up to 17 minutes at
fast_hot, 5.0 V (three or four calibration settles), and the part after the
restart took 16 to 20 minutes at tt and slow_cold and 29 to 39 minutes at
fast_hot, where the blocking comparator chatters for about 200 ns in every
carrier cycle. The plan's aim is 10 minutes a run. The rehearsal took
91 minutes on 8 cores, over the 30-minute aim, because the fifteen whole
runs alone need about 400 processor-minutes and the fast_hot ones set the
end. After it, the calibration's first guess was taken from the rehearsal's
calibrated settles, which removes one or two settles at fast_hot and tt at
5.0 V. That change was not run through CI again.

The crossings outside the sign-off corners (ss at -40 C with typical and
with low passives, ff at 85 C with typical passives at the weak field and
with high passives) are in `doc/crossings.rst`, from one `make crossings`
run on the schematic. Every row that those runs judged was met. At ss,
-40 C with low passives, 5 of 30 mismatch samples of reg_dc held the pass
device off at vrect 2.0 V, which is on the pending list.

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

Run the tests of the measurement code and of the drawings:

    make test

`make test` netlists the five leaf schematics first. Its drawing tests
compare each cell's netlist with the netlist of the cell's earlier,
label-only drawing (kept in `tests/cases/drawn_before/`), so a redraw that
moves a device to another net, changes a size or loses a net name fails with
the device or net named. They also place each cell's symbol in a scratch
schematic and check that xschem netlists its pins in the top level's order.

`make views` draws every leaf schematic to `build/views/CELL.png` with xschem,
rsvg-convert (package librsvg2-bin) and ImageMagick, for reading a sheet
without opening xschem.

`make crossings` runs each block's benches at the crossings of process,
temperature and passives that the three sign-off corners leave out (the
corners are in `benches/crossings.toml`) and writes `doc/crossings.rst`,
failures included. It takes about half an hour with four runs at once
(JOBS=4).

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
`python3 -m ratedcoil.whole_bench` makes for each point. Both run on KLU.

1. `benches/whole_settle.sp` only calibrates the coupling. At ngspice's
   default tolerances it settles the field with rst_n held low and corrects
   the coupling with `benches/coupling.ctl` until the settled coil peak
   lands within 0.3% of its aim (1.1% inside the field row). It keeps no
   waveform, and no figure but coupling_k and coil_peak_settle_v comes
   from it.
2. `benches/whole_run.sp` runs the whole circuit again from zero field at
   that coupling with `chgtol=1e-16 trtol=0.5`, releases rst_n at
   0.844 ms, sends 1101 with the data pin changing at mid-bit, and stops
   two carrier cycles after the fourth bit. Every other figure, start-up
   and device voltages included, comes from this one run.

At the default tolerances the kit's flip-flops change state on the wrong
edges, so the pattern is only decided at the tight options (see the design
notes). A bit counts in bits_correct only when mod, read half-bit by
half-bit between clk_bit's edges with one carrier cycle of lag, sent it,
mod stayed low for the 32 edges after the release, and the reader-envelope
step, less the settling drift, has the right sign and exceeds ten times the
envelope's half-to-half scatter over the last 256 us before the first bit.

| figure | meaning |
|---|---|
| coil_target_v, coupling_k, coil_peak_settle_v | field level asked for, calibrated coupling, settled peak in the calibration at the default tolerances |
| coil_peak_v | settled unmodulated coil peak at the tight tolerances, over the 100 us before the first bit |
| start_coil_peak_v | coil's peak from zero field to the release of rst_n |
| rail_min_v, rail_max_v, ripple_mv | rail from the release to the end of the fourth bit |
| rail_peak_v | rail's peak from zero field |
| vrect_min_v | rectified node from the release to the end |
| bits_correct | bits of 1101 counted as above |
| envelope_step_pct, envelope_drift_pct, envelope_scatter_pct | smallest bit step less the drift, the drift, the scatter |
| edge_errors | carrier cycles without exactly one clock edge after the release |
| device_margin_v | 5.5 V less the largest voltage across any terminal pair (gate, drain, source and body) of any g5v0d10v5 device from zero field; the device, pair and time are named in the run's command.log |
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

## Leaf cells

Each leaf cell is an xschem schematic drawn as a circuit, its blocks under
short titles and each device's size and reason in a text beside it. Each
cell has a symbol whose pins follow the top level's order, so you can place
the cells in a testbench schematic with `xschem/` on xschem's library path
(`--tcl "append XSCHEM_LIBRARY_PATH :$PWD/xschem"`).

| cell | pins in order |
|---|---|
| rectifier | coil_a coil_b vrect ibias vss |
| bias_reference | vrect vss ibias_reg ibias_clk ibias_rect |
| regulator | vrect vref vdd18 sense ibias vss |
| clock_comparator | coil_a coil_b vrect vdd18 ibias clk_carrier vss |
| modulator | coil_a coil_b vrect mod vss |

The regulator's sense pin is the top of its divider, tied to vdd18 in the
top level. The modulator's vrect pin has no device inside.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and their symbols: rectifier, bias_reference, regulator, clock_comparator, modulator |
| spice/ | top level and the coil model (a testbench fixture) |
| rtl/ | tag_logic.sv |
| scripts/ | logic synthesis, its conversion to a SPICE subcircuit of kit cells, the crossing runs, the sheet area for `make views` |
| benches/ | ngspice testbenches, the logic testbench and the crossing corners |
| ratedcoil/ | measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, crossing results and plots |
| tests/ | pytest tests, cases/ written here, faults/ planted for sign-off |
