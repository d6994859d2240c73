* channel with its logic through d_cosim, supplies, reference, clock and the logic's reset
* (shared by the transfer and offset benches)

.param tclk=83.3333n

.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"]
* one threshold, so that no edge passes through an unknown state, which Icarus counts as an edge
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
ABIN [CLKI PDL COMP] [dclk dpd dcomp] to_logic
ALOGIC [dclk dpd dcomp] [dsref dssig daz dtrack drstc da7 da6 da5 da4 da3 da2 da1 da0
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dstart dpreset] control
ABOUT [dsref dssig daz dtrack drstc da7 da6 da5 da4 da3 da2 da1 da0 dstart dpreset]
+ [SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 START_L PRESET_L] to_analog
ACODE [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP START_L PRESET_L channel

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* The analog blocks start from their operating point with PD low, since wake-up is the wake
* bench's task; the logic alone gets a PD pulse, which it needs as its reset.
VCLK CLKS 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
RCLK CLKS CLKP 100
XCLK CLKP VSS VSS VDD VDD CLKI sky130_fd_sc_hd__buf_1
VPD PD 0 0
VPDL PDLS 0 PWL(0 0 1n {vdd} 100n {vdd} 101n 0)
RPDL PDLS PDL 100

* The storage gate starts from 0 V, as after a long power-down, and the start phase
* brings it up by diode-connecting the storage device. A bench nfet holds it at 0 V until
* the logic's reset ends and is then driven well off; an .ic would not reach the node in
* the extracted core.
* signoff renames a probe of the drawn core only where the core sits at the deck's top
* level, so the storage gate is named here both as drawn (xmemory_gate) and as in the
* schematic; the name that the netlist lacks is a dangling node.
XDISCHARGE xchan.xcore.xmemory.gate DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XDISCHARGEDRAWN xchan.xcore.xmemory_gate DISCHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
VDISCHARGE DISCHARGE 0 PWL(0 {vdd} 100n {vdd} 101n -0.5)
