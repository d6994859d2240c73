Design review
=============

The plan was reviewed before design against the specification, and a second
reading of the plan added three cases (N1 to N3). The first transistor cut was
then reviewed as netlists, benches and CI figures, which revised the plan (R12
to R17), and the revised plan was reviewed again (R18 to R22). The cases that
the review of the first cut raised beside those findings are N4 to N8, and
reading the sign-off run of the drawn core raised N9 to N11. Each
finding below is kept with the test or run that covers it. Severity is what
the fault would have done to the signed-off rows had it gone into the design. The specification as built
was reviewed again from its netlists, drawn core, benches and records (R23 to
R27, R32, R35, R36, R42 and R43 are the findings that bear on the channel and
the core; R28 to R31, R33, R34 and R37 to R41 bear on later parts and are not
yet built).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pass device (pfet_01v8, threshold near 1.0 V, 1.08 V at ss and
       0 C) cannot be turned on by a five-transistor NMOS-pair amplifier,
       whose output stops near the tail at about 0.62 V. The bus then rises
       and the pixel leaves triode.
     - blocks every row
     - The conveyor drives the pass gate through a second, common-source
       stage that pulls it about 1.1 V below the bus.
     - loops bench prints bus_error_mv at every corner; transfer_corners at ss
   * - R2
     - With one hold device the loop from the storage gate back to itself
       is positive, so the storage gate latches and every code is 0. Two
       integrating nodes leave no phase margin.
     - blocks transfer, offset and loop rows
     - Transparent two-device hold, node C clamped by the comparator's reset
       in cycle 1, non-inverting transconductor from C to the storage gate,
       which is the loop's only integrator.
     - loops bench: DC polarity check of the auto-zero loop, then its AC
       phase margin (loop_stability)
   * - R3
     - Node C integrates without a reset, so after a large opposite trial
       the next small one is decided wrongly (pH 10.75 reads 192 for 186.6).
     - blocks transfer rows
     - C is reset by the comparator in the first half of every SAR cycle
       and held in cycles 1 to 3 and 12.
     - comparator bench (+14 nA after a -3.6 uA trial, resolve_pos and
       resolve_neg); transfer rows
   * - R4
     - The bus carries 0.8 to 1.1 pF, which puts a pole near 14 MHz at 3 uA,
       so a 20 MHz conveyor loop has 35 degrees of margin.
     - risks loop_stability
     - Conveyor loop at 7 to 10 MHz with at least 60 degrees at the lowest
       pixel current and the full bus.
     - loops bench at every corner (loop_stability)
   * - R5
     - The kit's triode gain reaches 19 to 21 uS, and a reset pedestal of 20
       to 53 codes clips pH 12 at tt and ss. A reset with the pixel
       deselected moves the gate 55 mV.
     - blocks transfer_corners
     - Gain read from the device tables at every corner (pixel_gain.csv),
       VRST chosen for the lowest triode gain, compensated reset switch with
       a slow edge, reset with the signal pixel selected, VD from a
       ratiometric divider.
     - transfer bench prints clipped_codes and reset_pedestal_mv at every
       corner
   * - R6
     - The third code after PD release lands near 3.0 to 3.17 us, past the
       3 us row.
     - blocks wake_up
     - Two-flop synchronizer on PD release; the loop is settled before the
       first conversion (see N3), so the first code is the one that counts.
     - wake bench, wake_up at every corner
   * - R7
     - The DAC gate line (2.7 to 15 pF) settles in 4 to 27 us from IREF
       alone.
     - blocks wake_up
     - A buffer drives the DAC gate line.
     - wake bench, wake_up at every corner
   * - R8
     - With CLK running in power-down the flops' clock pins draw about 7 uA,
       which d_cosim logic would not show.
     - blocks powerdown_current
     - CLK is gated by PD at the logic's input; the wake bench runs the
       synthesized logic as kit cells at transistor level.
     - wake bench, powerdown_current at ff and power at tt
   * - R9
     - One decision per cycle with a clocked latch leaves less time than the
       DAC, the reset of C and sensing need at ss.
     - blocks transfer rows
     - Planned by half cycle: C is held in reset while the DAC settles in
       the first half (41.7 ns), integrates in the second half, and the
       logic reads the comparator at the next rising edge.
     - comparator bench; transfer_corners at ss
   * - R10
     - The shares of front-end nonlinearity add to 0.55% of span against
       0.5%.
     - risks frontend_linearity
     - Pixel 0.17%, mirror 0.12%, hold 0.12%, conveyor, memory and
       extraction 0.09%.
     - transfer bench prints hold_fit_error_pct (frontend_linearity)
   * - R11
     - The channel transient with 384 pixel devices and about 30 runs a
       landing exceeds the CI budget.
     - risks the 30-minute CI
     - 126 idle pixels as one m=126 instance, offset bench within 2.5 us,
       faults aimed at block benches.
     - CI time, with each bench's CPU time in the datasheet's run log
   * - N1
     - The offset row compares the held current with DAC 128, so the
       comparator's own offset never reaches offset_lsb, while a latch with
       5 mV sigma would add several LSB to every code.
     - risks offset_sigma
     - The comparator is an inverter chain whose first stage is reset
       across itself, so C rests at that stage's own trip point and its
       offset is stored (threshold 0.08 LSB sigma, comparator bench with 16
       samples). The offset bench prints code_offset_lsb, the final code
       less 128, beside offset_lsb. In cycle 1 C now sees only a weak clamp
       to VREST, which the memory's transconductor also compares C with, so
       the replica's mismatch is no longer stored (1.57 LSB sigma, from
       26.8). Still open: the clamp's share and the hold's pedestal.
     - comparator bench (threshold_na, with samples); offset bench
       (offset_sigma, listed in signoff/pending)
   * - N2
     - A pixel reset released while the signal pixel is deselected (cycles
       12 and 1) lets the drain's return to the bus couple onto the floating
       gate, about 50 mV or 100 codes.
     - blocks transfer rows for unsynchronized resets
     - The datasheet requires RST to fall while SELSIG_B is low, with a
       margin to both edges.
     - transfer bench releases the reset in the SAR cycles of a conversion
   * - N3
     - After PD release the loop gets one 83 ns window with unsettled bias,
       so the second code is still wrong and the third is too late.
     - blocks wake_up
     - After release the sequencer holds the cycle-1 state (reference
       selected, loop closed) for 13 cycles, about 1.08 us, before the
       first conversion; the first VALID comes near 2.1 us.
     - wake bench, wake_up at every corner
   * - R12
     - In cycle 1 node C was clamped by the comparator's first-stage reset
       (about 60 uS) while the transconductor compared C with the replica
       level, so the replica's mismatch was stored at 2.2 LSB a millivolt:
       26.8 LSB sigma over 16 samples at tt.
     - blocks offset_sigma
     - In cycle 1 the comparator's reset and followers are off and C sees
       only a weak clamp to VREST, so only the transconductor's offset times
       the clamp's conductance is stored.
     - offset bench with 16 samples (offset_sigma); loops bench
       (autozero_polarity, loop_stability)
   * - R13
     - The loop parked the mirror at 0.9 uA, so pH 2 ran it at 0.22 uA, and
       the held current at pH 2 lay 38 nA under the line (0.67, 0.76, 0.55%
       of span).
     - blocks frontend_linearity
     - A standing sink of 3.6 uA at C parks the mirror near 1.8 uA. The
       sink alone did not remove the error, which came from N5.
     - frontend bench (mirror_curvature, hold_headroom); transfer bench
       (frontend_linearity)
   * - R14
     - Every amplifier bias was copied from the slow DAC gate line, so the
       lines settled in 1.7 to 2.9 us at tt and over 3 us at ff.
     - blocks wake_up
     - A fast bias path of its own for the amplifiers and the sink, and the
       reference loop started from precharged nodes in a counted start
       phase.
     - bias bench (project rows on each line's settling); wake bench
       (wake_up)
   * - R15
     - The DAC reference loop had no bench that showed its margin.
     - risks every row at ff
     - The loops bench adds the reference loop to min_phase_margin_deg.
     - loops bench (loop_stability)
   * - R16
     - Only a reset released mid-window was simulated; a release near either
       end of cycles 2 to 11 was not.
     - risks transfer rows in use
     - A short bench releases the reset with its whole edge at each end of
       the window.
     - reset bench (reset_pedestal, every corner)
   * - R17
     - The channel transient cost about 72 CPU-seconds a simulated us, and
       about 200 with the logic as transistors.
     - risks the 30-minute CI
     - KLU, Gear and a 5 ns print step (which no longer caps the time step
       at 1 ns), and the DAC's and reference's units as one device a bit
       with the kit's mult. A transfer run with the extracted core takes
       590 to 599 s for 12.1 us (49 CPU-seconds a us), a wake run at Gear
       trtol=2 884 to 966 s for 5.6 us (about 165). A whole CI run, with the
       model's own transfer and the flow, takes about 24 minutes on 8 cores
       (sign-off run of 2407515).
     - CPU times in the datasheet's run log and the design notes
   * - R18
     - With only a weak clamp, C's settling from the trip point to the
       clamp level at the start of cycle 1 would be integrated as error.
     - blocks offset_sigma
     - C stays in reset through cycle 12 and a strong switch presets it to
       the clamp level at the start of cycle 1.
     - offset bench with 16 samples; transfer rows
   * - R19
     - With a short warm phase the code that counts comes after a window
       that removes only part of what moved since the one before.
     - blocks wake_up
     - The warm phase holds the loop closed until the conversion whose code
       lands just before 3 us.
     - wake bench (wake_up); bias bench rows
   * - R20
     - After a long power-down the storage gate starts near 0 V and the
       transconductor slews it too slowly.
     - blocks wake_up
     - In the start phase the storage gate is joined to C with the
       reference selected, so the storage device, mirror and hold settle as
       one diode.
     - wake bench, started with the storage gate at 0 V
   * - R21
     - The storage switch could leak into a railed transconductor output, 5 pA
       on 1.6 pF being about 18 LSB a conversion at ff and 70 C.
     - risks transfer_corners at ff
     - The output stays parked near the storage level while the switch is
       open.
     - memory bench (memory_droop at ff)
   * - R22
     - With the weak clamp, C's pole sits near the loop's crossing, and the
       storage current spreads 1.6 times or more over the corners.
     - blocks loop_stability
     - A zero against C's pole in the storage path.
     - loops bench at every corner; memory bench (removal per window)
   * - N4
     - The DAC and hold probe currents rang by about 0.5 uA from step to step
       in the SAR cycles.
     - risks every transfer figure
     - Numerical: trapezoidal ringing on the steering nodes, absent with
       Gear at 1 ns and 0.1 ns steps (design notes). The channel benches
       run Gear.
     - the four runs recorded in the design notes
   * - N5
     - Another spread of nine inputs gave 2.50 LSB at tt, so the fit error
       depended on where the inputs fell.
     - blocks transfer_typical
     - Each code leaned toward the input before it, because the hold still
       held the previous input when cycle 1 began. The hold now tracks in
       cycle 12.
     - transfer bench (transfer rows); a second, uneven choice of inputs
       run at tt outside CI (design notes)
   * - N6
     - The pH-7 code after reset was 131 to 136, not 128, and pH 12 reached
       240 at ss, close to the clipped end.
     - risks transfer_corners
     - The sources of the systematic offset are given in the design notes.
     - transfer bench (transfer_unclipped, every corner)
   * - N7
     - The comparator bench included the kit's cell library by an absolute
       path.
     - risks a run on another machine
     - The bench takes the kit's cells from signoff as the others do.
     - comparator bench
   * - N8
     - The wake bench took the settled code from two unsettled codes, with an
       input only 43 LSB from mid-scale.
     - blocks wake_up
     - Input near full scale, storage gate from 0 V, and the run goes on
       until codes agree.
     - wake bench (wake_up)
   * - N9
     - The wake bench's logic at transistor level strobed VALID at irregular
       times or not at all, while Icarus ran the same netlist correctly.
     - blocks wake_up and wake_conversions
     - Numerical: under Gear at the default truncation tolerance the
       registers dropped clock edges. The wake bench runs Gear at trtol=2,
       which gives the codes of trtol=1 at tt and ss. At ff the sign-off
       run of cc092da still shows one wrong decision, which is listed under
       wake_up.
     - wake bench (wake_conversions, wake_up)
   * - N10
     - The bench nfet that holds the storage gate at 0 V until release sat
       on a dangling node in the channel benches once the core was
       extracted, so the start from a discharged gate was never simulated.
     - risks wake_up, offset_sigma and the transfer rows
     - The channel benches name the gate both as drawn and as in the
       schematic; the tool's renaming is listed in signoff/pending.
     - transfer, offset and wake benches
   * - N11
     - The wake input, set by an .ic on the signal pixel's floating gate in
       power-down, rose with the pixel's drain and the bus at wake-up to
       twice full scale, so every code read 255.
     - blocks wake_up
     - The signal pixel is held in reset 35 mV below the reference pixel's
       gate through the run.
     - wake bench (wake_up, codes near 220 at every corner)
   * - R23
     - The offset budget took the memory transconductor's input offset from
       the threshold term alone (2.1 mV sigma). With the kit's whole
       mismatch it is 4.9 mV sigma, so the weak clamp's share was 1.37 LSB
       and offset_sigma read 1.55 LSB.
     - blocks offset_sigma
     - A larger transconductor (pair 6/2 um, loads 0.84/4 um, two fingers
       each), and a 180 kOhm clamp with a 2.9 pF storage capacitor;
       offset_sigma is met. The clamp of at most 4 uS is not built: with
       the start phase of that time the transconductor no longer slewed the
       storage gate within the warm phase, and clamp_conductance is listed.
     - offset bench (offset_sigma, 16 samples); offset_terms bench
       (transconductor offset, 16 samples); loops and memory benches at the
       corners and the four crossings (design notes)
   * - R24
     - The hold's held gate carried about 50 fF, so its switch pedestal was
       0.67 LSB sigma and its kT/C alone 0.29 to 0.38 mV at the pixel gate.
     - blocks offset_sigma and gate_noise
     - A 12 x 12 um MIM (about 0.3 pF) on the held gate, and main devices of
       16 x 2 um.
     - offset_terms bench (hold pedestal, 16 samples); offset bench; noise
       bench (gate_noise)
   * - R25
     - The drawn pairs had their dummies on separate diffusion, so A and B
       fingers saw different sa and sb. With the kit's stress model this was
       6.5 to 7.9 mV across the conveyor's pair and loads, 4.0 mV across the
       transconductor's pair and 10.5 mV of bus error at tt, which Magic's
       extraction cannot show.
     - blocks bus_error and the offset in silicon
     - Every matched group common-centroid on one continuous diffusion with
       end dummies on it; layout/stress.py reads each finger's sa and sb
       from the drawing.
     - core_stress bench (core_stress_bus_error, core_stress_sense_offset)
   * - R26
     - The memory's load mirror was drawn A B, the tail and sink had no
       dummies, the drive and its load used unequal fingers, each guard ring
       hung on one contact through local interconnect, the AZ switches shared
       the sense pair's ring and the storage plate hung on single vias.
     - risks offset and the loop in silicon
     - Loads in fingers drawn A B B A, ratioed devices as equal interleaved
       units with end dummies, rings strapped in metal 1 with contacts at
       pitch, the switches in a ring of their own, two cuts or more at every
       via level of the capacitor plates.
     - LVS and DRC of the redrawn core (core.toml); the core's rows
   * - R27
     - layout/core.py carried a track assigner, whose full-width tracks put
       42 to 52 fF on internal nodes and made the core 7336 um2.
     - risks the loop margins
     - Compact rows wired net by net, sizes read from the cells.
     - layout/core.py itself; core.area_um2 printed by signoff
   * - R32
     - The offset bench read only the first conversion after the warm phase,
       and read the DAC and the sink 16.7 ns after the code returned to 128.
     - risks offset_sigma
     - The bench also reads a conversion that follows a full-scale input
       with one cycle-1 window since, and reads the DAC and the sink after
       the code has stood at 128 for a cycle.
     - offset bench (offset_sigma, and the agreement of the two
       conversions)
   * - R35
     - The mirror's units were 0.5 x 1 um, so the gain through the mirror and
       the hold spread by 3.7% sigma and the model's INL with mismatch read
       1.2 to 3.0 LSB.
     - risks the code range and INL
     - Mirror units of 1.5 x 3 um and hold devices of 16 x 2 um.
     - front-end bench (mirror_gain_spread, 16 samples); model_dnl with
       mismatch (design notes)
   * - R36
     - Magic's extraction added about 0.1 fF/um2 of metal 4 over metal 3
       across each MIM, which the kit's MIM model already holds.
     - risks loop margins
     - The top plates are strapped by one metal-4 column along one edge, so
       almost no metal 4 lies over the plates.
     - extraction of the redrawn core (design notes); loops bench on it
   * - R42
     - ngspice's default gmin of 1e-12 S sat across the floating gate's
       junctions, so the gate drifted 87 uV/us and a drift in time passed
       for gain in the transfer bench's rising inputs.
     - blocks frontend_linearity and the transfer rows in use
     - Benches with a floating node run at gmin=1e-15; the transfer bench's
       inputs are interleaved; the kit's own leakage is a printed drift.
     - pixel bench (pixel_drift, every corner); transfer bench's input
       order
   * - R43
     - The pixel had four transistors, against the specification's three.
     - blocks the specification
     - Three transistors: the sensing device, one nfet reset switch and the
       select switch.
     - tests/test_pixel.py; reset bench (reset_pedestal); transfer rows
   * - N12
     - A single nfet reset switch of the kit's smallest width leaves -7.6 to
       -8.9 mV on the floating gate, against the 3 mV that R43's fix
       assumed: below about 0.9 V on RST the switch is off and the gate
       follows RST through 0.10 fF of overlap on 14 fF. Every signal code
       moves up by about 23, and pH 12 clips at tt and ss.
     - blocks reset_pedestal, transfer_unclipped and transfer_corners
     - None inside the three transistors: the sizes, edges and thresholds
       tried are in the design notes. It needs a change to the plan.
     - reset bench (reset_pedestal); transfer bench (transfer_unclipped,
       transfer_corners), listed in signoff/pending
   * - N13
     - With the transfer bench's inputs interleaved, the held current at ss
       keeps -0.115% of span per pH of the previous input's step, because one
       cycle-1 window overshoots to 1.32 of an error there. The held currents
       lie 0.71% of span from their line.
     - blocks frontend_linearity and model_agreement at ss
     - Not fixed: the auto-zero loop's removal must come near 1 at every
       corner, which the loop's spread over the corners and passives does
       not allow yet.
     - transfer bench (frontend_linearity); model bench (model_agreement),
       listed in signoff/pending
   * - N14
     - At ss the start phase left the storage gate 150 mV low behind an
       auto-zero switch in weak inversion: offset 73.6 LSB sigma, auto-zero
       margin 40.8 degrees.
     - blocks offset_sigma and loop_stability
     - The start switch joins the storage gate to C, the auto-zero and
       start switches are lvt, and the clamp pfet is 0.84 um wide.
     - offset bench at every corner; loops bench at VRST
   * - N15
     - At ff the comparator's second stage kicked the first's bias line,
       turning close decisions back before the strobe (3.05 LSB sigma).
     - blocks offset_sigma
     - Second stage's own bias line; 180 kOhm clamp, 2.9 pF storage.
     - offset bench, every corner
