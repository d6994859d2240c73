* current conveyor: holds BUS at VD and passes the bus current to M

.subckt conveyor VDD VSS BUS VD M NB PB PD PD_B

* input pair, BUS on the diode side so that the first stage is non-inverting
* gm/ID 21, 42 uS at 2 uA each
XPAIRBUS MIRROR BUS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 m=1
XPAIRVD FIRST VD TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 m=1
* tail, 4 uA
XTAIL TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4 mult=4

* lvt load, since a pfet_01v8 diode would leave the pair's drains below their sources
* VSG 0.45 to 0.75 V at 2 uA
XLOADDIODE MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2 m=1
XLOADOUT FIRST MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2 m=1

* second stage, four load units at 8 uA, so FIRST rests at MIRROR's level
XDRIVE GATE FIRST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nf=2 m=4 mult=4
XSINK GATE NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=8 mult=8

* Miller compensation with nulling resistor
XCOMP FIRST ZERO sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=1
XNULL ZERO GATE VSS sky130_fd_pr__res_high_po w=0.35 l=20 m=1

* pass device, gm/ID 16 to 18 at 4 to 11 uA
XPASS M GATE BUS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=42.32 ps=42.32 nf=4 m=1

* power-down pull-ups
XOFFGATE GATE PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
XOFFFIRST FIRST PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1
XOFFBUS BUS PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* drawn dummies that touch a signal: the inner end gates of the pair's strip, and the
* gates between the loads and the drive's units, all off on their rail
XENDPAIR MIRROR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2
XENDLOAD MIRROR VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2

.ends
