* stimulus of the drawn core alone: supplies, bias lines, holding memory and the loaded bus
* (shared by the core bench and the core's stress bench)

* the bus as the row loads it: 1.1 pF, and the selected pixel as a current with
* the triode sensing device's 20 uS of output conductance
.param ipix=7u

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
