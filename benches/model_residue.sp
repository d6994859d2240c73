* hakion model parameters: auto-zero residue at C and the sampled gain, the reference pixel read in both cycles

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring in the DAC's and the hold's currents
* into C. KLU, the sparse solver, as in the channel benches.
.option klu method=gear

* The storage gate and the held gate float once their switches open. The default gmin of
* 1e-12 S across each junction would leak picoamperes into them.
.option gmin=1e-15

.include top/row.spice
.include top/channel.spice
.param vrst=0.3
.param tclk=83.3333n
.param t0=10n
.param delta=0

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP START_L PRESET_L channel
CCOMP COMP 0 5f

* the reference pixel answers both selects, the signal pixel stays off
XBOTH SELREF_B SELSIG_B VSS VSS VDD VDD SELBOTH_B sky130_fd_sc_hd__and2_1
XROW VDD VSS BUS VRST RST RST_B VDD SELBOTH_B FGSIG SOL row

* bench current into the bus from cycle 2 on, a signal that differs from the reference by delta
IDELTA VSS BUS PWL(0 0 {t0+2*tclk} 0 {t0+2*tclk+1n} {delta})

* pixel levels
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 {vdd}
VRSTB RST_B 0 0
VSOL SOL 0 0

* The run starts in the second half of cycle 1 with the loop closed on the weak clamp,
* so the operating point holds the storage gate at the loop's own level. At t0 the
* sequence goes to cycle 12 and then runs one whole auto-zero cycle with its preset,
* cycles 2 and 3 with the hold transparent, and the first SAR cycle with C in reset.
* Logic levels come through 100 Ohm with 0.2 ns edges.
VAZ AZS 0 PWL(0 {vdd} {t0} {vdd} {t0+0.2n} 0 {t0+tclk} 0 {t0+tclk+0.2n} {vdd}
+ {t0+2*tclk} {vdd} {t0+2*tclk+0.2n} 0)
RAZ AZS AZ_L 100
VPR PRS 0 PWL(0 0 {t0+tclk} 0 {t0+tclk+0.2n} {vdd} {t0+1.5*tclk} {vdd} {t0+1.5*tclk+0.2n} 0)
RPR PRS PRESET_L 100
VRS RSS 0 PWL(0 0 {t0} 0 {t0+0.2n} {vdd} {t0+tclk} {vdd} {t0+tclk+0.2n} 0
+ {t0+2*tclk} 0 {t0+2*tclk+0.2n} {vdd})
RRS RSS RSTC_L 100
VSR SRS 0 PWL(0 {vdd} {t0+2*tclk} {vdd} {t0+2*tclk+0.2n} 0)
RSR SRS SEL_REF 100
VSG SGS 0 PWL(0 0 {t0+2*tclk} 0 {t0+2*tclk+0.2n} {vdd})
RSG SGS SEL_SIG 100
VTR TRS 0 PWL(0 {vdd} {t0+4*tclk} {vdd} {t0+4*tclk+0.2n} 0)
RTR TRS TRACK_L 100
VPD PD 0 0
VSTART START_L 0 0
VD7 DAC7 0 {vdd}
VD6 DAC6 0 0
VD5 DAC5 0 0
VD4 DAC4 0 0
VD3 DAC3 0 0
VD2 DAC2 0 0
VD1 DAC1 0 0
VD0 DAC0 0 0

.control
set num_threads=1
save v.xchan.vhold#branch v.xchan.vdacp#branch v.xchan.vsink#branch
tran 0.2n 388.333n

* held current less DAC 128 and the sink, read with C in reset after the hold opened
* (t0 plus four cycles is 343.333 ns)
meas tran held avg v.xchan.vhold#branch from=348.333n to=383.333n
meas tran dac avg v.xchan.vdacp#branch from=348.333n to=383.333n
meas tran sink avg v.xchan.vsink#branch from=348.333n to=383.333n
let residue = (held - dac - sink)*1e9
echo "residue_na = $&residue"
let held_ua = held*1e6
echo "held_ua = $&held_ua"

* held current with the signal delta under and over the reference
set step = 0.7u
let step_ua = $step*1e6
echo "step_ua = $&step_ua"
alterparam delta = -$step
reset
tran 0.2n 388.333n
meas tran held avg v.xchan.vhold#branch from=348.333n to=383.333n
let held_low = held*1e6
echo "held_low_ua = $&held_low"
alterparam delta = $step
reset
tran 0.2n 388.333n
meas tran held avg v.xchan.vhold#branch from=348.333n to=383.333n
let held_high = held*1e6
echo "held_high_ua = $&held_high"
.endc
.end
