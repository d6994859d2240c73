* hakion pixel: floating-gate drift from the kit's own leakage

* ngspice's gmin sits across each junction, so it is set far below the femtoamps read here.
* The transient resolves microvolts on the gate, hence the tight tolerances.
.option gmin=1e-15 reltol=1e-6 abstol=1e-12 vntol=1e-9 chgtol=1e-20 method=gear

.include top/row.spice
.param vrst=0.3
.param tclk=83.3333n
.param level=0.3
.param hold=1
.param deselected=0

VDD VDD 0 {vdd}
VSS VSS 0 0

* signal pixel with its membrane, bus held at VD, reset off
XPIXEL VDD VSS BUS FG VRST RST SEL_B pixel
XMEMBRANE FG SOL membrane
VBUS BUSS 0 {vdd-0.3}
RBUS BUSS BUS 100
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RST 0 0
VSOL SOL 0 0

* gate held at its level through 1 ohm for the operating points, floating (1e18 ohm) in
* the transient
VGATE GATE 0 {level} AC 1
RGATE GATE FG {hold ? 1 : 1e18}
.ic v(FG)={vrst}

* select: fixed for the operating points, and in the transient the conversion's pattern from
* cycle 2 on (selected in cycles 2 to 11, deselected in cycles 12 and 1)
VSELECTS SELS 0 PULSE({deselected*vdd} {vdd-deselected*vdd} {10*tclk} 1n 1n {2*tclk-1n} {12*tclk})
RSELECT SELS SEL_B 100

.control
set num_threads=1
save v(fg) i(vgate) i(vbus)

* net current into the gate and its capacitance, selected and deselected, with the gate at
* pH 12, 7 and 2 (7.5 mV/pH at the gate, 0.3 V at pH 7), weighted by the select's duty
set worst = 0
foreach ph 12 7 2
  let here = 0.3 + (7 - $ph) * 0.0075
  set level = "$&here"
  alterparam level = $level
  alterparam deselected = 0
  reset
  op
  let current = i(vgate) * 1e15
  set selected_fa = "$&current"
  ac lin 1 1k 1k
  let capacitance = -imag(i(vgate)) / (2 * 3.14159265 * 1k) * 1e15
  let gain = abs(real(i(vbus))) * 1e6
  set selected_ff = "$&capacitance"
  set gain_us = "$&gain"
  alterparam deselected = 1
  reset
  op
  let current = i(vgate) * 1e15
  set deselected_fa = "$&current"
  ac lin 1 1k 1k
  let capacitance = -imag(i(vgate)) / (2 * 3.14159265 * 1k) * 1e15
  set deselected_ff = "$&capacitance"
  let rate = 10/12 * $selected_fa / $selected_ff + 2/12 * $deselected_fa / $deselected_ff
  echo "leak_selected_fa_ph$ph = $selected_fa"
  echo "leak_deselected_fa_ph$ph = $deselected_fa"
  echo "drift_uv_per_us_ph$ph = $&rate"
  let larger = abs(rate) gt abs($worst)
  if larger
    set worst = "$&rate"
  end
  if $ph eq 7
    set gate_ff = "$selected_ff"
    set gate_deselected_ff = "$deselected_ff"
    set pixel_gain_us = "$gain_us"
  end
end

* fA on fF is V/s, so uV/us; one LSB is 7.03 nA at the pixel over the pixel's gain
let lsb_uv = 7030 / $pixel_gain_us
let drift_lsb = abs($worst) * 127 / lsb_uv
let half_lsb_conversions = 0.5 * lsb_uv / abs($worst)
echo "gate_ff = $gate_ff"
echo "gate_deselected_ff = $gate_deselected_ff"
echo "pixel_gain_us = $pixel_gain_us"
echo "lsb_uv = $&lsb_uv"
echo "drift_uv_per_us = $worst"
echo "drift_lsb_127 = $&drift_lsb"
echo "half_lsb_conversions = $&half_lsb_conversions"

* the same drift from the floating gate, released selected at the reset level, read in
* cycle 7 of the second and the 32nd conversion
alterparam hold = 0
alterparam deselected = 0
reset
tran 1n 32u
meas tran gate_first find v(fg) at=1.416667u
meas tran gate_last find v(fg) at=31.416667u
let transient_rate = (gate_last - gate_first) / 30u
echo "drift_transient_uv_per_us = $&transient_rate"
.endc
.end
