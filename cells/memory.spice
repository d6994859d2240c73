* auto-zero current memory: cascoded storage device, hold capacitor and loop transconductor

.subckt memory VDD VSS M C VREST AZ AZ_B NB NC PD PD_B START

* storage: long and narrow for a low gm, which sets the loop gain, the kT/C noise at the
* pixel and the current error of the switch's charge
XCASCODE M NC SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XSTORE SOURCE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
* 28 x 28 um MIM, about 1.6 pF: sets the loop near 4 MHz and the memory kT/C
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=1

* auto-zero switch and dummy
* OUT is a high-impedance node, so nearly all of the switch's channel charge lands on GATE
* at sub-ns edges. The dummy is therefore half the switch's width rather than half its charge.
XSWITCH GATE AZ OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=1
XDUMMY GATE AZ_B GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* transconductor, C on the diode side so that C up drives GATE up
* Split tails of 2 uA with about 36 kOhm between the sources set the loop near
* 4 MHz, with 4 uA to slew the storage gate after PD release.
XSENSEC LEFT C SOURCEC VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XSENSEREF OUT VREST SOURCEREF VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 m=1
XTAILC SOURCEC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XTAILREF SOURCEREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XDEGEN SOURCEC SOURCEREF VSS sky130_fd_pr__res_high_po w=0.35 l=40 m=1
XLOADLEFT LEFT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1
XLOADOUT OUT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=1

* While AZ is low, OUT is parked on the load diode, so it never rails.
XPARK OUT AZ_B LEFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* Power-down lifts the load diode rather than pulling OUT low, which would
* draw current through the park switch while AZ is low.
XOFFLEFT LEFT PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* start switch
* After a long power-down GATE has leaked toward VSS. In the start phase the storage device
* is a diode on M with the reference pixel selected, which brings GATE near its level,
* and the warm phase trims the rest through the transconductor.
XSTART GATE START M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

.ends
