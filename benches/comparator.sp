comparator: +-14 nA after a -3.6 uA trial, threshold and rest level

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param inet=14n
.param iclamp=0

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDC VDDC 0 {vdd}

* bias, p unit diode and PMOS cascode level from 1 uA bench currents
IBP PB VSS 1u
XBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
IBPC PC VSS 1u
XRPC PCD PC VSS sky130_fd_pr__res_high_po w=0.35 l=300
XBPC PCD PCD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* RSTC, 12 MHz clock shape through a buffer, RSTC_B from an inverter after it
* The first cycle stays in reset.
VRS RS 0 PWL(0 {vdd} 124.5n {vdd} 125.5n 0 166.2n 0 167.2n {vdd} 207.8n {vdd} 208.8n 0 249.5n 0 250.5n {vdd})
XRS1 RS VSS VSS VDD VDD RSTC sky130_fd_sc_hd__buf_1
XRS2 RSTC VSS VSS VDD VDD RSTC_B sky130_fd_sc_hd__inv_1
VPD PD 0 0
VPDB PD_B 0 {vdd}

XDUT VDDC VSS C RSTC RSTC_B OUT VREST PB PD PD_B comparator

* load on OUT, one kit inverter as the logic's input
XLOAD OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__inv_1

* hold, transparent at 3.6 uA
IH H VSS 3.6u
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
XHOLD VDD VSS H HC TRACK TRACK_B PC VDD hold
VHOLD HC C 0

* DAC-like sink of 3.6 uA, wide-swing cascode from a bench reference
IDR VDD DG 3.6u
VDC DCG 0 0.85
XDRC DG DCG DRS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDR DRS DG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
VDAC C DC 0
XDOC DC DCG DOS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XDO DOS DG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* wire estimate on C
CW C VSS 30f

* trial current out of C: -3.6 uA in the second cycle, then inet into C
ITR C VSS PWL(0 0 83.3n 0 84.3n 3.6u 166.2n 3.6u 167.2n {-inet})

* clamp probe, zero in every transient
ICL C VSS {iclamp}

.control
set num_threads=1
save v(out) v(c) v(vdd) i(vddc) v(vrest) i(vhold) i(vdac)

* rest level, clamp conductance and replica offset, in reset
* The hold and the DAC-like sink differ by their own mismatch, so the
* net current into C is taken from their probes.
op
let net_rest = i(vhold) - i(vdac)
let c_rest = v(c)
let vrest_level = v(vrest)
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

* net +14 nA and -14 nA into C after the full-scale trial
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
