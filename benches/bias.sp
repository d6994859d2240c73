* hakion bias: every line after PD release, with the channel's blocks as its loads

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear, because trapezoidal steps leave the currents read through the probes at C
* alternating from point to point after C steps, which reads as movement of the DAC
.option method=gear

.include top/row.spice
.param tclk=83.3333n
* PD falls at 0.2 us, just after a clock edge, which is the latest phase for the logic:
* the first edge comes a whole cycle later, and START falls at the eighth.
.param trel=0.2u
.param tend={trel+8*tclk}

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* PD through the channel's drivers
VPD PDS 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0)
RPD PDS PDI 100
XPD1 PDI VSS VSS VDD VDD PD_N sky130_fd_sc_hd__inv_2
XPD2 PD_N VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_2
XPD3 PD VSS VSS VDD VDD PD_B sky130_fd_sc_hd__inv_2

* START as the logic and the channel's drivers make it: set in power-down, gated by PD
VST STS 0 PWL(0 {vdd} {tend} {vdd} {tend+0.2n} 0)
RST STS STI 100
XST1 STI PD_N VSS VSS VDD VDD START sky130_fd_sc_hd__and2_1
XST2 START VSS VSS VDD VDD START_B sky130_fd_sc_hd__inv_1

* cycle-1 state: reference selected, loop closed, hold transparent, C on the weak clamp, DAC at 128
VAZ AZ 0 {vdd}
VAZB AZ_B 0 0
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
VRS RSTC 0 0
VRSB RSTC_B 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
VVRST VRST 0 0.3

XROW VDD VSS BUS VRST VSS VDD VDD VSS VRST VSS row
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC SINKP START START_B bias
XCORE VDD VSS BUS VD M C VREST AZ AZ_B NB PB NC PD PD_B START core
XMIR VDD VSS M H NB NC mirror
XHOLD VDD VSS H C TRACK TRACK_B PC PD_B hold
XDAC VDD VSS CD VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
XCMP VDD VSS C RSTC RSTC_B OUT VREST PB PD PD_B LO HI AZ AZ_B comparator
VDACP C CD 0
VSINKP C SINKP 0
CWC C VSS 15f
CWM M VSS 20f

.control
set num_threads=1
save @m.xbias.xmsink.msky130_fd_pr__nfet_01v8[id] v(vdd) v(nb) v(pb) v(nc) v(pc) v(vd) v(vdump) v(vdacc) v(vdacg) v(iref) v(xbias.sense) vdacp#branch vsinkp#branch v(xbias.xreference.copytop) v(xbias.xreference.refcomp) v(start)
tran 1n 6u

* settled values, and how far they still drift
meas tran nb_end avg v(nb) from=5.5u to=6u
meas tran pb_end avg v(pb) from=5.5u to=6u
meas tran nc_end avg v(nc) from=5.5u to=6u
meas tran pc_end avg v(pc) from=5.5u to=6u
meas tran vd_end avg v(vd) from=5.5u to=6u
meas tran vdump_end avg v(vdump) from=5.5u to=6u
meas tran vdacc_end avg v(vdacc) from=5.5u to=6u
meas tran dac_end avg vdacp#branch from=5.5u to=6u
meas tran dac_before avg vdacp#branch from=5u to=5.5u
meas tran sink_end avg vsinkp#branch from=5.5u to=6u
meas tran sink_device_end avg @m.xbias.xmsink.msky130_fd_pr__nfet_01v8[id] from=5.5u to=6u
let trel = 0.2u
let unit_na = dac_end / 128 * 1e9
let sink_ua = sink_end * 1e6
let dac_drift_pct = 100 * abs(dac_end - dac_before) / dac_end
echo "unit_na = $&unit_na"
echo "sink_ua = $&sink_ua"
echo "dac_drift_pct = $&dac_drift_pct"

* settling: the last time a line lies outside its band, from release
* NB and PB set currents, so their band is 1 mV (2% at gm/ID 20); the cascode lines,
* VDUMP and VDACC are held to 2% of their level, VD to 0.3 mV, the sink to 2%.
* The sink's settling is read at its own device, below the cascode. At C it also carries
* the cascode's drain current from C's own slew when START releases C from the storage
* gate (about 7% for a nanosecond); that reading is printed as sink_at_c_settle_us.
let nb_settle_us = (vecmax(time * (abs(v(nb) - nb_end) gt 1m)) - trel) * 1e6
let pb_settle_us = (vecmax(time * (abs(v(pb) - pb_end) gt 1m)) - trel) * 1e6
let nc_settle_us = (vecmax(time * (abs(v(nc) - nc_end) gt 0.02 * nc_end)) - trel) * 1e6
let pc_settle_us = (vecmax(time * (abs(v(pc) - pc_end) gt 0.02 * (v(vdd) - pc_end))) - trel) * 1e6
let vdump_settle_us = (vecmax(time * (abs(v(vdump) - vdump_end) gt 0.02 * vdump_end)) - trel) * 1e6
let sink_device = @m.xbias.xmsink.msky130_fd_pr__nfet_01v8[id]
let sink_settle_us = (vecmax(time * (abs(sink_device - sink_device_end) gt 0.02 * sink_device_end)) - trel) * 1e6
let sink_at_c_settle_us = (vecmax(time * (abs(vsinkp#branch - sink_end) gt 0.02 * sink_end)) - trel) * 1e6
let vdacc_settle_us = (vecmax(time * (abs(v(vdacc) - vdacc_end) gt 0.02 * vdacc_end)) - trel) * 1e6
let vd_settle_us = (vecmax(time * (abs(v(vd) - vd_end) gt 0.3m)) - trel) * 1e6
let dac_settle_us = (vecmax(time * (abs(vdacp#branch - dac_end) gt 0.01 * dac_end)) - trel) * 1e6
echo "nb_settle_us = $&nb_settle_us"
echo "pb_settle_us = $&pb_settle_us"
echo "nc_settle_us = $&nc_settle_us"
echo "pc_settle_us = $&pc_settle_us"
echo "vdump_settle_us = $&vdump_settle_us"
echo "sink_settle_us = $&sink_settle_us"
echo "sink_at_c_settle_us = $&sink_at_c_settle_us"
echo "vdacc_settle_us = $&vdacc_settle_us"
echo "vd_settle_us = $&vd_settle_us"
echo "dac_settle_us = $&dac_settle_us"
* the fast path: the amplifiers' lines and the sink
let fast_settle_us = nb_settle_us
foreach line pb nc pc sink
  let fast_settle_us = (fast_settle_us + {$line}_settle_us + abs(fast_settle_us - {$line}_settle_us)) / 2
end
echo "fast_settle_us = $&fast_settle_us"

* from 1.9 us on: DAC unit within 1%, moving under 0.4% over the conversion that counts
* (2.0 to 2.92 us after release at this phase), sink under 0.4%, VD under 0.3 mV, others 2%
let after = time ge (trel + 1.9u)
let during = (time ge (trel + 1.9u)) * (time le (trel + 2.92u))
let dac_rel = vdacp#branch / dac_end
let sink_rel = vsinkp#branch / sink_end
let dac_error_pct = 100 * vecmax(abs(dac_rel - 1) * after)
let dac_move_pct = 100 * (vecmax(dac_rel * during) - vecmin(dac_rel * during + (1 - during) * 1e3))
let sink_move_pct = 100 * (vecmax(sink_rel * during) - vecmin(sink_rel * during + (1 - during) * 1e3))
let vd_move_mv = 1000 * vecmax(abs(v(vd) - vd_end) * after)
echo "dac_error_pct = $&dac_error_pct"
echo "dac_move_pct = $&dac_move_pct"
echo "sink_move_pct = $&sink_move_pct"
echo "vd_move_mv = $&vd_move_mv"
let nb_pct = 100 * vecmax(abs(v(nb) - nb_end) * after) / 1m * 0.02
let pb_pct = 100 * vecmax(abs(v(pb) - pb_end) * after) / 1m * 0.02
let nc_pct = 100 * vecmax(abs(v(nc) - nc_end) * after) / nc_end
let pc_pct = 100 * vecmax(abs(v(pc) - pc_end) * after) / (v(vdd)[0] - pc_end)
let vdump_pct = 100 * vecmax(abs(v(vdump) - vdump_end) * after) / vdump_end
let vdacc_pct = 100 * vecmax(abs(v(vdacc) - vdacc_end) * after) / vdacc_end
let lines_error_pct = nb_pct
foreach line pb nc pc vdump vdacc
  let lines_error_pct = (lines_error_pct + {$line}_pct + abs(lines_error_pct - {$line}_pct)) / 2
end
echo "lines_error_pct = $&lines_error_pct"
.endc
.end
