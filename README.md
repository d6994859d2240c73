# hakion

hakion is a power-gated, current-mode readout channel for an ion-imaging sensor
chip in SKY130. It is a hard macro that reads one row of a triode-biased ISFET
array and turns the selected pixel's current into an 8-bit code at 1 MS/s. A
current conveyor pins the row bus, an auto-zero current memory removes the
reference pixel's current and every offset up to the comparator, a 1:4
cascoded mirror scales the difference, a cascoded current sample-and-hold
freezes it, and a current comparator with a binary current-steering DAC runs
eight SAR steps under SystemVerilog control. It runs from one 1.71 to 1.89 V
supply, 0 to 70 C, and takes a 12 MHz clock and a 0.9 uA reference current
from outside.

```
 VDD ─┬──────────── row: 127 sensing pixels + shielded reference pixel
      │                │ BUS (held at VD = VDD - 0.3 V)
      │          ┌─────┴─────┐    ┌──────────┐   ┌─────────┐   ┌──────────┐
      │          │ conveyor  │──M─│  memory  │─N─│ mirror  │─H─│  hold    │─C─┬─ comparator ─► SAR logic ─► CODE[7:0]
      │          └───────────┘    └────▲─────┘   │  1:4    │   └──────────┘   │                 │
      │               core             │         └─────────┘                  └──── DAC ◄───────┘
      │                                └──── auto-zero loop: Gm from node C, cycle 1 only
 IREF ─► bias (all currents, VD divider, DAC line buffer)
```

## Results

RESULTS_TABLE

Every figure comes from the schematic (transistor-level netlists of cells/ with
the kit's models, junction areas and estimated wire loads); no block is drawn
yet, so nothing here is extracted. The run that made each figure is named in
the last column; `signoff run` is the whole sign-off of one commit, as CI runs
it. Rows not met, and parts not built yet, are listed in signoff/pending with
their figures and reasons.

## Sign-off

The project needs the `signoff` command (installed on the machine, see
`signoff help`), which runs the benches at the specification's corners and
holds each figure to the locked limits in signoff/hakion.limits.toml. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, which is not a sign-off.

## Use

On a fresh machine with the tools above, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the whole channel (transfer bench) at one corner; `make sim CORNER=ss VDD=1.71 TEMP=0` sets the conditions |
| `make test` | installs pytest and runs the tests of the measurement code (`python3 -m pytest -q tests`) |

Other targets: `make tables` (gm/ID, fT and delay tables under build/tables,
plots under doc/), `make wake` (power-down and wake-up bench), `make logic`
(the logic's vvp for d_cosim and its kit-cell netlist), `make signoff` (the
whole sign-off). `make layout` and `make model` are not built yet and fail
with that message. CI runs `.ci/run`.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, also the pixel supply |
| BUS | analog | row bus to the array |
| VRST | analog in | pixel reset level, 0.3 V, from outside |
| IREF | analog in | 0.9 uA reference current, sunk by the macro |
| CLK | in | 12 MHz, 50 +- 5% duty, gated by PD inside the macro |
| PD | in | power-down, high active, also the logic reset |
| SELREF_B, SELSIG_B | out | reference and signal select, low active |
| CODE[7:0], VALID | out | result and its one-cycle strobe |

The pixel's reset switch is driven by the chip, not by the macro. Its reset
must be released (RST falling) while SELSIG_B is low, at least one cycle from
either edge of that window; a release while the signal pixel is deselected
couples the drain's step onto the floating gate.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, conveyor, memory, core, mirror, hold, comparator, dac, bias |
| top/ | the row (pixels and the membrane bench model) and the channel (blocks and switch drivers) |
| rtl/ | sar_ctrl.sv (PD synchronizer, sequencer, SAR and code registers) and its d_cosim wrapper |
| benches/ | ngspice decks registered in signoff/hakion.toml |
| hakion/ | Python: device tables, best-fit line, wake-up finder, bench post-processing, kit-cell netlister |
| scripts/ | Yosys synthesis script of the logic |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, plots |
