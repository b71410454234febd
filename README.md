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
in the CI run of commit 38da4cd (`.ci/run` on a clean clone with an empty
HOME, `signoff run signoff/frontend.toml`). Its verdict was SIGNOFF OPEN:
28 of 32 specification items passed, the four open ones (model_agreement,
flow_routing, flow_setup, flow_hold) are on the pending list because the
model and the logic's flow are not built, and the three planted faults were
caught. The corners are tt (27 C), slow_cold (ss, -40 C, R and C high) and
fast_hot (ff, 85 C, R and C low). The block benches run on the real bias
reference.

Every figure here is taken on one reader fixture, the coil model in
`spice/coil_model.spice`: its reader coil driven by a 0.5 V peak, 125 kHz
sine behind the model's 10 ohm, and the tag coil tuned by 344 pF. With that
drive, the field range and loads (3.5 V to 5.0 V, 0 and 20 uA) need a
coupling of k = 0.0139 to 0.0376 over the three corners, from slow_cold at
3.5 V and 0 uA to fast_hot at 5.0 V and 20 uA, and the 3.2 V stretch point
needs 0.0242 to 0.0272. These are the coupling_k of the whole bench's
calibration settles, run on the schematic with `signoff sim
signoff/frontend.toml whole` at each corner on commit b7561e7, whose
circuit, benches and calibration are those of the CI run above (the judged
runs after them were stopped there). A weaker reader drive needs a larger
k for the same field level, and the reader's loss, reflected across the
tank as about 4.06 mS times k squared, then takes the settled depth below
15% (by the design review's hand figure, case CP1, 11% at k = 0.05, 3.5 V
and 20 uA). So the depth row, like the reader-envelope step, holds for
this drive.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| settled modulation depth | 15% to 30% | 22.1% to 25.4% | 20.8% to 23.8% | 23.8% to 27.1% | mod, 3.5 and 5.0 V, 0 and 20 uA |
| rejection, vrect to rail, 250 kHz | at least 25 dB (35 dB stretch) | 27.4 dB | 27.7 dB | 26.9 dB | psrr, worst of vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator phase margin | at least 45 degrees | 64.4 degrees | 67.7 degrees | 60.7 degrees | loop, worst of vrect 2.0 and 5.0 V, 0 and 20 uA |
| regulator gain margin | at least 10 dB | 15.1 dB | 13.2 dB | 15.5 dB | loop, worst of the same four |
| rail peak at start-up | at most 1.95 V (own row) | 1.801 V | 1.801 V | 1.800 V | startup, vrect ramps of 20 us, 100 us and 1 ms, 0 and 20 uA |
| release of the pass device | (printed) | vrect 1.68 V to 2.26 V | 1.99 V to 2.66 V | 1.37 V to 1.93 V | startup, the same six ramps |
| rail rising after the release | (printed) | 4.3 us to 16.0 us | 6.2 us to 19.3 us | 4.1 us to 9.2 us | startup, the same six ramps |
| bias start-up ratio | 0.9 to 1.1 | 0.9999 to 1.0000 | 1.0000 | 0.9999 to 1.0000 | bias, ramps and the zero-current state |
| rectifier drop at 45 uA | at most 0.25 V (own row) | 0.031 V to 0.042 V | 0.027 V to 0.036 V | 0.034 V to 0.045 V | rectifier, 2.8 and 5.0 V |
| rectifier reverse charge | at most 5% (own row) | under 0.001% | 0.52% to 0.64% | under 0.001% | rectifier, 2.8 and 5.0 V |
| blocking switch turn-offs a carrier cycle | 2 (own row) | 2 | 2 | 2 | rectifier, 2.8 and 5.0 V, at 45 uA and at 10 uA |
| half-cycles without exactly one turn-off | 0 (own row) | 0 | 0 | 0 | rectifier, the same four |
| blocking comparator's current from vrect | at most 1 uA (own row) | 0.42 uA to 0.81 uA | 0.34 uA to 0.73 uA | 0.56 uA to 0.96 uA | rectifier, 2.8 and 5.0 V at 45 uA |
| the same at 10 uA | at most 1 uA (own row) | 0.38 uA to 0.71 uA | 0.30 uA to 0.64 uA | 0.51 uA to 0.88 uA | rectifier, 2.8 and 5.0 V at 10 uA |
| quiescent current from vrect, logic idle | at most 20 uA | 11.6 uA at 3.5 V, 12.8 uA at 5.0 V | | | quiescent |
| rail over mismatch | 1.71 V to 1.89 V | 1.790 V to 1.813 V | | | reg_dc, 30 samples at vrect 2.0 and 5.0 V, 0 and 20 uA, each reached by a vrect ramp |
| clock edges over mismatch | 0 missing or extra | 0 in all 20 runs | | | clock, 10 samples at 3.5 and 5.0 V |
| logic testbench failures and unknown outputs | 0 | 0 and 0 | | | logic (Icarus) |

signoff runs the mismatch rows at tt only, and the quiescent row is bound at
tt by the specification. The rejection, loop, rectifier and quiescent
figures above are worst cases over the conditions named. In reg_dc the 30
samples released the pass device at vrect 1.65 V to 1.70 V at tt.

The whole circuit (coil model, five analog blocks and the logic as kit-cell
transistors) runs once from zero field at the tight tolerances in each run,
with mod checked half-bit by half-bit. The start column is the coil's peak
from zero field to the release of rst_n; the step column gives the
smallest bit step less the drift, the drift and the scatter, and a bit
counts when its step exceeds ten times the scatter. The device margin is
5.5 V less the largest voltage across any terminal pair, body included, of
any g5v0d10v5 device from zero field, with the device and pair; the stress
margin also holds 1.95 V less the rail's peak. The time column gives the
calibration settles and the run, each on one thread with eight runs on the
eight cores. The 3.2 V rows are the stretch point:

| corner, condition | coil peak | start | rail min to max | ripple | rail peak | vrect min | bits | step, drift, scatter | device margin | stress margin | edge errors | time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 3.2 V, 20 uA | 3.171 V | 3.169 V | 1.797 V to 1.803 V | 5.80 mV | 1.803 V | 2.30 V | 4 of 4 | 0.322%, 0.0024%, 0.0021% | 2.33 V, xmna gd | 0.147 V | 0 | 4.0 + 22.9 min |
| tt, 3.5 V, 0 uA | 3.477 V | 3.470 V | 1.798 V to 1.802 V | 3.45 mV | 1.802 V | 2.59 V | 4 of 4 | 0.170%, 0.0067%, 0.0026% | 2.02 V, xmna gd | 0.148 V | 0 | 2.2 + 25.1 min |
| tt, 3.5 V, 20 uA | 3.471 V | 3.469 V | 1.797 V to 1.803 V | 5.43 mV | 1.803 V | 2.52 V | 4 of 4 | 0.402%, 0.0029%, 0.0024% | 2.03 V, xmna gd | 0.147 V | 0 | 4.2 + 24.9 min |
| tt, 5.0 V, 0 uA | 5.090 V | 5.085 V | 1.799 V to 1.802 V | 3.25 mV | 1.802 V | 3.74 V | 4 of 4 | 0.507%, 0.0073%, 0.0037% | 0.41 V, xmna gd | 0.148 V | 0 | 3.1 + 26.1 min |
| tt, 5.0 V, 20 uA | 5.073 V | 5.073 V | 1.798 V to 1.802 V | 4.56 mV | 1.802 V | 3.72 V | 4 of 4 | 1.177%, 0.0008%, 0.0013% | 0.43 V, xmna gd | 0.148 V | 0 | 7.4 + 26.6 min |
| slow_cold, 3.2 V, 20 uA | 3.167 V | 3.165 V | 1.798 V to 1.802 V | 4.56 mV | 1.802 V | 2.39 V | 4 of 4 | 0.213%, 0.0041%, 0.0020% | 2.33 V, xmna gd | 0.148 V | 0 | 4.5 + 23.9 min |
| slow_cold, 3.5 V, 0 uA | 3.471 V | 3.457 V | 1.799 V to 1.801 V | 2.53 mV | 1.801 V | 2.68 V | 4 of 4 | 0.105%, 0.0110%, 0.0038% | 2.03 V, xm13 ds | 0.149 V | 0 | 2.1 + 25.8 min |
| slow_cold, 3.5 V, 20 uA | 3.466 V | 3.463 V | 1.798 V to 1.802 V | 4.28 mV | 1.802 V | 2.60 V | 4 of 4 | 0.270%, 0.0046%, 0.0022% | 2.03 V, xmna gd | 0.148 V | 0 | 4.5 + 26.9 min |
| slow_cold, 5.0 V, 0 uA | 5.095 V | 5.084 V | 1.799 V to 1.801 V | 2.56 mV | 1.801 V | 3.85 V | 4 of 4 | 0.336%, 0.0146%, 0.0061% | 0.40 V, xmna gd | 0.149 V | 0 | 11.8 + 25.5 min |
| slow_cold, 5.0 V, 20 uA | 5.082 V | 5.081 V | 1.798 V to 1.802 V | 4.16 mV | 1.802 V | 3.82 V | 4 of 4 | 0.826%, 0.0040%, 0.0031% | 0.42 V, xmna gd | 0.148 V | 0 | 3.9 + 28.2 min |
| fast_hot, 3.2 V, 20 uA | 3.177 V | 3.174 V | 1.795 V to 1.803 V | 8.02 mV | 1.880 V | 2.20 V | 4 of 4 | 0.485%, 0.0066%, 0.0044% | 2.32 V, xmna gd | 0.070 V | 0 | 4.3 + 23.1 min |
| fast_hot, 3.5 V, 0 uA | 3.475 V | 3.472 V | 1.797 V to 1.802 V | 5.22 mV | 1.802 V | 2.48 V | 4 of 4 | 0.276%, 0.0036%, 0.0014% | 2.02 V, xmna gd | 0.148 V | 0 | 2.2 + 23.4 min |
| fast_hot, 3.5 V, 20 uA | 3.470 V | 3.470 V | 1.795 V to 1.803 V | 7.56 mV | 1.803 V | 2.40 V | 4 of 4 | 0.602%, 0.0006%, 0.0008% | 2.03 V, xmna gd | 0.147 V | 0 | 4.3 + 24.9 min |
| fast_hot, 5.0 V, 0 uA | 5.058 V | 5.057 V | 1.797 V to 1.802 V | 4.96 mV | 1.802 V | 3.59 V | 4 of 4 | 0.767%, 0.0025%, 0.0021% | 0.44 V, xmna gd | 0.148 V | 0 | 3.4 + 25.1 min |
| fast_hot, 5.0 V, 20 uA | 5.116 V | 5.116 V | 1.796 V to 1.802 V | 6.31 mV | 1.802 V | 3.64 V | 4 of 4 | 1.745%, -0.0004%, 0.0004% | 0.38 V, xmna gd | 0.148 V | 0 | 4.4 + 24.1 min |

Every binding row of the whole circuit is met at every corner: 4 of 4 bits,
mod right in every half-bit and low for the 32 edges after the release, no
carrier cycle without exactly one clock edge, the rail within 1.795 V to
1.803 V after the release and at most 7.6 mV of ripple. From zero field the
coil rises to its settled peak without overshoot (the start is at or
below the coil peak at every point, against 5.94 V at slow_cold, 5.0 V and
20 uA before the start-up clamp), and the worst device is a bridge transistor (xmna of the
rectifier) at about the coil peak from gate to drain, or at slow_cold,
3.5 V and 0 uA a clock comparator device at 3.47 V drain to source. The
stress margin at 3.5 V and 5.0 V is 0.147 V to 0.149 V, set by the rail's
peak.

At the fast_hot stretch point (3.2 V, 20 uA) the rail reached 1.880 V at
279 us, before rst_n was released: the detector releases the pass device
at about 1.4 V there, and while vrect climbs slowly through 1.7 V to 1.9 V
with about 0.2 V of ripple, the rail follows vrect's peaks less about
20 mV, until vrect's trough passes about 1.8 V. It stays under the logic
cells' 1.95 V rating, and the points at 3.5 V and 5.0 V see 1.803 V at
most; the design notes say what was and was not looked at.

`doc/plots/whole_tt_3p5V_20uA.png` shows the reader envelope's step, the
tag coil, mod and the rail at tt, 3.5 V and 20 uA, and
`doc/plots/startup_slow_cold_5p0V_20uA.png` and
`doc/plots/startup_fast_hot_3p2V_20uA.png` show the coil's peak in each
carrier cycle, vrect and the rail from zero field to the release, all
drawn by `python3 -m ratedcoil.plots` from that CI run's whole.dat files.

That CI run took 63 minutes of wall time and 491 processor-minutes on 8
cores, with the fifteen whole runs in two waves; the aim is 30 minutes.
Each whole run's tight run simulates 2.14 ms at about 1200 time points a
carrier cycle, most of them at the clock comparator's edges, where the
logic is clocked, and at the blocking switch's edges.

The rail capacitor is 63 MIM units, 101 pF at the low MIM corner, and
takes 0.057 mm2, over the 0.05 mm2 that the plan's area budget gives it
(see the design review).

The crossings outside the sign-off corners (ss at -40 C with typical and
with low passives, ff at 85 C with typical passives at the weak field and
with high passives) are in `doc/crossings.rst`, from one `make crossings`
run on the schematic after the start-up and blocking comparator changes.
Every binding row that those runs judged was met; the rejection's stretch
goal was missed at each. At ss, -40 C with low passives, the 30 reg_dc
samples released the pass device at vrect 1.99 V to 2.04 V, more than 1 V
below the vrect from which the tag must start, and held the rail at
1.791 V to 1.812 V at vrect 2.0 V.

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
