* ISFET pixel: triode sensing device, select and reset

.subckt pixel VDD VSS BUS FG VRST RST SEL_B

* sensing device, triode at VSD 0.3 V, 17.4 to 20.5 uS and 5.3 to 10.4 uA at VRST 0.3 V
XSENSE DRAIN FG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1

* select, 2.9 mV drop at 11.3 uA (ff), L 0.18 for 50 pA off leakage at ff 70 C
* Two fingers put the bus on the shared drain, which halves the bus load of the 127 off switches.
XSELECT BUS SEL_B DRAIN VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2 m=1

* reset, the smallest nfet_01v8
* Its overlap charge after the slow edge sets the pedestal and its drain junction sets the
* gate's leakage, so it is kept at the minimum width and a contacted drain of minimum length.
* Note that every device carries m=1, because ngspice drops an instance's m (the row's
* idle pixels) from any kit device without one.
XRESET FG RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

.ends
