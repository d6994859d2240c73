core: conveyor bus error and loop margin on the drawn core alone

* the bus as the row loads it: 1.1 pF, and the selected pixel as a current with
* the triode sensing device's 20 uS of output conductance
.param ipix=7u
.option reltol=1e-4

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias lines as the bias block makes them: NB from four tail units at 4 uA,
* NC from the long diode pair at 2 uA, VD at 10/12 of the supply
INB VDD NB 4u
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4
INC VDD NC 2u
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2
VPB PB 0 {vdd - 0.8}
VVD VD 0 DC {vdd * 10 / 12} AC 0
VPIXREF PIXREF 0 {vdd * 10 / 12}

* powered up, memory holding: switch open, transconductor parked
VPD PD 0 0
VPDB PD_B 0 {vdd}
VAZ AZ 0 0
VAZB AZ_B 0 {vdd}
VC C 0 0.9
VVREST VREST 0 0.9

* mirror input near its working level
VM M 0 0.7

IPIX VDD BUS {ipix}
RPIX BUS PIXREF 50k
CBUS BUS VSS 1.1p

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
