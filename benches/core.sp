core: conveyor bus error and loop margin on the drawn core alone

.option reltol=1e-4
.include benches/core_stimulus.inc

XCORE VDD VSS BUS VD M C VREST AZ AZ_B NB PB NC PD PD_B VSS core

.control
set num_threads=1

* bus error over the pixel currents of every corner, 5.3 to 10.4 uA at VRST
dc IPIX 4u 11u 1u
let error_mv = 1000 * abs(v(bus) - v(vd))
let bus_error_mv = vecmax(error_mv)
echo "bus_error_mv = $&bus_error_mv"

* loop gain: AC on VD, which enters against BUS with unity feedback, so the
* loop gain is H/(1-H) with H = BUS/VD
alter @vvd[acmag] = 1
ac dec 40 1e3 1e9
let h = v(bus) / v(vd)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac ugb when loop_db=0
meas ac phase find loop_deg at=ugb
let conveyor_ugb_mhz = ugb / 1e6
let conveyor_pm_deg = 180 + phase
echo "conveyor_ugb_mhz = $&conveyor_ugb_mhz"
echo "conveyor_pm_deg = $&conveyor_pm_deg"
.endc
.end
