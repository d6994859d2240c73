hakion datasheet
================

hakion reads one row of a triode-biased ISFET array and converts the selected
pixel's current, relative to a shielded reference pixel, into an 8-bit code
at 1 MS/s. Each conversion takes twelve cycles of the 12 MHz clock. The macro
is a SKY130 hard macro with one 1.8 V supply.

The pixel current reaches the macro on the row bus. A current conveyor holds
the bus at VD, 0.3 V below VDD, so that every pixel sees the same drain
voltage. In the first cycle of each conversion the shielded reference pixel
is selected and an auto-zero current memory stores its current, together
with the offsets of every stage up to the comparator. The signal pixel is
then selected, and the memory subtracts the stored current from it. A 1:4
cascoded mirror scales the difference, a current hold freezes it on node C,
and a current comparator with a binary current-steering DAC makes eight SAR
decisions, MSB first. The logic loads CODE and pulses VALID in the last
cycle.

Block diagram
-------------

::

   VDD ── row: 127 sensing pixels + shielded reference pixel
               │ BUS (held at VD)
         ┌─────┴─────┐   ┌────────┐   ┌────────┐   ┌────────┐
         │ conveyor  │─M─│ memory │─N─│ mirror │─H─│  hold  │─C─┬─ comparator ─► SAR logic ─► CODE[7:0], VALID
         └───────────┘   └───▲────┘   │  1:4   │   └────────┘   ├─ standing sink
           drawn core        │        └────────┘                └─ DAC ◄── SAR logic
                             └── auto-zero loop: Gm from node C, cycle 1 only
   IREF ─► DAC reference loop (DAC gate line)    fast bias path ─► NB, PB, NC, PC, VD

The conveyor and the memory form the drawn core; the mirror, hold,
comparator, DAC and bias are simulated on their schematics, and the logic is
rtl/sar_ctrl.sv, synthesized onto the kit's sky130_fd_sc_hd cells.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V (also the pixel supply)
   * - Temperature
     - 0 to 70 C
   * - Clock CLK
     - 12 MHz, 50 +- 5% duty
   * - Reference current IREF
     - 0.9 uA, sunk by the macro; the pin sits near 1.15 to 1.35 V
   * - Pixel reset level VRST
     - 0.3 V
   * - Pixel reset RST, falling edge
     - at least 300 ns, the whole edge while SELSIG_B is low
   * - Full scale
     - +-0.9 uA at the pixel, 7.03 nA a code, code 128 at zero difference
   * - Bus level
     - VD = VDD x (1 - 0.3/1.8), from a poly divider

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V, also the pixel supply
   * - BUS
     - analog
     - row bus to the array
   * - VRST
     - analog in
     - pixel reset level, from outside
   * - IREF
     - analog in
     - 0.9 uA reference current
   * - CLK
     - in
     - 12 MHz, gated by PD at the logic's input
   * - PD
     - in
     - power-down, high active, also the logic's reset
   * - SELREF_B, SELSIG_B
     - out
     - reference and signal select, low active, break before make
   * - CODE[7:0], VALID
     - out
     - result and its one-cycle strobe

Conversion
----------

Every conversion has the same twelve cycles. The rising clock edge starts a
cycle. In the SAR cycles the DAC moves at the rising edge while node C is
held by the comparator's reset for the first half; C integrates the
difference between the held current and the DAC in the second half, and the
logic reads the comparator at the next rising edge. In cycle 1 the
comparator's reset is open and its first stage is parked, and C sees only a
180 kOhm clamp to the replica level VREST, against which the memory's
transconductor also compares C. The auto-zero loop then stores the clamp's
conductance times the transconductor's input offset.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Pixel
     - Memory
     - Hold
     - DAC and node C
   * - 1
     - reference
     - loop closed
     - transparent
     - 128, C preset to VREST for 3 to 5 ns, then on the weak clamp alone
   * - 2, 3
     - signal
     - holds, subtracts
     - transparent, opens at the end of 3
     - 128, C held
   * - 4 to 11
     - signal
     - holds
     - holds
     - one SAR decision each, MSB first
   * - 12
     - reference from mid-cycle
     - holds
     - transparent
     - CODE loads, VALID high, DAC 128; the hold tracks the reference
       again, so that cycle 1 starts settled

After PD falls, the logic waits two clock edges in its synchronizer. A start
phase of seven cycles follows (START high), in which the DAC's reference loop
is precharged from replicas and the storage gate is joined to node C with the
reference pixel selected. The storage device, the mirror and the hold then
settle as one diode at the current that balances C, which brings the storage
gate near its level after a long power-down (about 15 mV above it at ss, where
the DAC's unit current is still rising when START falls). The logic then
holds the cycle-1 state (reference selected, loop closed) for 15 cycles while
the bias settles and the auto-zero loop trims the gate. The
first code is loaded 35 clock edges after release, 2.92 us at the latest
clock phase, and a new code follows every 1 us. With PD high the bias is off,
both selects are open, CODE and VALID are low and the clock is gated off at
the logic's input.

The pixel has three transistors: the 1 x 1 um sensing pfet, an nfet reset
switch on RST (0.42/0.15 um) and the two-finger select switch. Its reset is
driven by the chip. RST must fall while SELSIG_B is low (cycles 2 to 11), with
its whole edge inside that window and the channel running, and the fall must
take at least 300 ns, the edge that every documented figure assumes. A
faster fall, such as a logic cell's few nanoseconds, leaves a larger pedestal,
since less of the switch's channel charge returns to VRST before the switch
turns off. A release while the signal pixel is deselected lets its drain's
return to the bus couple onto the floating gate. The reset bench releases RST
with a 300 ns edge that ends 5 ns before the window closes, and one that starts
5 ns after it opens, and reads the gate's pedestal while the pixel is selected.
The single switch leaves about -8 mV on the gate (-7.6 to -8.9 mV over the
corners), which moves every signal code up by about 23. RST_B is not used by
the pixel.

Between resets the floating gate leaks through the reset switch's drain
junction, and falls by 5.0 uV/us at ff and 70 C, 0.07 uV/us at tt and 0.02
uV/us at ss (pixel bench, schematic). A pixel must therefore be reset at least
every 42 conversions at ff and 70 C to stay within 0.5 LSB (every 32 with a
power-of-two period), and every 2.7 ms at tt.

Electrical characteristics
--------------------------

Figures of the sign-off run of commit a2860c6 (``.ci/run`` on a clean clone),
at tt (1.8 V, 27 C), ss (1.71 V, 0 C) and ff (1.89 V, 70 C). Where one
corner is given, the limit is judged there. The offset is drawn with
mismatch at every corner, the other mismatch figures at tt. Rows not met are
listed with their causes in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Transfer, nine codes from their best-fit line (LSB)
     - at most 1.5 at tt, 2 at each corner
     - 0.82
     - 4.67
     - 0.49
     - extracted core, not met at ss
   * - Front-end linearity, held current from its best-fit line (% of span)
     - at most 0.5
     - 0.39
     - 0.58
     - 0.31
     - extracted core, not met at ss
   * - Codes at pH 2, 7 and 12
     - no clipped code
     - 42, 150, 255
     - 40, 152, 255
     - 49, 146, 243
     - extracted core, not met at tt and ss
   * - Offset with mismatch, sigma of 16 samples (LSB)
     - at most 1
     - 0.81
     - 0.71
     - 0.90
     - extracted core
   * - Wake-up, PD release to a settled code (us)
     - at most 3
     - 2.86
     - 2.86
     - none
     - extracted core, logic as kit cells, not met at ff
   * - Power at 1 MS/s (mW)
     - at most 0.75 at tt
     - 0.327
     - 0.261
     - 0.433
     - extracted core, logic as kit cells
   * - Power-down current (nA)
     - at most 1000 at ff
     - 110
     - 91
     - 288
     - extracted core, logic as kit cells
   * - Least phase margin of the feedback loops (degrees)
     - at least 45
     - 52.7
     - 54.5
     - 51.6
     - extracted core
   * - Model codes against transistor codes, nine inputs (LSB)
     - at most 1
     - 1
     - 2
     - 0
     - model against extracted core, not met at ss
   * - Model DNL, nominal devices (LSB)
     - at most 0.25 (project row)
     - 0.031
     - 0.031
     - 0
     - model
   * - Model DNL with DAC unit mismatch, 4 samples (LSB)
     - at most 0.7 (stretch)
     - 0.19 to 0.41
     - 
     - 
     - model
   * - Model INL, nominal devices, and with mismatch (LSB)
     - none
     - 0.13; 0.50 to 1.05
     - 0.34
     - 0
     - model
   * - Model SNDR, sine 0.5 dB under full scale (dB)
     - none
     - 49.3; 46.0 to 48.5
     - 48.8
     - 49.4
     - model
   * - Gate-referred noise, 1 kHz to 500 kHz (mV rms)
     - at most 0.3 (stretch)
     - 0.20
     - 0.17
     - 0.26
     - extracted core, .noise plus kT/C estimate
   * - Floating-gate drift over 127 conversions (LSB)
     - at most 0.5 (project row)
     - 0.023
     - 0.0075
     - 1.51
     - schematic pixel, not met at ff
   * - Reset pedestal at either end of the window (mV)
     - at most 3 (project row)
     - 8.18
     - 8.85
     - 7.64
     - schematic pixel, not met

The logic of the conversion, rtl/sar_ctrl.sv, passes its self-checking bench
around the model (573 checks, no failure) and its Icarus reset test (no
unknown output on the RTL or on the synthesized netlist). Through the stock
OpenROAD flow on sky130hd it routes with no violation, with a worst setup
slack of 0.294 ns (slow) and a worst hold slack of 0.084 ns (fast) at a 5%
derate.

.. image:: model_linearity.png

DNL and INL of the model over all 256 codes, with the DAC bit currents, sink
and mirror of four mismatch samples at tt (model_dnl bench, figures from the
model, sign-off run of a2860c6, made by ``python3 -m hakion.plots``).

Run log
-------

Figures of the sign-off run of commit a2860c6 (``.ci/run`` on a clean clone).
The core is simulated as its Magic extraction, every other block on its
schematic, and the wake bench runs the logic as kit cells at transistor level.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - transfer: fit_error_lsb
     - 0.82
     - 4.67
     - 0.49
   * - transfer: hold_fit_error_pct
     - 0.39
     - 0.58
     - 0.31
   * - transfer: code slope (codes a pH)
     - 21.3
     - 21.7
     - 19.4
   * - transfer: codes at pH 2, 7 and 12
     - 42, 150, 255
     - 40, 152, 255
     - 49, 146, 243
   * - transfer: reset pedestal (mV)
     - -8.17
     - -8.84
     - -7.63
   * - loops: conveyor UGB (MHz) and margin (degrees), lowest pixel current
     - 8.4, 78.2
     - 6.6, 74.8
     - 10.7, 78.1
   * - loops: auto-zero UGB (MHz) and margin (degrees), reference gate at VRST
     - 3.9, 52.7
     - 3.8, 54.5
     - 4.0, 51.6
   * - loops: DAC reference loop UGB (MHz) and margin (degrees)
     - 0.98, 71.1
     - 0.96, 60.4
     - 0.89, 69.2
   * - loops: bus error (mV)
     - 0.20
     - 0.19
     - 0.36
   * - comparator: threshold (nA), rest level (V)
     - 5.2, 0.879
     - 5.7, 0.881
     - 73.6, 0.890
   * - comparator: C range (V)
     - 0.66 to 1.05
     - 0.62 to 1.07
     - 0.70 to 1.03
   * - comparator: DAC error 30 ns after a step (LSB)
     - 0.34
     - 0.19
     - 0.25
   * - comparator: supply (uA)
     - 29.6
     - 22.9
     - 40.9
   * - bias: fast path settled (us), DAC unit move over the conversion (%)
     - 0.43, 0.08
     - 0.41, 0.09
     - 0.40, 0.01
   * - memory: droop over a conversion (LSB), removal in one window
     - 0.030, 0.98
     - 0.054, 0.87
     - 0.0027, 1.04
   * - reset: worst pedestal at either end of the window (mV)
     - 8.18
     - 8.85
     - 7.64
   * - pixel: drift over 127 conversions (LSB)
     - 0.023
     - 0.0075
     - 1.51
   * - frontend: mirror curvature (%), held current over C's swing (%)
     - 0.028, 0.08
     - 0.077, 0.22
     - 0.004, 0.03
   * - noise: gate-referred (mV rms, estimate), hold's kT/C (mV)
     - 0.20, 0.098
     - 0.17, 0.087
     - 0.26, 0.121
   * - core_stress: bus error and transconductor offset with the drawn stress (mV)
     - 0.38, 0.24
     - 0.37, 0.23
     - 0.56, 0.46
   * - wake: codes after release in 5.6 us
     - 222, 222, 222
     - 223, 224, 224
     - 214, 127, 214
   * - wake: wake-up time (us)
     - 2.86
     - 2.86
     - none
   * - wake: power (mW)
     - 0.327
     - 0.261
     - 0.433
   * - wake: power-down current (nA)
     - 110
     - 91
     - 288

The offset bench gives 0.81, 0.71 and 0.90 LSB sigma over 16 samples at tt, ss
and ff for the conversion that follows a full-scale input, and at tt its two
conversions agree within 0.5 LSB in 15 of the 16 samples (0.89 LSB in the
other). The offset_terms bench gives the memory transconductor's input offset
as 1.94 mV sigma and the hold's pedestal as 0.138 LSB sigma over 16 samples at
tt. The sign-off run of 3fbab41, whose drawing differs only by 0.16 um in the
switch ring but extracts the core's devices in another order and so draws other
mismatch, gave 0.70, 0.63 and 0.79 LSB. The clamp reads 7.1, 5.6 and 8.1 uS at
tt, ss and ff. The gain from the bus to the held current spreads by 1.30% sigma
over 16 samples (front-end bench). The noise figure is an estimate from .noise
of the front end in its sampling state plus the kT/C of the storage and hold
capacitances, since ngspice has no periodic noise analysis. The memory droop
row is judged at ff, 1.89 V and 70 C, where leakage is worst; tt and ss are
printed.

Each ngspice run is one thread. Time of each run in the sign-off run of
a2860c6, from the first file that signoff wrote into the run's folder to the
last log, on 8 cores with the runs sharing them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - wake
     - 3 corners
     - 555 to 601
     - 1718
   * - offset
     - 16 samples at each corner
     - 76 to 151
     - 4973
   * - model
     - 3 corners, each with its own transfer
     - 292 to 328
     - 919
   * - transfer
     - 3 corners
     - 260 to 286
     - 830
   * - flow
     - once, two threads
     - 100 (wall)
     - 100 (wall)
   * - offset_terms
     - 3 corners and 16 samples
     - 4 to 6
     - 93
   * - comparator
     - 3 corners
     - 25 to 29
     - 80
   * - memory
     - 3 corners
     - 23 to 26
     - 74
   * - core_stress
     - 3 corners
     - 10 to 28
     - 57
   * - model_dnl
     - 3 corners and 4 samples
     - 6 to 8
     - 46
   * - reset
     - 3 corners
     - 13 to 16
     - 44
   * - frontend
     - 3 corners and 16 samples
     - 1 to 4
     - 42
   * - noise
     - 3 corners
     - 11 to 13
     - 36
   * - bias
     - 3 corners
     - 11
     - 32
   * - loops
     - 3 corners
     - 4 to 5
     - 13
   * - pixel
     - 3 corners
     - 1 to 2
     - 5
   * - logic
     - once
     - 1
     - 1

Build, tests and both sign-off runs took 1379 s of wall time, and the
simulations about 151 CPU-minutes. The offset bench takes the most time in all,
with 48 runs, and the wake runs are the longest single runs, since the
logic runs there as kit cells at transistor level under Gear at trtol=2.

Plots, each made by ``python3 -m hakion.plots`` from the bench tables of the
sign-off run of a2860c6 unless named otherwise:

.. image:: transfer_corners.png

The transfer at tt, ss and ff, and each code's distance from its corner's
best-fit line (transfer bench, extracted core).

.. image:: transfer_tt.png

Codes and held current against pH at tt (transfer bench, extracted core).

.. image:: wake.png

Codes strobed after PD release at each corner, with the 3 us limit (wake
bench, extracted core, logic as kit cells at transistor level).

.. image:: core_layout.png

The drawn core, 157.5 x 32.4 um (5104 um2), made by layout/picture.py from
the drawing of a2860c6: the conveyor's and the memory's matched groups each
common-centroid on one diffusion with end dummies in rings of their own, the
compensation capacitor on the left and the storage capacitor on the right. doc/tables_gmid.png holds the
gm/ID and fT tables at tt (made by hakion.tables).
