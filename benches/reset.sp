* hakion reset: pixel reset released at each end of the signal window, gate pedestal

* currents of a few nA against microamps: tighter than the default tolerance
.option reltol=1e-4

* KLU, the sparse solver: half the CPU time of the default, with the same codes
.option klu

* The floating gate sees ngspice's gmin across each junction, a picoampere leak at the
* default 1e-12 S, so it is set well below the kit's own leakage.
.option gmin=1e-15

.include top/row.spice
.param vrst=0.3
.param tclk=83.3333n
.param edge=300n
.param vgate=0.75

VDD VDD 0 {vdd}
VSS VSS 0 0
VPD PD 0 0
VPDB PD_B 0 {vdd}
IREF VDD IREF 0.9u
RIREF VDD IREF 100meg

* selects as the logic makes them: reference in cycles 12 and 1, signal in cycles 2 to 11,
* three conversions from t = 0
VSR SRS 0 PWL(0 {vdd} {tclk} {vdd} {tclk+0.2n} 0 {11*tclk} 0 {11*tclk+0.2n} {vdd}
+ {13*tclk} {vdd} {13*tclk+0.2n} 0 {23*tclk} 0 {23*tclk+0.2n} {vdd}
+ {25*tclk} {vdd} {25*tclk+0.2n} 0)
RSR SRS SEL_REF 100
VSS1 SSS 0 PWL(0 0 {tclk} 0 {tclk+0.2n} {vdd} {11*tclk} {vdd} {11*tclk+0.2n} 0
+ {13*tclk} 0 {13*tclk+0.2n} {vdd} {23*tclk} {vdd} {23*tclk+0.2n} 0
+ {25*tclk} 0 {25*tclk+0.2n} {vdd})
RSS SSS SEL_SIG 100

* select drivers of the channel: each select is made after a delay and broken at once
XSR1 SEL_REF VSS VSS VDD VDD SEL_REF_D sky130_fd_sc_hd__clkdlybuf4s50_1
XSR2 SEL_REF SEL_REF_D VSS VSS VDD VDD SELREF_B sky130_fd_sc_hd__nand2_2
XSS1 SEL_SIG VSS VSS VDD VDD SEL_SIG_D sky130_fd_sc_hd__clkdlybuf4s50_1
XSS2 SEL_SIG SEL_SIG_D VSS VSS VDD VDD SELSIG_B sky130_fd_sc_hd__nand2_2

* row, core holding, mirror
* The held storage gate has no DC path of its own. A 1e11 ohm tie from a bench level
* sets it, searched below so that the mirror takes 1.8 uA as after an auto-zero.
XROW VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FGSIG SOL row
XBIAS VDD VSS IREF PD PD_B VD VDUMP NB PB NC PC VDACG VDACC SINK VSS VDD bias
VAZ AZ 0 0
VAZB AZ_B 0 {vdd}
XCORE VDD VSS BUS VD M C C AZ AZ_B NB PB NC PD PD_B VSS core
VGSET GSET 0 {vgate}
RGSET GSET xcore.xmemory.gate 1e11
VMEM M N 0
XMIR VDD VSS N H NB NC mirror

* C, the sink and the hold's input at their working levels
* The DAC stays at code 128. Its 255 units load the reference loop, which rings without them.
VC C 0 0.85
VHI HI 0 {vdd}
VLO LO 0 0
XDAC VDD VSS C VDUMP HI LO LO LO LO LO LO LO LO HI HI HI HI HI HI HI VDACG VDACC dac
VSINKLEVEL SINK 0 0.85
VH H 0 0.9

* pixel levels, trapped charge of 1 V on the gate, solution still
VVRST VRSTS 0 {vrst}
RVRST VRSTS VRST 1k
VSOL SOL 0 0
.ic v(FGSIG)={vrst+1}

* reset: released over 300 ns just after the select is made in conversion 1, raised
* again while deselected, then released to end just before the select is broken in
* conversion 2
VRSTS RSTS 0 PWL(0 {vdd} {tclk+5n} {vdd} {tclk+5n+edge} 0
+ {11.5*tclk} 0 {11.5*tclk+10n} {vdd} {23*tclk-5n-edge} {vdd} {23*tclk-5n} 0)
RRST RSTS RST 1k
VRSTBS RSTBS 0 PWL(0 0 {tclk+5n} 0 {tclk+5n+edge} {vdd}
+ {11.5*tclk} {vdd} {11.5*tclk+10n} 0 {23*tclk-5n-edge} 0 {23*tclk-5n} {vdd})
RRSTB RSTBS RST_B 1k

.control
set num_threads=1
save v(fgsig) v(vrst) v(selsig_b) i(vmem)

* storage gate level for 1.8 uA into the mirror, bisection over 16 operating points
set low = 0.4
set high = 1.6
set step = 0
while $step < 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vgate = $middle
  reset
  op
  let above = i(vmem) gt 1.8u
  if above
    set low = $middle
  else
    set high = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let mirror_ua = i(vmem)*1e6
echo "mirror_ua = $&mirror_ua"

* both read while the signal pixel is selected, 10 ns before the end of conversion 1's
* window and four cycles into conversion 3's
tran 0.5n 2.35u
meas tran gate_start find v(fgsig) at=906.67n
meas tran level_start find v(vrst) at=906.67n
meas tran gate_end find v(fgsig) at=2.3333u
meas tran level_end find v(vrst) at=2.3333u
meas tran select_start find v(selsig_b) at=906.67n
meas tran select_end find v(selsig_b) at=2.3333u
let pedestal_start = (gate_start - level_start) * 1000
let pedestal_end = (gate_end - level_end) * 1000
let selected = (select_start lt 0.2) and (select_end lt 0.2)
let worst = abs(pedestal_start)
if abs(pedestal_end) gt worst
  let worst = abs(pedestal_end)
end
echo "reset_pedestal_start_mv = $&pedestal_start"
echo "reset_pedestal_end_mv = $&pedestal_end"
echo "selected_at_reads = $&selected"
* a read while deselected says nothing of the pedestal, so the figure is left out
if selected
  echo "reset_pedestal_worst_mv = $&worst"
end
.endc
.end
