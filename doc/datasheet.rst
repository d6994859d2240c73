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
logic reads the comparator at the next rising edge.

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
     - 128, C held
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
     - holds
     - CODE loads, VALID high, DAC 128

After PD falls, the logic waits two clock edges in its synchronizer and then
holds the cycle-1 state (reference selected, loop closed) for 13 cycles, so
that the bias and the auto-zero loop settle before the first conversion. The
first VALID comes about 1.98 us after PD falls at 12 MHz, and a new code
every 1 us after that. With PD high the bias is off, both selects are open,
CODE and VALID are low and the clock is gated off at the logic's input.

The pixel's reset switch is driven by the chip. RST must fall while SELSIG_B
is low, at least one cycle from either edge of that window, with the channel
running; a release while the signal pixel is deselected lets its drain's
return to the bus couple onto the floating gate.

Run log
-------

RUN_LOG
