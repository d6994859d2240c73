comparator: decisions after full-scale trials, rest level, swing of C and DAC settling

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* KLU, the sparse solver: half the CPU time of the default, with the same codes
.option klu

.param inet=14n
.param itrial=3.6u
.param iclamp=0
.param sar=0
.param pd=0
.param tclk=83.3333n

* Gear integration, because trapezoidal steps ring in the DAC probe current by about 1 LSB
* from step to step once C has moved.
.option method=gear

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDC VDDC 0 {vdd}

* bias with its reference current
IREF VDD IREF 0.9u
RIREF VDD IREF 1g
CIREF IREF VSS 0.1p
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC SINK VSS VDD bias
VSINK C SINK 0

* RSTC, 12 MHz clock shape through a buffer, RSTC_B from an inverter after it
* The first cycle stays in reset, and RSTC stays high in power-down as the logic holds it.
VRS RS 0 PWL(0 {vdd}
+ {1.5*tclk-0.5n} {vdd} {1.5*tclk+0.5n} {pd*vdd} {2*tclk-0.5n} {pd*vdd} {2*tclk+0.5n} {vdd}
+ {2.5*tclk-0.5n} {vdd} {2.5*tclk+0.5n} {pd*vdd} {3*tclk-0.5n} {pd*vdd} {3*tclk+0.5n} {vdd}
+ {3.5*tclk-0.5n} {vdd} {3.5*tclk+0.5n} {pd*vdd} {4*tclk-0.5n} {pd*vdd} {4*tclk+0.5n} {vdd}
+ {4.5*tclk-0.5n} {vdd} {4.5*tclk+0.5n} {pd*vdd} {5*tclk-0.5n} {pd*vdd} {5*tclk+0.5n} {vdd}
+ {5.5*tclk-0.5n} {vdd} {5.5*tclk+0.5n} {pd*vdd} {6*tclk-0.5n} {pd*vdd} {6*tclk+0.5n} {vdd}
+ {6.5*tclk-0.5n} {vdd} {6.5*tclk+0.5n} {pd*vdd} {7*tclk-0.5n} {pd*vdd} {7*tclk+0.5n} {vdd})
XRS1 RS VSS VSS VDD VDD RSTC sky130_fd_sc_hd__buf_1
XRS2 RSTC VSS VSS VDD VDD RSTC_B sky130_fd_sc_hd__inv_1
VPD PD 0 {pd*vdd}
VPDB PD_B 0 {(1-pd)*vdd}

* preset, park and clamp off: the SAR cycles
XDUT VDDC VSS C RSTC RSTC_B OUT VREST PB PD PD_B VSS VDD VSS VDD comparator

* load on OUT, the channel's buffer to the logic
XLOAD OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__buf_1

* hold, transparent at 7.2 uA: DAC 128 and the standing sink
IH H VSS 7.2u
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
XHOLD VDD VSS H HC TRACK TRACK_B PC PD_B hold
VHOLD HC C 0

* DAC at 128, or the codes 128 128 192 160 128 64 96 one a cycle when sar=1
VB7 B7 0 PWL(0 {vdd} {5*tclk} {vdd} {5*tclk+0.2n} {(1-sar)*vdd})
VB6 B6 0 PWL(0 0 {2*tclk} 0 {2*tclk+0.2n} {sar*vdd} {3*tclk} {sar*vdd} {3*tclk+0.2n} 0
+ {5*tclk} 0 {5*tclk+0.2n} {sar*vdd})
VB5 B5 0 PWL(0 0 {3*tclk} 0 {3*tclk+0.2n} {sar*vdd} {4*tclk} {sar*vdd} {4*tclk+0.2n} 0
+ {6*tclk} 0 {6*tclk+0.2n} {sar*vdd})
VB4 B4 0 0
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
XD7A B7 VSS VSS VDD VDD D7_B sky130_fd_sc_hd__inv_1
XD7B D7_B VSS VSS VDD VDD D7 sky130_fd_sc_hd__inv_1
XD6A B6 VSS VSS VDD VDD D6_B sky130_fd_sc_hd__inv_1
XD6B D6_B VSS VSS VDD VDD D6 sky130_fd_sc_hd__inv_1
XD5A B5 VSS VSS VDD VDD D5_B sky130_fd_sc_hd__inv_1
XD5B D5_B VSS VSS VDD VDD D5 sky130_fd_sc_hd__inv_1
XD4A B4 VSS VSS VDD VDD D4_B sky130_fd_sc_hd__inv_1
XD4B D4_B VSS VSS VDD VDD D4 sky130_fd_sc_hd__inv_1
XD3A B3 VSS VSS VDD VDD D3_B sky130_fd_sc_hd__inv_1
XD3B D3_B VSS VSS VDD VDD D3 sky130_fd_sc_hd__inv_1
XD2A B2 VSS VSS VDD VDD D2_B sky130_fd_sc_hd__inv_1
XD2B D2_B VSS VSS VDD VDD D2 sky130_fd_sc_hd__inv_1
XD1A B1 VSS VSS VDD VDD D1_B sky130_fd_sc_hd__inv_1
XD1B D1_B VSS VSS VDD VDD D1 sky130_fd_sc_hd__inv_1
XD0A B0 VSS VSS VDD VDD D0_B sky130_fd_sc_hd__inv_1
XD0B D0_B VSS VSS VDD VDD D0 sky130_fd_sc_hd__inv_1
VDAC C CD 0
XDAC VDD VSS CD VDUMP D7 D6 D5 D4 D3 D2 D1 D0 D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B VDACG VDACC dac

* wire estimate on C
CW C VSS 15f

* trial out of C over the second cycle, then inet into C
ITR C VSS PWL(0 0 {tclk} 0 {tclk+1n} {itrial} {2*tclk-0.5n} {itrial} {2*tclk+0.5n} {-inet})

* with sar=1, net +7 or -7 uA into C over the integrating halves before the measured steps
* Each value makes up the hold-to-DAC difference of its code (0 at 128, -1.8 uA at 192, +1.8 uA at 64).
ISW VSS C PWL(0 0
+ {1.5*tclk} 0 {1.5*tclk+0.5n} {sar*7u} {2*tclk-0.5n} {sar*7u} {2*tclk} 0
+ {2.5*tclk} 0 {2.5*tclk+0.5n} {-sar*5.2u} {3*tclk-0.5n} {-sar*5.2u} {3*tclk} 0
+ {4.5*tclk} 0 {4.5*tclk+0.5n} {-sar*7u} {5*tclk-0.5n} {-sar*7u} {5*tclk} 0
+ {5.5*tclk} 0 {5.5*tclk+0.5n} {sar*5.2u} {6*tclk-0.5n} {sar*5.2u} {6*tclk} 0)

* clamp probe, zero in every transient
ICL C VSS {iclamp}

.control
set num_threads=1
save v(out) v(c) v(vdd) i(vddc) v(vrest) i(vhold) i(vdac) i(vsink)
+ @m.xdut.xfn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xfp.msky130_fd_pr__pfet_01v8_lvt[id]

* rest level, clamp conductance and replica offset, in reset
* The hold, the DAC and the standing sink differ by their own errors, so the
* net current into C is taken from their probes.
op
let net_rest = i(vhold) - i(vdac) - i(vsink)
let clamp_leak_na = (@m.xdut.xfn.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xfp.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
print clamp_leak_na
let c_rest = v(c)
set c_rest = "$&c_rest"
set net_rest = "$&net_rest"
alterparam iclamp=100n
reset
op
let clamp_us = 100n/($c_rest - v(c))*1e6
let rest_v = $c_rest
let trip_v = $c_rest - ($net_rest)/(clamp_us*1e-6)
let vrest_minus_trip_mv = (v(vrest) - trip_v)*1e3
let clamp_lsb_per_mv = clamp_us*1e-9/28.1e-9
let net_rest_na = $net_rest*1e9
print rest_v net_rest_na clamp_us vrest_minus_trip_mv clamp_lsb_per_mv
set clamp_lsb_per_mv = "$&clamp_lsb_per_mv"
set vrest_minus_trip_mv = "$&vrest_minus_trip_mv"
alterparam iclamp=0

* net +14 nA and -14 nA into C after a -3.6 uA trial
let inet_pos = 14n - ($net_rest)
set inet_pos = "$&inet_pos"
let inet_neg = -14n - ($net_rest)
set inet_neg = "$&inet_neg"
alterparam inet = $inet_pos
reset
tran 0.05n 252n 0 0.2n
meas tran vdd_level find v(vdd) at=1n
meas tran out_pos find v(out) at=249.5n
meas tran supply_avg avg i(vddc) from=0 to=250n
let out_pos_v = out_pos
let resolve_pos = out_pos gt vdd_level/2
let supply_ua = -supply_avg*1e6
print resolve_pos out_pos_v supply_ua

alterparam inet = $inet_neg
reset
tran 0.05n 252n 0 0.2n
meas tran vdd_level find v(vdd) at=1n
meas tran out_neg find v(out) at=249.5n
let out_neg_v = out_neg
let resolve_neg = out_neg lt vdd_level/2
print resolve_neg out_neg_v

* the same after a +3.6 uA trial
alterparam itrial = -3.6u
alterparam inet = $inet_pos
reset
tran 0.05n 252n 0 0.2n
meas tran vdd_level find v(vdd) at=1n
meas tran out_pos_rise find v(out) at=249.5n
let resolve_pos_after_rise = out_pos_rise gt vdd_level/2
set resolve_pos_after_rise = "$&resolve_pos_after_rise"
alterparam inet = $inet_neg
reset
tran 0.05n 252n 0 0.2n
meas tran vdd_level find v(vdd) at=1n
meas tran out_neg_rise find v(out) at=249.5n
let resolve_neg_after_rise = out_neg_rise lt vdd_level/2
let resolve_pos_after_rise = $resolve_pos_after_rise
print resolve_pos_after_rise resolve_neg_after_rise
alterparam itrial = 3.6u

* SAR steps after C was driven by 7 uA
* Each step is read 30 ns after the code edge against the DAC's DC current at
* that code with C at rest, taken below from operating points in reset.
alterparam inet = 0
alterparam itrial = 0
alterparam sar = 1
reset
tran 0.05n 534n 0 0.2n
meas tran c_max_v max v(c) from=125.5n to=166.2n
meas tran c_min_v min v(c) from=375.5n to=416.2n
meas tran dac_192 find i(vdac) at=196.67n
meas tran dac_160 find i(vdac) at=280n
meas tran dac_64 find i(vdac) at=446.67n
meas tran dac_96 find i(vdac) at=530n
print c_min_v c_max_v
set dac_192 = "$&dac_192"
set dac_160 = "$&dac_160"
set dac_64 = "$&dac_64"
set dac_96 = "$&dac_96"
let vh = v(vdd)[0]
set vh = "$&vh"
alter @vb7[pwl] = [ 0 $vh 1 $vh ]
alter @vb6[pwl] = [ 0 $vh 1 $vh ]
alter @vb5[pwl] = [ 0 0 1 0 ]
op
let ref_192 = i(vdac)
set ref_192 = "$&ref_192"
alter @vb6[pwl] = [ 0 0 1 0 ]
alter @vb5[pwl] = [ 0 $vh 1 $vh ]
op
let ref_160 = i(vdac)
set ref_160 = "$&ref_160"
alter @vb7[pwl] = [ 0 0 1 0 ]
alter @vb6[pwl] = [ 0 $vh 1 $vh ]
alter @vb5[pwl] = [ 0 0 1 0 ]
op
let ref_64 = i(vdac)
set ref_64 = "$&ref_64"
alter @vb5[pwl] = [ 0 $vh 1 $vh ]
op
let ref_96 = i(vdac)
set ref_96 = "$&ref_96"
let error_192 = ($dac_192 - $ref_192)/28.1n
let error_160 = ($dac_160 - $ref_160)/28.1n
let error_64 = ($dac_64 - $ref_64)/28.1n
let error_96 = ($dac_96 - $ref_96)/28.1n
let errors = vector(4)
let errors[0] = abs(error_192)
let errors[1] = abs(error_160)
let errors[2] = abs(error_64)
let errors[3] = abs(error_96)
let dac_settle_error_lsb = vecmax(errors)
print error_192 error_160 error_64 error_96 dac_settle_error_lsb
alterparam sar = 0
alterparam itrial = 3.6u

* power-down supply, leakage alone
alterparam pd = 1
reset
tran 0.2n 200n 0 1n
meas tran pd_avg avg i(vddc) from=100n to=200n
let pd_supply_na = -pd_avg*1e9
print pd_supply_na
alterparam pd = 0

* threshold, bisection of the net current over ten full trials
* Ten halvings of +-280 nA leave 0.55 nA. An end value means the threshold
* lies outside the range.
let low = -280n - ($net_rest)
set low = "$&low"
let high = 280n - ($net_rest)
set high = "$&high"
set trial = 0
while $trial < 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam inet = $middle
  reset
  tran 0.05n 249.5n 0 0.2n
  let decision = v(out)[length(v(out)) - 1] gt v(vdd)[0]/2
  if decision
    set high = $middle
  else
    set low = $middle
  end
  let next = $trial + 1
  set trial = "$&next"
end
let threshold_na = (($low + $high)/2 + ($net_rest))*1e9
let threshold_lsb = threshold_na/28.1
let offset_total_lsb = ($clamp_lsb_per_mv)*($vrest_minus_trip_mv) - threshold_lsb
print threshold_na threshold_lsb offset_total_lsb
.endc
.end
