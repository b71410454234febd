Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures come from the schematic at the corner named, through
``signoff sim signoff/frontend.toml BENCH --corner CORNER``, unless the entry
says otherwise.

Modulator
---------

First sizing
  With the MOS load at 1u/20u and a 90 kohm resistor, the on-conductance rose
  from 3.4 uS to 5.0 uS between a 3.5 V and a 5.0 V coil peak (scratch deck,
  coil ends driven as half-waves), more adaptation than the reflected reader
  conductance asks for. The first cut uses 1u/15u and a 120 kohm resistor.

Depth at fast_hot with 20 uA, first attempt
  The first cut (res_high_po 0.69u/260u, a 1u/15u load with its gate on
  vrect, a 1u/0.5u switch) settled at 18.5% to 23.7% at tt, 21.4% to 26.4%
  at slow_cold and 13.6% to 18.5% at fast_hot, so the row failed at
  fast_hot, 3.5 V, 20 uA with 13.59% (mod bench, all four conditions at each
  corner). The tank's own conductance Gc in the table below is worked back
  from each run as Gm (1 - depth)/depth less Gs, with Gm the printed
  on-conductance and Gs the printed reflected conductance.

  ========== ====== ===== ======= ======= ======= ======= =========
  corner     peak   load  k       Gs      Gm      Gc      depth
  ========== ====== ===== ======= ======= ======= ======= =========
  tt         3.5 V  0     0.0151  0.92 uS 3.51 uS 12.7 uS 20.45%
  tt         3.5 V  20 uA 0.0270  2.97 uS 3.72 uS 13.4 uS 18.50%
  tt         5.0 V  0     0.0209  1.77 uS 4.82 uS 13.8 uS 23.67%
  tt         5.0 V  20 uA 0.0351  5.00 uS 5.12 uS 15.0 uS 20.41%
  slow_cold  3.5 V  0     0.0137  0.77 uS 3.88 uS 12.1 uS 23.14%
  slow_cold  3.5 V  20 uA 0.0256  2.66 uS 4.19 uS 12.7 uS 21.45%
  slow_cold  5.0 V  0     0.0192  1.49 uS 5.10 uS 12.7 uS 26.40%
  slow_cold  5.0 V  20 uA 0.0326  4.33 uS 5.44 uS 13.0 uS 23.89%
  fast_hot   3.5 V  0     0.0177  1.27 uS 3.40 uS 16.8 uS 15.80%
  fast_hot   3.5 V  20 uA 0.0298  3.61 uS 3.50 uS 18.6 uS 13.59%
  fast_hot   5.0 V  0     0.0256  2.66 uS 4.75 uS 18.3 uS 18.45%
  fast_hot   5.0 V  20 uA 0.0407  6.73 uS 4.93 uS 19.6 uS 15.77%
  ========== ====== ===== ======= ======= ======= ======= =========

  The cause is the corner, not the field. At fast_hot the front end loads the
  tank about 40% more (Gc 16.8 to 19.6 uS against 12.1 to 13.0 uS at
  slow_cold), the calibration needs a larger k for the same peak, and Gs
  grows with k squared. Gc + Gs spans 12.9 uS (slow_cold, 3.5 V, 0 uA) to
  26.3 uS (fast_hot, 5.0 V, 20 uA). The load's on-conductance moved the other
  way, 3.40 uS at fast_hot against 3.88 uS at slow_cold at 3.5 V, because the
  long load runs at 2 V to 4 V of overdrive, where mobility sets its current
  and falls with temperature. The gate on vrect also adapted too much: Gm
  rose 30% to 41% from the weak to the strong field, where holding Gm/(Gc +
  Gs) needs only 12% to 18%. For 17% to 28% at every point, Gm has to lie
  near 4.0 uS at slow_cold and 5.7 uS at fast_hot at the weak end, so it must
  rise with temperature.

Diode-connected load, second attempt
  The load became a diode-connected 4u/1u NMOS with a 0.69u/250u resistor
  (about 118 kohm) and a 2u/0.5u switch. Its threshold drop takes a smaller
  share of a larger swing, so the branch adapts to the field, and the drop
  shrinks when hot and fast, so the branch conducts more at fast_hot, as the
  tank needs. The resistor alone gives 7.46, 8.12 and 9.06 uS at slow_cold,
  tt and fast_hot, which helps in the same direction. Scratch decks with the
  coil ends driven as half-waves and vrect 0.08 V below the peak gave the
  branch's on-conductance within about 4% of the mod bench. The mod bench gave
  21.9% to 25.0% at slow_cold, 22.7% to 26.0% at tt and 20.4% to 23.5% at
  fast_hot, with Gc within 0.3 uS of the first attempt. The range sat nearly
  a point above the middle of 17% to 28%, so the next step lengthened the
  resistor.

Resistor at 265 um, third attempt
  The resistor went to 0.69u/265u (about 125 kohm) with the same load and
  switch. The mod bench gave:

  ========== ====== ===== ======= ======= =========
  corner     peak   load  k       Gm      depth
  ========== ====== ===== ======= ======= =========
  tt         3.5 V  0     0.0151  4.31 uS 24.17%
  tt         3.5 V  20 uA 0.0270  4.71 uS 22.35%
  tt         5.0 V  0     0.0209  5.15 uS 25.19%
  tt         5.0 V  20 uA 0.0350  5.54 uS 21.87%
  slow_cold  3.5 V  0     0.0138  3.72 uS 22.36%
  slow_cold  3.5 V  20 uA 0.0256  4.11 uS 21.20%
  slow_cold  5.0 V  0     0.0191  4.56 uS 24.25%
  slow_cold  5.0 V  20 uA 0.0325  4.92 uS 22.13%
  fast_hot   3.5 V  0     0.0177  5.20 uS 22.70%
  fast_hot   3.5 V  20 uA 0.0298  5.55 uS 20.49%
  fast_hot   5.0 V  0     0.0256  6.06 uS 22.68%
  fast_hot   5.0 V  20 uA 0.0407  6.36 uS 19.60%
  ========== ====== ===== ======= ======= =========

  The row is met at every corner and condition, 19.6% to 25.2%. The weak-end
  depth is still above the 21% that the headroom budget assumes (up to 24.2%
  at tt, 3.5 V, 0 uA), which the whole bench's vrect_min_v and rail_min_v at
  3.5 V will show. The modulator no longer uses its vrect port.

Device voltages
  With the diode-connected load no gate sits on vrect, and the load's old
  Vgd of 5.09 V is gone. A copy of the mod deck at slow_cold, 5.0 V, 0 and
  20 uA, with the modulator's inner nodes saved over the whole run, gave
  the worst values below, all inside the 5.5 V rating. Neither deck was
  committed. The load's gate-to-body voltage follows the coil end while the
  switch is off.

  ============================ ========= ==========
  device and voltage           0 uA      20 uA
  ============================ ========= ==========
  load, worst abs(Vgs) = Vds   1.99 V    2.05 V
  load, gate to body           5.01 V    5.00 V
  switch, worst Vds and Vgd    3.62 V    3.62 V
  switch, Vgs                  1.80 V    1.80 V
  ============================ ========= ==========

Rectifier
---------

Bare bridge into the reservoir
  The cross-coupled bridge was run once without the blocking switch, straight
  into the 600 pF reservoir, at tt with 45 uA (``benches/bridge_only.sp``, run
  once with plain ngspice, outside signoff). With the fixed 0.5 V reader drive the coil
  never reached 3.5 V: the best was a 2.50 V peak at a coupling of 0.15, where
  the bridge moved 1463 pC forward and 1103 pC back each cycle (75%), and vrect
  swung from 1.39 V to 2.47 V. The PMOS facing the high coil end conducts for
  the whole half-cycle, so the reservoir sits across the tuning capacitor.
  This is why the bridge drives only the light node vbridge and a blocking
  switch feeds the reservoir.

Slow turn-off of the blocking switch
  A plain common-gate comparator with a 0.25 uA sink slewed its output over
  2.5 V at a 5 V field, so the switch stayed on after the coil fell below vrect:
  6.8% reverse charge and periodic dumps from vrect. A class-AB second stage,
  whose pull-up takes its current from the signal, fixed it.

Negative comparator offset at slow_cold
  The switch opened 3 mV late (4.4% reverse charge). Widening the pull-up from
  12 um to 24 um moved the offset to +6 mV, and reverse charge to 0.19%.

Driver crowbar current
  A 12u/3u output inverter drew 11 uA from vrect at 5 V while its input
  slewed. Smaller, skewed inverters brought this to about 1 uA.

Chatter after turn-off at fast_hot
  In the whole-circuit runs at fast_hot and 5.0 V the comparator held the
  switch half on for about 250 ns after each turn-off. The rectifier bench now
  counts the switch's turn-offs with a Schmitt rule on its gate drive
  v(vrect) - v(gate) (off below 0.5 V after having risen above 1.0 V) and
  settles each field level again at 10 uA, where the whole circuit with no
  rail load sits. On the unchanged circuit it read:

  ========== ====== ========================= ========== ========================= ==========
  corner     peak   turn-offs a cycle, 45 uA  comparator turn-offs a cycle, 10 uA  comparator
  ========== ====== ========================= ========== ========================= ==========
  tt         2.8 V  2 (1 and 1)               0.54 uA    2 (1 and 1)               0.46 uA
  tt         5.0 V  2 (1 and 1)               1.75 uA    2.3 (1.1 and 1.2)         1.27 uA
  slow_cold  2.8 V  2 (1 and 1)               0.41 uA    2 (1 and 1)               0.36 uA
  slow_cold  5.0 V  2 (1 and 1)               0.98 uA    2 (1 and 1)               0.94 uA
  fast_hot   2.8 V  16.5 (8.9 and 7.6)        1.53 uA    12.9 (6.4 and 6.5)        1.33 uA
  fast_hot   5.0 V  18.5 (9.5 and 9.0)        3.77 uA    11.3 (5.4 and 5.9)        3.59 uA
  ========== ====== ========================= ========== ========================= ==========

  The two figures in brackets are the turn-offs with coil_a high and with
  coil_b high. Drop and reverse charge passed throughout, and the fast_hot
  runs took 3.5 minutes against 2 minutes at slow_cold.

  The cause is the comparator's turn-off point, which sat above the switch's
  own drop. With vrect held at 2.7 V or 4.9 V and vbridge ramped slowly
  through it (scratch deck, real bias reference), the switch opened at
  +4 mV to +5 mV at slow_cold, +15 mV to +16 mV at tt and +26 mV to +28 mV
  at fast_hot. Msw has about 102 ohm at full drive at 85 C, so at fast_hot
  it must carry about 270 uA before its drop reaches the turn-off point. A
  fully closed switch carries less than that for about four fifths of each
  conduction at 10 uA and half of it at 45 uA, and over that time it looks
  like a reverse current to the comparator, which starts to open it.
  The loop from n1 through both inverters, the switch and vbridge then held
  vbridge about 60 mV above vrect with a gate drive of 0.8 V to 1.8 V and
  rang, while both inverters drew crowbar current. Mhsw took its gate from
  the switch gate, which never fell far enough to remove the hysteresis. The
  spread of the turn-off point came from the 12:1 and 2:1 mirrors Mup:Md and
  Mdn:Mc, each built from devices of unequal width (24u against 2u, 2u against
  1u), whose narrow-width shifts move with the corner. The switch gate's edge
  kicking vbridge through Msw is not the cause: Msw has about 35 fF from gate
  to vbridge at fast_hot, so a 5 V edge moves 0.17 pC, under 1 mV on the coil's
  344 pF to which the bridge PMOS ties vbridge. What does kick vbridge is the
  bridge's own drop: when the switch opens with current still flowing,
  vbridge steps up by that current times the bridge's resistance, 20 mV to
  30 mV at fast_hot for 80 uA to 100 uA.

  The attempts, in scratch decks at the bench's calibrated couplings:

  1. Mhsw gated by n1, the first stage's own output, on the old sizes: 8.9
     turn-offs a cycle at fast_hot, 5.0 V, 10 uA, since the turn-off point
     stayed at +28 mV.
  2. Mup cut to 12u and to 6u with the old widths: no width kept both ends.
     With 12u the turn-off points were -5 mV at slow_cold and +12 mV at
     fast_hot, and reverse charge at slow_cold, 2.8 V, 45 uA reached 6.2%.
     With 6u they were -11 mV and -2 mV, and reverse charge reached 11.8%.
  3. Mdn as two 1u fingers like Mc and Mup as three 2u fingers like Md: the
     turn-off points became +5 mV, +8.5 mV and +12 mV at slow_cold, tt and
     fast_hot. With the n1-gated hysteresis, 2.2 turn-offs a cycle at
     fast_hot, 5.0 V, 45 uA: the switch opened at n1 near 0.8 V, the first
     inverter's trip point at fast_hot, before the first stage had latched,
     and the bridge's step on vbridge closed it again.
  4. The first inverter's pull-down cut to 0.42u/2u (trip point 1.0 V to
     1.7 V) and the hysteresis raised to 1.5 times the bias: two turn-offs in
     the scratch runs and in eleven of the bench's twelve conditions, but the
     bench at slow_cold, 5.0 V, 10 uA read 2.1. There the switch closed at
     n1 = 1.7 V while the n1-gated hysteresis was still half on, vbridge fell
     from 112 mV to 22 mV above vrect before n1 reached 1 V, and the switch
     opened again 70 ns after it had closed.
  5. Hysteresis gated by n1 and by the switch gate in series: two turn-offs,
     but reverse charge at slow_cold, 5.0 V, 10 uA rose to 4.6%, because the
     hysteresis then engages only once the gate rises. With the first
     inverter at 0.42u/1u or 2u/0.5u it read 2.1 or 2.2 turn-offs. Splitting
     the hysteresis, a third on n1 and the rest on the gate, gave 7.5 at
     fast_hot, 5.0 V, 10 uA.
  6. The hysteresis as a PMOS current into n1 (below), with the tails at
     1u/4u: two turn-offs in all twelve runs, reverse charge at most 0.35%,
     but 1.19 uA from vrect at fast_hot, 5.0 V, 45 uA. Tails of 1u/8u gave
     0.88 uA but 5.4% reverse charge at slow_cold, 5.0 V, 10 uA. Tails of
     1u/6u give 0.97 uA and 2.6%, and were kept.

  The fix matches the mirrors and moves the hysteresis to n1. Mdn is two 1u
  fingers and Mup three 2u fingers, so the switch opens at +4 mV (slow_cold),
  +7 mV (tt) and +10 mV (fast_hot), below its on-state drop. Mhys is now a
  PMOS of five 2u/1u fingers whose gate sits on na, so it carries five times
  Ma's current, and Mhsw is a 0.42u/4u PMOS switch gated by n2. While the
  switch is open, the pair feeds that current into n1 and holds the turn-on
  point at 38 mV to 40 mV (slow_cold), 49 mV to 51 mV (tt) and 59 mV to
  62 mV (fast_hot) above vrect. At turn-off n2 falls before the gate rises,
  so the hysteresis is in place before the switch opens and the bridge's step
  arrives. At turn-on Mhsw needs 1.26 V to 1.50 V of gate drive to pass
  0.4 uA, while Mi2p still passes 8 uA, what Mst lets Mi2n sink at tt, down
  to 0.95 V to 1.26 V, so the hysteresis is gone before the gate falls. The
  tails are 1u/6u (about 0.17 uA each at tt), and the old NMOS hysteresis
  pair from nb is gone. The first inverter keeps its 2u/0.5u pull-down, whose
  trip point is 0.7 V to 1.05 V.

  ========== ====== ======= ========= ========================= ========== ======= ========= =========== ==========
  corner     peak   drop    reverse   turn-offs a cycle, 45 uA  comparator drop,   reverse,  turn-offs,  comparator,
                                                                            10 uA   10 uA     10 uA       10 uA
  ========== ====== ======= ========= ========================= ========== ======= ========= =========== ==========
  tt         2.8 V  0.042 V under     2 (1 and 1)               0.42 uA    0.028 V under     2 (1 and 1) 0.38 uA
                            0.001%                                                 0.001%
  tt         5.0 V  0.031 V under     2 (1 and 1)               0.81 uA    0.035 V under     2 (1 and 1) 0.71 uA
                            0.001%                                                 0.001%
  slow_cold  2.8 V  0.036 V 0.52%     2 (1 and 1)               0.34 uA    0.025 V 1.77%     2 (1 and 1) 0.30 uA
  slow_cold  5.0 V  0.027 V 0.64%     2 (1 and 1)               0.73 uA    0.034 V 2.53%     2 (1 and 1) 0.64 uA
  fast_hot   2.8 V  0.045 V under     2 (1 and 1)               0.56 uA    0.029 V under     2 (1 and 1) 0.51 uA
                            0.001%                                                 0.001%
  fast_hot   5.0 V  0.034 V under     2 (1 and 1)               0.96 uA    0.031 V under     2 (1 and 1) 0.88 uA
                            0.001%                                                 0.001%
  ========== ====== ======= ========= ========================= ========== ======= ========= =========== ==========

  Each corner's bench now takes 1.5 to 1.8 minutes with both loads. At a
  5.1 V peak the bench also reads two turn-offs at every corner and load.
  The mod bench at fast_hot gives 23.8% to 27.5% depth against 21.3% to
  25.3% on the old rectifier, since the rectifier no longer loads the tank
  through a half-on switch and the calibration needs a smaller coupling.
  The clock bench at fast_hot (nominal sample, 3.5 V and 5.0 V) has no edge
  errors, and the quiescent bench at tt reads 11.6 uA and 12.7 uA.

  Every terminal pair of every g5v0d10v5 device in the rectifier and the
  bias reference, body included, stays under 5.11 V at a 5.1 V peak
  (scratch decks at the bench's 5.1 V couplings, 45 uA and 10 uA, every
  corner, Gear integration). The largest is the coil peak itself, across
  gate and source of xmpa or xmpb. The largest inside the comparator is
  5.10 V from drain to source of xmi2n. With the bench's trapezoidal 20 ns
  steps at fast_hot, one-step spikes on n2 after each edge put up to 5.56 V
  between n2 and n1, which Gear does not reproduce.

  The start-up from zero field is unchanged. In a scratch deck of the analog
  front end at slow_cold, 3.5 V, 0 uA and a fixed coupling of 0.01378, the
  switch drive stayed under 0.3 V for the first 100 us, vrect reached 0.94 V
  through the well diode, and the rail rose between 0.2 ms and 0.3 ms, the
  same as with the old rectifier. The whole-circuit bench was not run on the
  new rectifier, and the bench has no mismatch samples, so the spread of the
  turn-off point over mismatch is not known.

Comparator current from device magnitudes
  The kit reports each device's current as a magnitude. After every gate edge
  the trapezoidal solver rings on the gate and n2 for many steps, swinging the
  drain of xmi2p either side of vrect, and the magnitudes then add up a
  current that really alternates. Summed as magnitudes, the unchanged
  circuit read 4.87 uA at tt and 5.0 V against 1.75 uA with signs, and
  6.21 uA against 0.98 uA at slow_cold. The bench now gives each device's
  current the sign of its own drain to vrect.

Switch held on without bias, stalling the start-up at slow_cold
  In the whole-circuit settle at slow_cold, 3.5 V and 0 uA the coil peak sat
  at 1.64 V and vrect at 1.37 V to 1.57 V from 0.15 ms to 0.6 ms with the rail
  at zero. The bias reference (then started by its capacitive kick) reached
  100 nA only near vrect 1.55 V at -40 C, so the comparator had no bias, its
  first node floated low, and the two inverters drove the switch gate to zero.
  With the switch closed the bridge fed the reservoir both ways, the tank
  stayed loaded and vrect never reached the level that starts the bias. Mst, a
  bias mirror of 16 times the input, now sits under the inverter's pull-down
  Mi2n, and four series 0.42u/20u PMOS hold the gate at vrect while Mst is off
  (about 20 nA at 1.5 V, 1.2 uA at 5 V, drawn only while the switch is
  closed). Without bias the switch stays open and vrect charges through its
  well diode. In a 2 ms scratch deck of the same settle at a fixed coupling
  of 0.01378 (plain ngspice), the rail was up at 0.1 ms and the coil peak was
  within 0.2% of its final 3.497 V at 0.9 ms. Before the change the same deck
  stalled until 0.5 ms. A first fix, two series PMOS gated by the coil ends
  that pull the first node high while both ends are low, changed nothing,
  because in the stall neither end fell below vrect less the PMOS threshold.

Reverse charge on the real bias
  The rectifier bench now feeds the blocking comparator from bias_reference
  instead of an ideal 0.5 uA. At slow_cold the reference gives about 0.37 uA,
  and reverse charge rose to 0.75% at 2.8 V and 0.50% at 5.0 V, against the
  5% limit. Drop is 0.027 V to 0.086 V over the corners at 2.8 V and 5.0 V.

Model bins
  The nfet_g5v0d10v5 bin at W = 20 um with four fingers and L = 0.5 um stops
  ngspice with "Pclm not positive". The large devices use 24 um or more. The
  longest channel the g5v0d10v5 models accept is 20 um.

Bias reference
--------------

Start-up pull-up out of range
  The first start-up branch used a 0.5u/50u PMOS as a weak pull-up. No model
  bin covers L = 50 um, and at 20 um the pull-up would draw microamperes at
  5 V. The start-up now couples the vrect ramp through a 0.8 pF MIM capacitor
  onto the kick device, and draws no static current.

Start-up not shown necessary
  With the kick device's gate tied to vss, the core still started from both
  ramps in the bias bench, because the ramp couples into the mirror gates, so
  the bench could not show that the start-up branch was needed. The bench now
  also starts the reference from the zero-current state with vrect steady at
  2.0 V and at 5.0 V (gate_p at vrect, gate_n and start at vss). With the
  capacitive kick the core stayed at 2 pA to 6 pA for 2 ms at tt, slow_cold
  and fast_hot (scratch deck, plain ngspice), because a steady vrect couples
  nothing onto start.

Weak pull-up stack
  The kick capacitor is replaced by a DC path. Eight 0.42u/20u PMOS in series,
  gates on gate_n, pull start up while the core is off, XM9 then passes
  current from gate_p into gate_n, and XM10 holds start within 7 mV of vss
  once the core runs. With gate_n up, the stack's gate drive falls by about
  1 V, so its standing current is 1 nA at vrect 2.0 V, 0.10 uA at 3.5 V and
  0.32 uA at 5.0 V at tt (0.35 uA at slow_cold, 5.0 V), from the reference's
  operating point. The reference current and gate_n are unchanged to four
  digits. The front end's quiescent current at tt is now 11.17 uA at a 3.5 V
  coil peak and 12.93 uA at 5.0 V (quiescent bench), against 11.1 uA and
  12.5 uA before. In the bias bench the zero-current runs give a start ratio of
  0.99989 to 1.00000 at every corner, and the reference is up within 10 us.
  With the whole branch removed (XM9, XM10 and the stack, scratch copy) the
  zero-current runs stay at 2e-6 to 1.2e-5 of the settled current at every
  corner, the 10 us ramp reaches only 0.35 at tt, and at slow_cold the core
  does not start on the 10 ms ramp at all. With XM9 alone removed the core
  still starts at vrect 5.0 V, because the stack's channel charge kicks
  gate_n when start rises, so the planted fault ties XM10's gate to gate_p
  instead.

Slow ramp
  On a 10 ms ramp of vrect the reference reaches half its settled current at
  1.31 V at tt, 1.41 V at slow_cold and 1.27 V at fast_hot (start_vrect_v in
  the bias bench). With the kick capacitor it reached 100 nA only at 1.55 V at
  slow_cold (scratch deck), and at vrect 1.6 V it carried 0.34 uA of its
  0.39 uA either way. The stall of the whole circuit near a 1.7 V coil peak
  at slow_cold, 3.5 V and 0 uA is therefore not a late start of the
  reference alone. It came from the blocking switch, which the rectifier's
  inverters held closed while the reference was weak (see Rectifier).

Clock comparator
----------------

Slow clock edges
  With one inverter as level shifter, clk_carrier had 28 ns to 40 ns edges,
  because the comparator output slews at about 0.05 V/ns on a 1 uA mirror. A
  second inverter on the rail fixed it.

Hysteresis spread
  With small load devices, mismatch gave a hysteresis sigma of 7.8 mV and a
  lowest value of 54 mV. Four times the area brought it to 4.3 mV and 68.5 mV,
  at the cost of about 90 ns more edge delay.

Clock bench on the coil model
  The clock bench drove the coil ends from behavioural half-waves and fed an
  ideal bias, so it never saw the bridge, the blocking switch or the
  modulator. It now runs the analog front end on the coil model with mod
  toggled every 64 us and the logic's clkbuf_2 on clk_carrier, from a primed
  tank, for 300 us. Every corner gave no edge error at 3.5 V and 5.0 V
  (nominal devices), with 165 ns to 300 ns from the coil's zero crossing to
  the clock edge, a duty cycle of 50.0% to 50.6%, and a hysteresis of 71 mV to
  82 mV in the ramped copy. One run takes 25 s to 27 s at slow_cold and 34 s to
  37 s at fast_hot. Over 10 mismatch samples at tt (the row's samples run at
  tt only) no cycle missed or doubled its edge at 3.5 V or 5.0 V, the
  hysteresis spread from 77 mV to 87 mV, and the primed peak from 3.45 V to
  3.50 V and from 4.73 V to 5.01 V, since the coupling is not recalibrated
  for each sample.

Regulator
---------

Miller current into a node tied to vrect
  With the Miller capacitor fed into a node referred to vrect, the rail
  followed that node and rejection at 250 kHz was 1 dB to 20 dB. The Miller
  capacitor now feeds the source of the NMOS cascode, which is referred to
  ground.

Resonance near 300 kHz
  At these currents the cascode-node pole fell below the loop's crossover,
  leaving 7 dB of gain margin and a dip in rejection. A series 590 kohm and
  4.3 pF from the first-stage output to vrect damps it.

Short pass device
  At L = 0.5 um the pass device's output conductance capped the 250 kHz
  rejection near 20 dB at vrect 2.0 V. It is now 240u/2u.

Start-up overshoot
  The rail peaked at 1.98 V at fast_hot with vrect ramping to 5 V, above the
  1.95 V rating of the logic cells, because the first-stage output must slew
  through the damping capacitor. Doubling the tail current to 1 uA brought the
  peak to 1.948 V (scratch start-up deck, vrect ramp of 100 us), which leaves
  2 mV.

Gain margin at slow_cold
  With the damping resistor at 690 kohm the gain margin was 9.2 dB at
  slow_cold, 5.0 V and 20 uA. 590 kohm gives 11.1 dB.

Current in dropout stalled the start-up
  In the whole circuit the coil peak stuck near 1.6 V at couplings that give
  3.5 V once running. Below vrect 2.0 V the loop drove the second stage and
  the pass-gate mirror hard on, and the regulator drew 17 uA to 28 uA at vrect
  1.4 V to 1.8 V (DC sweep at tt), so the tank could not lift vrect past the
  dropout region. A PMOS limiter from an ibias copy now caps the second stage
  near 5 uA, and the draw in dropout is at most 12 uA. The limiter costs about
  1 dB of 250 kHz rejection at vrect 2.0 V and 20 uA.

Start-up hold at vrect 2.0 V with low passives
  In the crossing run at ss, -40 C with resistors and capacitors low
  (``make crossings``, reg_dc with 30 mismatch samples), 5 of the 30 samples
  kept the pass device held off at vrect 2.0 V, and the deck stopped. The
  detector releases at about 1.99 V at slow_cold on slow ramps (startup
  bench), so mismatch and the low resistors push its release point above
  the 2.0 V bottom of the rectified range. The whole circuit's vrect stayed
  at 2.23 V or more in every sign-off run, so no whole-circuit row moved.

  The release point was kept. It lies far below the lowest vrect from which
  the tag must start (about 3.1 V, the unmodulated vrect at a 3.2 V coil
  peak and 20 uA at slow_cold), and once released MDH keeps the detector
  released down to the bias's own headroom, so every sample that has seen
  its release regulates at 2.0 V. The fault lay in reg_dc, which took its
  operating point from a .nodeset, and a .nodeset cannot choose the released
  state where both states are stable. reg_dc now reaches its points the way
  the tag does. vrect rises from zero to 2.8 V in 400 us, falls to 2.0 V and
  later steps to 5.0 V, while the load steps through 0, 20, 20 and 0 uA.
  The deck reads the rail at each point, prints the release point
  (release_v), and fails when the detector has not released by the top of
  the ramp or holds again at any point. Over 30 mismatch samples:

  ====================  ==================  ==================
  corner                release_v           rail_v
  ====================  ==================  ==================
  tt                    1.651 V to 1.701 V  1.790 V to 1.813 V
  slow_cold             1.965 V to 2.020 V  1.791 V to 1.812 V
  fast_hot              1.329 V to 1.400 V  1.789 V to 1.813 V
  ss_cold_passives_low  1.989 V to 2.038 V  1.791 V to 1.812 V
  ====================  ==================  ==================

  Every sample released, at least 1.06 V below 3.1 V, and held released at
  2.0 V. On the regulator as it was before the start-up change below, the
  new deck gave 1.992 V to 2.050 V and 1.789 V to 1.815 V at the crossing,
  where the operating points had left 4 of 30 samples held with the redrawn
  netlists. The 30 samples take 30 s to 38 s on one core (``signoff sim``
  with ``-j 1``), against 20 s for the operating points.

Loop probe
  The first cut put a 0 V source inside the cell to break the loop. The
  divider top is now a port (sense), joined to vdd18 at the top level, so the
  loop bench places its probe outside the cell.

Second-stage limit on the real bias
  On the bias reference's 0.37 uA at slow_cold, the limiter passed 2.0 uA at
  vrect 2.0 V, short of twice the 1.69 uA that the second stage needs there
  at 20 uA (1.97 uA at 24 uA, DC deck with the limiter removed, reg_dc
  conditions). The first fix matched only the channel length (M7L 40u/4u
  against MB2 2u/4u) and still gave 2.0 uA at vrect 2.0 V and 2.8 uA at
  5.0 V, because the wide and the narrow device fall in different model
  bins. M7L is now twenty copies of MB2 (2u/4u), which gives 3.56 uA at
  slow_cold and vrect 2.0 V, 5.1 uA at tt and 7.1 uA at fast_hot. In dropout
  the second stage draws twice its limit, so up to 14 uA at fast_hot.

Start-up overshoot on the real bias
  With the real bias in the startup bench, the rail peaked at 2.785 V at
  slow_cold for a 100 us ramp of vrect to 5.0 V at 20 uA (1.947 V for 20 us,
  1.893 V for 1 ms, and 1.85 V at 0 uA). The pass device tracked vrect before
  the loop woke near vrect 2.0 V, and the first stage then slewed x back
  through the damping capacitor. A detector now holds x and the pass gate on
  vrect and discharges a soft-start node until vrect exceeds a PMOS diode
  plus an NMOS threshold (2.0 V at slow_cold, 1.7 V at tt and 1.4 V at
  fast_hot on a 1 ms ramp). On release the pair's reference input follows
  vref through 2.4 Mohm and 20 pF. Once released, MDH shorts the diode, so
  the detector stays released through every modulation trough and holds
  again only when the bias stops. The loop and psrr benches, which start at
  vrect 2.0 V, begin from the released state, as after start-up.

  Three failures came first. The detector released the pass device before
  the bias ran, because its sink was off and the diode lifted its input, so
  the pull-down of hold now also waits for the bias (MDNB) and a 0.2 pF
  capacitor lifts hold with vrect. With a soft start of about 28 us at slow_cold the
  rail reached 1.853 V on a 1 ms ramp at 20 uA, because the pair wakes only
  near a 1.0 V reference and the rail then jumps to its target and
  overshoots it by 0.14 V. The 50 us ramp leaves the rail at most 1.802 V at
  every corner. With the detector at a diode of 8u/2u the threshold was
  2.12 V at slow_cold, above the 2.0 V low end of vrect, so the loop bench
  found the held state there. The wider MDP and MDN bring it to 2.0 V.

Rejection on the real bias
  The worst case is vrect 2.0 V and 20 uA, where the pass device sits in
  triode. With the real bias and the limiter fix, rejection at 250 kHz was
  24.5 dB at slow_cold. These changes were tried at slow_cold and fast_hot
  in turn, each from that state:

  ========================================  ==============  ==============
  change                                    slow_cold (dB)  fast_hot (dB)
  ========================================  ==============  ==============
  none                                      24.5            26.0
  Miller capacitor 1.5 pF                   24.5            26.4
  Miller capacitor 1.2 pF                   24.4            26.7
  rail capacitor 70 units                   25.3            26.2
  M8 and M9 4u/4u                           24.9            26.1
  pass device 24 copies                     26.9            25.3 (0 uA)
  pass device 20 copies                     26.3            26.4
  ========================================  ==============  ==============

  The pass device is now 20 copies of M10. A wider device reaches
  saturation sooner at 0.2 V of drop, but more of it lowers the 0 uA figure
  at fast_hot. With the matched limiter the worst figure is 26.7 dB
  (fast_hot, vrect 2.0 V, 20 uA).

Tank unloaded until the input pair woke
  From zero field at slow_cold, 5.0 V and 20 uA (a scratch deck of the whole
  circuit at a fixed coupling of 0.03296 and the default tolerances, 1.1 ms,
  outside the whole bench), the detector released at 80 us, but the rail
  reached 1.0 V only at 205 us, and the coil rose unloaded to 5.90 V (vrect
  5.88 V) near 194 us, over the 5.5 V rating of the g5v0d10v5 devices. The
  soft-start node ramped from zero, and the NMOS input pair conducts only
  once vsoft has passed its threshold. In the startup bench at 20 uA on the
  100 us ramp, vsoft was 1.01 V, 0.92 V and 0.84 V at slow_cold, tt and
  fast_hot when the rail began to rise, and the rail reached 1.0 V 126 us,
  85 us and 57 us after the release (scratch copy of the startup deck).

  While held, vsoft is now clamped near that threshold instead of ground.
  MSR, a 2u/8u diode of the pair's length, clamps it through MHS, and CSS is
  charged from vref through MSP and RPC, or through the follower MSN from
  vrect when the reference comes up together with vrect. MXD parks x near
  M7's threshold while the tail runs, so the second stage turns on as soon
  as MHX lets go. On release vsoft follows vref through RSS and CSS as
  before, from the clamp level rather than from zero. On the 1 ms ramp the
  clamp holds vsoft at 1.04 V, 1.00 V and 0.96 V at slow_cold, tt and
  fast_hot, and while held the regulator draws 1.3 uA to 1.9 uA from vrect
  and at most 0.7 uA from vref. After the release every new device is off.

  These attempts came first (startup deck unless named):

  ==========================================  ==============================================
  change                                      result
  ==========================================  ==============================================
  CSS returned to a replica diode fed from    rail at 1.0 V 4 us to 15 us after the release,
  pbias instead of ground                     but pbias carried vrect onto vsoft, and the
                                              psrr bench read 17.4 dB at fast_hot
  clamp fed from pbias only while held        the bias starts only just before the release on
                                              fast ramps (pbias within 10 mV of vrect 2 us
                                              before it at slow_cold, 100 us), so CSS was
                                              not charged in time
  CSS charged from vrect through 300 kohm,    hold falls over about 3 us on the 1 ms ramp, the
  clamp enabled by MHS of 1u/1u               clamp let go before the charger was cut, vsoft
                                              rose by up to 0.15 V, rail 1.965 V at slow_cold,
                                              0 uA. MHS of 10u/0.5u holds until run has risen
  clamp returned to run instead of MHS        run creeps up while hold falls, vsoft reached
                                              1.30 V, rail 1.953 V (same case)
  no MXD                                      the tail pulls x about 1.1 V down through CX
                                              first, rail at 1.0 V 13 us to 15 us after the
                                              release at slow_cold (4.3 us to 4.7 us with MXD
                                              on the 1 ms ramp)
  MXD of 32u/2u                               gain margin 11.5 dB at slow_cold against
                                              13.4 dB without it (loop bench), 13.2 dB with
                                              4u/1u
  charger from vrect through a PMOS           at zero field vsoft, on vref, biased the PMOS
                                              drain into its n-well and the operating point
                                              put vrect at 0.64 V at fast_hot. The detector
                                              then started with run high and never held, and
                                              the whole circuit's rail peaked at 1.888 V (tt)
                                              and 1.864 V (fast_hot) at 5.0 V and 20 uA
  MSP from vref without RPC                   the charge current was set by the bench's
                                              100 kohm on vref (1.8 uA at fast_hot)
  MSR of 1u/8u                                rail 1.816 V at fast_hot, 1 ms, 0 uA, where
                                              2u/8u gives 1.800 V
  ==========================================  ==============================================

  MSP's n-well sits on vref and MSN's junctions face the substrate, so at
  zero field with the reference present vrect stays at 2 mV or less at tt
  and slow_cold and 42 mV at fast_hot (operating point). The startup bench
  begins with vrect and vsoft at zero, as when the reference comes up with
  vrect. On the 20 us and 100 us ramps at slow_cold the bias starts only just
  before the release, so the tail cannot park x in time and the delay is
  longest there:

  ==========  ===================  ==============  ==================================
  corner      release_v            rail_peak_v     rail_delay_us, 20 us, 100 us, 1 ms
  ==========  ===================  ==============  ==================================
  tt          1.681 V to 2.262 V   1.801 V         15.3 to 16.0, 8.7 to 9.2, 4.3 to 5.0
  slow_cold   1.993 V to 2.664 V   1.801 V         18.7 to 19.3, 15.7 to 16.3, 6.2 to 7.1
  fast_hot    1.372 V to 1.926 V   1.800 V         8.7 to 9.2, 5.3 to 5.7, 4.1 to 4.8
  ==========  ===================  ==============  ==================================

  In the whole circuit the reference is present before the field, and the
  clamp pulls vsoft down to its level while held. The same scratch deck
  from zero field (1.1 ms, the coil peak over 0.5 ms to 1.1 ms taken as the
  settled peak) gave:

  ========================  =======  =======  ==========  ==========  ==========  ==========
  point                     k        release  rail delay  start peak  settled     before
  ========================  =======  =======  ==========  ==========  ==========  ==========
  slow_cold, 5.0 V, 20 uA   0.03296  80 us    16.1 us     5.037 V     5.037 V     5.897 V,
                                                                                  125 us
  slow_cold, 3.5 V, 0 uA    0.0138   166 us   15.5 us     3.432 V     3.432 V
  tt, 5.0 V, 20 uA          0.0350   64 us    8.9 us      4.972 V     4.972 V     5.047 V,
                                                                                  85 us
  fast_hot, 5.0 V, 20 uA    0.0407   49 us    5.2 us      5.221 V     5.221 V     5.220 V,
                                                                                  57 us
  fast_hot, 3.5 V, 0 uA     0.0177   82 us    5.3 us      3.443 V     3.443 V
  ========================  =======  =======  ==========  ==========  ==========  ==========

  The rail delay runs from the release to the rail at 1.0 V, and the last
  column gives the start peak and the rail delay of the regulator before
  this change, run the same way (its settled peaks were 5.073 V, 4.990 V
  and 5.220 V). The coil now rises to its settled peak without overshoot,
  vrect peaks at 5.000 V at slow_cold, 5.0 V and 20 uA, against 5.879 V
  before, and the rail peaks at 1.802 V or less. The tightest case for the
  tank, slow_cold at 3.5 V and 0 uA, does not stall. At fast_hot, 5.0 V the
  coupling named settles near 5.22 V with either regulator.

Rail capacitor under 100 pF at the low MIM corner
  Fifty-six units of 30 by 30 um give 90 pF at the low MIM corner, where the
  plan asks for at least 100 pF. CRAIL is now 63 units, 114 pF typical and
  101 pF low, on 0.057 mm2, which is over the plan's 0.05 mm2 for the rail
  capacitor. Its worst figures over vrect 2.0 V and 5.0 V at 0 and 20 uA:

  ===========================  ===============  ===============  ===============
  regulator                    tt               slow_cold        fast_hot
  ===========================  ===============  ===============  ===============
  56 units (corner work CI)    27.4 dB, 65.7,   27.7 dB, 69.0,   26.8 dB, 62.0,
                               14.4 dB          12.4 dB          14.8 dB
  63 units alone               27.5 dB, 64.5,   27.8 dB, 67.8,   26.9 dB, 60.8,
                               15.3 dB          13.4 dB          15.6 dB
  63 units and the start-up    27.4 dB, 64.4,   27.7 dB, 67.7,   26.9 dB, 60.7,
  clamp                        15.1 dB          13.2 dB          15.5 dB
  ===========================  ===============  ===============  ===============

  Each cell gives the 250 kHz rejection (psrr bench), the phase margin in
  degrees and the gain margin (loop bench). The row with 63 units alone was
  run on a copy of the earlier netlist with only CRAIL changed.

Rail above its setting near dropout at the weak field
  In the CI run of 38da4cd the whole circuit at fast_hot, 3.2 V and 20 uA
  (the stretch point, schematic) took the rail to 1.880 V at 279 us, while
  every point at 3.5 V and 5.0 V peaked at 1.803 V at most. The detector
  releases the pass device at vrect 1.37 V to 1.93 V at fast_hot (startup
  bench), and at this field the rail load and the tank hold vrect between
  about 1.7 V and 1.9 V for 200 us, with about 0.2 V of ripple. Over that
  time the rail follows vrect's peaks less about 20 mV, and it comes back to
  1.80 V within 20 us once vrect's trough passes about 1.8 V. Read from vrect
  and the rail alone (the run keeps no node inside the regulator), the error
  amplifier does not hold the pass device back on the ripple's peaks while
  vrect dips below its headroom on the troughs; this was not probed further (``doc/plots/startup_fast_hot_3p2V_20uA.png``). The
  peak is under the logic cells' 1.95 V rating and no row misses, so it is
  not mended here. A field that holds vrect just under 2 V for longer, as a
  tag moving slowly into the field would see, was not simulated.

Tag logic
---------

Counter miscounted behind the comparator's clock
  With the flip-flops clocked straight from the clock comparator, whose last
  inverter is a thick-oxide device on the rail, the clock edge took about
  8 ns and the counter toggled twice on some edges (the counter's own hold
  path through one inverter is shorter than the edge). Synthesis now puts a
  sky130_fd_sc_hd clkbuf_2 on the carrier clock.

Counter misses edges at the default tolerances
  At ngspice's default tolerances, with a 100 ns step limit, the solver
  crosses a whole clock edge of about 100 ps in one step, the latches' Newton
  solve lands in the other stable state, and the flip-flops change state on
  the wrong edge or with no edge at all. The whole-circuit run then sends
  random half-bits. In ``make logic-count`` (clock comparator and logic,
  580 us, reset released at 20 us, data held high, 70 carrier edges after the
  release, so clk_bit must toggle 4 times and mod 3 times) the defaults gave 0
  and 0 toggles at tt, ss and ff, because the counter's first bit fell back
  between two clock edges. Every setting below counted right at all three
  corners (processor time in seconds, on a loaded machine, about 10%):

  ========================  =====  =====  =====
  options                   tt     ss     ff
  ========================  =====  =====  =====
  chgtol=1e-16 trtol=1      102    104    94
  chgtol=1e-17 trtol=1      127    145    121
  chgtol=1e-16 trtol=0.5    126    136    115
  chgtol=1e-17 trtol=0.5    166    165    140
  ========================  =====  =====  =====

  The short run cannot rank them, but in an earlier whole-circuit run at tt,
  5.0 V and 0 uA ``chgtol=1e-16 trtol=1`` sent a wrong pattern, while
  ``chgtol=1e-16 trtol=0.5`` and ``chgtol=1e-17 trtol=1`` sent it right at
  that point and at 3.5 V and 20 uA. The judged run uses
  ``chgtol=1e-16 trtol=0.5``, a factor of two in trtol past that boundary,
  and ``make logic-count`` runs with the same options. The tighter
  ``chgtol=1e-17 trtol=0.5`` sent mod right in all ten whole runs made with
  it at tt and slow_cold (``signoff sim`` of the whole bench, stretch point
  included), but its part after the restart took 23 to 28 minutes there and
  had not ended after 57 minutes at fast_hot, where the blocking
  comparator chatters for about 200 ns in every carrier cycle, which would
  take CI past its limit. Only the part where the logic runs is simulated
  with them: the whole bench settles from zero field at the defaults with
  rst_n low, and restarts from that state (every node voltage and both coil
  currents) at the tight tolerances. The bench reads mod half-bit by
  half-bit, so a miscounted edge fails the run instead of passing by chance.

Step at the restart
  The first restart, 4 us before the release, put a step of about 0.03% on
  the reader envelope while the solution moved from the default to the tight
  tolerances (its time constant is the reader coil's, about 40 us). That step
  fell inside the 256 us over which the envelope's scatter is read, and
  raised the scatter to 0.037% (tt, 3.5 V, 20 uA), so the first bit's step of
  0.358% missed its threshold of ten times the scatter. The restart is now at
  0.72 ms, 124 us before the release.

Drift of the envelope at the end of the settle
  The field still settles when the pattern starts: at tt, 3.5 V and 0 uA the
  reader envelope falls by about 0.018% from one half-bit to the next over the
  last 256 us before the first bit. A scatter that took the largest
  half-to-half difference held that drift, put the threshold at 0.23%, and
  failed the first bit's step of 0.159%, which is small because the first '1'
  rises from a settled field (whole bench, tt, schematic). The bench now takes
  the mean of the half-to-half differences as the drift, subtracts it from
  every bit's step, and sets the threshold at ten times their largest
  deviation from it (0.055% there, against a first step of 0.142% once the
  drift is taken out). Both figures are printed.

Spikes in the settle at the default tolerances
  The device-stress figure first read 5.4 V to 6.9 V on the blocking
  comparator's hysteresis devices (xmhys, xmhsw) at tt, at one time point of
  the settle each, followed by a few points of alternating sign: trapezoidal
  ringing where the switch gate falls 3 V within one 100 ns step. In the part
  at the tight tolerances the same devices stay below the bridge's 3.5 V to
  5.1 V in every cycle. Gear integration or a damped trapezoid (xmu of 0.49)
  in the settle removes the ringing but lowers the settled coil peak by 1.4%
  and 5.4%, which the calibration cannot carry into the tight part. Device
  voltages were therefore judged over the part at the tight tolerances only,
  which left the start-up unjudged.

Start-up judged at the tight tolerances
  The whole circuit was run from zero field at a fixed coupling under several
  integrations (plain ngspice, every node saved, KLU where named), to find
  one whose device voltages are the circuit's. First at tt, 3.5 V, 20 uA,
  kc 0.0270, on the circuit as it stood before the blocking comparator and
  the soft start were mended, over 0.3 ms:

  ================================  ==========  ============================  ========
  integration                       coil peak   worst device voltage          s / ms
  ================================  ==========  ============================  ========
  defaults (trapezoidal, trtol 7)   4.267 V     7.99 V, xmhsw ds, one point   183
  method=gear                       4.243 V     4.243 V, bridge               262
  trtol=1                           4.275 V     4.275 V, bridge               276
  chgtol=1e-16 trtol=0.5            4.279 V     4.279 V, bridge               526
  ================================  ==========  ============================  ========

  At the defaults the source of xmhsw (nh, left floating while the
  hysteresis switch was off) jumped to 7.4 V for one time point at
  157.65 us, and again at 414 us and 762 us. Gear has no spikes but damps
  the tank: its settled coil peak at 1.1 ms was 1.8% below the trapezoid's,
  and its start-up peak 0.8% below the tight options, so it reads the
  stress low. Then at slow_cold, 5.0 V, 20 uA, kc 0.03313, on the mended
  circuit, over 0.72 ms, all on KLU:

  ================================  ==========  ============================  ========
  integration                       coil peak   worst device voltage          s / ms
  ================================  ==========  ============================  ========
  defaults                          5.070 V     5.617 V, xmi1n gd             171
  trtol=1                           5.083 V     5.302 V, xmi2n gd             310
  chgtol=1e-15 trtol=1              5.086 V     5.211 V, xmi2n gd             395
  trtol=0.5                         5.087 V     5.227 V, xmi2n gd             347
  chgtol=1e-16 trtol=1              5.089 V     5.089 V, bridge               529
  chgtol=1e-16 trtol=0.5            5.090 V     5.090 V, bridge               622
  ================================  ==========  ============================  ========

  With the mended comparator the looser settings still overshoot at the
  switch's edges: at trtol=1 the gate stepped from 0.02 V to 4.67 V and then
  to 5.29 V in two time points at 650.26 us, 0.24 V above vrect, and fell
  back, while at the tight options the same edge takes many points and the
  gate stays below vrect. Only a charge tolerance of 1e-16 gave the bridge's
  own coil-peak voltage as the worst, within 1 mV of the judged run's
  options. The whole bench therefore runs the whole circuit from zero field
  at ``chgtol=1e-16 trtol=0.5`` in one run, and judges every figure,
  start-up and device voltages included, on it. The settle at the defaults
  only calibrates the coupling. The restart from the settled state is gone,
  and with it the step that it put on the reader envelope. The price is
  time: at slow_cold, 5.0 V, 20 uA (``signoff sim``, schematic) the
  calibration took 7.1 minutes and the run 33.8 minutes for 2.14 ms
  (308670 time points, about 1200 a carrier cycle, most of them at the
  clock comparator's edges near the coil's zero crossings and at the
  blocking switch's edges near its peaks), against 10.3 and 15.9 minutes
  for the settles at trtol=1 and the restart before. That run's worst device
  was the bridge's xmna, 5.079 V gate to drain at 1.082 ms, the coil's own
  peak, and the coil rose to 5.077 V before the release without
  overshoot.

KLU in the whole-circuit decks
  Both decks run on KLU. At tt, 3.5 V and 20 uA the part after a restart at
  0.72 ms took 13.1 minutes against 16 to 20 minutes on Sparse in the CI
  rehearsal of the corner work, with 1101 sent right, 5.83 mV of ripple and
  the rail at 1.797 V to 1.803 V (``signoff sim``, schematic, on a shared
  machine).

Testbenches
-----------

Coupling calibration
  One correction of the coupling by the tank law, with the tag's conductance
  taken as 11.8 uS, landed 3% to 13% low at 5.0 V, because the front end's own
  loss grows with the field. A later version corrected once by the law and
  then by secant steps, to within 0.5%, which can leave a run on the wrong
  side of a one-sided field row, since the tight tolerances settle about 0.6%
  above the defaults. The calibration, now one file (``benches/coupling.ctl``)
  for every coil-driven bench, solves V (G + beta k^2) = c k - sink with the
  reader's reflected conductance beta k^2 (beta = Q1/(w L2)), fits the sink
  after the first settle and both c and the sink after later ones, and stops
  within 0.3%. The whole bench aims 1.1% inside the field rows (3.4615 V,
  5.055 V and 3.1648 V) and prints both settled peaks.

Calibration at 5.0 V
  In the CI rehearsal, tt at 5.0 V and 20 uA needed five settles, then the
  most that the loop allowed, because at 5 V the settled peak at the default
  tolerances moves by about 0.3% from one settle to the next (the blocking
  comparator switches a varying number of times), as much as the
  calibration's own tolerance, and the two-point fit then steps by as much
  as that scatter. The first guess of the front end's current also came from
  tt alone, so the 5.0 V points at slow_cold and fast_hot missed by 4% to 6%
  on their first settle, which cost two more settles of up to 7 minutes
  each. The loop now allows eight settles, and the whole bench takes its
  first guess from the currents that the calibration found at each corner
  and field end. At fast_hot, 5.0 V and 0 uA the first settle then landed at
  5.056 V against an aim of 5.055 V (the settle deck alone in ngspice, outside
  signoff).

Schematic faults need their netlists rebuilt
  In the CI rehearsal the two circuit faults were not caught: signoff planted
  each patch in a copy of the project but simulated the netlists that were
  already built, so psrr and bias gave the unpatched figures (27.4 dB, 26.8 dB
  and 31.2 dB of rejection under the Miller fault). Each schematic fault now
  has ``build = "make -s -B netlists"``, which remakes every netlist in the
  copy whatever the files' times, because a copied build folder can look
  newer than the patched schematic.

Schematics
----------

Net names lost in the redraw
  The first wired drawings of the bias reference, the clock comparator and
  the modulator were the same circuits as the label-only sheets, but xschem
  named every internal net that no label touched net1, net2 and so on. The
  bias, clock, loop and whole benches probe internal nets by name (gate_p,
  gate_n and start of the bias reference, div_a and div_b of the clock
  comparator, run and hold of the regulator, vbridge of the rectifier), so
  they would have lost their probes. Every internal net now carries its name
  on a wire label (lab_wire), and a drawing test fails when a net name of
  the earlier drawing is missing from a cell's netlist.

pfets drawn upside down
  In the label-only regulator, five pfets (M3, M4, M7, M10 and M11) carried
  vrect or the upper net on their drain pin. Drawn to match that netlist pin
  for pin, they stood on their heads, with the source arrow at the bottom.
  Every device of these cells has one finger, so its drain and source
  diffusions have the same area and perimeter and the kit's models are
  symmetric. The drawing test therefore accepts a MOSFET with an odd finger
  count whose drain and source are exchanged, and rejects the exchange at an
  even count, and the pfets are drawn upright. Its first version tried the
  exchange device by device in name order, so M7, met before the devices
  that fix its nets, took the straight pairing of limit and n1 and M7L, M8
  and M9 then failed. The comparison now pairs the nets through the devices
  that cannot swap first and settles the swappable ones after them.

Planted start-up fault on the wired sheet
  Rewritten for the wired bias reference, the start-up gate fault first put a
  gate_p label on XM10's gate while the wired gate_p net had no label, so the
  label made a new net of its own. xschem then stopped with "undriven node:
  gate_p" (exit code 10) and the fault's build failed before any bench ran.
  With the net names on the wires the label joins the real gate_p, and the
  bias bench at tt reads a start ratio of 3.4e-6 on the patched copy
  (0.9999 unpatched).

Figures move with the netlist's device order
  The redrawn cells are the same circuits, but xschem writes their devices
  in the order of the sheet, so ngspice builds its matrix in another order.
  At the default tolerances, where the blocking comparator switches a
  varying number of times, the mod bench at tt then calibrated to slightly
  different couplings and read 21.8% to 24.4% of depth, against 21.8% to
  24.7% from the earlier drawing's netlists (both through
  ``signoff sim signoff/frontend.toml mod --corner tt``, the earlier
  netlists in a scratch worktree). The psrr and loop benches at tt gave the
  README's figures (27.4 dB, 65.7 degrees and 14.4 dB).

Symbol pin directions
  The symbols were first drawn with every pin inout. Where a redrawn sheet
  marks a port as an input or an output (ipin, opin), xschem reports
  "Unmatched subcircuit schematic pin direction" and exits with code 10 when
  it netlists a schematic that places the symbol. Each symbol pin now takes
  the direction of its port on the sheet.

Sheet pictures
  ``xschem -x --svg`` without a display has no font metrics, so its zoom
  leaves long texts outside the picture, and ImageMagick's own SVG renderer
  stops with "vector graphics nested too deeply" on the larger sheets. The
  ``views`` target gives xschem the sheet's area from
  ``scripts/sheet_area.py``, which allows for the texts, and renders the SVG
  with rsvg-convert.
