* hakion wake: PD held with the clock running, then released; logic as kit cells at transistor level

* The storage gate floats between auto-zero windows, and ngspice's gmin across each
* junction is a picoampere leak at the default 1e-12 S, so it is set well below the kit's
* own leakage.
.option gmin=1e-15

.include top/row.spice
.include top/channel.spice
.include build/logic/sar_ctrl.spice
.param vrst=0.3
.param tclk=83.3333n

* Gear integration at trtol=1. At the default trtol the registers at transistor level
* dropped clock edges, with a 1 ns step limit too. Trapezoidal steps keep the registers
* right but ring in the DAC's and the hold's currents into C, which moved the codes by up to
* 16 at tt. At trtol=2 the MSB register's slave latch flipped at ff about 2 ns after the
* clock's falling edge, while its pass gates were off, and three codes read 127 for 214; the
* register alone, driven with the same clock and data, holds, and trtol=1 reads 214.
* KLU, the sparse solver, and a 5 ns print step.
.option klu method=gear trtol=1

* macro: channel and its logic
XLOGIC VDD VSS CLK PD COMP SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid START_L PRESET_L sar_ctrl
XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP START_L PRESET_L channel

* The row's own cells, with the signal pixel held in reset 35 mV below the reference
* pixel's gate, near full scale. A floating gate set before release would follow its
* drain and the bus as they rise at wake-up, and land well past full scale.
XSIGNAL VDD VSS BUS FGSIG VRSTSIG RST SELSIG_B pixel
XMEMBRANE FGSIG SOL membrane
XIDLE VDD VSS BUS VRST VRST VSS VDD pixel m=126
XREFERENCE VDD VSS BUS VRST VRST VSS SELREF_B pixel
CWIRE BUS VSS 150f

* output loads
CCODE7 code7 0 5f
CCODE6 code6 0 5f
CCODE5 code5 0 5f
CCODE4 code4 0 5f
CCODE3 code3 0 5f
CCODE2 code2 0 5f
CCODE1 code1 0 5f
CCODE0 code0 0 5f
CVALID valid 0 5f

* supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* Clock runs throughout. PD falls at 0.56 us, in a low phase of the clock, since a release at a
* clock edge races the synchronizer. PD current over three clock cycles before release, power
* over twelve cycles (one conversion) from 4.42 to 5.42 us. The first code comes at about
* 3.42 us, and two more follow so that the settled code is known.
VCLK CLKS 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK CLKS CLK 100
VPD PDS 0 PWL(0 {vdd} 0.56u {vdd} 0.561u 0)
RPD PDS PD 100

* pixel levels: reference at VRST, signal held 35 mV below it, solution still
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VVRSTSIG VRSTSIGS 0 {vrst-0.035}
RVRSTSIG VRSTSIGS VRSTSIG 1k
VRST RST 0 {vdd}
VSOL SOL 0 0

* storage gate at 0 V, as after a long power-down: a bench nfet holds it there while PD is
* high and is then driven well off; an .ic would not reach the node in the extracted core
* signoff renames a probe of the drawn core only where the core sits at the deck's top
* level, so the storage gate is named here both as drawn (xmemory_gate) and as in the
* schematic; the name that the netlist lacks is a dangling node.
XDISCHARGE xchan.xcore.xmemory.gate DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XDISCHARGEDRAWN xchan.xcore.xmemory_gate DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
VDISCHARGE DISCHARGE 0 PWL(0 {vdd} 0.56u {vdd} 0.561u -0.5)

.control
set num_threads=1
save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) vdd#branch
tran 5n 5.6u
meas tran idle_current avg vdd#branch from=0.25u to=0.5u
meas tran supply_current avg vdd#branch from=4.42u to=5.42u
meas tran supply_level avg v(vdd) from=4.42u to=5.42u
let pd_na = abs(idle_current) * 1e9
let power = abs(supply_current) * supply_level * 1e3
echo "pd_current_na = $&pd_na"
echo "power_mw = $&power"
let valid = v(valid)
let vdd = v(vdd)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
linearize valid vdd code7 code6 code5 code4 code3 code2 code1 code0
set wr_singlescale
set wr_vecnames
wrdata wake.txt valid vdd code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
