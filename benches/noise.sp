noise: gate-referred noise of the front end in the sampling window

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

.include top/row.spice
.param vrst=0.3
.param vgate=0.75
.param track=1
.param acfg=1
.param acstore=0
.param achold=0

VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
VPDB PD_B 0 {vdd}

* bias
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg noisy=0
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC C0 VSS VDD bias

* row, signal pixel selected, its gate driven by the input source
VRST VRST 0 {vrst}
VRSTL RST 0 0
VRSTH RST_B 0 {vdd}
VSELSIG SELSIG_B 0 0
VSELREF SELREF_B 0 {vdd}
VSOL SOL 0 0
VIN FG 0 DC {vrst} AC {acfg}
XROW VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FG SOL row

* core with the storage gate holding
VAZ AZ 0 0
VAZB AZ_B 0 {vdd}
XCORE VDD VSS BUS VD M CREST VRESTF AZ AZ_B NB PB NC PD PD_B VSS core

* The held gate has no DC path of its own. A noiseless 1e11 ohm tie from a
* bench level sets it, and its corner near 3 Hz leaves the gate floating
* over the band. The level is searched below for mid-scale at C.
VGSET GSET 0 {vgate}
RGSET GSET xcore.xmemory.gate 1e11 noisy=0
IGSTORE 0 xcore.xmemory.gate DC 0 AC {acstore}

* mirror and hold in track
VMEM M N 0
XMIR VDD VSS N H0 NB NC mirror
VMIR H0 H 0
VTR TRACK 0 {vdd*track}
VTRB TRACK_B 0 {vdd*(1-track)}
XHOLD VDD VSS H C0 TRACK TRACK_B PC PD_B hold

* The open hold switch leaves its gate floating too, so a noiseless tie to H
* keeps it at the tracked level while its capacitance is measured.
RGHOLD H xhold.g 1e9 noisy=0
IGHOLD 0 xhold.g DC 0 AC {achold}

* wire estimates
CWM M VSS 20f
CWN N VSS 10f
CWH H VSS 10f

* C held at the comparator's rest level, noise-free, through the probe
VRSTC RSTC 0 {vdd}
VRSTCB RSTC_B 0 0
XCMP VDD VSS CCMP RSTC RSTC_B OUT VREST PB PD PD_B AZ AZ_B AZ AZ_B comparator
RREST VREST VRESTF 1e9 noisy=0
CREST VRESTF 0 1u
EREST CREST 0 VRESTF 0 1
VPROBE C0 CREST 0
HSENSE SENSE 0 VPROBE 1

* circuit temperature for the kT/C terms
BTEMP KELVIN 0 V = temper + 273.15

.control
set num_threads=1
save i(vprobe) v(fg) v(kelvin) v(xcore.xmemory.gate) v(xhold.g)

* storage gate level for 3.6 uA through the probe (hold less the standing sink), bisection over 16 operating points
set low = 0.4
set high = 1.6
set step = 0
while $step < 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vgate = $middle
  reset
  op
  let above = i(vprobe) gt 3.6u
  if above
    set low = $middle
  else
    set high = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let vgate_final = ($low + $high)/2
set vgate_final = "$&vgate_final"
alterparam vgate = $vgate_final
reset
op
let hold_ua = i(vprobe)*1e6
let tk = v(kelvin)
set tk = "$&tk"
print hold_ua

* gains to the probe, gate first
ac lin 1 10k 10k
let gain_gate_us = abs(i(vprobe))/abs(v(fg))*1e6
set gain_gate_us = "$&gain_gate_us"

* storage gate, capacitance and transconductance to the probe
alterparam acfg = 0
alterparam acstore = 1
reset
ac lin 1 10k 10k
let store_pf = 1/(2*pi*10e3*abs(v(xcore.xmemory.gate)))*1e12
let gain_store_us = abs(i(vprobe))/abs(v(xcore.xmemory.gate))*1e6
let gain_gate_us = $gain_gate_us
let ktc_memory_mv = sqrt(boltz*$tk/(store_pf*1e-12))*gain_store_us/gain_gate_us*1e3
print gain_gate_us store_pf gain_store_us ktc_memory_mv
set ktc_memory_mv = "$&ktc_memory_mv"

* held gate, switch open, capacitance and transconductance to the probe
alterparam acstore = 0
alterparam achold = 1
alterparam track = 0
reset
ac lin 1 1meg 1meg
let hold_ff = 1/(2*pi*1e6*abs(v(xhold.g)))*1e15
let gain_hold_us = abs(i(vprobe))/abs(v(xhold.g))*1e6
let ktc_hold_mv = sqrt(boltz*$tk/(hold_ff*1e-15))*gain_hold_us/$gain_gate_us*1e3
print hold_ff gain_hold_us ktc_hold_mv
set ktc_hold_mv = "$&ktc_hold_mv"

* .noise in track, referred to the gate
alterparam achold = 0
alterparam track = 1
alterparam acfg = 1
reset
noise v(sense) vin lin 2000 1k 500k
let noise_dotnoise_mv = inoise_total*1e3
let gate_noise_mv = sqrt(noise_dotnoise_mv^2 + $ktc_memory_mv^2 + $ktc_hold_mv^2)
print noise_dotnoise_mv gate_noise_mv
.endc
.end
