* drawn core: conveyor and auto-zero memory
.include conveyor.spice
.include memory.spice

.subckt core VDD VSS BUS VD M C VREST AZ AZ_B NB PB NC PD PD_B START
XCONVEYOR VDD VSS BUS VD M NB PB PD PD_B conveyor
XMEMORY VDD VSS M C VREST AZ AZ_B NB NC PD PD_B START memory
.ends
