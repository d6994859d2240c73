* hakion 8-bit binary current-steering DAC

* matched unit, IREF/32 = 28.1 nA
* gm/ID 21.6, sigma(I) 1.37% at tt (1.39% ss 0 C, 1.30% ff 70 C) from the kit's mismatch
.subckt dac_unit drain gate vss
XM drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends dac_unit

* binary groups of separate units, so every unit takes its own mismatch draw
.subckt dac_units2 drain gate vss
X1 drain gate vss dac_unit
X2 drain gate vss dac_unit
.ends dac_units2

.subckt dac_units4 drain gate vss
X1 drain gate vss dac_units2
X2 drain gate vss dac_units2
.ends dac_units4

.subckt dac_units8 drain gate vss
X1 drain gate vss dac_units4
X2 drain gate vss dac_units4
.ends dac_units8

.subckt dac_units16 drain gate vss
X1 drain gate vss dac_units8
X2 drain gate vss dac_units8
.ends dac_units16

.subckt dac_units32 drain gate vss
X1 drain gate vss dac_units16
X2 drain gate vss dac_units16
.ends dac_units32

.subckt dac_units64 drain gate vss
X1 drain gate vss dac_units32
X2 drain gate vss dac_units32
.ends dac_units64

.subckt dac_units128 drain gate vss
X1 drain gate vss dac_units64
X2 drain gate vss dac_units64
.ends dac_units128

* The cascode of every bit is the unit cascode (W=0.42 L=0.5, weak inversion at 28.1 nA)
* repeated once per unit, so every steering node carries the same charge per unit
* current. Switches are minimum size to keep the load on C small.
.subckt dac VDD VSS C DUMP D7 D6 D5 D4 D3 D2 D1 D0 D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B VDACG VDACC

* bit 7
Xsource7 tail7 VDACG VSS dac_units128
XMcascode7 steer7 VDACC tail7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=128
XMon7 C D7 steer7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff7 DUMP D7_B steer7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 6
Xsource6 tail6 VDACG VSS dac_units64
XMcascode6 steer6 VDACC tail6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=64
XMon6 C D6 steer6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff6 DUMP D6_B steer6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 5
Xsource5 tail5 VDACG VSS dac_units32
XMcascode5 steer5 VDACC tail5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32
XMon5 C D5 steer5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff5 DUMP D5_B steer5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 4
Xsource4 tail4 VDACG VSS dac_units16
XMcascode4 steer4 VDACC tail4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=16
XMon4 C D4 steer4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff4 DUMP D4_B steer4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 3
Xsource3 tail3 VDACG VSS dac_units8
XMcascode3 steer3 VDACC tail3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=8
XMon3 C D3 steer3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff3 DUMP D3_B steer3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 2
Xsource2 tail2 VDACG VSS dac_units4
XMcascode2 steer2 VDACC tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4
XMon2 C D2 steer2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff2 DUMP D2_B steer2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 1
Xsource1 tail1 VDACG VSS dac_units2
XMcascode1 steer1 VDACC tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2
XMon1 C D1 steer1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff1 DUMP D1_B steer1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 0
Xsource0 tail0 VDACG VSS dac_unit
XMcascode0 steer0 VDACC tail0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
XMon0 C D0 steer0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMoff0 DUMP D0_B steer0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends dac
