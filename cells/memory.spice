* auto-zero current memory: cascoded storage device, hold capacitor and loop transconductor

.subckt memory VDD VSS M C VREST AZ AZ_B NB NC PD PD_B START

* storage
* Its gm follows the storage current up from ss to ff while the transconductor's gm falls
* with temperature, so the loop gain spreads less than either.
XCASCODE M NC SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 m=1
XSTORE SOURCE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
* The resistor in series with the hold capacitor puts a zero on C's own pole (the weak
* clamp on C's capacitance). Both resistors are res_high_po, so the pair tracks over corners.
* 12 um (about 12 kOhm) also offsets the mirror's input pole and the hold's input node, which
* sit inside the loop near 20 MHz; the drawing takes it in one straight segment.
XZERO GATE STORE VSS sky130_fd_pr__res_high_po w=0.35 l=12
* 37.6 x 37.6 um MIM, about 2.9 pF: with the storage and transconductor gm and the comparator's
* 180 kOhm clamp on C it sets the loop near 4.2 MHz; it scales with that clamp
XHOLD STORE VSS sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6 m=1

* auto-zero switch and dummy
* OUT is a high-impedance node, so nearly all of the switch's channel charge lands on GATE
* at sub-ns edges. The dummy is therefore half the switch's width rather than half its charge.
* lvt, because GATE sits near 0.86 V at ss and 0 C, where a standard nfet with its gate at
* 1.71 V is in weak inversion (about 200 kOhm, and several times that with a high threshold
* draw). The window then stalled with OUT up to 0.3 V above GATE.
XSWITCH GATE AZ OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nf=2 m=1
XDUMMY GATE AZ_B GATE VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* transconductor, C on the diode side so that C up drives GATE up
* The stored error is the clamp's conductance times this stage's input offset. One tail, so
* tail mismatch does not reach the input. About 0.15 uA a side: the pair in weak inversion,
* gm near 3.6 uS. Pair and loads are two fingers each, drawn ABBA. The loads are long and
* narrow for a low gm/ID. Larger loads would cut the offset further, but their pole (near
* 6 MHz here) sits inside the auto-zero loop.
XSENSEC LEFT C TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nf=2 m=1
XSENSEREF OUT VREST TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nf=2 m=1
XTAIL TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1
XLOADLEFT LEFT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nf=2 m=1
XLOADOUT OUT LEFT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nf=2 m=1

* While AZ is low, OUT is parked on the load diode, so it never rails.
XPARK OUT AZ_B LEFT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* Power-down lifts the load diode rather than pulling OUT low, which would
* draw current through the park switch while AZ is low.
XOFFLEFT LEFT PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=1

* start switch
* After a long power-down GATE has leaked toward VSS. In the start phase GATE is joined to C
* with the reference pixel selected, so the storage device, the mirror and the hold form one
* diode that settles where the hold's current meets the DAC and the sink, and the warm phase
* only trims what the DAC's still rising current leaves. A diode on M would share the pixel
* current with the mirror's input and leave GATE 85 to 150 mV low. lvt for the same reason as
* the auto-zero switch.
XSTART GATE START C VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1

* drawn dummies that touch a signal: the inner end gates of the matched strips and of the
* storage device's strip, all off on their rail
XENDSENSE LEFT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 m=2
XENDLOAD LEFT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=2
XENDSTORE SOURCE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1
* beside the LEFT pull-up, LEFT on both sides so that they leak nothing
XENDPULLUP LEFT VDD LEFT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1638 as=0.1638 pd=1.62 ps=1.62 nf=1 m=2

.ends
