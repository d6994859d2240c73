* hakion wake: PD held with the clock running, then released; logic as kit cells at transistor level

.include top/row.spice
.include top/channel.spice
.include build/logic/sar_ctrl.spice
.param vrst=0.3
.param tclk=83.3333n

* Gear integration, because trapezoidal steps ring by about 0.6 uA from step to step in
* the DAC's and the hold's currents into C. KLU, the sparse solver, and a 5 ns print step,
* which no longer caps the time step at 1 ns, halve the CPU time.
* The registers at transistor level drop clock edges at the default truncation tolerance,
* with a 1 ns step limit too, so trtol is 1.
.option klu method=gear trtol=1

* macro: channel and its logic
XLOGIC VDD VSS CLK PD COMP SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid START_L PRESET_L sar_ctrl
XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP START_L PRESET_L channel
XROW VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FGSIG SOL row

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

* pixel: gate 35 mV below the reset level, near full scale, reset off, solution still
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 0
VRSTB RST_B 0 {vdd}
VSOL SOL 0 0
.ic v(FGSIG)={vrst-0.035}

* storage gate at 0 V, as after a long power-down: a bench nfet holds it there while PD is
* high and is then driven well off; an .ic would not reach the node in the extracted core
XDISCHARGE xchan.xcore.xmemory.gate DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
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
