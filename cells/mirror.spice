* 1:4 cascoded NMOS current mirror

.subckt mirror VDD VSS IN OUT NB NC

* input side, wide-swing diode through the cascode
* 4.5 um2 a unit for a gain spread near 0.9% sigma, gm/ID 11 at 1.8 uA, IN about 0.73 V at tt
* Its 125 fF on IN is a pole near 20 MHz inside the auto-zero loop, so the units are no larger.
XMI NI IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* same density as the output cascodes, VDS of XMI follows the output side
XCI IN NC NI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* output side, four unit copies
XMO1 NO IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMO2 NO IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMO3 NO IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMO4 NO IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* wide cascodes, gm/ID 20 at 6.8 uA, leave XMO 0.25 V of VDS at ss
XCO OUT NC NO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4

.ends
