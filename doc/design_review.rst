Design review
=============

The plan was reviewed before design against the specification, and a second
reading of the plan added three cases. Each finding below is kept with the
test or run that covers it. Severity is what the fault would have done to the
signed-off rows had it gone into the design.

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
