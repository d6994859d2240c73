* hakion offset: the reference pixel read in both cycles of the first conversion after PD release

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

.include top/row.spice
.include top/channel.spice
.param vrst=0.3
.param tclk=83.3333n

* logic through d_cosim
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl.vvp"]
* one threshold, so that no edge passes through an unknown state, which Icarus counts as an edge
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
ABIN [CLKI PDL COMP] [dclk dpd dcomp] to_logic
ALOGIC [dclk dpd dcomp] [dsref dssig daz dtrack drstc da7 da6 da5 da4 da3 da2 da1 da0
+ dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] control
ABOUT [dsref dssig daz dtrack drstc da7 da6 da5 da4 da3 da2 da1 da0]
+ [SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0] to_analog
ACODE [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [code7 code6 code5 code4 code3 code2 code1 code0 valid] to_analog

* channel; the reference pixel answers both selects, the signal pixel stays off
XCHAN VDD VSS BUS IREF PD SELREF_B SELSIG_B SEL_REF SEL_SIG AZ_L TRACK_L RSTC_L
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 COMP channel
XBOTH SELREF_B SELSIG_B VSS VSS VDD VDD SELBOTH_B sky130_fd_sc_hd__and2_1
XROW VDD VSS BUS VRST RST RST_B VDD SELBOTH_B FGSIG SOL row

* supplies and reference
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

* pixel levels
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 {vdd}
VRSTB RST_B 0 0
VSOL SOL 0 0

* held current against DAC 128 in cycle 12 (VALID from 2.085 to 2.168 us), with C clamped
.control
set num_threads=1
save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v.xchan.vhold#branch v.xchan.vdacp#branch
tran 1n 2.2u
meas tran held avg v.xchan.vhold#branch from=2.10u to=2.16u
meas tran dac avg v.xchan.vdacp#branch from=2.10u to=2.16u
meas tran strobe find v(valid) at=2.13u
let lsb = 0.9e-6 / 32
let offset = (held - dac) / lsb
echo "offset_lsb = $&offset"
echo "valid_at_strobe_v = $&strobe"
let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=2.13u
  if level gt 0.9
    let code = code + weight
  end
  let weight = weight / 2
end
let code_offset = code - 128
echo "code_offset_lsb = $&code_offset"
.endc
.end
