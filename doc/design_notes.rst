Design notes
============

Each design failure met on the way, with its cause and fix. Figures name the
bench and corner that gave them, and whether they come from the schematic, the
extracted core or the model.

Pixel
-----

The pixel contains three transistors. The sensing device is a 1 um x 1 um
pfet_01v8 with its source and well on VDD and its gate on the floating node
FG. The select switch joins its drain to the row bus, which the conveyor
holds at VD, so the sensing device runs in triode at VSD 0.3 V with a gain
of 16.7 to 20.0 uS over the corners (pixel bench). The reset switch is the
smallest nfet_01v8 and ties FG to VRST while RST is high. The gate is reset
once in a pH-7 solution and then floats, with the membrane (6.65 fF to the
solution) and the sensing device's gate making up about 14 fF.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - W/L (um)
     - Connection
   * - XSENSE
     - pfet_01v8
     - 1/1
     - gate FG, source and well VDD, drain to the select
   * - XSELECT
     - pfet_01v8
     - 2 x 9/0.18
     - BUS on the shared drain, gate SEL_B
   * - XRESET
     - nfet_01v8
     - 0.42/0.15
     - FG to VRST, gate RST, body VSS

RST falls with a slow edge (300 ns in the benches) while the signal pixel is
selected, so the switch's channel charge flows back to VRST. What the edge
cannot return is the overlap charge that arrives after the switch has turned
off, and that sets the pedestal. The row keeps its RST_B port for the decks
that drive it, but nothing in the pixel uses it.

The floating gate's main leakage path in the kit's models is the reset
switch's drain junction to the substrate, which takes current out of FG, so
the gate falls slowly between resets. The sensing device's gate carries no
current in the models. ngspice's gmin (1e-12 S by default) would add a
picoampere across that junction, so every bench with a floating node
(transfer, reset, wake and pixel) runs at gmin=1e-15.

Compensated reset removed
  The first cut had four transistors, with a 1.68 um pfet on RST_B beside
  the reset nfet to cancel its overlap charge. That met the pedestal
  (at most 0.41 mV) but broke the specification's three transistors, and
  the pfet's drain junction to its n-well carried most of the gate's leakage
  (in all about 70 fA at tt and 180 fA net at ff, 70 C, at gmin=1e-15). The pfet
  is gone and the pixel port RST_B with it.

Reset pedestal of a single switch (reset_pedestal, not met)
  The row asks for at most 3 mV at either end of the reset window. No
  single 1.8 V nfet reaches it on this gate.

  1. nfet_01v8 0.42/0.15, 300 ns edge (this design). Reset bench, schematic
     pixel and extracted core, working runs of this design: -8.19, -8.85
     and -7.64 mV at tt, ss and ff, the same within 0.01 mV at both ends of
     the window. The transfer bench reads -8.17 and -8.84 mV at tt and ss.
  2. Size, on a working deck of the pixel alone (bus held at VD, membrane
     included, gmin=1e-15, not in the tree), which gives -8.17 mV at tt for
     this design against the reset bench's -8.19 mV. At tt 0.84 um wide gives
     -15.0 mV, and L of 0.3, 0.5 and 1 um give -9.7, -13.0 and -22.3 mV,
     because a longer channel holds more charge and shuts off sooner.
  3. Edge and threshold, same deck: a 500 ns edge gives -7.9, -8.6 and
     -7.3 mV at tt, ss and ff. nfet_01v8_lvt gives -7.6, -8.2 and -7.0 mV
     at 300 ns, -7.3, -7.9 and -6.6 mV at 500 ns, and -6.5 mV at tt even
     with a 2 us edge, which no longer fits the window. None is kept,
     since 1 mV does not change the verdict and the lvt switch leaks more
     at the ends of the signal range.

  The same deck shows where the charge arrives (tt, 300 ns). FG is within
  0.33 mV of VRST until RST has fallen to 1.0 V, and the rest comes as RST
  falls further: -2.0 mV at 0.8 V, -3.7 mV at 0.6 V, -5.2 mV at 0.4 V and
  -8.2 mV at 0 V. Below about 0.9 V (VRST plus the switch's threshold with
  body effect) the switch is off, and the gate follows RST through the
  overlap capacitance alone, 0.245 fF/um (cgdo) x 0.42 um = 0.10 fF on
  about 14 fF, or 7.3 mV per volt. A slower edge only moves the point where
  the switch lets go by a few tens of millivolts. Meeting 3 mV would need
  under 0.04 fF of overlap, a switch about 0.17 um wide, which is below the
  kit's 0.42 um minimum. What would meet it lies outside the three
  transistors: a compensating device (the removed pfet), a drawn coupling
  of about 0.1 fF from RST_B to FG, or a smaller RST swing.

  The pedestal moves every code of the signal pixel up by about 23 codes
  (pH 7 reads 151 at tt and 153 at ss), and pH 12 then clips at 255. See
  Transfer in an interleaved order below.

Floating-gate drift (pixel_drift, not met at ff)
  The pixel bench holds FG at its level with a source through 1 ohm and
  reads the net current into it with the pixel selected and deselected,
  and the gate's capacitance from a 1 kHz AC run in both states. Each
  state's current over its capacitance is weighted by the select's duty
  (10 of 12 cycles selected). It repeats this at pH 12, 7 and 2
  (0.2625, 0.3 and 0.3375 V on the gate) and keeps the worst. A transient of
  the floating gate over 32 conversions in the select's own pattern checks
  the figure. Working runs of this design, schematic:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
     * - net current into FG at pH 7, selected and deselected (fA)
       - -0.94
       - -0.28
       - -71.4
     * - gate capacitance, selected and deselected (fF)
       - 13.96, 14.58
       - 13.44, 14.51
       - 14.27, 14.61
     * - pixel gain (uS) and one LSB at the gate (uV)
       - 18.95, 371
       - 20.03, 351
       - 16.73, 420
     * - drift, worst of pH 2, 7 and 12 (uV/us)
       - -0.068
       - -0.021
       - -5.01
     * - drift over 127 conversions (LSB), row at most 0.5
       - 0.023
       - 0.0075
       - 1.51
     * - conversions until the drift reaches 0.5 LSB
       - 2740
       - 8494
       - 42
     * - transient over 30 us (uV/us)
       - -0.20
       - -0.16
       - -5.07

  At ff the transient agrees with the operating points within 1.2%. At tt
  and ss it reads about 0.15 uV/us more than they do, which is the
  transient's resolution (about 4.5 uV over 30 us) rather than a leak.
  The current hardly depends on the gate's level or the select, so it is
  the junction's saturation current. At ff, 70 C the drain junction's
  perimeter carries about 65 of the 71 fA (same deck, perimeter set to
  zero). The diffusion is already the smallest contacted one, so the
  junction cannot shrink further. The old four-transistor pixel put about
  180 fA net into the gate at ff, so the drift is 2.5 times lower, but the
  aim of 0.5 LSB over 127 conversions at ff, 70 C is missed by three
  times. At ff, 70 C a pixel must be reset at least every 42 conversions to
  stay within 0.5 LSB, so every 32 with a reset period of 2^5.

Pixel bench transient stopped at the select edges
  With abstol=1e-18 and chgtol=1e-22 the floating-gate transient stopped
  with a time step too small at the first select edge (0.2 ns edges into
  100 ohm), because the select source's current could not meet the
  absolute tolerance. The transient now runs at abstol=1e-12 with 1 ns
  select edges, and the gate's microvolts come from vntol=1e-9 and
  reltol=1e-6. It agrees with the operating points within 1.2% at ff.

gmin=1e-15 and convergence
  The transfer, reset, wake and pixel benches run at gmin=1e-15 at tt, ss
  and ff. No run has a failed operating point or a time step too small. In
  the transfer runs at tt and ss the dynamic gmin stepping gives up once and
  true gmin stepping completes the operating point, and the codes follow pH
  at every corner (table below). The wake runs at tt and ss strobe 222, 223,
  223 and 225, 225, 225, as in the sign-off run of 2407515, and the model
  bench at tt gives the transistors' nine codes exactly (model_agreement
  0 LSB). The wake run at ff does not: see the next note.

Wake at ff: one SAR decision lost at the strobe (wake_up at ff)
  The wake run at ff strobes 214, 127 and 214, so the post finds no settled
  code and wake_up has no figure at ff. Run again, it gives the same codes.
  Copies of its deck under signoff's own ngspice set-up (hsa mode) strobe
  215, 215, 215 at gmin=1e-12, 214, 214, 214 with the four-transistor pixel
  at gmin=1e-15, and 214, 214, 214 at gmin=1e-16. A copy that also saves the
  comparator and the logic repeats 214, 127, 214 and shows the cause. When
  the clock falls at the end of the MSB's cycle, RSTC_L falls with it, and
  the comparator's output COMP drops for about 1.7 ns (from 0.3 to 2.0 ns
  after the clock edge) before its latch settles high again. The MSB
  register takes COMP within that dip. In the first conversion DAC7 sags to
  1.84 V at the same moment and recovers, and in the second it falls to 0,
  which leaves 127. This is a race at ff between the comparator's reset
  release and the SAR register, which any small change of the run can tip,
  and it lies in the comparator and the logic rather than the pixel. It is
  not mended here, and gmin=1e-16 is not used to hide it.

  With the comparator's second stage on its own bias line (see Comparator
  decision turned back at ff) the wake run at ff reads 127 three times, and
  wake_us 2.86 us from that wrong code (working run, extracted core). A copy
  with the MSB register's nodes saved shows DAC7 falling about 2 ns after
  the clock's falling edge: the register's slave node falls about 1.3 ns
  after its master has taken the dip in COMP, while both slave pass gates
  are off. A dfstp_1 alone, driven by the same clock and data as saved from
  that run, holds, at the bench's options too, and the whole deck at
  trtol=1 reads 214, 214 and 214 with wake_us 2.86 us (11.4 minutes against
  8.5 at trtol=2). So the flip is numerical, and the wake bench now runs
  Gear at trtol=1.

Transfer in an interleaved order (transfer_unclipped and transfer_corners at ss, not met)
  The transfer bench now applies pH 7, 2, 10.75, 4.5, 12, 3.25, 9.5, 5.75
  and 8.25, one a conversion, so a drift of the gate in time shows as error
  from the best-fit line rather than as gain. hakion.post reads each pH
  from the solution's level and needs no change. Working runs of this
  design (extracted core, other blocks on their schematics, gmin=1e-15):

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
     * - fit_error_lsb (nine codes)
       - 1.44
       - 6.11
       - 0.69
     * - the same without the clipped code (eight codes)
       - 0.63
       - 1.12
       - 0.69
     * - hold_fit_error_pct
       - 0.33
       - 0.42
       - 0.29
     * - clipped_codes
       - 1
       - 1
       - 0
     * - codes at pH 2, 7 and 12
       - 43, 151, 255
       - 40, 153, 255
       - 49, 147, 243
     * - reset pedestal (mV)
       - -8.17
       - -8.84
       - -7.64

  The interleaved order itself costs little: without the clipped code the
  fit is within the rows at every corner, and the held current, which does
  not clip, stays within 0.42% of span. The clip comes from the pedestal,
  which puts pH 7 about 23 codes above 128, so that pH 12 would read about
  257 at tt and 265 at ss. transfer_unclipped is missed at tt and ss and
  transfer_corners at ss, and they stay missed until the pedestal is back
  within its row.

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

Gain spread through the mirror and the hold
  The mirror's units were 0.5 x 1 um and the hold's main devices 8 x 1 um,
  so with mismatch the gain from the bus current to the held current spread
  by 3.69% sigma over 16 samples at tt (front-end bench, schematic, DC sweep
  of 0.9 to 2.7 uA with the hold tracking), 3.4% of it from the mirror, and
  the model's INL with DAC and block mismatch read 1.2 to 3.0 LSB. Tried at
  tt over the same 16 samples, with the auto-zero loop's margin from the
  loops bench (schematic core, 63.3 degrees before):

  ==================  ===============  ============  ==============
  mirror unit (um)    hold device      gain sigma    loop margin
  ==================  ===============  ============  ==============
  1 x 4               12 x 1.5         1.83%         (not run)
  2 x 2               12 x 1.5         1.90%         (not run)
  2 x 2               16 x 2           1.72%         (not run)
  2 x 4               16 x 2           1.19%         43.9 degrees
  2 x 3               16 x 2           1.31%         (not run)
  1.5 x 3             16 x 2           1.30%         50.1 degrees
  1.5 x 3             20 x 2.5         1.17%         46.8 degrees
  1.5 x 3             24 x 3           1.09%         43.1 degrees
  ==================  ===============  ============  ==============

  The 1 x 4 um unit also bent the mirror to 0.20% of span at ss, over its
  0.12% row. The mirror's input pole and the hold's input node both sit
  inside the auto-zero loop, so the units are 1.5 x 3 um and the hold's
  devices 16 x 2 um, which leaves 1.30% sigma (mirror_gain_spread, at most
  1.5%) and costs the loop about 13 degrees at tt. Curvature and headroom
  hold at every corner and crossing (at most 0.077% and 0.22% at ss). The
  model's INL with mismatch now reads 0.50 to 1.05 LSB and its SNDR 46.0
  to 48.5 dB over 4 samples at tt (model_dnl bench), DNL 0.19 to 0.41 LSB.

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

Wake-up: bias settling after PD release (wake_up)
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

  4. Fast path and precharged reference loop (this design, described
     below). The amplifier lines and the sink come from a beta multiplier,
     only the DAC hangs on the gate line, the loop starts from below through
     a start buffer, the logic counts a start phase of 9 cycles from release
     and holds cycle 1 for 15 more, and the storage device is diode-connected
     during the start phase. Bias bench, schematic, release at the latest
     clock phase: the DAC unit current lies within 0.10%, 1.23% and 0.05% of
     its settled value from 1.9 us on at tt, ss and ff, and moves 0.10%,
     1.22% and 0.05% over the conversion that counts. In the wake bench
     (schematic, pixel gate 35 mV below its reset level, storage gate from
     0 V) the first code is strobed 2.86 us after release as planned, but
     every code reads 255 at tt, ss and ff, so the post refuses the run and
     no wake-up time exists. The bench saves only the codes, so the cause
     is not yet known. An input of 35 mV is about 100 codes from mid-scale
     at these slopes, so a stored error of about 25 codes, or a storage gate
     left short of its level, would clip it. The next run saves the storage
     gate, the held current and the DAC current.
  5. The same bias with the weak-clamp memory (2 pF storage, 0.28 uA
     transconductor tail) and the cycle-1 logic merged in. A channel run with
     the storage gate, the held current and C saved (transfer deck, tt,
     schematic) shows what happens after a long power-down: in the start
     phase the diode-connected storage gate rises at about 3.5 V/us, the
     pixel current charging 2 pF, and then splits the reference current about
     evenly with the mirror's input, so after START the hold carries 26 uA
     against 7.2 uA. The transconductor then trims the gate at its slew of
     about 0.15 V/us (0.69 to 0.81 V over 0.8 us), and the parked first stage
     pulls VREST down to 0.40 V while C sits high. In the wake bench, with
     the logic as kit cells at transistor level, VALID came twice in the run
     at tt (3.76 and 4.92 us), three times at ss (codes 255, the storage gate
     still being trimmed) and never at ff (sign-off run of f8fdd8e), while
     the same synthesized netlist in Icarus with the kit's functional models
     strobes at 2.90, 3.90 and 4.90 us after release. So
     the transistor-level logic misses its timing at tt and ff since the
     cycle-1 logic joined it, and the logic has had no timing analysis yet.
     wake_up stays missed and listed; after five attempts it stays pending
     until the rest of the specification is built.
  6. Three faults of the wake bench, not of the design, hid the figure.
     The transistor-level registers dropped clock edges at Gear's default
     truncation tolerance (see Registers at transistor level dropped clock
     edges). The bench nfet meant to start the storage gate from 0 V sat
     on a dangling node (see Initial conditions in the extracted core). And
     the signal pixel's floating gate, set by an .ic in power-down, rose
     with its drain and the bus at wake-up: a copy of the deck with the
     logic in Icarus held 14.6 uA against the reference's 7.3 uA, twice full
     scale, so every code read 255 while the loop had long settled. The
     bench now holds the signal pixel in reset 35 mV below the reference
     pixel's gate. In that copy (tt and ss, extracted core) the storage gate
     rises from 0 V in START, the held reference current comes within 2%
     of its level (7.26 uA at tt, 6.50 uA at ss) by 1.1 us (tt) and 1.6 us
     (ss) after release, and the codes read 223, 223, 223 at tt and 225,
     225, 225 at ss, so the first code, 2.86 us after release, is the
     settled one. In the wake bench itself (logic at transistor level,
     Gear at trtol=1, before the start replica's change) the codes read 223
     at tt, 225 at ss and 215 at ff, three times each, and wake_us is
     2.86 us at every corner. In the sign-off run of cc092da (Gear at
     trtol=2, with the replica change) wake_us is 2.86 us at tt and ss, but
     at ff the codes read 214, 127 and 215. The 127 is a wrong first decision
     followed by seven high ones. A copy of the deck with the logic in
     Icarus and the same analog blocks and integration reads 214, 215 and
     215 at ff with wake_us 2.86 us, so the wrong decision comes from the
     logic at transistor level. Whether it is numerical, as the dropped
     clock edges were, or a real race of the synthesized netlist at ff is
     not known yet; the logic has had no timing analysis, so wake_up stays
     listed.
  7. The DAC's and the reference's units as one device a bit (see CPU time
     of the units), which changes only the circuit's size in the simulator,
     not its currents. Wake bench at each corner alone, extracted core,
     logic at transistor level, Gear at trtol=2: the codes read 222, 223,
     223 at tt, 225, 225, 225 at ss and 214, 215, 215 at ff, the ff codes
     that the copy with the logic in Icarus gave, and wake_us is 2.86 us at
     every corner, and the sign-off run of b88b6ed gave the same codes and
     times. The ff decision of 127 was therefore numerical: it came
     and went with the circuit's size in the simulator and with trtol, and
     neither Icarus nor these runs show it. The logic still has had no
     timing analysis; the stock flow's slack rows will give it one.

How the bias wakes up
  PD holds every line at its rail, SENSE (the reference loop's summing node)
  and the DAC gate line at VSS, and the IREF pin at VDD, where it draws
  nothing. The logic sets START in power-down, and the channel gates it
  with PD, so START is high from the moment PD falls until the ninth clock
  edge after release (0.67 to 0.75 us, depending on the clock phase).

  The fast path is a beta multiplier (two n diodes at 1 to 16, 2 uA a
  branch, res_high_po) with a start-up device that is held off in
  power-down and kicks the multiplier's seed node toward VSS afterwards.
  Every line is fed straight from the multiplier, so none waits for
  another. In the bias bench (extracted core, Gear) the multiplier reaches
  90% of its current 110 to 170 ns after release, and NB, PB, NC, PC and
  the sink settle by 0.43, 0.44 and 0.40 us at tt, ss and ff.

  During START a unity-gain buffer holds SENSE and the compensation node at
  the level of a replica (a copy of the follower over a short n diode,
  carrying IREF until START falls), and the follower lifts the gate line
  from VSS. SENSE ends START 9 to 35 mV under its working level over tt,
  ss, ff and the four crossings, so the gate line arrives from below with
  the units at 0.5 to 0.9 of IREF/32, and the loop closes the rest (bias
  bench, extracted core).

  The fast path does not follow IREF, so the sink is 3.62, 2.88 and 4.86 uA
  at tt, ss and ff (bias bench). With the earlier kick (3.93, 3.14 and
  5.17 uA) the mirror parked near 1.88, 1.69 and 2.19 uA, and at ff the top
  of full scale ran it at about 3.1 uA, above the 2.7 uA to which the
  mirror's curvature budget was checked. The parking currents have not been
  read again since.

Reference loop margin
  With the loop broken between SENSE and the follower's gate the loops
  bench gave 44.9, 32.7 and 50.7 degrees at tt, ss and ff. Removing the
  capacitor to PD, which had added about 1 pF to the compensation node, had
  also raised the crossing. The compensation capacitor is now 40 x 40 um
  and its zero resistor 120 um long, which gives 71.2, 60.4 and 69.2
  degrees at 0.99, 0.96 and 0.89 MHz at tt, ss and ff.

Reference units replicated at their own density
  A replica of 16 L=16 units at about 0.3 uA was still rising 0.8 us after
  release (bias bench, tt), because a unit at 28 nA slews its own gate at
  about 1 V/us whatever their number. The replica is now one short n diode,
  which settles in tens of ns and is placed below the working level.

Follower lifted the gate line past its level
  With SENSE starting from VDD, the follower drove the gate line to 0.70 V
  against 0.54 V in the first 100 ns after release, before the start buffer
  was biased, and the loop took until 3 us to recover (bias bench, tt). A
  switch now opens the IREF pin in power-down, SENSE rests at VSS, and
  START is already high at release.

Start buffer out of headroom at ss
  The buffer's pfet_01v8 loads left its input pair with under 0.2 V of
  drain headroom at ss, so SENSE stopped at 1.25 V against 1.32 V. The loads
  are pfet_01v8_lvt.

Start buffer kicked NB
  The buffer's 16 uA tail hung on NB, and switching it off at the end of
  START moved NB by more than 1 mV at every corner (bias bench, NB settled
  at 0.71 us). The tail now has a diode of its own.

Fast path held back by its feeds
  With a 1 uA multiplier and 2/2 um feed devices, the multiplier's gates
  carried about 0.6 pF and NB reached its level only 0.5 us after release
  (bias bench, tt). The multiplier now runs at 2 uA a branch and the feeds
  are 1/1 um.

Power-down current at ss
  The wake bench read 2139 nA in power-down at ss (sign-off runs of
  731090d and f8fdd8e), against 121 nA at tt and 322 nA at ff, where the
  powerdown_current row is judged. An operating point of the wake deck in
  power-down at ss, with every transistor's drain current listed, put
  158 nA in each of the channel's 13 sky130_fd_sc_hd__dlygate4sd3_1 delay
  cells, through their first inverter, whatever their input. A deck of
  delay cells alone at ss, 1.71 V and 0 C gives 157.8 nA for that cell and
  under 0.02 nA for dlygate4sd1, dlygate4sd2, the clkdlybuf4s cells,
  dlymetal6s2s and buf_1. The channel's delays now use
  sky130_fd_sc_hd__clkdlybuf4s50_1, which takes 0.38, 0.51 and 0.30 ns a
  stage at tt, ss and ff against 0.39, 0.27 and 0.30 ns for the old cell
  (rising edge, driving another stage), so PRESET lasts about 3.5, 4.7 and
  2.8 ns.

Fast-path feeds off their unit current
  With 1 x 1 um feeds, the PB and PC units carried 0.43 uA at tt (0.29 at
  ss, 0.64 at ff) instead of 1 uA, because the short nfet feeds do not
  match the core's 2 x 2 um diode. The comparator ran at 43% of its current,
  its trip point fell from 0.88 to 0.75 V, C swung down to 0.45 V and the
  DAC's error 30 ns after a step rose to 1.08 LSB (comparator bench, tt).
  The hold's cascode gate rose by 0.2 V, and the held current changed by
  1.85% of span between C at 0.62 and 1.09 V (front-end bench, tt). The
  feeds are now the core's own 2 x 2 um devices, and the core's resistor is
  120 um, so a unit carries 1.05 uA at tt, 0.85 uA at ss and 1.39 uA at ff.
  The comparator is back at 29.6 uA with its trip point at 0.879 V, the
  held current moves 0.107% of span over C's swing, and the fast path
  settles in 0.46 us at tt (bias bench).

Long pfet at ss
  A pfet_01v8 of 0.42/20 um stopped a plain ngspice run of the bias deck at
  ss with a negative Pclm in the kit's model bin. The start-up pull-up is
  two 0.42/8 um devices in series.

Multiplier held back by its own kick at ss
  At ss the fast path settled in 0.70 us and the DAC unit and the sink
  moved 0.87% and 1.02% over the conversion that counts (sign-off run of
  f8fdd8e). The kick device sat between the multiplier's SEED and CORE
  nodes, and at ss SEED settles 0.15 V under CORE, so while KICK was high
  it pulled the two together. The multiplier had 41% of its current 0.1 us
  after release, KICK fell only 0.24 us after release, and every fast line
  started late. The conveyor came up late too, and the storage gate was
  still about 0.3 V short of its level when START fell. Three attempts
  (bias bench at ss, extracted core):

  1. The kick as a 0.42/1 um follower from VDD into CORE: 0.94 us, and the
     DAC moved 154%. Not kept.
  2. The kick from SEED to VSS through 0.42/1 um: the DAC and the sink
     moved 0.012% and 0.007%, but the fast path took 0.67 us.
  3. The same through 0.42/4 um (this design): 0.43, 0.44 and 0.40 us at
     tt, ss and ff, the DAC moves 0.12%, 0.03% and 0.09% and the sink
     under 0.001% (bias bench with Gear, extracted core). All bias rows are
     met, the loops bench keeps 60.5, 56.2 and 60.2 degrees, and the
     comparator and front-end benches at ss are unchanged.

  Part of the old movement came from the bench. It read the DAC and sink
  currents through 0 V sources at C with trapezoidal steps, and after C's
  step at START's fall both alternated from point to point by about 28 nA
  until the next source breakpoint. The bias bench now integrates with
  Gear, as the channel benches do.

Gate line arrived from above at ff with high passives
  At ff, 1.89 V, 70 C with high res and cap the DAC unit moved 0.61% over
  the conversion that counts (bias bench, extracted core, crossing run),
  against 0.4%. SENSE ended START 28, 13 and 54 mV over its working level
  at tt, ss and ff and 42 mV at that crossing, so the units carried 1.6 to
  2.2 times IREF/32. The compensation capacitor keeps its precharge error,
  and the loop removes it with a time constant near 0.3 us at high res and
  cap. The replica ran on the fast path, which gives 1.4 uA at ss and 2.2 uA
  at ff. Three attempts (bias bench, extracted core):

  1. A wider replica diode alone (copy of the deck): SENSE 8 to 42 mV under
     its level over the seven corners, and still 0.62% at that crossing.
  2. IREF runs the replica during START, since the buffer holds SENSE
     anyway, and switches on START hand IREF back to SENSE when START
     falls; the fast path no longer feeds the replica. The unit moved
     0.074%, 0.143% and 0.019% at tt, ss and ff and 0.176% at that
     crossing, but the gate line overshot by 26 mV at ss after START (see
     the next note).
  3. As 2, with the reference units' drains clamped during START (this
     design). SENSE ends START 8.7 to 35 mV under its level at every corner
     and crossing. The unit moves 0.083%, 0.106% and 0.015% at tt, ss and ff
     and 0.13, 0.02, 0.004 and 0.148% at the four crossings. The loops bench
     keeps 60.5, 56.2 and 60.2 degrees, and the comparator bench at ss is
     met. Bias and DAC save about 1.7 uA in operation and draw 18 nA
     instead of 37 nA in power-down at ff (2 us transient of bias and DAC).

Units' drains pumped over VDD
  When the follower lifts the gate line, part of the L=16 units' channel
  charge comes from their drains, which float while the cascode is off.
  The reference units' drains reached 4.5 V at ss, and the DAC's reached
  2.7 V. With the units below IREF/32 the reference drains were still
  coming down when START fell, so SENSE took all of IREF and the gate line
  overshot by 26 mV at ss and 24 mV at ss with low passives. A diode
  switched in by START now takes that charge. The reference drains peak
  under 2.2 V and are back at their level before START falls, and the gate
  line overshoots by at most 3.5 mV. The DAC units' drains are still
  pumped well above VDD during START, at every corner of the whole channel,
  over the 1.8 V devices' rating; they are not clamped yet, and this is
  listed.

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

Front-end linearity (frontend_linearity)
  The held current over the nine inputs lay 0.67%, 0.76% and 0.55% of span
  from its best-fit line at tt, ss and ff (transfer bench, CI run of
  921327e), against 0.5%, with the pH 2 point about 38 nA under the line.

  1. A standing sink of 3.6 uA at C parks the mirror near 1.8 uA, so it
     never runs under 0.9 uA. The transfer at tt still gave 1.80 LSB and
     0.77% (schematic). The front-end bench, which feeds mirror and hold
     from a current, gives 0.036% for the mirror and 0.043% for mirror and
     hold over 0.9 to 2.7 uA at tt (0.061 and 0.075% at ss), so the low end
     of the mirror was not the cause. The sink stays, for the mirror's
     headroom.
  2. The same inputs in reverse order gave 0.90 LSB and 0.19%, and with
     pH 7 read first 1.56 LSB and 0.78%, so each code leaned toward the
     input before it (pH 3.25 read 57 after pH 2 and 55 after pH 4.5). The
     hold still held the previous input when cycle 1 began, and the
     auto-zero loop integrated part of its settling toward the reference.
     The hold now tracks in cycle 12 as well, where the reference is
     already selected. The nine codes then lie within 0.49 LSB of their
     line at tt (extracted core), against 1.49 LSB without it. Since the
     hold follows the reference while VALID is high, the post reads the
     held current in the first half of the last SAR cycle.

  With the weak-clamp memory and the drawn core the sign-off run of f8fdd8e
  gave 0.33%, 0.57% and 0.27% of span at tt, ss and ff (extracted core),
  and the nine codes lay within 0.48, 1.36 and 0.78 LSB of their line.

  3. At ss the residue was a creep of the stored level, not the curve of a
     block. The pixel alone, with its drain held at VD, lies 0.13% of span
     from its line at ss (0.25% at tt and ff), and the chain from the
     pixel's gate to C at DC, with the storage gate fixed, adds 0.06% at ss
     (decks of our own, schematic). In the transfer run on the extracted
     core of f8fdd8e the held reference current at the end of cycle 1 rose
     from 6.55 to 6.69 uA over the nine conversions, each rise about four
     fifths of the one before, and since the inputs rise with time the
     held current bowed by about 35 nA at both ends. On the schematic core
     the same level moved by 10 nA, and the transfer gave 0.255% at ss.
     Each cycle-1 window on the drawn core ended above the level it started
     from, because of the routed load on the transconductor's output (9.2 fF
     of it to LEFT); with that capacitance taken out of the extracted
     netlist the level held after the first window. This is the fault
     mended in Auto-zero window stored the wrong level on the extracted
     core. With that core the transfer bench at ss gives 0.239% of span and
     0.68 LSB, codes 22 to 233 (extracted core, run of the design before the
     sign-off run). A second, uneven choice of inputs (pH
     2.3, 3.1, 4.6, 5.2, 6.9, 8.4, 9.0, 10.7 and 11.8), run once at tt
     outside CI on the same design, gives 0.66 LSB and 0.27%, codes 34 to
     227.

Code at pH 7
  In the sign-off run of cc092da, with the storage gate really starting
  from 0 V and the redrawn memory, the code after a reset in pH 7 reads 128
  at tt, ss and ff, and pH 2 to 12 spans codes 26 to 229, 22 to 233 and 35
  to 219. Before that, after a reset in pH 7 the code read 130, 135 and 129
  at tt, ss and ff (transfer bench, sign-off run of f8fdd8e), and 131, 133 and 136 at ff, tt
  and ss in the first cut. At tt the known parts add up: the reset pedestal
  of -0.25 mV raises the pixel current by about 5 nA (0.7 code), and the
  offset bench's 16 samples give a mean stored offset of +1.7 LSB (code
  offset +1.3). The 7 codes at ss have not been split into their parts. The
  lowest and highest codes over pH 2 to 12 are 28 and 231 at tt, 25 and 241
  at ss and 36 and 220 at ff, so no input reaches a clipped code, and the
  transfer_unclipped row holds that at every corner.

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
  bench, tt, no mismatch). The start phase diode-connects the storage
  device with the reference selected and brings the gate near its level.
  The transfer and offset benches run it as well, two cycles long in their
  d_cosim wrapper, from a storage gate at 0 V.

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
  On the extracted core the row reads 1.52 LSB (sign-off run of cc092da),
  and 1.55 LSB since every multiplied device carries mult (sign-off run of
  2407515), which is a new draw of the same spread, not an attempt. It stays
  pending after these three attempts until the whole specification is built.

Transconductor offset measured in the closed loop
  The offset_terms bench closes the auto-zero loop at its cycle-1 operating
  point, as the loops bench does, and reads C less VREST. The transconductor's
  output current settles to zero there, so that difference is its input offset
  as the loop sees it, systematic part included. The models that signoff puts
  in every deck (libs.tech/combined/continuous in the PDK) carry one mismatch
  term for these devices, a threshold shift of 3.356 mV um (nfet_01v8) and
  5.856 mV um (pfet_01v8) a device over sqrt(W L mult); no subthreshold term is
  drawn in them. With these models the transconductor of the third attempt
  (pair 4/2 um, loads 0.5/4 um) reads 2.61 mV sigma over 16 samples at tt
  (schematic), with 1.5 mV of systematic offset, and not the 4.9 mV that the
  review found with the kit's whole mismatch. About 60% of the variance is the
  loads', which run at gm/ID 9.3 against the pair's 24.

Even finger counts cost loop margin
  The drawn core puts the pair and the loads in interdigitated fingers, so
  each now has two. A load finger can't be narrower than 0.42 um, so the
  loads grew from 0.5/4 um to 0.84/4 um, and their pole on LEFT fell from
  about 8 to 6 MHz. With the pair at 8/2 um as well (1.2 mV of the offset's
  budget), the auto-zero loop lost about 10 degrees at every corner. The kept
  pair is 6/2 um, which takes back half of that (see Crossings).

Clamp of at most 4 uS against the start phase
  A 300 um res_high_po clamp with 0.84 um switches gives 2.9 to 3.8 uS over
  the corners and crossings (offset_terms), but halving the clamp doubles the
  loop gain and halves C's pole, now near 5 MHz with the larger pair on C.
  Keeping one window's removal then needs the same integrator speed with half
  the clamp, so the transconductor's gm over the storage capacitance halves,
  and with it the slew rate that brings the storage gate from where the start
  phase leaves it. The start phase lands the gate 85 mV low at tt and about
  150 mV low at ss (gate traced in a copy of the offset deck), because the
  mirror's input diode shares M with the diode-connected storage device. The
  candidates tried, all on the schematic, with the loop margin also read with
  190 fF added at the mirror's input (a pole near 15 MHz):

  ==========================  ===========  ==================  ================  ==================  =================
  Storage C, Rz, tail         f_u tt, MHz  AZ margin tt/ss/ff  with 15 MHz pole  removal tt/ss/ff    offset at ss
  ==========================  ===========  ==================  ================  ==================  =================
  4.1 pF, 8.7 kOhm, 0.3 uA    5.3          51.8 / 58.3 / 49.5  not run           0.95 / - / -        warm up to 15 LSB
  3.5 pF, 8.7 kOhm, 0.3 uA    5.4          50.1 / 56.6 / 47.5  32.1 to 46.4      1.04 / 0.99 / 1.02  474 LSB
  2 pF, 23 kOhm, 0.15 uA      4.7          50.7 / 59.6 / 48.1  34.3 to 47.7      0.85 / 0.85 / 0.75  294 LSB
  2 pF, 19 kOhm, 0.2 uA       6.6          39.4 / 46.2 / 37.6  not run           not run             205 LSB
  2 pF, 4 to 11 kOhm, 0.3 uA  6.1 to 7.3   12.7 to 37.0        not run           not run             not run
  ==========================  ===========  ==================  ================  ==================  =================

  The first row is the fifth attempt below; its warm conversion is read at tt
  over 16 samples. The offset at ss is the nominal offset bench, where the
  storage gate is still slewing at the end of the run. No candidate keeps the
  margin, the removal and the warm phase together, so the clamp stays at
  130 kOhm (6.9 uS at tt, 8.0 uS at ff) and the clamp_conductance row is
  missed. A 4 uS clamp needs the storage gate brought nearer its level by the
  start phase, a longer start or warm phase, or a transconductor that slews
  faster than its small-signal gm allows.

Offset with mismatch (offset_sigma, fourth attempt)
  The hold's held gate got a 0.3 pF MIM (12 x 12 um). The offset bench gives
  0.743 LSB sigma over 16 samples at tt and code_offset_lsb 0.655 LSB sigma
  (schematic, commit 1eeaa48). The bench then became the one described in
  the offset bench note below; on the same design it gives 0.709 LSB (steady
  state) and 0.677 LSB (first conversion after the warm phase), codes 0.704
  and 0.655 LSB sigma. offset_terms gives 2.61 mV sigma for the
  transconductor and 0.144 LSB sigma for the hold's pedestal.

Offset with mismatch (offset_sigma, fifth attempt)
  Clamp 330 um with 0.84 um switches (3.0 uS at tt, 3.4 uS at most), pair
  8/2 um and loads 0.84/4 um in two fingers, storage capacitor 45 x 45 um
  (4.1 pF) with an 8.7 kOhm zero resistor. The steady-state offset is 0.302
  LSB sigma and the code offset 0.403 LSB sigma over 16 samples at tt, but
  the first conversion after the warm phase reads up to 15.4 LSB, and 8 of
  the 16 samples miss offset_steady_state, since the larger capacitor
  leaves the storage gate short after the start phase. Not kept (see the
  clamp note above).

Offset with mismatch (offset_sigma, sixth attempt)
  Clamp back at 130 kOhm, storage back at 2 pF and 6.9 kOhm, pair 8/2 um and
  loads 0.84/4 um in two fingers. The offset is 0.563 LSB sigma and the code
  offset 0.544 LSB sigma over 16 samples at tt, 0.548 LSB for the first
  conversion after the warm phase, and the two agree within 0.253 LSB in
  every sample. The transconductor reads 2.1 mV sigma. The auto-zero loop
  keeps 51.2 to 53.6 degrees at the corners, but only 37.6 to 40.2 with the
  15 MHz mirror pole, so the pair was made smaller.

Offset with mismatch (offset_sigma, seventh attempt)
  As the sixth, with the pair at 6/2 um (two 3 um fingers). The offset is
  0.592 LSB sigma (mean +0.58 LSB) and the code
  offset 0.544 LSB sigma (mean -0.19 LSB) over 16 samples at tt. The first
  conversion after the warm phase reads 0.577 LSB sigma, and the two agree
  within 0.256 LSB in every sample. offset_terms gives the transconductor
  2.26 mV sigma (mean 1.33 mV), the clamp's share 0.55 LSB sigma and the
  hold's pedestal 0.144 LSB sigma (mean +0.056 LSB) at tt. At ff the pedestal
  reads 0.164 LSB sigma, over its 0.15 LSB line. All of these come from the
  schematic, in working runs of the commit that brought these sizes. The
  row is met on the schematic, and the clamp's share is still the largest
  term. The extracted core has not been run with these sizes, since the
  drawing is being redone. Kept.

Auto-zero at ss with mismatch (offset_sigma at every corner)
  offset_sigma now holds its 16 samples at tt, ss and ff, and the loops
  bench holds the reference pixel's gate at VRST, as cycle 1 does. On the
  design of cdaef8f the offset bench at ss reads 74.7 LSB after the warm
  phase and 45.2 LSB after the full-scale conversion with nominal devices,
  and its 16 samples spread 73.6 LSB sigma (working run, extracted core,
  0.70 LSB at tt). The auto-zero loop has 40.8 degrees at ss (51.0 at tt,
  51.3 at ff), since the reference pixel at 0.3 V carries more current and
  raises the storage device's gm.

  A copy of the offset deck at ss with the storage gate, C and VREST saved
  shows two causes. The start phase's diode on M shares the pixel current
  evenly with the mirror's input, so it leaves the gate at 0.70 V against
  about 0.86 V and the hold at 17.7 uA against 6.5. And at 0.86 V the
  auto-zero switch, a standard nfet with its gate at 1.71 V, is in weak
  inversion (threshold 0.97 V with its body effect, about 200 kOhm). The
  transconductor is saturated, the parked first stage pulls VREST to
  0.31 V, and the gate moves at about 0.11 V/us, so the warm phase ends
  about 8 mV short and each later window adds about 4 mV. With a high
  threshold draw the switch stalls altogether: one sample held OUT 0.28 V
  above the gate for a whole window.

  The attempts, each a working run on the extracted core of cdaef8f with the
  named devices edited in its netlist, offset bench at ss unless said:

  1. Clamp switch of an lvt nfet of 2 um and an lvt pfet of 4 um: 70.0 LSB
     after the warm phase and 41.9 LSB after the full-scale conversion. The
     start is unchanged. Not kept alone.
  2. The start switch joins the storage gate to C (lvt nfet, 1/0.15 um), so
     the storage device, the mirror and the hold settle as one diode at the
     current that balances C. The gate leaves the start phase 13 mV high and
     settles within 0.5 us of the warm phase; nominal offsets 0.21 and 0.78
     LSB. Over 16 samples the offset after the full-scale conversion still
     spreads 1.7 LSB sigma (one sample 6.8 LSB), from the auto-zero switch.
  3. As 2, with a transmission gate for the auto-zero switch (an lvt pfet
     of 0.84/0.35 um and its dummy on AZ_B): 0.53 LSB sigma at ss, 0.63 at
     tt and ff; auto-zero margin 51.2, 46.2 and 51.3 degrees (44.7 to 49.6
     over 8 samples at ss).
  4. As 3, with the clamp switch of attempt 1: margin 55.9, 61.4 and 53.2
     degrees, but at ss the offset after the full-scale conversion averages
     2.0 LSB against 0.41 after the warm phase (0.68 LSB sigma), since one
     window no longer removes what the previous input left. Not kept. A
     zero resistor of 16 or 20 um in place of the clamp gave only 47.8 and
     45.4 degrees at ss (loops bench).
  5. As 3, with only the clamp's lvt pfet widened to 0.84 um: 52.8, 54.5 and
     51.7 degrees (53.4 to 56.2 over 8 samples at ss), 0.59 LSB sigma at
     ss, and frontend_linearity at ss 0.58% of span against 0.70%.
  6. As 5, with the auto-zero switch and its dummy lvt nfets in place of the
     transmission gate: the same margins and 0.52 LSB sigma at ss. Kept,
     since it needs no n-well ring in the switch row of the drawn core.

  On the redrawn core (working runs of 3fbab41) the auto-zero loop has
  52.7, 54.5 and 51.6 degrees at tt, ss and ff, one window removes 0.98,
  0.87 and 1.04 of an error, and offset_sigma reads 0.70, 0.63 and 0.79
  LSB. The sign-off run of a2860c6, whose only change to the drawing is
  0.16 um more between the two lvt strips, extracts the core's devices in
  another order and reads 0.81, 0.71 and 0.90 LSB, so ff keeps about 10%
  of margin in that draw. At ff the clamp is at its strongest (8.1 uS), and
  the stored offset there is mostly the clamp's conductance times the
  transconductor's offset (1.9 mV sigma at tt). At ss the lvt switch sits
  only 29 mV above its threshold (24 kOhm for its two fingers), which is
  enough, since the loop no longer passes large currents through it. The
  clamp reads 7.1, 5.6 and 8.1 uS at tt, ss and ff (offset_terms). At ss the
  offset after a full-scale conversion averages 0.85 LSB more than after
  the warm phase, and 13 of 16 samples lie more than 0.5 LSB apart (1.36 at
  worst, working run of 3fbab41). offset_steady_state is judged at tt, where
  one sample reads 0.78 LSB (3fbab41) and 0.89 LSB (a2860c6). That is the
  previous input's history (see the note on it under Crossings).

Two lvt strips too close for KLayout
  With the auto-zero switch and the start switch both lvt, their lvtn
  borders in the switch ring stood 0.24 um apart. Magic's full rules passed
  it, and KLayout's deck in signoff run core.toml failed lvtn.2 (0.38 um).
  layout/core.py now widens the gap between two lvt strips of a ring to
  0.76 um.

Standing sink read through C at the end of the start phase
  With the storage gate joined to C in the start phase, C leaves the
  gate's level when START falls and slews by about 15 mV in a nanosecond,
  since the DAC's unit current is still rising then and the diode was
  carrying the difference. The bias bench read the sink through C, so the
  cascode's drain current from that slew (about 7% for a nanosecond) set
  bias_fast_settle to 0.667 us at every corner, the end of START (sign-off
  run of 3fbab41). The sink device's own current had settled by 0.37 us. The
  bench now reads the sink's settling at its device, below the cascode, and
  still prints the reading at C as sink_at_c_settle_us. In the design
  before, C sat at the followers' limit near 1.09 V through the start and
  warm phases, so the reading at C never moved there.

Comparator decision turned back at ff (offset_sigma on the code)
  offset_sigma now holds the code at zero input less 128, so the
  comparator's decisions count. On the design of bdff927 the offset bench
  at ff reads 3.05 LSB sigma over 16 samples, codes 8 below to 2 above 128,
  while the held current less the DAC at 128 and the sink (the residue at
  C) lies within -1.30 to +2.11 LSB, 0.90 LSB sigma (working run, extracted
  core). Fifteen of the samples read the same code after the warm phase
  and after the full-scale conversion.

  A copy of sample 5's deck (residue +0.19 LSB, code 122) with the
  comparator's nodes saved shows the decisions at DAC 124 and 123, 4 and 5
  LSB under the held current, read low. In each decision X2's rise to VDD
  lifts the comparator's local pfet bias line PL by 8 to 11 mV through XP2's
  gate, within about 5 ns of COMP's switching. The first stage's pull-up,
  on the same line, loses roughly 1 uA (its gm times the kick), X1 falls further, the p follower takes that
  charge off C (C and VREST, whose replica hangs on PL too, dip by 10 to
  15 mV), and once PL has recovered C sits under its trip point and
  X1 rises back through X2's trip before the strobe. The same copy with 20
  pF from PL to VDD reads 127 (sample 12: 126 against 122, residue -1.27
  LSB); 20 pF on VREST alone reads 121. The design notes' earlier turn-back
  of COMP 45.5 ns after release at ff (comparator delay, below) is the same
  kick.

  The attempts, working runs on the extracted core, offset bench with 16
  samples:

  1. The second stage's load on a bias line of its own, PL2, with its own
     copy of NL at 2 uA and its own power-down pull-up. PL then moves by
     less than 0.3 mV in a decision. In a copy of the model's comparator
     deck at ff, a net +7, +14 and +28 nA into C turns COMP high 25.9,
     15.6 and 10.0 ns after release and it stays high to 50 ns, where the
     design before turned back from +28 nA at 47.1 ns. The comparator
     bench's threshold reads 1.9, 2.5 and 0.8 nA at tt, ss and ff (5.2, 5.7
     and 73.6 nA in the sign-off run of a2860c6), and its supply 31.9, 24.8
     and 44.1 uA. The code offset reads 0.96, 0.81 and 1.06 LSB sigma at tt,
     ss and ff: every code at ff now lies within one code of the residue
     rounded down, so what is left at ff is the residue (0.90 LSB sigma) and the
     code's own step. Kept.
  2. As 1, with the weak clamp at 180 kOhm in place of 130 (l = 180 um):
     the residue at ff falls to 0.61 LSB sigma and the code offset to 0.82,
     but the auto-zero loop's gain rises by the same 1.38 and C's pole falls
     by it, and the loop keeps 38.6, 40.4 and 37.3 degrees at tt, ss and ff,
     with one window removing 1.75, 1.76 and 1.33 of an error. Not kept
     alone.
  3. As 2, with the storage capacitor grown by the same ratio, 37.6 x 37.6
     um (about 2.9 pF at tt) in place of 32 x 32, the zero resistor unchanged:
     the loop's gain and crossing come back and the zero moves down with
     C's pole. On the schematic the margin reads 54.8, 55.1 and 55.1
     degrees (54.7, 55.7 and 54.2 before); 160 kOhm with 34.4 um gave 52.0
     to 53.1, and 180 kOhm with 2 pF and a 16.6 um zero resistor 35.5 to
     39.9. On the drawn core, now 6199 um2, the loop keeps 53.5, 55.2 and
     52.8 degrees at 4.2 MHz, one window removes 0.98, 0.91 and 0.96 of an
     error, the clamp reads 5.2 uS at tt, and the code offset reads 0.77,
     0.70 and 0.81 LSB sigma (residue 0.58, 0.53 and 0.66), the same
     figures as in the sign-off run of 62c9076. The steady-state read at tt
     lies within 0.43 LSB of the first in every sample (0.89 in the
     sign-off run of a2860c6). Kept.

Drawn core
----------

layout/core.py draws the core from the sizes in cells/conveyor.spice and
cells/memory.spice. It reads w, l, nf and m (or mult) of every device and
stops with a message on a device it does not draw, a size it cannot read,
devices that should be equal unit fingers but are not, and a drawn dummy
that the schematic does not list (the message gives the line to write). A
device with nf fingers is drawn as nf gates of w/nf, so a new width, length
or finger count needs no change to the script. Every device sits in a guard
ring of tap, li and metal 1 with licons and mcons at pitch all round. Nine
rings stand in three rows, the compensation capacitor and its nulling
resistor on the left and the storage resistor and capacitor on the right.

========  ===========  ==========================================================
Row       Ring         Strips, left to right (A and B are the matched halves)
========  ===========  ==========================================================
bottom    bias         conveyor tail and sink as unit pairs, sink tail sink sink
                       tail sink, two dummies at each end; memory tail
middle    pair         XPAIRBUS (A) and XPAIRVD (B), A B B A, four dummies at
                       each end
middle    sense        XSENSEC (A) and XSENSEREF (B), A B B A, four dummies at
                       each end
middle    switch       park switch; AZ switch, its dummy, AZ switch; start switch
top       loads        two drive unit pairs, a dummy, XLOADDIODE (A) and XLOADOUT
                       (B) as A B B A, a dummy, two drive unit pairs, two dummies
                       at each end
top       pass         XPASS, four fingers
top       off          pull-ups of GATE and FIRST; of BUS; of LEFT, between two
                       dummies at each side
top       sense_loads  XLOADLEFT (A) and XLOADOUT (B), A B B A, four dummies at
                       each end
top       store        XSTORE, two dummies at each end; XCASCODE, two fingers
========  ===========  ==========================================================

A matched group is one continuous diffusion. Its dummies are gates on the
rail at the group's own length (at most 2 um), and the one next to an active
end region is listed in the schematic under its XEND name. With two or more
fingers a device the order is A B B A, repeated as A B B A A B B A. The
order A B B A B A A B cannot share one diffusion, since its fourth finger
would have the common source on both sides. The memory's loads have two
fingers each and are drawn A B B A like the pair.

Each net is wired explicitly. Inside a ring every source and drain rises on
a metal-1 stub to its net's metal-2 strap, and every gate falls to its net's
strap below the diffusion. Each ring lists its nets' strap levels, and a
strap spans only its own pins. Where a net continues into the next ring at
the same level the straps are joined (VDD through the top row, VSS through
the middle row, LEFT and OUT from the transconductor to the switches, LEFT
to its pull-up). Between rows a net rises on metal 3 at one of its own pins.
Three metal-4 trunks between the middle and the top row carry FIRST, the
conveyor's GATE and BUS, and M runs above the top row. The script stops if
two nets' risers or trunks come closer than their spacing.

The storage gate leaves the AZ switch's strip on a strap between two VSS
straps, rises straight to the storage device's gate strap and ends on XZERO
beside the switch ring. AZ and AZ_B are strapped below the switch strip, on
the other side of the diffusion, and put 0.016 and 0.015 fF onto GATE. M and
OUT put 0.39 and 0.45 fF onto it, each from a region beside one of GATE's,
in the start switch and in the AZ switch's own strip (in the first drawing
each of them put under 0.16 fF onto GATE). OUT and LEFT stay in the sense,
switch and load rings, couple 0.02 and 0.03 fF to M and nothing to SOURCE.
Both capacitors have one metal-4 column on via3 cuts over their top plate,
and two cuts at every via level between each plate and its wiring.

layout/stress.py reads the drawn GDS and prints each finger's sa and sb
(make layout runs it), and the core_stress bench puts them on the core's
schematic with every finger as its own device under the kit's models. The
matched fingers sit as follows (um, left finger first):

==========================  ==============  ==============
Device                      sa, sb          sa, sb
==========================  ==============  ==============
conveyor XPAIRBUS (A)       5.45, 9.32      9.32, 5.45
conveyor XPAIRVD (B)        6.74, 8.03      8.03, 6.74
conveyor XLOADDIODE (A)     9.32, 13.19     13.19, 9.32
conveyor XLOADOUT (B)       10.61, 11.90    11.90, 10.61
memory XSENSEC (A)          9.45, 16.32     16.32, 9.45
memory XSENSEREF (B)        11.74, 14.03    14.03, 11.74
memory XLOADLEFT (A)        4.87, 9.16
memory XLOADOUT (B)         9.16, 4.87
memory XSTORE               4.87, 4.87
==========================  ==============  ==============

The figures of the redrawn core (commit 7326877, working runs; core_stress
is the schematic with the drawn sa and sb, the others the extracted core):

===================================  ======================  ========================
Figure                               Value                   Run
===================================  ======================  ========================
core area                            4990 um2 (141.0 x       signoff run core.toml
                                     35.4 um)
DRC (Magic full rules, KLayout)      0 errors                signoff run core.toml
LVS                                  match                   signoff run core.toml
largest wiring on an inner net       23.2 fF (conveyor       signoff extract
                                     GATE), FIRST 22.1 fF
bus error with stress                0.38 / 0.37 / 0.56 mV   core_stress, tt / ss / ff
bus error, stress off                0.21 / 0.20 / 0.41 mV   core_stress, tt / ss / ff
transconductor offset with stress    0.08 / 0.08 / 0.31 mV   core_stress, tt / ss / ff
transconductor offset, stress off    0.003 / 0.001 / 0.25    core_stress, tt / ss / ff
                                     mV
loop margin, minimum of three loops  64.5 / 60.4 / 63.7      loops, tt / ss / ff
                                     degrees
auto-zero loop margin                64.5 / 62.5 / 63.7      loops, tt / ss / ff
                                     degrees
removal in one window                0.68 / 0.85 / 0.89      memory, tt / ss / ff
droop over a conversion              0.009 / 0.004 / 0.012   memory, tt / ss / ff
                                     LSB
bus error of the extracted core      0.21 / 0.20 / 0.41 mV   signoff run core.toml,
                                                             tt / ss / ff
===================================  ======================  ========================

The first drawing had 64.4 degrees, 0.69 and 0.025 LSB at tt, an area of
7336 um2, and 33.1 fF on GATE and 52.3 fF on FIRST, 25.8 fF of it the
double-counted capacitor below (signoff extract of baa182b).

Dummies on separate diffusion
  The first drawing put each matched group's dummies on diffusion of their
  own, so the A fingers sat 0.29 um from a diffusion end and the B fingers
  1.6 to 2.9 um in. The kit's stress model then gave 6.5 mV across the
  conveyor's pair, 7.9 mV across its loads, 4.0 mV across the
  transconductor's pair and 10.5 mV of bus error at tt, and no bench saw it,
  since Magic's extraction writes no sa or sb. Every group is now one
  diffusion with its dummies on it, and the core_stress bench prints the bus
  error and the transconductor's offset with the drawn values.

Transconductor offset from the A fingers' ends
  With two dummies at each end the transconductor's A fingers sit 4.87 um
  from their near end and the B fingers 7.16 um, and the input offset read
  0.50 mV at ff, the row's limit being 0.5 mV (core_stress bench, stress on
  every finger). Four dummies at each end bring it to 0.31 mV. The
  conveyor's pair got four as well, which took the bus error with stress
  from 0.91 to 0.56 mV at ff at no cost in area, since its ring stands
  under the wider loads' ring.

LEFT's pull-up leaks into the transconductor
  The stress-free netlist already reads 0.25 mV of offset at ff, and without
  XOFFLEFT it reads 0.00 mV. That L=0.15 pfet leaks into the load diode at
  ff and 70 C. Drawn 0.29 um from a diffusion end its stress raised the leak
  further, and the offset read 0.59 mV. It now stands between two dummies on
  each side. Those on its LEFT side have LEFT on both sides, so they leak
  nothing, and sa and sb are both 1.37 um. The 0.25 mV that remains is the
  schematic's.

Double-counted capacitance across the MIM capacitors
  The first extraction added 25.8 fF between FIRST and ZERO across the
  17 x 17 um capacitor and 99.7 fF between STORE and VSS across the
  32 x 32 um one, on top of the devices. The kit's model already holds the
  whole plate capacitance (2 fF/um2 and 0.19 fF/um of edge, 591 fF for the
  smaller one). The extra comes from Magic's sky130A.tech, which counts
  metal 4 over metal 3 (84.03 aF/um2 and 70.52 aF/um of metal-4 edge)
  wherever the top plate's metal 4 covers the capacitor, where capm shields
  metal 3 in silicon. Metal-4 stripes at 3 um pitch cut it only to 18.1 and
  63.0 fF, since each stripe adds two edges. One metal-4 column along one
  edge of each top plate leaves 2.8 fF and 7.8 fF (the latter with the real
  crossing of the STORE strap over the plate's margin), so the loops were
  checked with at most 0.5% of the smaller capacitor still counted twice.

M beside the storage gate in the start switch
  The start switch has GATE and M in neighbouring regions. With M's strap at
  the top of the switch ring, M's stub ran beside GATE's the whole 2.25 um up
  to GATE's strap, and M put 0.51 fF onto GATE (signoff extract). M's strap
  is now the lowest in that ring, and M rises on metal 3 from there, which
  leaves 0.39 fF.

Via1 on the resistors' ends
  A via pair on a resistor's 0.25 um metal-1 end failed Magic's via.5a
  enclosure. The ends now carry a 0.32 um metal-1 pad under their vias.

The notes below come from the first drawing, whose tracks were assigned
from net classes. Their lessons still hold.

Storage gate coupled to the switch's drive
  In the first drawing of the redesigned memory the storage gate's wires ran
  beside the others on the routing grid. The extraction put 4.06 fF from AZ
  onto GATE against 0.09 fF from AZ_B, so the switch's dummy could not cancel
  it, and 6.1 fF from M, 4.8 fF from the transconductor's output and 2.9 fF
  from NB. On the extracted core the held current jumped by 13 LSB when AZ
  fell and drifted 1.8 LSB over a conversion (memory bench, tt), where the
  schematic gave 0.005 LSB. GATE now has no trunk. Its tracks sit between
  VSS shield tracks, XZERO and the storage capacitor sit beside the storage
  group, and AZ and AZ_B run as a pair. Every listed net now couples less
  than 0.16 fF onto GATE, and AZ and AZ_B differ by 0.025 fF.

AZ edges kicked NB and NC on the extracted core
  With the storage gate shielded, GATE moved by 13 uV when AZ fell, but the
  held current still swung from 6.48 to 7.41 uA in the first 40 ns and
  settled only after about 300 ns (memory bench, tt, extracted core). The
  extraction showed 5.3 fF from AZ_B onto NC and 3.2 fF from AZ onto NB,
  because their tracks were neighbours. The switching nets (AZ, AZ_B, PD,
  PD_B, START) now take the tracks furthest from their row with a VSS track
  between them and the rest, and their trunks sit right of the VSS trunk.
  Every coupling from them onto NB, NC, VD, VREST, C and M is now below
  0.05 fF, and GATE's couplings are as before (AZ 0.077 fF, AZ_B 0.090 fF).

  That left a dip to 6.87 uA 5 ns after the edge (droop 1.34 LSB at tt).
  The transconductor's output steps by about 0.2 V when it is parked, and
  its track ran beside M's with 5.6 fF between them. OUT and LEFT then took
  the tracks nearest their row with a VSS track beside them, and the droop
  was 0.10 LSB at tt (start 7.2575 uA against 7.2540 uA on the schematic)
  and 0.017 LSB at ff. The next note replaces that arrangement.

Auto-zero window stored the wrong level on the extracted core
  One cycle-1 window on the extracted core removed -0.36, -1.41 and 0.35 of
  an error at tt, ss and ff (memory bench, sign-off run of f8fdd8e),
  against 0.89 on the schematic at tt. When AZ rises, the switch joins OUT,
  parked on LEFT about 0.2 V below the storage gate, to GATE, and the
  storage capacitor supplies the charge that lifts OUT. OUT had 19.6 fF of
  wiring, 9.2 fF of it to LEFT, so the capacitor dipped by 2.1 mV instead of
  0.38 mV, and LEFT was kicked up by 32 mV, which cut the output current for
  tens of ns. The window ended 0.14 mV below where it started (tt). With
  OUT's wiring deleted from the extracted netlist, as a check, one window
  removed 0.82, 0.94 and 0.90. Three attempts (memory bench, extracted
  core):

  1. A VSS track between OUT and LEFT, and OUT crossing the sense row in a
     gap between groups instead of a trunk (OUT 14.2 fF): removal 0.52,
     0.79 and 0.78, but droop 0.32, 0.60 and 0.103 LSB at tt, ss and ff.
  2. As 1, with the rows ordered tail, sense, storage, the park and
     auto-zero switches beside the cascode and the start switch last (OUT
     10.5 fF, OUT to M 0.05 fF): removal 0.575 at tt and 0.83 at ff, droop
     0.23 and 0.115 LSB. The droop is read 20 ns after AZ falls, while OUT
     and LEFT still settle from the park, and their 0.53 fF to SOURCE
     carried that into the mirror.
  3. The transconductor, its loads, the park switch and the auto-zero switch
     (with a dummy after it) share the top row, so OUT stays in the one
     channel above it, and LEFT crosses the row through a gap instead of
     taking a trunk. The storage row sits under the switch, so M and SOURCE
     run in another channel. OUT has 7.6 fF of wiring and LEFT 17.7 fF
     (29.5 before), neither couples to M or SOURCE, and AZ and AZ_B put
     0.031 and 0.037 fF onto GATE. One window removes 0.69, 1.06 and 0.85
     at tt, ss and ff, the droop is 0.025, 0.021 and 0.024 LSB, and the
     auto-zero loop has 64.4, 61.9 and 63.9 degrees (memory and loops
     benches, extracted core). Kept.

  The new arrangement adds 2.0 fF between AZ_B and PD_B and raises the
  conveyor's GATE to ZERO coupling from 0.64 to 1.6 fF, since their trunks
  are now neighbours; the figures above include both. The core's bounding
  box grew from 6513 to 7336 um2.

Initial conditions in the extracted core
  ngspice refused ``.ic v(xchan.xcore.xmemory.gate)`` once the core was
  extracted, since the flat netlist names the node xmemory_gate, and every
  transfer run failed (transfer bench, three corners). The benches then
  held the storage gate at 0 V with a bench nfet on
  xchan.xcore.xmemory.gate until release. signoff renames such a name to
  the drawn net only where the core sits at the deck's top level (as in the
  loops, noise and reset benches), not inside the channel, so in the
  transfer, offset and wake benches the nfet sat on a dangling node and the
  storage gate started from its power-down operating point (run logs of
  the sign-off run of f8fdd8e). Those benches now name the gate both ways,
  and a copy of the wake deck with the gate saved shows it at 0 V until
  release (tt and ss).

Transconductor's loads nearer their diffusion's ends
  With the transconductor resized (pair 6/2 um and loads 0.84/4 um, two
  fingers each) and two dummies at each end of the loads' strip, the A
  fingers of the loads sat 4.87 um from a diffusion end and the B fingers
  9.16 um, and the input offset with the drawn sa and sb read 0.52, 0.49
  and 0.76 mV at tt, ss and ff against 0.5 mV (core_stress bench, sign-off
  run of 4050e6b). Four dummies at each end move them to 9.45 and 13.74 um,
  and the offset reads 0.24, 0.23 and 0.46 mV (working runs), of which
  0.23 mV at ff is the schematic's own, from the LEFT pull-up's leakage.
  The core grows from 4807 to 5104 um2.

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of the
specification's ranges (``make crossings``, crossings/crossings.toml, the
design of bbcc876, extracted core, other blocks on their schematics): ss at
0 C and 1.89 V (res and cap high), ff at 70 C and 1.71 V (res and cap low), ss
at 1.71 V and 0 C with low res and cap, and ff at 1.89 V and 70 C with high res
and cap. The comparator, auto-zero polarity, reset pedestal (at most 0.41 mV),
mirror curvature (at most 0.053%), hold headroom (at most 0.19%), the fast
path's start, the DAC unit error, the sink's and VD's movement and the other
lines hold at all four. Loop margin is 59.1, 60.9, 46.6 and 69.3 degrees, so
ss with low passives leaves the auto-zero loop 1.6 degrees over the row.
Missed there, and listed: the fast path settles in 0.51 us (ss cold high) and
0.63 us (ss, low passives), the DAC unit moves 0.58% over the conversion that
counts at ss cold high, the memory droops 0.17 LSB at ss cold high, and the
auto-zero window removes -1.08, 0.17, 0.67 and -0.69 of an error.

After the bias's kick and replica were mended and the core's memory row was
redrawn, the bias, memory and loops benches ran again at the four crossings
(same toml, extracted core). Every bias row now holds at all four (fast path
0.37 to 0.46 us, DAC movement 0.004 to 0.148%), and the memory droops 0.022
to 0.030 LSB. One window removes 0.50, 0.85, 1.81 and 0.21 of an error at ss
cold high, ff hot low, ss with low passives and ff with high passives, so
ss cold high and ff with high passives miss, and at ss with low passives the
window overshoots by 81%. Loop margin is 64.3, 64.6, 46.6 and 73.2 degrees;
at ss with low passives the reference loop now sets the minimum (auto-zero
loop 57.2 degrees), 1.6 degrees over the row. The comparator, front-end and
reset benches were not run again. The removal and the reference loop's
margin at the crossings are listed.

With the memory of the seventh offset attempt (pair 6/2 um and loads 0.84/4
um in two fingers, clamp and storage as before), the loops and memory benches
ran at the three corners and the four crossings on the schematic, in working
runs of the commit that brought these sizes (``signoff sim`` with
``--schematic``, crossings/crossings.toml for the crossings). The mirror-pole
line comes from a copy of the loops deck with 190 fF added at the mirror's
input, which puts its pole near 15 MHz, as the larger mirror units are
expected to.

=========================  ======  ======  ======  ============  ==========  ===============  ================
Figure                     tt      ss      ff      ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high
=========================  ======  ======  ======  ============  ==========  ===============  ================
auto-zero crossing, MHz    4.28    4.13    4.43    4.14          4.28        5.00             2.71
auto-zero margin, degrees  57.3    55.8    57.4    57.1          58.6        51.3             68.4
same, 15 MHz mirror pole   43.6    42.1    43.9    43.4          45.3        36.8             58.3
conveyor crossing, MHz     8.66    6.78    10.98   7.38          10.07       10.17            6.82
conveyor margin, degrees   78.0    74.6    77.4    85.7          69.2        60.8             89.3
reference crossing, MHz    0.98    0.96    0.89    1.10          0.89        1.10             0.76
reference margin, degrees  71.1    60.4    69.2    74.0          66.3        46.6             80.6
min_phase_margin_deg       57.3    55.8    57.4    57.1          58.6        46.6             68.4
removal in one window      1.08    1.20    1.05    1.02          1.09        1.52             0.70
droop, LSB a conversion    0.0002  0.0007  0.0011  0.0026        0.0023      0.0003           0.0023
=========================  ======  ======  ======  ============  ==========  ===============  ================

Every window removes at least 0.6 of the error, but at ss with low passives
it overshoots by 52%, which leaves more than the 40% that the removal row
allows on the other side. The auto-zero loop keeps 51 degrees or more at the
crossings, against the 50 that the plan asks, and 55.8 to 57.4 degrees at the
corners, short of the 60. With the larger mirror's pole it would fall to 42 to
44 degrees at the corners, under loop_stability's 45, so the mirror's input
pole and the loop must be settled together. The droop stays under 0.003 LSB.

Loop margin with the larger mirror and hold
  The mirror's units of 1.5 x 3 um and the hold's devices of 16 x 2 um (see
  the gain spread note under Front end) put two poles near 20 MHz into the
  auto-zero loop. With the seventh attempt's memory on the redrawn core the
  loop kept 41.3, 38.1 and 41.6 degrees at tt, ss and ff (loops bench,
  extracted core, working runs), under loop_stability's 45. Three ways back
  were tried on the same runs:

  1. Storage device 1/3 um and 1/4 um, for a lower crossing: 51.9 and 55.8
     degrees at tt, but still 42.1 and 40.0 at ss, and one window no longer
     removes the error (removal -0.27 and -2.09 at tt). Not kept.
  2. Zero resistor of 9 um: 46.9, 43.9 and 46.6 degrees, removal 1.05 to
     1.12, but 38.5 degrees at ss with low passives. Not kept.
  3. Zero resistor of 12 um, the longest that the drawing takes in one
     straight segment: 51.3, 48.0 and 50.9 degrees. Kept. (A 12 x 1.5 um hold
     added 2.6 degrees more but spread the gain by 1.55%, over its row.)

  Figures of the kept design, extracted core and schematic blocks, working
  runs of the commit that set the 12 um resistor:

  =========================  ======  ======  ======  ============  ==========  ===============  ================
  Figure                     tt      ss      ff      ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high
  =========================  ======  ======  ======  ============  ==========  ===============  ================
  auto-zero crossing, MHz    4.09    4.04    4.15    3.99          4.03        4.64             2.67
  auto-zero margin, degrees  51.3    48.0    50.9    50.8          51.9        42.7             64.9
  conveyor crossing, MHz     8.39    6.57    10.66   7.11          9.81        9.86             6.67
  conveyor margin, degrees   78.2    74.4    78.1    85.4          69.8        61.2             89.5
  reference crossing, MHz    0.98    0.96    0.89    1.10          0.89        1.10             0.76
  reference margin, degrees  71.1    60.4    69.2    74.0          66.3        46.6             80.6
  min_phase_margin_deg       51.3    48.0    50.9    50.8          51.9        42.7             64.9
  removal in one window      1.10    1.32    1.08    0.94          1.15        2.56             0.51
  droop, LSB a conversion    0.023   0.045   0.0025  0.043         0.0026      0.014            0.0074
  =========================  ======  ======  ======  ============  ==========  ===============  ================

  loop_stability holds at the three corners, short of the 60 degrees that
  the plan asks there. At ss with low passives the auto-zero loop has 42.7
  degrees and the window rings to 2.56, and at ff with high passives one
  window removes only 0.51 of the error, so both crossings miss the plan's
  50 degrees and 0.6, and are listed. The loop's crossing spreads from 2.7
  to 4.6 MHz with the passives, because the clamp's and the zero's
  res_high_po and the storage MIM move it in the same direction; a storage
  gm or a transconductor bias that follows the passives would be the next
  step.

Start phase through C
  With the storage gate joined to C in the start phase, lvt auto-zero and
  start switches and the clamp's pfet at 0.84 um (see Auto-zero at ss with
  mismatch), the loops and memory benches ran at the three corners in the
  sign-off run of 3fbab41 and at the four crossings in working runs of the
  same commit (crossings/crossings.toml), extracted core and schematic
  blocks. The conveyor's margin is read at the lowest pixel current and the
  auto-zero loop's with the reference gate at VRST.

  =========================  ======  ======  ======  ============  ==========  ===============  ================
  Figure                     tt      ss      ff      ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high
  =========================  ======  ======  ======  ============  ==========  ===============  ================
  auto-zero crossing, MHz    3.93    3.81    4.01    3.72          4.03        4.48             2.53
  auto-zero margin, degrees  52.7    54.5    51.6    54.7          51.9        48.1             65.6
  conveyor crossing, MHz     8.39    6.57    10.67   7.12          9.82        9.90             6.67
  conveyor margin, degrees   78.2    74.8    78.1    85.5          69.9        61.3             89.5
  reference crossing, MHz    0.98    0.96    0.89    1.10          0.89        1.10             0.76
  reference margin, degrees  71.1    60.4    69.2    74.0          66.3        46.6             80.6
  removal in one window      0.98    0.87    1.04    0.81          1.04        1.54             0.47
  droop, LSB a conversion    0.031   0.056   0.0031  0.052         0.0089      0.025            0.015
  =========================  ======  ======  ======  ============  ==========  ===============  ================

  The auto-zero loop now crosses within 3.8 to 4.0 MHz at the corners,
  since the clamp no longer weakens at ss alone, and keeps 48 degrees or
  more at every crossing, against the 50 that the plan asks. The window
  still overshoots at ss with low passives (1.54) and removes 0.47 at ff
  with high passives, because the clamp's and the zero's res_high_po and
  the storage MIM still move the crossing together (2.5 to 4.5 MHz). The
  comparator's four rows hold at the four crossings. The offset bench with
  nominal devices reads 0.06 and 0.62 LSB (after the warm phase and after
  the full-scale conversion) at ss and 1.89 V, and 0.24 and 0.25 LSB at ff
  and 1.71 V (working runs).

Clamp of 180 kOhm with a 2.9 pF storage capacitor
  With the comparator's second stage on its own bias line and the clamp and
  storage capacitor grown together (see Comparator decision turned back at
  ff), the loops and memory benches ran at the three corners in the sign-off
  run of 62c9076 and at the four crossings with ``make crossings`` on the
  same design, extracted core and schematic blocks.

  =========================  ======  ======  ======  ============  ==========  ===============  ================
  Figure                     tt      ss      ff      ss_cold_high  ff_hot_low  ss_passives_low  ff_passives_high
  =========================  ======  ======  ======  ============  ==========  ===============  ================
  auto-zero crossing, MHz    4.24    4.16    4.25    4.07          4.24        4.61             2.77
  auto-zero margin, degrees  53.5    55.2    52.8    54.9          53.7        50.9             67.3
  conveyor crossing, MHz     8.39    6.58    10.65   7.13          9.81        9.89             6.67
  conveyor margin, degrees   78.1    74.7    78.0    85.3          69.8        61.3             89.3
  reference crossing, MHz    0.98    0.96    0.89    1.10          0.89        1.10             0.76
  reference margin, degrees  71.1    60.4    69.2    74.0          66.3        46.6             80.6
  removal in one window      0.98    0.91    0.96    0.87          0.99        1.31             0.48
  droop, LSB a conversion    0.041   0.069   0.0070  0.064         0.016       0.040            0.019
  =========================  ======  ======  ======  ============  ==========  ===============  ================

  The auto-zero loop keeps 50.9 degrees or more at every crossing. The
  window overshoots to 1.31 at ss with low passives and removes 0.48 at ff
  with high passives, since the clamp's and the zero's res_high_po and the
  storage MIM still move the crossing together (2.8 to 4.6 MHz). The
  comparator's four rows hold at the four crossings, and the reset pedestal
  reads 7.6 to 8.8 mV there, as at the corners.

Held current remembers the previous input at ss
  With the inputs interleaved, the nine held currents lie 0.40, 0.71 and
  0.31% of span from their line at tt, ss and ff (transfer bench, extracted
  core, sign-off run of 4050e6b), so frontend_linearity is missed at ss. The
  largest residual is pH 2, the input after pH 7. A fit of the held currents
  with a constant, pH, pH squared and the step from the previous input's pH
  leaves 0.028, 0.064 and 0.040% of span, with a history term of -0.030,
  -0.115 and -0.010% of span per pH of step. The same design with the inputs
  in rising order gives 0.36% at ss (working run), where the history passes
  as gain. The model does not carry it, so at ss its codes lead the
  transistors' by two codes after the two largest steps (model_agreement, 2
  LSB). The history is what one cycle-1 window leaves of the previous
conversion's disturbance: the window overshoots to 1.32 of an error at ss
(memory bench), against 1.10 and 1.08 at tt and ff. In the sign-off run of
1ecdd0d the same figures read 0.70% of span, -0.114% per pH and 1.22. Three
attempts, each a working run of the transfer bench at ss (extracted core)
unless said otherwise, none kept:

1. The hold's MIM cut to 2 x 2 um, which takes the hold's node out of the
   loop's way: 0.54%, still over the row, and the MIM is the hold's
   pedestal budget.
2. The 6 um zero resistor of the memory's seventh attempt: 0.79%.
3. A transconductor tail of 2/14 um, for a lower crossing: 55 to 57
   degrees, but one window then removes only 0.46, 0.31 and 0.93 of an error
   (memory bench, tt, ss, ff), so the transfer was not run.

frontend_linearity and model_agreement at ss and offset_steady_state at tt
are listed. The removal must come near 1 at every corner, which the loop's
spread over the corners and passives does not allow yet.

Old mirror and hold did not converge at gmin 1e-15
  A working copy with the mirror's 0.5 x 1 um units and the hold's 8 x 1 um
  devices (MIM kept) stopped the transfer bench at ss before its first
  step: "Too many iterations without convergence" after the operating point
  (gmin 1e-15). The design as kept converges at every corner, with gmin
  stepping finishing the operating point at tt and ss and the wake bench
  falling back to its transient operating point at ss (sign-off run of
  1ecdd0d). The copy was not pursued.

Zero resistor in two segments broke DRC
  The zero resistor of 13 and 18 um, drawn by the script as two segments
  in series, gave 8 errors of met3.4 (metal 3 overlap of via2 under 0.025
  um) at the fold. Its length is kept at 12 um, the longest single segment
  (MAX_SEGMENT in layout/core.py), which the loop needs anyway.

Offset rows that move with the draw
  The offset rows with 16 samples sit close to their limits, so a new draw
  moves them across. Two end dummies more on the transconductor's loads
  (1ecdd0d) reorder the extracted devices and so the mismatch draws, and
  offset_sigma went from 0.53 to 0.66 LSB, transconductor_offset from 2.57
  to 2.08 mV (met), hold_pedestal from 0.146 to 0.151 LSB (missed) and
  offset_steady_state from 0.46 to 0.59 LSB at worst (missed). For the
  hold's pedestal one attempt was made on the seventh offset attempt's
  design (schematic, working run): a 0.4 pF held gate gives about 0.10 LSB
  sigma at ff, where 0.3 pF gives 0.164, but takes about 4 degrees from the
  auto-zero loop, which now has 47.8 at ss, so it was not kept.
  offset_steady_state has the history's three attempts above.

Behavioural model
-----------------

The model (model/channel_model.sv) runs under rtl/sar_ctrl.sv in Icarus. It
keeps the bus current at the end of cycle 1 and parks the mirror where the held
current meets the sink and DAC code 128. When TRACK falls it freezes the mirror
table's output with the front end's sampled gain error and the auto-zero
residue, and each SAR decision compares the net current into C with the
comparator's threshold once the comparator's delay has passed. Its values come
from three block decks at the bench's own corner (DC, comparator, residue), and
the model bench compares it with its own transistor transfer, fed with the row
current read just before each switch opens. At tt, ss and ff the model's nine
codes differ from the transistors' by at most one code (extracted core), and
the largest difference before rounding is 0.39, 0.48 and 0.40 LSB (working
runs of the model bench). With nominal values the model's SAR rounds down, so
its code is the ideal code or one below it.

Pixel currents read across the select edge
  The first model bench at tt gave a code error of 112 LSB. The reference
  current read 8.73 uA instead of 7.95 uA, because the window ended 2 ns
  before the first 5 ns table step past the AZ fall, which can lie 5 ns after
  the clock edge where the selects switch and the row current jumps to 11 uA.
  The windows now end 10 ns before that step, and the same transfer gives the
  nine transistor codes exactly (26 to 229).

Mirror table alone missed the gain of sampling
  With the DC mirror table alone the model's held current drifted from the
  transistors' by about 0.4% of level at ss and ff (up to 20 nA, 0.73 LSB
  before rounding), while at tt it stayed within 8 nA. The residue deck now
  also steps the bus by +-0.7 uA and reads the held current after the hold
  opens, and the model scales the table's change by that gain (-0.25%, +0.14%
  and -0.61% at tt, ss and ff), which brings the worst difference to 0.39,
  0.48 and 0.40 LSB.

Comparator delay at ff
  The delay read 0.27 ns at ff. The release kicks C so hard that COMP falls at
  once for either sign, and a net current over the threshold brings it back
  high 8.9 ns later. The delay is now the last time before the clock edge that
  COMP sits on the wrong side, one LSB each side of the threshold: 9.1, 11.3
  and 8.9 ns. Past the edge COMP can turn again: at 1 LSB over the threshold it
  falls 45.5 ns after release at ff, which the logic reads 41.5 ns after
  release at 50% duty, but at the clock's 45% duty the low phase is 45.8 ns.
  That turn was X2's kick on the shared bias line PL, now removed (see
  Comparator decision turned back at ff). The fall at the release itself is
  not a kick on C: in a copy of this deck at ff with nominal devices C moves
  by 0.2 mV there, but X2 rests at 0.73 V in reset, below the output NOR's
  threshold, so COMP falls as soon as RSTC does. The comparator has not been
  run at the duty limits, and that is listed (comparator_duty).

Mirror mismatch in the model's linearity
  With four mismatch samples at tt the mirror and hold gain spreads from -9.4%
  to +8.0% with a bow of up to +-2 LSB, so the model's INL reads 1.2 to 3.0 LSB
  and its SNDR 38.6 to 45.3 dB, while its DNL (the DAC) reads 0.19 to 0.41 LSB
  (model_dnl bench, figures from the model). A fixed +-140 LSB ramp missed code
  0 in one sample, so the ramp now spans the fitted model's own full scale. No
  row bounds the gain, and which devices set it is not yet known (listed as
  mirror_gain_spread).

Numerical spread of the channel transient
  A zero-current source added at the bus moved the residue deck's held
  current by 1.8 nA at tt and 4.9 nA at ss, so the channel transients carry a
  few nA (0.1 to 0.2 LSB) of numerical spread.

Logic
-----

Duty cycle in the logic's constraints
  The clock's 45 to 55% duty cycle was first given as a source latency of
  +-4.17 ns on the falling edge. Timing of the synthesized netlist before
  layout then read -1.67 ns setup and -8.15 ns hold at rstc, since a fall was
  also moved against the next fall, which a duty cycle never does. The duty
  cycle is now an uncertainty between opposite edges only (4.42 ns for setup
  and 4.22 ns for hold, jitter included). rstc and preset are timed from each
  edge against the same edge one period later, with 7.5 ns to settle, because
  the DAC needs 30 ns before C is released at the earliest falling edge
  (37.5 ns).

Comparator budget and the clock tree's latency balancing
  In the first routed run (stock flow, slow and fast corners with 5% derates)
  the hold slack at slow was -0.136 ns and the setup slack +0.075 ns, both on
  comp. comp's hold budget counted from CLK at the pin, while the registers
  see the clock 2.3 ns later at slow through the PD gate and its tree, and the
  flow's hold buffers on comp used up the setup margin. Since the comparator
  stops when rstc puts C into reset, comp's budget now counts from rstc's
  rising edge at the pin. The next run gave -1.53 ns of setup at slow: the
  tree builder had balanced the clock's branch into rstc against the gated
  register tree and put eleven clkbuf_16 delay buffers (2.4 ns at slow) in
  front of rstc. rstc is an output that carries the clock, not a sink of the
  tree, so CTS runs with -no_insertion_delay. The final run has +0.294 ns
  setup slack at slow, +0.084 ns hold slack at fast and no routing or antenna
  violations, in 161 to 198 s of wall time and 219 to 265 s of CPU on two
  threads.

Kit-cell netlist from Yosys
  The logic's SPICE netlist is now written by Yosys's write_spice; the
  netlister gives it the kit cells' port order, ties the supply pins and adds
  the fanout buffers. Internal wires are split to bits and renamed to numbers,
  because two named aliases otherwise became a 0 V jumper. The new netlist has
  the same 156 cells on the same connections as the old one, and the wake
  bench at tt (extracted core, logic as kit cells) wrote byte-identical
  waveforms with both: codes 222, 223 and 223, 2.86 us, 0.326 mW and
  112.65 nA. The flow's own netlist, with its clock tree, hold buffers and
  port buffers, holds 2892 transistors against 2228 and two dlygate4sd3 hold
  buffers, so the wake bench keeps the synthesized netlist.

Logic bench
  The self-checking bench (tb/sar_ctrl_tb.sv) runs the RTL against the model
  at its nominal values. It releases PD at sixteen clock phases: the first
  VALID comes 2.80 to 2.88 us after release, and a release while CLK is high
  gives the gated clock a rising edge at once. It then converts thirteen
  inputs from code 1 to 254 at 45, 50 and 55% duty, and asserts PD in four
  cycles of a conversion; 573 checks pass. With the SAR decision inverted
  (the planted logic fault) 59 fail.

Benches and tools
-----------------

Reference loop margin read with the auto-zero injection on
  After the auto-zero loop's current injection joined the loops bench, the
  DAC reference loop read -656 degrees at 211 MHz (loops bench, tt), since
  the current source stayed on for the reference loop's run and reached it
  through VDACC. The bench now clears it first, and the reference loop reads
  71.2 degrees at 0.99 MHz.

Shortened start phase in the d_cosim benches
  The transfer and offset benches first ran the logic with a start phase of
  two cycles and a warm phase of ten, so that their read windows stayed
  where they were. With the slow transconductor the storage gate was still
  far from its level at the first conversion, and every code read 255
  (transfer bench, tt, ss and ff, and offset bench with 16 samples at
  65 LSB sigma, sign-off run of 731090d). The d_cosim wrapper now keeps the
  logic's own seven and fifteen cycles, and the read windows of both
  benches moved by ten cycles.

CPU time of the sign-off run
  With the model, model_dnl, logic and flow benches added, the sign-off run
  of 2407515 (clean clone, empty HOME) took 1378 s of wall time for build,
  tests and both configurations, about 24 minutes with the package
  installation, and 147 CPU-minutes of simulation. The model bench's three
  runs (each with its own transfer) took 594 to 604 s, the flow 208 s on two
  threads, and the wake runs 884 to 966 s; every figure of the run of b88b6ed
  is unchanged.

  With the units as one device a bit (see CPU time of the units), the
  sign-off run of b88b6ed (clean clone, empty HOME) took 1519 s of wall time
  for build, tests and both configurations, about 26 minutes with the package
  installation, and 130 CPU-minutes of ngspice. A transfer run took 691 to
  719 s, an offset sample 95 to 130 s and a wake run 1017 to 1115 s; the
  wake runs started 6.5 minutes in and ended last. Every figure but the
  offset's is the same as in the run of cc092da; offset_sigma reads 1.55
  against 1.52 LSB, since the mismatch draws now fall differently and every
  multiplied device has its sum's spread, and the wake run at ff strobes
  214, 215 and 215.

  The sign-off run of cc092da took 2246 s of wall time and 224 CPU-minutes,
  with two more wake runs on the same 8 cores for about half of it. A wake
  run at Gear trtol=2 took 1328 to 1429 s, a transfer run 1495 to 1563 s and
  an offset sample 198 to 262 s. signoff runs the benches in the order of the
  locked rows, so the wake runs start only after the 16 offset samples, about
  12 minutes in, and end last. A wake run with the netlister's fanout buffers
  as clkbuf_4 instead of clkbuf_16 (440 of the logic's 2228 transistors) took
  about an eighth less at tt with the same codes; with a 10 ns print step the
  logic lost four cycles. The clean-clone run of 0af8dfb, alone on the
  machine, gave the same figures in 2035 s and 216 CPU-minutes; the wake
  runs started 11 minutes in and ended last. Both runs are over the 30
  minutes, which is listed.

  Before that, the sign-off run of bbcc876 took 1314 s of wall time for build, tests and
  both configurations, and 156 CPU-minutes, on 8 cores with only a
  low-priority run beside it (1827 s at f8fdd8e with other runs beside it). A wake run then
  costs 399 to 559 s for 5.6 us, against 915 to 960 s for 4.75 us in the
  first cut, so its cost a simulated microsecond has more than halved. A
  transfer run costs 1044 to 1109 s for 12.1 us, against 786 to 843 s for
  11.25 us, so the halving measured on a short window of the schematic did
  not carry over to the full run with the extracted core; which part of
  the extraction costs the time has not been measured.

CPU time of the units
  The DAC's 255 units and the reference's 32 were separate instances, so
  that each took its own mismatch draw, and they made 287 of the channel's
  736 transistors. The kit's fet models divide their mismatch draw by
  sqrt(l*w*mult), so one device with m=n and mult=n takes the spread of the
  sum of n separate units: over 40 seeds at tt, 16 separate units gave a
  current spread of 0.28% and one device of m=16, mult=16 0.27%, at the
  same mean within 0.05%. Since a binary DAC switches a bit's units
  together, only that sum is seen. Each bit and the reference are now one
  device of n units, and every other fet with m>1 carries mult=m as well,
  whose single draw was before that of one device, too wide by sqrt(m).
  The first 3 us of the transfer deck at tt took 179 s (3819 equations) and
  now 83 s (2584 equations); matrix load was 137 s of the 179. Whole
  runs at tt on a loaded machine: the transfer took 604 s and gave the same
  nine codes (26 to 229, 128 at pH 7), 0.617 LSB and 0.285% of span; an
  offset sample takes 105 to 115 s, against 198 to 262 s. ngspice's device
  bypass (bypass=1) cut the transfer a further 29%, but moved codes by one
  (0.556 LSB, 0.258%), so it is not used.

Bias rang without its DAC
  The first reset bench carried the bias but not the DAC. NB swung between
  0.55 and 0.75 V with a period near 280 ns, and the conveyor followed it in
  a relaxation of about 45 mV on the bus (reset bench at tt). The reference
  loop is compensated for the 46 pF of DAC unit gates on its line, and
  without them it rings. Every bench that carries the bias now carries the
  DAC as its load, at code 128 where the DAC is not under test.

Trapezoidal ringing in the DAC and hold currents
  In the channel transient at tt the DAC probe current at code 32 (0.90 uA)
  alternated between 0.28 and 1.53 uA from one time step to the next, and
  the hold probe by about 8 nA. With the time step held to 0.1 ns the
  trapezoidal run still lay 0.2 to 0.35 uA under 0.90 uA for 25 ns after
  each code edge, while Gear at 1 ns and at 0.1 ns agreed within 1 nA of
  each other and showed no ringing (first 2.9 us of the transfer deck, four
  runs). The ringing is numerical, on the high-impedance steering nodes, and
  its mean over two steps was right, so the codes did not move. The channel
  benches now integrate with Gear, as the comparator bench already did.

CPU time of the channel transient
  ngspice caps its time step at the print step when no maximum is given, so
  ``tran 1n`` forced at least one point a nanosecond. The first 2.9 us of
  the transfer deck at tt took 212 CPU-seconds with the default solver and
  trapezoidal steps, 104 s with KLU, 137 s with KLU and Gear, and 115 s with
  KLU, Gear and a 5 ns print step; the last agrees with Gear at a 0.1 ns
  step within 1 nA on the hold current. The full transfer with the default
  solver and with KLU (both trapezoidal, before the Gear change) gave the
  same nine codes, 1.80 LSB both, and 0.766 and 0.764% of span at tt. The
  transfer, offset and wake decks now run KLU, Gear and a 5 ns print step.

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

Registers at transistor level dropped clock edges
  Since the cycle-1 logic joined the wake bench, its synthesized netlist at
  transistor level strobed VALID at irregular times or not at all (wake
  bench, sign-off run of f8fdd8e), while Icarus ran the same netlist
  correctly. A deck with the logic alone, its clock and PD, at tt, shows
  that the time step decides it. With a 0.2 ns step limit VALID comes 2.857,
  3.857 and 4.857 us after release, as in Icarus (17 CPU-minutes). With the
  wake bench's 5 ns print step and Gear, the registers missed clock edges,
  START fell three times and VALID came twice (6.8 CPU-minutes), and with a
  1 ns step limit the counter skipped and VALID never came (9.2
  CPU-minutes). The synchronizer's second register missed its first two
  edges although its input had been steady for 80 ns. Gear's truncation
  estimate at the default trtol of 7 let a step pass over the registers'
  internal transitions. With trtol=1 and the 5 ns print step the logic
  alone is correct (13.7 CPU-minutes), but the whole wake bench then took
  over 30 CPU-minutes at ss and ff. Trapezoidal steps at the 5 ns print
  step keep the logic alone correct in 6.7 CPU-minutes, but in the whole
  bench the DAC's and the hold's currents ring from step to step, and the
  codes at tt read 207, 207 and 215 against 223, 223 and 223 under Gear at
  trtol=1. Backward Euler (Gear, maxord=1) had not finished after 21
  CPU-minutes at tt and was stopped. Gear at trtol=2 gives the same codes
  at tt and ss, power within 0.02% and power-down current within 5 nA of
  trtol=1, in about 21
  CPU-minutes a corner on a loaded machine, and the wake bench now runs
  with it. The transfer and offset benches run the logic in Icarus, and
  the channel's few kit cells there drive no registers.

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

Offset read in steady state
  The offset bench read only the first conversion after the warm phase, with
  the loop closed for 15 cycles before it, and read the DAC and the sink
  16.7 ns after the code had returned to 128. In use, a conversion has one
  cycle-1 window since the conversion before, which may have held a
  full-scale input. The bench now runs three conversions after the warm
  phase. The second takes 0.9 uA into the bus in its cycles 2 to 11, from a
  current source with 100 MOhm to the bus's own level, and the third is the
  one that offset_lsb reports. The first is printed as offset_warm_lsb, each
  with its code offset, and offset_shift_lsb is their difference, which the
  offset_steady_state row holds to the offset budget's total of 0.5 LSB in
  every sample. The DAC and the sink are read in cycle 1 of the next
  conversion, 10 to 40 ns after it starts, where the code has stood at 128
  for a whole cycle and PRESET is over. The run is 5.045 us long instead of
  3.04 us and takes about 65 CPU-s a sample on the schematic (16 samples at
  tt in 17 CPU-min, three in parallel), against about 53 CPU-s before.

gmin on the benches with a held node
  The offset, memory and offset_terms benches hold a floating storage gate
  or held gate, so they run with gmin at 1e-15 S. Each converges at tt, ss
  and ff (dynamic gmin stepping completes and no run reports an error); the
  memory bench now takes about 18 CPU-s a corner.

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
