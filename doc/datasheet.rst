hakion datasheet
================

hakion reads one row of a triode-biased ISFET array and converts the selected
pixel's current, relative to a shielded reference pixel, into an 8-bit code
at 1 MS/s. Each conversion takes twelve cycles of the 12 MHz clock. The macro
is a SKY130 hard macro with one 1.8 V supply.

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
130 kOhm clamp to the replica level VREST, against which the memory's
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
     - 128, C preset to VREST for about 4 ns, then on the weak clamp alone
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
is precharged from replicas and the storage device is diode-connected with the
reference pixel selected, which brings the storage gate near its level after a
long power-down. The logic then holds the cycle-1 state (reference selected,
loop closed) for 15 cycles while the bias and the auto-zero loop settle. The
first code is loaded 35 clock edges after release, 2.92 us at the latest
clock phase, and a new code follows every 1 us. With PD high the bias is off,
both selects are open, CODE and VALID are low and the clock is gated off at
the logic's input.

The pixel's reset switch is driven by the chip. RST must fall while SELSIG_B
is low (cycles 2 to 11), with its whole edge inside that window and the
channel running. A release while the signal pixel is deselected lets its
drain's return to the bus couple onto the floating gate. The reset bench
releases RST with a 300 ns edge that ends 5 ns before the window closes, and
one that starts 5 ns after it opens, and reads the gate's pedestal while the
pixel is selected.

Run log
-------

Figures of the CI run of commit 921327e (``.ci/run``), all on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss
     - ff
   * - transfer: fit_error_lsb
     - 1.24
     - 1.80
     - 0.84
   * - transfer: hold_fit_error_pct
     - 0.67
     - 0.76
     - 0.55
   * - transfer: code slope (codes a pH)
     - 20.1
     - 21.0
     - 18.1
   * - transfer: reset pedestal (mV)
     - -0.26
     - -0.07
     - -0.44
   * - loops: conveyor UGB (MHz) and margin (degrees)
     - 8.6, 78.8
     - 7.9, 76.9
     - 8.7, 76.1
   * - loops: auto-zero UGB (MHz) and margin (degrees)
     - 3.8, 76.8
     - 2.9, 80.0
     - 3.7, 76.3
   * - loops: bus error (mV)
     - 0.20
     - 0.18
     - 0.29
   * - comparator: threshold (nA), rest level (V)
     - 6.3, 0.879
     - 6.3, 0.898
     - 0.8, 0.861
   * - comparator: C range (V)
     - 0.66 to 1.06
     - 0.62 to 1.09
     - 0.65 to 1.00
   * - comparator: DAC error 30 ns after a step (LSB)
     - 0.40
     - 0.17
     - 0.28
   * - comparator: supply (uA)
     - 29.6
     - 27.8
     - 32.3
   * - noise: gate-referred (mV rms, estimate)
     - 0.30
     - 0.27
     - 0.45
   * - wake: power (mW)
     - 0.340
     - 0.274
     - 0.276
   * - wake: power-down current (nA)
     - 75
     - 388
     - 146

The offset bench gives 26.8 LSB sigma over 16 samples at tt. The wake bench's
codes had not settled 4.19 us after PD release at any corner (see
signoff/pending). The noise figure is an estimate from .noise of the front end
in its sampling state plus the kT/C of the storage and hold capacitances,
since ngspice has no periodic noise analysis.

Each ngspice run is one thread. Time of each run in the same CI run (8 cores,
runs in parallel, so each is close to its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Seconds in all
   * - transfer
     - 3 corners
     - 786 to 843
     - 2435
   * - offset
     - 16 samples at tt
     - 126 to 157
     - 2201
   * - wake
     - 3 corners
     - 915 to 960
     - 2820
   * - comparator
     - 3 corners
     - 225 to 290
     - 772
   * - loops
     - 3 corners
     - 19 to 26
     - 64
   * - noise
     - 3 corners
     - 20 to 33
     - 73
   * - planted fault (loops again)
     - 3 corners
     - about 20
     - about 60

The whole CI run took 24 minutes of wall time and 140 CPU-minutes, within the
180 CPU-minutes that the plan allows.

Plots: doc/transfer_tt.png (codes and held current against pH at tt, made by
hakion.plots from the transfer bench's table) and doc/tables_gmid.png (gm/ID
and fT at tt, made by hakion.tables).
