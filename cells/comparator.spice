* inverter-based current comparator on node C

.subckt comparator VDD VSS C RSTC RSTC_B OUT VREST PB PD PD_B PRESET PRESET_B AZ AZ_B

* local bias, 2 uA from PB into a local NMOS diode, mirrored into a local PMOS diode
* the stages swing rail to rail and would kick PB through their source devices, whose slow recovery moves the trip point and disturbs every other PB load
* PL recovers in about 7 ns, and PB only sees drains that do not move
XPB NL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2
XNL NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2
XNM PL NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2
* gm/ID 10 at 1 uA a unit
XPL PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2 mult=2

* first stage, 10 uA
* gm/ID 6 at 0.87 V, keeps the trip point inside 0.75 to 1.0 V at every corner
XP1 X1 PL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=10 mult=10
XN1 X1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1

* reset switch across the first stage, half-size dummies on C
* the lvt half carries the reset at ss, where the nfet is nearly off at 0.9 V
XRN C RSTC X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XRP C RSTC_B X1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XRND C RSTC_B C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XRPD C RSTC C VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* swing limit on C, complementary followers driven by X1 with their sources on C
* In reset X1 sits at C, so both are off and the clamp and the stored offset are untouched.
* Once the net current has moved X1 by about a threshold, one of them takes it and holds C
* within about 0.3 V of its rest level, so the DAC's and the hold's cascodes stay saturated.
* gm/ID 17 at 7 uA, the full-scale step; L=0.5 has a lower threshold and less leakage than L=0.15
XFN VDD X1 C VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* gm/ID 9 at 7 uA, lvt because the standard pfet would need X1 below VSS at ss
* Its well stays on VDD, and the body effect keeps its leakage at rest under 1 nA at ff 70 C.
XFP VSS X1 C VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* cycle 1: X1 parked on VREST, so both followers stay off and the open first stage adds no
* Miller capacitance to C. The stage's unbalance current then flows into VREST, which moves
* against C and doubles the clamp's and the transconductor's view of C; neither the clamp
* nor the transconductor sees VREST's own level. Sized as the reset switch.
XPARKN X1 AZ VREST VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPARKP X1 AZ_B VREST VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* second stage, same current density as the first, so the same trip point
* Its load hangs on a bias line of its own, PL2, since X2's rail-to-rail step kicks its
* load's gate line. On PL, about 8 mV of kick would cut the first stage's current for some
* 15 ns while the followers take that charge off C, and turn a decision on a few LSB back
* before the strobe.
XP2 X2 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=4 mult=4
* PL2's copy of NL at 2 uA, as PL's, so the units of both lines run at 1 uA
XNM2 PL2 NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2
XPL2 PL2 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2 mult=2
XN2 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.72 l=2 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 nf=1

* output, Y = NOR(X2, RSTC) and OUT = NOR(Y, PD)
* gating with RSTC keeps the mid-level X2 of the reset phase from drawing crowbar current
XYP1 YA X2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYP2 Y RSTC YA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XYN1 Y X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XYN2 Y RSTC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOP1 OA Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XOP2 OUT PD OA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XON1 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
XON2 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1

* replica first stage, always in reset
XPR VREST PL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=10 mult=10
XNR VREST VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=2 ad=0.522 as=0.522 pd=4.18 ps=4.18 nf=1

* weak clamp of C to VREST while AZ is high (cycle 1)
* The stored offset is this conductance times the memory transconductor's input offset.
* The switch sits at the VREST end, so its charge goes into the low-impedance VREST node.
* 180 kOhm, about 5.2 uS at tt with its switch, for a stored offset near 0.6 LSB sigma.
* The parked first stage doubles the clamp's view of C, which puts C's pole near 12 MHz. The
* memory's storage capacitor is sized with this resistor, so the auto-zero loop still
* crosses near 4.2 MHz. At ss and 0 C the nfet is off at VREST and the lvt pfet carries the
* clamp; at 0.84 um it adds too little there to raise the loop's gain at ss alone.
XCLAMP C CLAMPEND VSS sky130_fd_pr__res_high_po w=0.35 l=180
XCLAMPN CLAMPEND AZ VREST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCLAMPP CLAMPEND AZ_B VREST VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* strong preset of C to VREST at the start of cycle 1, with half-size dummies on C
* sized as the reset switch, which settles C within the 4 ns pulse
* the lvt half carries the preset at ss, where the nfet is nearly off at 0.9 V
XPRESETN C PRESET VREST VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPRESETP C PRESET_B VREST VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XPRESETND C PRESET_B C VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPRESETPD C PRESET C VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* power-down, local bias lines off, X1, X2 and VREST to VSS
XPDN NL PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPDP PL PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPDP2 PL2 PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPDX X2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPDX1 X1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPDR VREST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends
