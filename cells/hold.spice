* cascoded PMOS current sample-and-hold

.subckt hold VDD VSS H C TRACK TRACK_B PC PD_B

* input side, diode from H over its own cascode
* gm/ID 11 at 7.2 uA and 18 at 0.4 uA, keeps H above 0.5 V at ss
* 32 um2 each, so the two main devices' mismatch spreads the gain by about 1% sigma
XPI HS H VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* wide cascode, same VSD on both main devices
XPIC H PC HS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* output side into C
XPO OS G VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XPOC C PC OS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* track switch and half-size dummy on the held side
* TRACK must fall before TRACK_B rises, or the dummy's charge comes through the closing switch and the pedestal at ss grows fivefold
XS H TRACK G VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XSD G TRACK_B G VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* held gate capacitance, 12 x 12 um MIM, about 0.3 pF
* It sets the track switch's pedestal and the hold's kT/C against the gates' 50 fF.
XCHOLD G VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1

* power-down, pull H to VDD so both main devices are off
XPD H PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends
