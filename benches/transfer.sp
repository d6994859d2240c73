* hakion transfer: reset from a trapped-charge offset, then nine pH inputs from 2 to 12 out of order

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* Gear integration, because trapezoidal steps ring by about 0.6 uA from step to step in
* the DAC's and the hold's currents into C. KLU, the sparse solver, and a 5 ns print step,
* which no longer caps the time step at 1 ns, halve the CPU time with the same codes.
.option klu method=gear

* The floating gate sees ngspice's gmin across each junction, a picoampere leak at the
* default 1e-12 S, so it is set well below the kit's own leakage.
.option gmin=1e-15

.include top/row.spice
.include top/channel.spice
.include benches/channel_cosim.inc
.param vrst=0.3

* row
XROW VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FGSIG SOL row

* pixel reset: released with a slow edge in the SAR cycles of the first conversion; the
* pedestal is read at 2.83 us, while the signal pixel is still selected, since a deselected
* pixel's drain rises to VDD and lifts the floating gate until it is selected again
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VRST RSTS 0 PWL(0 {vdd} 2.38333u {vdd} 2.68333u 0)
RRST RSTS RST 1k
VRSTB RSTBS 0 PWL(0 0 2.38333u 0 2.68333u {vdd})
RRSTB RSTBS RST_B 1k

* solution: 16.7 mV/pH, pH 7 during reset, then the nine inputs, one a conversion
* The inputs interleave low and high pH, so that a drift of the floating gate in time shows
* as error from the best-fit line rather than as gain.
.param ph1=7 ph2=2 ph3=10.75 ph4=4.5 ph5=12 ph6=3.25 ph7=9.5 ph8=5.75 ph9=8.25
.param volts_per_ph=16.7m
VSOL SOLS 0 PWL(0 0 3010.333n 0 3030.333n {(7-ph1)*volts_per_ph} 4010.333n {(7-ph1)*volts_per_ph} 4030.333n {(7-ph2)*volts_per_ph}
+ 5010.333n {(7-ph2)*volts_per_ph} 5030.333n {(7-ph3)*volts_per_ph} 6010.333n {(7-ph3)*volts_per_ph} 6030.333n {(7-ph4)*volts_per_ph}
+ 7010.333n {(7-ph4)*volts_per_ph} 7030.333n {(7-ph5)*volts_per_ph} 8010.333n {(7-ph5)*volts_per_ph} 8030.333n {(7-ph6)*volts_per_ph}
+ 9010.333n {(7-ph6)*volts_per_ph} 9030.333n {(7-ph7)*volts_per_ph} 10010.333n {(7-ph7)*volts_per_ph} 10030.333n {(7-ph8)*volts_per_ph}
+ 11010.333n {(7-ph8)*volts_per_ph} 11030.333n {(7-ph9)*volts_per_ph})
RSOL SOLS SOL 100

* trapped charge: the floating gate starts 1 V above the reset level
.ic v(FGSIG)={vrst+1}

.control
set num_threads=1
save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) v.xchan.vhold#branch v(fgsig) v(vrst) v(sol)
tran 5n 12.09u
meas tran gate_after_reset find v(fgsig) at=2.83333u
meas tran reset_level find v(vrst) at=2.83333u
let pedestal = (gate_after_reset - reset_level) * 1000
echo "reset_pedestal_mv = $&pedestal"
let ihold = v.xchan.vhold#branch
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
let sol = v(sol)
linearize valid vdd ihold sol code7 code6 code5 code4 code3 code2 code1 code0
set wr_singlescale
set wr_vecnames
wrdata transfer.txt valid vdd ihold sol code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
