* hakion offset: the reference pixel read in both cycles of the first conversion

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring by about 0.6 uA from step to step in
* the DAC's and the hold's currents into C. KLU, the sparse solver, and a 5 ns print step,
* which no longer caps the time step at 1 ns, halve the CPU time with the same codes.
.option klu method=gear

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

* held current less DAC 128 and the standing sink, with C in reset: the hold is read in the
* first half of cycle 11, since it tracks the reference again in cycle 12, and the DAC (back
* at 128) and the sink in cycle 12 (VALID from 2.918 to 3.001 us)
.control
set num_threads=1
save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v.xchan.vhold#branch v.xchan.vdacp#branch v.xchan.vsink#branch
tran 5n 3.04u
meas tran held avg v.xchan.vhold#branch from=2.84333u to=2.87u
meas tran dac avg v.xchan.vdacp#branch from=2.93333u to=2.99333u
meas tran sink avg v.xchan.vsink#branch from=2.93333u to=2.99333u
meas tran strobe find v(valid) at=2.96333u
let lsb = 0.9e-6 / 32
let offset = (held - dac - sink) / lsb
echo "offset_lsb = $&offset"
echo "valid_at_strobe_v = $&strobe"
let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(code$bit) at=2.96333u
  if level gt 0.9
    let code = code + weight
  end
  let weight = weight / 2
end
let code_offset = code - 128
echo "code_offset_lsb = $&code_offset"
.endc
.end
