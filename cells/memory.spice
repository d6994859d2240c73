* auto-zero current memory: cascoded storage device, hold capacitor and loop transconductor

.subckt memory VDD VSS M C VREST AZ AZ_B NB NC PD PD_B

* storage, VGS near 0.75 V at every corner, gm/ID 9 to 14 at 4.4 to 9.5 uA
XCASCODE M NC SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XSTORE SOURCE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* auto-zero switch and dummy
XSWITCH GATE AZ OUT VSS sky130_fd_pr__nfet_01v8 w=SWW l=0.15 ad={0.29*SWW} as={0.29*SWW} pd={2*(SWW+0.29)} ps={2*(SWW+0.29)} nf=1 m=1
XDUMMY GATE AZ_B GATE VSS sky130_fd_pr__nfet_01v8 w=DUMW l=0.15 ad={0.29*DUMW} as={0.29*DUMW} pd={2*(DUMW+0.29)} ps={2*(DUMW+0.29)} nf=1 m=1

* transconductor, C on the diode side so that C up drives GATE up
* gm/ID 21, about 20 uS at 1 uA each
XSENSEC LEFT C TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=PL ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XSENSEREF OUT VREST TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=PL ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XTAIL TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XLOADLEFT LEFT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=LL ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
XLOADOUT OUT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=LL ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1

* While AZ is low, OUT is parked on the load diode, so it never rails and
* comes back within a few hundred mV of GATE.
XPARK OUT AZ_B LEFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* power-down pull-down
XOFFOUT OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

.ends
