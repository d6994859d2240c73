* hakion memory: storage droop over one conversion, and the share of an error removed in one cycle-1 window

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring in the probe current. The storage gate
* floats once AZ falls, and the default gmin of 1e-12 S across each of its junctions would
* leak into it.
.option method=gear gmin=1e-15

.include top/row.spice
.include top/channel.spice
.param vrst=0.3
.param tclk=83.3333n
.param ierr=10n

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* Reference pixel selected throughout and the hold transparent, so the current at C follows
* the memory alone. The run starts in the second half of cycle 1 (loop closed on the weak
* clamp), opens the loop at 10 ns and holds C in reset for one conversion (droop), then adds
* an error current at the bus and runs one cycle-1 window at 1.2 us (removal).
XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP START_L PRESET_L channel
XROW VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FGSIG SOL row

* logic levels through 100 Ohm with 0.2 ns edges
VAZ AZS 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 1.2u 0 1.2002u {vdd}
+ {1.2u+tclk} {vdd} {1.2002u+tclk} 0)
RAZ AZS AZ_L 100
VRS RSS 0 PWL(0 0 10n 0 10.2n {vdd} 1.2u {vdd} 1.2002u 0
+ {1.2u+tclk} 0 {1.2002u+tclk} {vdd})
RRS RSS RSTC_L 100
VPR PRS 0 PWL(0 0 1.2u 0 1.2002u {vdd} {1.2u+tclk/2} {vdd} {1.2002u+tclk/2} 0)
RPR PRS PRESET_L 100
VPD PD 0 0
VSTART START_L 0 0
VSELREF SEL_REF 0 {vdd}
VSELSIG SEL_SIG 0 0
VTRACK TRACK_L 0 {vdd}
VD7 DAC7 0 {vdd}
VD6 DAC6 0 0
VD5 DAC5 0 0
VD4 DAC4 0 0
VD3 DAC3 0 0
VD2 DAC2 0 0
VD1 DAC1 0 0
VD0 DAC0 0 0
CCOMP COMP 0 5f

* error current into the bus from 1.1 us on, four times that at C
IERR VSS BUS PWL(0 0 1.1u 0 1.101u {ierr})

* pixel levels
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 {vdd}
VRSTB RST_B 0 0
VSOL SOL 0 0

.control
set num_threads=1
save v.xchan.vhold#branch
tran 0.2n 1.4u

* droop over twelve cycles, with the loop open and C in reset
meas tran start avg v.xchan.vhold#branch from=30n to=40n
meas tran finish avg v.xchan.vhold#branch from={30n+1u} to={40n+1u}
let droop_lsb = abs(finish - start) / 28.1n
echo "droop_lsb = $&droop_lsb"

* error removed by one cycle-1 window, with C in reset before and after it
meas tran clean avg v.xchan.vhold#branch from=1.06u to=1.09u
meas tran before avg v.xchan.vhold#branch from=1.16u to=1.19u
meas tran after avg v.xchan.vhold#branch from=1.32u to=1.35u
let removal = (before - after) / (before - clean)
echo "removal = $&removal"
.endc
.end
