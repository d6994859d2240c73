* hakion bias: bus lines, VD divider, DAC gate line

* DAC reference units, the same device as the DAC's unit
.subckt bias_unit drain gate vss
XM drain gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends bias_unit

.subckt bias_units4 drain gate vss
X1 drain gate vss bias_unit
X2 drain gate vss bias_unit
X3 drain gate vss bias_unit
X4 drain gate vss bias_unit
.ends bias_units4

.subckt bias_units32 drain gate vss
X1 drain gate vss bias_units4
X2 drain gate vss bias_units4
X3 drain gate vss bias_units4
X4 drain gate vss bias_units4
X5 drain gate vss bias_units4
X6 drain gate vss bias_units4
X7 drain gate vss bias_units4
X8 drain gate vss bias_units4
.ends bias_units32

.subckt bias_units8 drain gate vss
X1 drain gate vss bias_units4
X2 drain gate vss bias_units4
.ends bias_units8

.subckt bias VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC SINK

* DAC gate line
* IREF runs through 32 DAC units and their cascode, and a source follower
* closes the loop from IREF to VDACG, so each unit sinks exactly IREF/32 and
* the follower's offset only moves the IREF pin.
Xreference refcas VDACG VSS bias_units32
XMrefcas IREF refgate refcas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=32
* The reference cascode takes VDACC through its own low-pass, so the DAC's
* switching kicks on VDACC do not reach the reference loop.
Xrefgatefilter VDACC refgate VSS sky130_fd_pr__res_high_po w=1 l=60
Xrefgatecap refgate VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMfollow followdrain IREF VDACG VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
* long switches, the short ones leaked 0.4 uA in power-down at ff 70 C
XMfollowon followdrain PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* resistive follower load, 25 uA at tt, so the loop needs no other bias line to start
Xfollowload VDACG VSS VSS sky130_fd_pr__res_high_po w=1 l=65.3
* loop compensation
* 1.2 MHz crossing, 71 degrees at tt. The VDACG pole (25 uA follower on about
* 46 pF of unit gates) sits near 1.6 MHz and the units' own drain charge adds lag.
* Part of the capacitor returns to PD, so the falling PD edge pulls the
* reference node from VDD down near its working level and the follower does
* not slam VDACG far past its final value at wake-up.
Xrefzero IREF refcomp VSS sky130_fd_pr__res_high_po w=1 l=150
Xrefkick refcomp PD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrefcomp refcomp VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* copy of nine units for the bus mirrors, 0.253 uA nominal
* No cascode here, so the copy runs about 4% high from drain bias.
Xcopy8 seed VDACG VSS bias_units8
Xcopy1 seed VDACG VSS bias_unit
* small seed mirror, so the 0.25 uA copy pulls it down from VDD quickly after power-down
XMseed seed seed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* NB, four n units at 4 uA
* feed width 0.99 scales the nine-unit copy to 4 uA
XMnbfeed NB seed VDD VDD sky130_fd_pr__pfet_01v8 w=0.99 l=1 ad=0.2871 as=0.2871 pd=2.56 ps=2.56 nf=1 m=16
XMnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4
Xnbdecap NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PB, four p units at 4 uA
XMpbfeed PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4
XMpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=4
Xpbdecap VDD PB sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NC, n unit VGS plus about 0.32 V, 2 uA
XMncfeed NC PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XMnc NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2
Xncdecap NC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* standing sink at C, 3.6 uA
* It parks the mirror near 1.8 uA in the auto-zero window, so the mirror and the hold
* never run below 0.9 uA over full scale. Its own error is stored with the reference.
XMsink sinkcas NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1 m=4
* same density as the mirror's output cascodes, saturated down to C at 0.6 V
XMsinkcas SINK NC sinkcas VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2

* PC, p unit VSG plus about 0.28 V, 2 uA
* The decap holds PC against the hold's output cascode, whose drain swings rail to rail.
XMpcfeed PC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XMpc PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2
Xpcdecap VDD PC sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VD divider, twelve equal segments of 15 kOhm
* VDACC is the 5/12 tap. It must be up before the reference loop can act, so it
* is taken from the divider rather than from the mirrors that follow VDACG.
XMdividon divtop PD VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
Xdiv12 divtop tap11 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv11 tap11 VD VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv10 VD tap9 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv9 tap9 tap8 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv8 tap8 tap7 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv7 tap7 tap6 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv6 tap6 VDACC VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv5 VDACC tap4 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1 l=45
Xdiv1 tap1 VSS VSS sky130_fd_pr__res_high_po w=1 l=45
Xvddecap VD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xvdaccdecap VDACC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VDUMP, replica of the comparator's first stage
* dumplevel copies that stage's NMOS (1.8/2 at 10 uA) at its current density,
* and a follower matched to the lift device over it gives the level back at
* VDUMP, 3 uA standing plus the DAC's dump current.
XMdumpfeed dumpgate PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2
XMdumplift dumpgate dumpgate dumplevel VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMdumplevel dumplevel dumplevel VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=5 ad=0.261 as=0.261 pd=2.38 ps=2.38 nf=1
XMdump VDD dumpgate VDUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=3
XMdumpsink VDUMP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=3
Xdumpgatecap dumpgate VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdumpdecap VDUMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down clamps
XMrefoff IREF PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMgateoff VDACG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMseedoff seed PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMnboff NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMpboff PB PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMncoff NC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMpcoff PC PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMdumpgateoff dumpgate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMdumpoff VDUMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends bias
