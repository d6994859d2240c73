Design notes
============

Each design failure met on the way, with its cause and fix. Figures name the
bench and corner that gave them; all come from schematic simulation.

Front end
---------

Idle pixels lost their multiplier
  The 126 idle pixels, one instance with m=126, loaded the bus with 80 fF
  instead of about 1 pF. ngspice applies a subcircuit's m only to nested kit
  devices that carry their own m. Every device in the pixel now has m=1.

Reset pedestal from an uncompensated switch
  An nfet reset switch with an equal-width pfet dummy left -5.2 mV on the
  floating gate. The pfet never conducts near VRST and only cancels the
  nfet's overlap charge, so it was widened to 1.68 um, giving about
  -0.25 mV at cell level and -0.21 mV in the row at tt (300 ns edge).

Select switch against bus capacitance
  At L=0.18 the 3 mV select drop and the 1.1 pF bus could not both be met
  with VRST = 0.25 V, and a single 20 um finger gave 1.46 pF. The select is
  now two fingers of 9 um sharing the bus-side drain, and VRST is 0.3 V,
  which keeps the pixel at 5 to 10 uA over the corners.

Select leakage at ff, 70 C
  An L=0.15 select leaks 4.8 nA per off switch at ff and 70 C (about 600 nA
  into the bus from 127 pixels), and an lvt one 460 nA. L=0.18 leaks about
  50 pA.

Conveyor headroom
  A pfet_01v8 diode load put the input pair's drains below their sources.
  The first-stage load and the second stage are pfet_01v8_lvt.

Auto-zero dummy oversized
  A dummy of half the switch's charge over-compensated (-4.6 LSB), because
  nearly all of the switch's charge lands on the storage gate at sub-ns
  edges. The switch is 0.84 um with a 0.42 um dummy.

Memory transconductor in power-down
  Pulling the transconductor's output low drew 96 uA through the park switch
  at ff. Power-down now lifts the load diode to VDD (0.6 nA).

Auto-zero loop with 10 degrees of margin
  With the real mirror, hold, DAC and comparator the auto-zero loop crossed
  at 22 MHz with 9.7 degrees of margin at tt (loops bench). The comparator's
  reset clamps C with about 60 uS, which makes the loop gain large. The
  storage device became 1/2 um (lower gm) and the storage capacitance
  28 x 28 um (about 1.6 pF), which puts the crossing near 4 MHz with 75 to
  79 degrees at tt, ss and ff, and also lowers the memory's kT/C noise at
  the pixel.

Back end
--------

Comparator kicked the PB line
  The rail-to-rail stage drains coupled into PB, which took 56 ns to
  recover and moved the trip point by 13 mV, so -14 nA read as high. The
  comparator now makes its own local bias lines from a 2 uA copy, which
  recover in about 7 ns.

Node C swung rail to rail and kicked the DAC
  A large net current drove C to a rail in each decision. Near VSS the DAC's
  switches, cascodes and L=16 units left saturation and kicked the DAC gate
  line by about 2.5 mV, which the reference loop restores only at about
  1 MHz; the DAC current was off by up to 20.7 LSB 30 ns after a code change
  (block bench at tt), and the held current moved when C rose. Clamping the
  steering nodes or PMOS steering switches did not help. The comparator now
  has Traff's complementary followers on C, driven by its first stage's
  output: they are off at rest and take a large current once the first
  stage has moved a threshold, so C stays within 0.62 to 1.09 V at every
  corner and the DAC error 30 ns after a step is 0.17 to 0.40 LSB
  (comparator bench). The p follower is lvt, because a standard pfet cannot
  sink 7 uA from C at ss.

Mirror curvature at ss
  The mirror's main devices entered triode at the top currents, giving
  0.11% of span. Widening the cascodes from 1 to 2 um gave 0.037%.

Hold switch order
  The hold met its charge-error budget only when TRACK falls before TRACK_B
  rises; with the dummy closing first the error at ss was 0.20% and the
  pedestal 149 nA. The channel drives every switch from a buffer and its
  dummy from an inverter after it, so the switch opens first.

Hold pedestal at reltol 1e-3
  The hold pedestal came out about five times low at ngspice's default
  reltol. Benches run at reltol 1e-4, and 1e-5 agrees within about 10%.

Bias and DAC
------------

Zero-current state in the bias
  VDACC came from PB, PB from NB, and NB from a copy cascoded by VDACC, so
  nothing started. VDACC now comes from the divider.

Narrow-width error in the bias copy
  One 17.78 um copy device gave 25% more current than nine 2 um units.
  The copy is nine real units.

Wake-up: bias settling after PD release (wake_up, three attempts)
  The wake_up row needs a settled code within 3 us of PD release, so the
  bias must settle within about 1 us. Every attempt so far missed it. The
  DAC gate line carries about 46 pF of L=16 unit gates, and a unit at
  28.1 nA has an fT near 0.6 MHz, so any loop through the reference units
  crosses near 1 MHz; in addition the reference loop's compensation node and
  the NC, PC and VDACC lines start from a rail after power-down.

  1. First cut (block bench, tt): the reference follower drove the DAC gate
     line to 1.2 V after release, because the IREF node starts at VDD, and
     the lines settled to 0.1% in 2.0 to 2.9 us (VDACG 2.5 us).
  2. Smaller seed mirror for NB and PB, decaps on NC, PC and VDACC, longer
     power-down switches (block bench): NB from 2.55 to 1.86 us at tt, but
     PB 2.06, NC 2.61, PC 2.76 us and the DAC's code-128 current 2.42 us at
     tt; at ff the DAC current took 5.45 us, since VDACG overshoots and drags
     the IREF node near 0 V. Power-down leakage of bias and DAC fell from
     0.53 uA to 0.47 nA at ff and 70 C, which was kept.
  3. A boosted follower at equal current density, switched by a BOOST
     signal for the first cycles, and a stronger divider (block bench, not
     kept): no variant was better at every corner; the worst line at tt
     stayed near 2.4 us, and at ff nothing settled within 3 us. The limits
     found: a zero near 3 MHz in the reference units, the compensation
     capacitor's starting error, and VDACC's 100 ns rise, which leaves the
     reference cascode off while VDACG overshoots.

  The next attempt should drive VDACC and the reference cascode from a
  low-impedance source during a counted start phase, let VDACG approach
  from below, and cascode the seed copy. The DAC's absolute unit current
  need not be exact, since the auto-zero loop removes the error at code 128
  and the transfer rows fit a line, so a faster replica at a higher current
  density is another way out.

Offset with mismatch (offset_sigma, first attempt)
  The offset bench gives 30.5 LSB sigma over 16 samples at tt against
  1 LSB. In cycle 1 the auto-zero loop holds C at VREST, the trip point of a
  replica of the comparator's first stage, while C is clamped by that
  stage's own reset at about 60 uS. Any difference between VREST and the
  stage's own trip point, and the transconductor's input offset, becomes
  about 2.2 LSB a millivolt of error current that the memory stores; the
  replica alone differs by 10 mV sigma (comparator bench, 16 samples). The
  comparator's own threshold is 0.08 LSB sigma, since its first stage is
  reset across itself. The fix planned for the next attempt clamps C in
  cycle 1 weakly (about 10 uS or less) to VREST itself instead of resetting
  the first stage, so that only the transconductor's offset, times the weak
  conductance, is stored.

Front-end linearity (frontend_linearity, no attempt yet)
  The held current over the nine inputs lies 0.67%, 0.76% and 0.55% of
  span from its best-fit line at tt, ss and ff (transfer bench, CI run of
  921327e), against 0.5%. The pixel alone gives 0.16% at tt in a DC sweep,
  and the channel gives 0.17% at tt without the pH 2 point, whose held
  current (0.9 uA, the mirror at 0.22 uA) is about 38 nA below the line. The
  low end of the mirror and hold is where the next attempt starts. The row
  is held on the extracted core, which is not drawn yet.

Auto-zero storage gate slewed too slowly
  With 1 uA a side the transconductor slewed the 1.6 pF storage gate by
  0.1 V in one 83 ns window, so after a start from 0 V the hold carried
  30 uA and every code read 255 for several conversions (transfer bench at
  tt). Split tails of 2 uA with a 36 kOhm resistor between the sources keep
  the loop near 4 MHz and slew 2.5 V/us.

Auto-zero loop with the weak clamp
----------------------------------

In cycle 1 node C now sees only a 130 kOhm res_high_po clamp to VREST
(about 7.7 uS at tt), after a PRESET pulse of about 4 ns that drives C to
VREST through a transmission gate. The comparator's reset is open and its
first stage is parked on VREST. The memory's transconductor compares C with
the same VREST, so the loop stores the clamp's conductance times the
transconductor's input offset, and VREST's own level drops out. The figures
below come from the schematic.

Open first stage loaded C with its Miller capacitance
  With the reset open in cycle 1, the first stage sat in its linear region
  whenever C was near its trip point, and the followers' gate capacitance
  to X1 was multiplied by the stage's gain of about 90. C read 1.7 pF at ss
  instead of 0.1 pF (loop deck with the loop broken at C), and the loop
  had no margin there. Parking X1 removes the gain.

Parking X1 at VSS dragged C and VREST
  The first fix held X1 at VSS and cut the followers' supplies. The lvt
  follower then turned on with a floating drain and took its channel
  charge from C, which pulled C and VREST down by 55 and 30 mV at the start
  of every cycle 1. VREST took about 25 ns to recover, the transconductor
  integrated the wrong sign meanwhile, and one window removed only 36% of
  an error (memory bench, tt). X1 is now parked on VREST itself. Both
  followers stay off with their supplies untouched, and the stage's
  unbalance current moves VREST against C, which doubles the loop's view of
  C and pushes C's pole up.

Clamp switch off at ss
  A single nfet clamp switch at the VREST end (0.9 V) was nearly off at ss,
  1.71 V and 0 C, so the clamp read 0.3 uS there (loop deck). The clamp
  switch is a transmission gate with an lvt pfet, as the preset and reset
  are.

Transconductor offset from unequal drain voltages
  With lvt loads LEFT sat at 1.37 V against OUT at 0.88 V, and channel-length
  modulation gave 8.6 mV of systematic input offset at tt (loop deck). The
  loads are standard pfets, which put LEFT within about 40 to 130 mV of OUT
  over the corners.

Zero resistor large enough to lose the stored correction
  With 14 kOhm in series with 3.2 pF most of the window's correction sat
  on the resistor as the transconductor's current times R, and went away
  when the switch opened. The loop crossed at 7 MHz but kept only about a
  third of an error (memory bench, tt). The capacitor is now 2 pF with
  6 kOhm, a zero near 13 MHz that still offsets C's pole at ff.

Storage gate slewing from 0 V
  The low-offset transconductor has a 0.28 uA tail and slews the storage
  capacitor at about 0.14 V/us. The offset bench starts the analog blocks
  from an operating point with the loop open, where the gate sits at 0 V,
  and after the 12-cycle warm phase the hold still carried 30 uA (offset
  bench, tt, no mismatch). The start phase that diode-connects the storage
  device is meant to bring the gate near its level. Until it is in the
  netlist, the shared d_cosim include starts the storage gate at 0.88 V.

Offset with mismatch (offset_sigma, second attempt)
  The weak clamp described above (130 kOhm to VREST, PRESET of about 4 ns,
  first stage parked on VREST) with a transconductor of 1 x 1 um standard
  pfet loads gives 1.86 LSB sigma over 16 samples at tt (offset bench), and
  code_offset_lsb 1.78 LSB sigma. The loop crosses at 3.2 to 5.3 MHz with
  77 to 80 degrees over the corners and removes 87 to 90% of an error in
  one window. An operating-point run of the loop deck over 12 seeds puts
  the clamp's share alone near 1.0 LSB sigma (4.1 mV sigma of transconductor
  input offset). The 1 x 1 um loads run at a gm/ID close to the pair's, so
  their mismatch reaches the input almost in full.

Offset with mismatch (offset_sigma, third attempt)
  The transconductor's loads became 0.5 x 4 um, at a lower gm/ID, which
  halves the input offset in the same 12-seed operating-point run (2.1 mV
  sigma). The offset bench gives 1.57 LSB sigma over 16 samples at tt, and
  code_offset_lsb 1.2 LSB sigma. The loop crosses at 3.0 to 4.9 MHz with
  70 to 74 degrees, and removes 70% (ff) to 97% (ss) of an error in one
  window (loops and memory benches). A run of one mismatch draw with the
  currents at C traced through the conversion splits that draw's offset
  into the clamp's share (-0.77 LSB, stored in cycle 1), the hold's switch
  pedestal when the hold opens at the end of cycle 3 (+0.49 LSB), the move
  of C from the clamp level to the trip point (+0.03 LSB) and the auto-zero
  switch's charge (-0.04 LSB). The row is still missed. The hold's pedestal
  is now about as large as the clamp's share, well over its 0.3 LSB line in
  the offset budget, so the next attempt halves the clamp's conductance
  (with twice the storage capacitance, since the parked first stage leaves
  C's pole high enough) and measures the hold's pedestal mismatch on its own.

Benches and tools
-----------------

Unknown states counted as clock edges
  The first d_cosim runs gave conversions of 9 to 11 cycles. The logic's
  input bridge had two thresholds, and a clock edge that landed a time step
  between them passed through an unknown state, which Icarus counts as a
  further rising edge. The bridge now has one threshold.

Logic without a reset edge
  With PD high from t = 0 the logic's registers never saw a reset edge in
  Icarus and started unknown. The benches raise PD (or the logic's own PD in
  the transfer and offset benches) at 1 ns.

Logic netlist without a clock tree
  In the wake bench at ss the logic gave one VALID in 4.25 us and then
  none, and at tt the first came four cycles late. Synthesis builds no clock
  tree, so one gate drove the clock pins of all 32 registers with slow edges.
  The netlister now gives every net with eight or more loads a
  sky130_fd_sc_hd__clkbuf_16; the netlist alone then gives VALID 2.0 us after
  release and every 1 us at ss, as in Icarus. Until the stock flow builds
  the logic, this stands in for its clock tree.

A transfer with every code clipped looked perfect
  With the memory not yet settled every code read 255, and the best-fit
  error was 0 LSB. The post now refuses a set of codes with fewer than three
  distinct unclipped values, and the wake post refuses a clipped settled
  code.

Reset pedestal read while the pixel was deselected
  The pedestal read 59 mV because it was read in cycle 12, when the signal
  pixel is deselected and its drain rises to VDD, lifting the floating gate
  through the triode channel's capacitance until the pixel is selected
  again. It is now read while the pixel is selected.

Noise bench lost its operating point
  After the storage device became 1/2 um the noise bench printed a held
  current of 15 uA instead of 3.6 uA and 0.49 mV of noise at tt, since its
  bisection of the storage gate level stopped at 1.1 V. The range is now
  0.4 to 1.6 V (3.6 uA found, 0.30 mV at tt).

Offset bench read the wrong cycle
  The offset bench read the held current at 2.19 to 2.24 us, which after the
  logic's timing was settled is cycle 1 of the next conversion (DAC codes up
  to 255, VALID low at the strobe). It now reads cycle 12, 2.10 to 2.16 us.

One reset inverter a register
  The first synthesis gave 40 inverters on PD, one for each register's
  active-low reset, which made the transistor-level logic larger and slower.
  The registers now share one active-low reset net, and synthesis merges the
  inverters; 120 cells in all.

Trapezoidal ringing in probe currents
  The comparator bench's DAC probe current alternated by about 0.5 LSB from
  step to step with trapezoidal integration; that bench uses gear.

ngspice's noise output
  ngspice-45 rejects ``noise i(Vprobe)``. The noise bench converts the probe
  current with a current-controlled source and reads a voltage.

The offset figure read the standing sink
  Since the sink joined C, held current less DAC 128 included the sink's
  3.6 uA, so offset_lsb read about 140 LSB (offset bench, tt, 16 samples).
  The channel has a probe on the sink, and the offset bench subtracts it.

Comparator bench missed the sink too
  The comparator bench took the net current at C as hold less DAC, and the
  sink's 3.6 uA moved every trial current by that much, so the rows after a
  falling and a rising trial read the wrong sign at tt. It now subtracts
  its own sink probe.

Auto-zero loop gain with the clamp at C
  Breaking the loop at C with voltage injection left out the
  transconductor's gate load, which is not small against the 130 kOhm
  clamp, and the VREST path. The loops bench now injects both a voltage and
  a current between the memory's output and the mirror's input, which every
  path of the loop passes, and combines them (Middlebrook).

Vectors across analyses
  ngspice vectors do not survive a new analysis plot, so benches carry
  values across analyses in ``set`` variables.
