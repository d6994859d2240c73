* hakion front end: mirror and hold over full scale, curvature and headroom

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4
.param vc=0.85

VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
VPDB PD_B 0 {vdd}

* bias with the DAC at code 128 as its load, since the reference loop needs its units
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC CSINK VSS VDD bias
VHI HI 0 {vdd}
VLO LO 0 0
XDAC VDD VSS CDAC VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
VCDAC CDAC 0 {vc}
VCSINK CSINK 0 {vc}

* memory output, 1.8 +- 0.9 uA over full scale
IIN VSS N 1.8u
CWN N VSS 10f

* mirror into the hold, hold in track into C
XMIR VDD VSS N H0 NB NC mirror
VMIR H0 H 0
CWH H VSS 10f
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
XHOLD VDD VSS H C0 TRACK TRACK_B PC PD_B hold
VPROBE C0 C 0
VC C 0 {vc}

.control
set num_threads=1

* best-fit error over the nine points as a share of span, and the span, for C at the
* comparator's rest level, then the largest change of the held current between the ends
* of C's swing
dc IIN 0.9u 2.7u 0.225u
let x = 0.9u + 0.225u*vector(9)
let mirror = -i(vmir)
let held = i(vprobe)
let mx = mean(x)
let mm = mean(mirror)
let mh = mean(held)
let slope_mirror = mean((x - mx)*(mirror - mm))/mean((x - mx)^2)
let slope_held = mean((x - mx)*(held - mh))/mean((x - mx)^2)
let span_mirror = vecmax(mirror) - vecmin(mirror)
let span_held = vecmax(held) - vecmin(held)
let mirror_fit_pct = vecmax(abs(mirror - mm - slope_mirror*(x - mx)))/span_mirror*100
let mirror_hold_fit_pct = vecmax(abs(held - mh - slope_held*(x - mx)))/span_held*100
let mirror_gain = slope_mirror
echo "mirror_gain = $&mirror_gain"
let front_gain_pct = (slope_held/4 - 1)*100
echo "front_gain_pct = $&front_gain_pct"
echo "mirror_fit_pct = $&mirror_fit_pct"
echo "mirror_hold_fit_pct = $&mirror_hold_fit_pct"
let held_top_ua = vecmax(held)*1e6
echo "held_top_ua = $&held_top_ua"
set span = "$&span_held"

alterparam vc=0.62
reset
dc IIN 0.9u 2.7u 0.225u
let low_c = i(vprobe)
alterparam vc=1.09
reset
dc IIN 0.9u 2.7u 0.225u
let high_c = i(vprobe)
let c_swing_pct = vecmax(abs(dc2.low_c - high_c))/$span*100
echo "c_swing_pct = $&c_swing_pct"
.endc
.end
