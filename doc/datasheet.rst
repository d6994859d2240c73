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
logic reads the comparator at the next rising edge. The comparator's second
stage has a bias line of its own, so its output step does not move the first
stage's current while the decision waits for that edge. In cycle 1 the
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

Figures of the sign-off run of commit 62c9076 (``.ci/run`` on a clean clone),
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
     - 4.82
     - 0.49
     - extracted core, not met at ss
   * - Front-end linearity, held current from its best-fit line (% of span)
     - at most 0.5
     - 0.39
     - 0.55
     - 0.30
     - extracted core, not met at ss
   * - Codes at pH 2, 7 and 12
     - no clipped code
     - 42, 150, 255
     - 39, 152, 255
     - 49, 146, 243
     - extracted core, not met at tt and ss
   * - Offset with mismatch, code at zero input less 128, sigma of 16 samples (LSB)
     - at most 1
     - 0.77
     - 0.70
     - 0.81
     - extracted core
   * - Wake-up, PD release to a settled code (us)
     - at most 3
     - 2.86
     - 2.86
     - 2.86
     - extracted core, logic as kit cells
   * - Power at 1 MS/s (mW)
     - at most 0.75 at tt
     - 0.331
     - 0.264
     - 0.438
     - extracted core, logic as kit cells
   * - Power-down current (nA)
     - at most 1000 at ff
     - 112
     - 87
     - 281
     - extracted core, logic as kit cells
   * - Least phase margin of the feedback loops (degrees)
     - at least 45
     - 53.5
     - 55.2
     - 52.8
     - extracted core
   * - Model codes against transistor codes, nine inputs (LSB)
     - at most 1
     - 0
     - 1
     - 1
     - model against extracted core
   * - Model DNL, nominal devices (LSB)
     - at most 0.25 (project row)
     - 0.031
     - 0.031
     - 0
     - model
   * - Model DNL with DAC unit mismatch, 4 samples (LSB)
     - at most 0.7 (stretch)
     - 0.19 to 0.31
     - 
     - 
     - model
   * - Model INL, nominal devices, and with mismatch (LSB)
     - none
     - 0.13; 0.16 to 0.47
     - 0.34
     - 0
     - model
   * - Model SNDR, sine 0.5 dB under full scale (dB)
     - none
     - 49.3; 48.4 to 49.2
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
model, sign-off run of 62c9076, made by ``python3 -m hakion.plots``).

Run log
-------

Figures of the sign-off run of commit 62c9076 (``.ci/run`` on a clean clone).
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
     - 4.82
     - 0.49
   * - transfer: hold_fit_error_pct
     - 0.39
     - 0.55
     - 0.30
   * - transfer: code slope (codes a pH)
     - 21.3
     - 21.8
     - 19.4
   * - transfer: codes at pH 2, 7 and 12
     - 42, 150, 255
     - 39, 152, 255
     - 49, 146, 243
   * - transfer: reset pedestal (mV)
     - -8.17
     - -8.84
     - -7.63
   * - loops: conveyor UGB (MHz) and margin (degrees), lowest pixel current
     - 8.4, 78.1
     - 6.6, 74.7
     - 10.6, 78.0
   * - loops: auto-zero UGB (MHz) and margin (degrees), reference gate at VRST
     - 4.2, 53.5
     - 4.2, 55.2
     - 4.2, 52.8
   * - loops: DAC reference loop UGB (MHz) and margin (degrees)
     - 0.98, 71.1
     - 0.96, 60.4
     - 0.89, 69.2
   * - loops: bus error (mV)
     - 0.20
     - 0.19
     - 0.36
   * - comparator: threshold (nA), rest level (V)
     - 1.9, 0.879
     - 2.5, 0.881
     - 0.8, 0.890
   * - comparator: C range (V)
     - 0.66 to 1.05
     - 0.62 to 1.07
     - 0.70 to 1.03
   * - comparator: DAC error 30 ns after a step (LSB)
     - 0.16
     - 0.17
     - 0.11
   * - comparator: supply (uA)
     - 31.9
     - 24.8
     - 44.1
   * - bias: fast path settled (us), DAC unit move over the conversion (%)
     - 0.43, 0.08
     - 0.41, 0.09
     - 0.40, 0.01
   * - memory: droop over a conversion (LSB), removal in one window
     - 0.041, 0.98
     - 0.069, 0.91
     - 0.0070, 0.96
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
     - 214, 214, 214
   * - wake: wake-up time (us)
     - 2.86
     - 2.86
     - 2.86
   * - wake: power (mW)
     - 0.331
     - 0.264
     - 0.438
   * - wake: power-down current (nA)
     - 112
     - 87
     - 281

The offset bench gives 0.77, 0.70 and 0.81 LSB sigma over 16 samples at tt, ss
and ff for the code at zero input less 128, in the conversion that follows a
full-scale input; the held current less the DAC at 128 and the sink spreads
0.58, 0.53 and 0.66 LSB sigma there, and the codes add their own step. At tt
the two read conversions agree within 0.43 LSB in every sample. The
offset_terms bench gives the memory transconductor's input offset as 1.94 mV
sigma and the hold's pedestal as 0.140 LSB sigma over 16 samples at tt. The
clamp reads 5.2, 4.3 and 6.0 uS at tt, ss and ff. The gain from the bus to the
held current spreads by 1.30% sigma over 16 samples (front-end bench). The
noise figure is an estimate from .noise of the front end in its sampling state
plus the kT/C of the storage and hold capacitances, since ngspice has no
periodic noise analysis. The memory droop row is judged at ff, 1.89 V and 70 C, where leakage is worst; tt and ss are
printed.

Each ngspice run is one thread. Time of each run in the sign-off run of
62c9076, from the first file that signoff wrote into the run's folder to the
last log, on 8 cores with the runs sharing them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - offset
     - 16 samples at each corner
     - 93 to 132
     - 5497
   * - wake
     - 3 corners
     - 745 to 784
     - 2300
   * - model
     - 3 corners, each with its own transfer
     - 352 to 369
     - 1085
   * - transfer
     - 3 corners
     - 294 to 315
     - 911
   * - flow
     - once, two threads
     - 115 (wall)
     - 115 (wall)
   * - offset_terms
     - 3 corners and 16 samples
     - 5 to 7
     - 110
   * - comparator
     - 3 corners
     - 30 to 35
     - 98
   * - memory
     - 3 corners
     - 31 to 34
     - 95
   * - core_stress
     - 3 corners
     - 15 to 37
     - 72
   * - model_dnl
     - 3 corners and 4 samples
     - 7 to 9
     - 60
   * - reset
     - 3 corners
     - 15 to 19
     - 50
   * - frontend
     - 3 corners and 16 samples
     - 1 to 4
     - 44
   * - bias
     - 3 corners
     - 12 to 15
     - 41
   * - noise
     - 3 corners
     - 11 to 15
     - 39
   * - loops
     - 3 corners
     - 5 to 6
     - 16
   * - pixel
     - 3 corners
     - 1 to 2
     - 4
   * - logic
     - once
     - 1
     - 1

Build, tests and both sign-off runs took 1626 s of wall time, and the
simulations about 176 CPU-minutes. The offset bench takes the most time in all,
with 48 runs, and the wake runs are the longest single runs, since the
logic runs there as kit cells at transistor level under Gear at trtol=1.

Plots, each made by ``python3 -m hakion.plots`` from the bench tables of the
sign-off run of 62c9076 unless named otherwise:

.. image:: transfer_corners.png

The transfer at tt, ss and ff, and each code's distance from its corner's
best-fit line (transfer bench, extracted core).

.. image:: transfer_tt.png

Codes and held current against pH at tt (transfer bench, extracted core).

.. image:: wake.png

Codes strobed after PD release at each corner, with the 3 us limit (wake
bench, extracted core, logic as kit cells at transistor level).

.. image:: core_layout.png

The drawn core, 163.1 x 38.0 um (6199 um2), made by layout/picture.py from
the drawing of 62c9076: the conveyor's and the memory's matched groups each
common-centroid on one diffusion with end dummies in rings of their own, the
compensation capacitor on the left and the storage capacitor on the right. doc/tables_gmid.png holds the
gm/ID and fT tables at tt (made by hakion.tables).
