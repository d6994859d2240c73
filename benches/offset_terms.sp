* hakion offset terms: the memory transconductor's input offset, the weak clamp and the hold's switch pedestal

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* The held gate floats once TRACK falls, and the default gmin of 1e-12 S across each of its
* junctions would leak into it.
.option gmin=1e-15 method=gear

.include top/row.spice
.param vrst=0.3
.param tclk=83.3333n

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* second half of cycle 1: reference selected, loop closed on the weak clamp, hold
* transparent, DAC at 128
VPD PD 0 0
VPDB PD_B 0 {vdd}
VAZ AZ 0 {vdd}
VAZB AZ_B 0 0
VRS RSTC 0 0
VRSB RSTC_B 0 {vdd}
VPR PRESET 0 0
VPRB PRESET_B 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
VRST VRST 0 {vrst}

XROW VDD VSS BUS VRST VSS VDD VDD VSS VRST VSS row
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC C LO HI bias
XCORE VDD VSS BUS VD M C VREST AZ AZ_B NB PB NC PD PD_B LO core
XMIR VDD VSS M H NB NC mirror
XHOLD VDD VSS H HOLDOUT TRACK TRACK_B PC PD_B hold
VHOLD HOLDOUT C 0
XDAC VDD VSS C VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
XCMP VDD VSS C RSTC RSTC_B OUT VREST PB PD PD_B PRESET PRESET_B AZ AZ_B comparator
CWC C VSS 15f
CWM M VSS 30f
CWH H VSS 10f

* TRACK through the channel's own drivers, falling at 20 ns
VTRACK TRACKS 0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
RTRACK TRACKS TRACK_L 100
XTR1 TRACK_L VSS VSS VDD VDD TRACK sky130_fd_sc_hd__buf_1
XTR2 TRACK VSS VSS VDD VDD TRACK_B sky130_fd_sc_hd__inv_1

* a second comparator with C driven from the bench, for the clamp's conductance
XCLAMPTEST VDD VSS CTEST RSTC RSTC_B OUTTEST VRESTTEST PB PD PD_B PRESET PRESET_B AZ AZ_B comparator
VCTEST CTEST 0 0.9

.control
set num_threads=1

* In cycle 1 the transconductor's output current settles to zero, so C less VREST at the
* operating point is its input offset.
op
let tc_offset_mv = 1000 * (v(c) - v(vrest))
echo "tc_offset_mv = $&tc_offset_mv"
set tc_offset = $&tc_offset_mv

* clamp conductance between C and VREST, parked first stage included
dc VCTEST 0.85 0.95 0.1
let clamp_us = 1e6 * (i(vctest)[0] - i(vctest)[1]) / ((v(ctest)[1] - v(vresttest)[1]) - (v(ctest)[0] - v(vresttest)[0]))
echo "clamp_us = $&clamp_us"
let clamp_share_lsb = clamp_us * $tc_offset / 28.125
echo "clamp_share_lsb = $&clamp_share_lsb"

* hold pedestal: held current into C before and after TRACK falls
save i(vhold)
tran 0.05n 60n
meas tran before avg i(vhold) from=12n to=19n
meas tran after avg i(vhold) from=45n to=60n
let hold_pedestal_lsb = (after - before) / 28.125n
echo "hold_pedestal_lsb = $&hold_pedestal_lsb"
.endc
.end
