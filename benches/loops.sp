* hakion loops: conveyor at the lowest pixel current, auto-zero loop in cycle 1, DAC reference loop

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

.include top/row.spice

* The reference pixel's gate sits at the reset level, as it does in cycle 1. The conveyor's
* run raises it by 45 mV, the -0.9 uA end of full scale.
.param vrst=0.3

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* static controls of the second half of conversion cycle 1: reference selected, loop
* closed, hold transparent, comparator reset open and its first stage parked, C on the weak clamp
* alone, DAC at 128
VPD PD 0 0
VPDB PD_B 0 {vdd}
VAZ AZ 0 {vdd}
VAZB AZ_B 0 0
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
VRS RSTC 0 0
VRSB RSTC_B 0 {vdd}
VPR PRESET 0 0
VPRB PRESET_B 0 {vdd}
VHI HI 0 {vdd}
VLO LO 0 0
VRST VRST 0 {vrst}

XROW VDD VSS BUS VRST VSS VDD VDD VSS VRST VSS row
XBIAS VDD VSS IREF PD PD_B VDB VDUMP NB PB NC PC VDACG VDACC C LO HI bias
XCORE VDD VSS BUS VD M C VREST AZ AZ_B NB PB NC PD PD_B LO core
XMIR VDD VSS N H NB NC mirror
XHOLD VDD VSS H C TRACK TRACK_B PC PD_B hold
XDAC VDD VSS C VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
XCMP VDD VSS C RSTC RSTC_B OUT VREST PB PD PD_B PRESET PRESET_B AZ AZ_B comparator
CWC C VSS 15f
CWM M VSS 20f

* conveyor loop: AC in series with VD, which enters the amplifier against BUS with unity
* feedback, so the loop gain is H/(1-H) with H = BUS/VD
VVDAC VD VDB DC 0 AC 0

* auto-zero loop: voltage and current injected between the memory's output and the mirror's
* input, which every path of the loop passes (C and VREST both reach the transconductor),
* and the loop gain taken from both runs (Middlebrook)
VAZAC N M DC 0 AC 0
IAZAC 0 N DC 0 AC 0

* DAC reference loop: a second copy with its own gate line of 255 units, broken between
* SENSE and the follower's gate and closed for DC through a large inductor
IREFB VDD IREFB 0.9u
RIREFB VDD IREFB 100meg
XREFERENCE VDD VSS IREFB SENSEB GATEB VDACGB VDACC PD PD_B LO HI xbias.seed bias_reference
XDACB VDD VSS CB VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACGB VDACC dac
VCB CB 0 0.9
LREF SENSEB GATEB 1e6
CREFINJECT CREFAC GATEB 1
VREFAC CREFAC 0 DC 0 AC 0

* polarity check: an error current into C
IERR VSS C DC 0

.control
set num_threads=1

* conveyor loop at the lowest pixel current
alterparam vrst=0.345
reset
alter @vvdac[acmag] = 1
ac dec 40 1e3 1e9
let h = v(bus) / v(vd)
let conveyor = h / (1 - h)
let conveyor_db = db(conveyor)
let conveyor_deg = 180 * cph(conveyor) / pi
meas ac conveyor_ugb when conveyor_db=0
meas ac conveyor_phase find conveyor_deg at=conveyor_ugb
let conveyor_ugb_mhz = conveyor_ugb / 1e6
let conveyor_pm_deg = 180 + conveyor_phase
echo "conveyor_ugb_mhz = $&conveyor_ugb_mhz"
echo "conveyor_pm_deg = $&conveyor_pm_deg"
set conveyor_margin = $&conveyor_pm_deg

* the rest in cycle 1
alterparam vrst=0.3
reset
op
let bus_error_mv = 1000 * (v(bus) - v(vd))
echo "bus_error_mv = $&bus_error_mv"

* the loop must pull C back: C moves little and the storage gate rises with the error
dc IERR 0 200n 200n
let gate_step_mv = 1000 * (v(xcore.xmemory.gate)[1] - v(xcore.xmemory.gate)[0])
let c_step_mv = 1000 * (v(c)[1] - v(c)[0])
let az_polarity = gate_step_mv gt 0
echo "az_gate_step_mv = $&gate_step_mv"
echo "az_c_step_mv = $&c_step_mv"
echo "az_polarity_ok = $&az_polarity"

alter @vazac[acmag] = 1
ac dec 40 1e3 1e9
let voltage_ratio = -v(m) / v(n)
set voltage_plot = $curplot
alter @vazac[acmag] = 0
alter @iazac[acmag] = 1
ac dec 40 1e3 1e9
let current_ratio = i(vazac) / (1 - i(vazac))
let voltage_ratio = {$voltage_plot}.voltage_ratio
let autozero = (current_ratio * voltage_ratio - 1) / (current_ratio + voltage_ratio + 2)
let autozero_db = db(autozero)
let autozero_deg = 180 * cph(autozero) / pi
meas ac autozero_ugb when autozero_db=0
meas ac autozero_phase find autozero_deg at=autozero_ugb
let autozero_ugb_mhz = autozero_ugb / 1e6
let autozero_pm_deg = 180 + autozero_phase
echo "autozero_ugb_mhz = $&autozero_ugb_mhz"
echo "autozero_pm_deg = $&autozero_pm_deg"

set autozero_margin = $&autozero_pm_deg

alter @iazac[acmag] = 0
alter @vrefac[acmag] = 1
ac dec 40 1e3 1e9
let reference = -v(senseb) / v(gateb)
let reference_db = db(reference)
let reference_deg = 180 * cph(reference) / pi
meas ac reference_ugb when reference_db=0
meas ac reference_phase find reference_deg at=reference_ugb
let reference_ugb_mhz = reference_ugb / 1e6
let reference_pm_deg = 180 + reference_phase
echo "reference_ugb_mhz = $&reference_ugb_mhz"
echo "reference_pm_deg = $&reference_pm_deg"

let min_phase_margin_deg = reference_pm_deg
let conveyor_margin = $conveyor_margin
let autozero_margin = $autozero_margin
if conveyor_margin lt min_phase_margin_deg
  let min_phase_margin_deg = conveyor_margin
end
if autozero_margin lt min_phase_margin_deg
  let min_phase_margin_deg = autozero_margin
end
echo "min_phase_margin_deg = $&min_phase_margin_deg"
.endc
.end
