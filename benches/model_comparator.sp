* hakion model parameters: comparator threshold and delay in a SAR cycle, DAC at 128

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring in the DAC's and the hold's currents into C
.option method=gear

.param inet=0
.param tclk=83.3333n

VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
VPDB PD_B 0 {vdd}

* bias with its reference current
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC SINK VSS VDD bias
VSINK C SINK 0

* RSTC as the logic gives it in a SAR cycle: C reset up to the clock's fall at 1.5 cycles,
* then released for the half cycle up to the edge at which the logic reads COMP
VRS RS 0 PWL(0 {vdd} {1.5*tclk-0.1n} {vdd} {1.5*tclk+0.1n} 0)
XRS1 RS VSS VSS VDD VDD RSTC sky130_fd_sc_hd__buf_1
XRS2 RSTC VSS VSS VDD VDD RSTC_B sky130_fd_sc_hd__inv_1

* preset, park and clamp off, as in every SAR cycle
XDUT VDD VSS C RSTC RSTC_B OUT VREST PB PD PD_B VSS VDD VSS VDD comparator

* the channel's buffer to the logic
XCO OUT VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_1

* hold, transparent at 7.2 uA: DAC 128 and the standing sink
IH H VSS 7.2u
VTR TRACK 0 {vdd}
VTRB TRACK_B 0 0
XHOLD VDD VSS H HC TRACK TRACK_B PC PD_B hold
VHOLD HC C 0

* DAC at code 128
VHI HI 0 {vdd}
VLO LO 0 0
XDAC VDD VSS CD VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
VDAC C CD 0

* wire estimate on C
CW C VSS 15f

* bench current into C, which sets the net current
ICMP VSS C {inet}

.control
set num_threads=1

* Net current into C in reset from the probes. The hold, the DAC and the sink differ by
* their own errors, so the bench current is set against it.
op
let rest = i(vhold) - i(vdac) - i(vsink)
set rest = "$&rest"

* threshold, bisection of the net current over nine trials, each read just before the clock
* edge at two cycles (166.467 ns)
* Nine halvings of +-180 nA leave 0.7 nA. An end value means the threshold lies
* outside the range.
let low = -180n - ($rest)
set low = "$&low"
let high = 180n - ($rest)
set high = "$&high"
set trial = 0
while $trial < 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam inet = $middle
  reset
  tran 0.05n 166.467n 0 0.2n
  let decision = v(comp)[length(v(comp)) - 1] gt v(vdd)[0]/2
  if decision
    set high = $middle
  else
    set low = $middle
  end
  let next = $trial + 1
  set trial = "$&next"
end
let threshold = (($low + $high)/2 + ($rest))*1e9
echo "threshold_na = $&threshold"
let range_low = ($low + ($rest))*1e9
let range_high = ($high + ($rest))*1e9
echo "threshold_low_na = $&range_low"
echo "threshold_high_na = $&range_high"

* delay from the release of C to the decision that the logic reads, one LSB to either side
* of the threshold: the last time before the clock edge that COMP is on the wrong side of
* half supply (0 where it never is)
* At ff COMP falls at once after the release for either sign, since X2 rests below the
* output gate's threshold in reset, and a net current above the threshold brings it back
* high only later. The search stops at the edge, where the logic reads COMP.
let release = 1.5*83.3333n
set release = "$&release"
set strobe = 166.467n
let under = $low - 28.1n
set under = "$&under"
alterparam inet = $under
reset
tran 0.05n 176.667n 0 0.2n
let wrong = time * (v(comp) gt v(vdd)[0]/2) * (time gt $release) * (time lt $strobe)
let late_low = (vecmax(wrong) - $release)*1e9
if late_low lt 0
  let late_low = 0
end
set late_low = "$&late_low"
let over = $high + 28.1n
set over = "$&over"
alterparam inet = $over
reset
tran 0.05n 176.667n 0 0.2n
let wrong = time * (v(comp) lt v(vdd)[0]/2) * (time gt $release) * (time lt $strobe)
let late_high = (vecmax(wrong) - $release)*1e9
if late_high lt 0
  let late_high = 0
end
let delay = late_high
if $late_low gt late_high
  let delay = $late_low
end
echo "delay_low_ns = $late_low"
echo "delay_high_ns = $&late_high"
echo "delay_ns = $&delay"
.endc
.end
