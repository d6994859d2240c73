* hakion offset: the reference pixel read after the warm phase and again after a full-scale conversion

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring by about 0.6 uA from step to step in
* the DAC's and the hold's currents into C. KLU, the sparse solver, and a 5 ns print step,
* which no longer caps the time step at 1 ns, halve the CPU time with the same codes.
* The storage gate and the held gate float between their windows, and the default gmin of
* 1e-12 S across each of their junctions would leak into them.
.option klu method=gear gmin=1e-15

.include top/row.spice
.include top/channel.spice
.include benches/channel_cosim.inc
.param vrst=0.3

* the reference pixel answers both selects, the signal pixel stays off
XBOTH SELREF_B SELSIG_B VSS VSS VDD VDD SELBOTH_B sky130_fd_sc_hd__and2_1
XROW VDD VSS BUS VRST RST RST_B VDD SELBOTH_B FGSIG SOL row

* pixel levels
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 {vdd}
VRSTB RST_B 0 0
VSOL SOL 0 0

* Full-scale input in cycles 2 to 11 of the second conversion: 0.9 uA into the bus from a
* source of 100 MOhm, which idles at the bus's own level.
IFULL VSS BUS PWL(0 0 3.09u 0 3.091u 0.9u 3.91u 0.9u 3.911u 0)
RFULL BUS FULLIDLE 100meg
VFULLIDLE FULLIDLE 0 {vdd-0.3}

* Three conversions after the warm phase: the first is read, the second takes the full-scale
* input, and the third is read again after one cycle-1 window. In each read conversion the
* hold is read with C in reset in the first half of cycle 11, since it tracks the reference
* again in cycle 12, and the code at VALID. The DAC and the sink are read after the code has
* stood at 128 for a whole cycle, in cycle 1 of the next conversion once PRESET is over.
.control
set num_threads=1
save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v.xchan.vhold#branch v.xchan.vdacp#branch v.xchan.vsink#branch
tran 5n 5.045u
let lsb = 0.9e-6 / 32

* the three conversions, one microsecond apart
foreach index 0 1 2
  let shift = $index * 1e-6
  let held_from = 2.84333e-6 + shift
  let held_to = 2.87e-6 + shift
  let dac_from = 3.01133e-6 + shift
  let dac_to = 3.04133e-6 + shift
  let strobe_at = 2.96333e-6 + shift
  meas tran held avg v.xchan.vhold#branch from=$&held_from to=$&held_to
  meas tran dac avg v.xchan.vdacp#branch from=$&dac_from to=$&dac_to
  meas tran sink avg v.xchan.vsink#branch from=$&dac_from to=$&dac_to
  meas tran strobe find v(valid) at=$&strobe_at
  let offset_$index = (held - dac - sink) / lsb
  let valid_$index = strobe
  let code = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(code$bit) at=$&strobe_at
    if level gt 0.9
      let code = code + weight
    end
    let weight = weight / 2
  end
  let code_$index = code
end

let offset_warm_lsb = offset_0
let code_offset_warm_lsb = code_0 - 128
let offset_lsb = offset_2
let code_offset_lsb = code_2 - 128
let offset_shift_lsb = abs(offset_2 - offset_0)
let fullscale_code = code_1
let valid_warm_v = valid_0
let valid_at_strobe_v = valid_2
echo "offset_warm_lsb = $&offset_warm_lsb"
echo "code_offset_warm_lsb = $&code_offset_warm_lsb"
echo "offset_lsb = $&offset_lsb"
echo "code_offset_lsb = $&code_offset_lsb"
echo "offset_shift_lsb = $&offset_shift_lsb"
echo "fullscale_code = $&fullscale_code"
echo "valid_warm_v = $&valid_warm_v"
echo "valid_at_strobe_v = $&valid_at_strobe_v"
.endc
.end
