* pixel row: signal pixel, 126 idle pixels, shielded reference pixel and the bus wire

* membrane model, 0.45 of a SOL step reaches FG
.subckt membrane FG SOL
CMEMBRANE SOL FG 6.65f
.ends

.subckt row VDD VSS BUS VRST RST RST_B SELSIG_B SELREF_B FGSIG SOL

* RST_B has no load here, since the pixel's reset is a single nfet. The port stays so that
* every deck that drives the row keeps one interface.

XSIGNAL VDD VSS BUS FGSIG VRST RST SELSIG_B pixel
XMEMBRANE FGSIG SOL membrane

* Idle pixels share one instance, since they carry no signal and their fixed pattern is excluded.
XIDLE VDD VSS BUS VRST VRST VSS VDD pixel m=126

XREFERENCE VDD VSS BUS VRST VRST VSS SELREF_B pixel

* wire estimate, 1.5 mm of met2 at 0.1 fF/um
CWIRE BUS VSS 150f

.ends
