# hakion

hakion is a power-gated, current-mode readout channel for an ion-imaging sensor
chip in SKY130. It is a hard macro that reads one row of a triode-biased ISFET
array and turns the selected pixel's current into an 8-bit code at 1 MS/s. A
current conveyor pins the row bus, an auto-zero current memory removes the
reference pixel's current and every offset up to the comparator, a 1:4
cascoded mirror scales the difference, a cascoded current sample-and-hold
freezes it, and a current comparator with a binary current-steering DAC runs
eight SAR steps under SystemVerilog control. In the auto-zero cycle node C is
held only by a weak clamp to the comparator's rest level, and a standing sink
at C parks the mirror near 1.8 uA. A self-biased fast path feeds the
amplifiers, and a counted start phase after power-down precharges the DAC's
reference loop and the storage gate. It runs from one 1.71 to 1.89 V supply,
0 to 70 C, and takes a 12 MHz clock and a 0.9 uA reference current from
outside. The core (conveyor and memory) is drawn, and every channel bench
simulates its extraction.

```
 VDD ─┬──────────── row: 127 sensing pixels + shielded reference pixel
      │                │ BUS (held at VD = VDD - 0.3 V)
      │          ┌─────┴─────┐    ┌──────────┐   ┌─────────┐   ┌──────────┐
      │          │ conveyor  │──M─│  memory  │─N─│ mirror  │─H─│  hold    │─C─┬─ comparator ─► SAR logic ─► CODE[7:0]
      │          └───────────┘    └────▲─────┘   │  1:4    │   └──────────┘   ├─ standing sink  │
      │             drawn core         │         └─────────┘                  └──── DAC ◄───────┘
      │                                └──── auto-zero loop: Gm from node C, cycle 1 only
 IREF ─► DAC reference loop (DAC gate line)      fast bias path ─► NB, PB, NC, PC, VD, sink
```

## Results

All figures below come from the CI run of commit 921327e (`.ci/run`, which runs
`signoff run signoff/hakion.toml` whole), simulated on the schematic.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| transfer_typical | at most 1.5 LSB | 1.24 LSB | tt | schematic | met |
| transfer_corners | at most 2 LSB | 1.24 / 1.80 / 0.84 LSB | tt / ss / ff | schematic | met |
| frontend_linearity | at most 0.5% of span, extracted core | 0.67 / 0.76 / 0.55% | tt / ss / ff | schematic (core not drawn) | not met, pending |
| offset_sigma | at most 1 LSB sigma | 26.8 LSB (16 samples) | tt | schematic | not met, pending |
| wake_up | at most 3 us | over 4.19 us (not settled within the run) | tt, ss, ff | schematic | not met, pending |
| power | at most 0.75 mW | 0.340 mW | tt | schematic, logic as kit cells | met |
| powerdown_current | at most 1000 nA | 146 nA | ff | schematic, logic as kit cells | met |
| loop_stability | at least 45 degrees | 76.8 / 76.9 / 76.1 degrees | tt / ss / ff | schematic | met |
| model_agreement | at most 1 LSB | no model yet | | | pending |
| logic rows (bench, reset, slack, route) | 0 failures, 0 unknowns, no negative slack, 0 violations | not built yet | | | pending |
| model_dnl (stretch) | at most 0.7 LSB | no model yet | | | printed |
| gate_noise (stretch) | at most 0.3 mV | 0.30 / 0.27 / 0.45 mV | tt / ss / ff | schematic, .noise plus kT/C | printed, missed at tt and ff |

The project adds its own rows for the review's cases: the comparator reads
+14 nA and -14 nA correctly in the half cycle after a -3.6 uA and after a
+3.6 uA trial, and an error current into node C raises the storage gate (the
auto-zero loop's polarity). All five hold at tt, ss and ff. The planted fault
(the conveyor's compensation left open) is caught by loop_stability at every
corner (-89.7 degrees at tt).

![transfer at tt](doc/transfer_tt.png)

Every figure comes from the schematic (transistor-level netlists of cells/ with
the kit's models, junction areas and estimated wire loads); no block is drawn
yet, so nothing here is extracted. Rows not met, and parts not built yet, are
listed in signoff/pending with their figures and reasons; doc/datasheet.rst
holds the per-bench figures and CPU times of the same run.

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
whole sign-off of both configurations), `make crossings` (each block's
shortest bench at the crossings of the specification's ranges, run outside
CI). `make layout` draws the core (build/layout/core.gds) and
runs Magic DRC with the full rules, netgen LVS against cells/core.spice and
Magic's capacitance extraction; `signoff run signoff/core.toml` checks the
drawn core alone (doc/core_layout.png). `make model` is not built yet and
fails with that message. CI runs `.ci/run`.

## Ports and timing

Ports, operating conditions, the conversion sequence and the rule for the
pixel's reset are in doc/datasheet.rst. The pixel's reset switch is driven by
the chip, and RST must fall while SELSIG_B is low, with its whole edge inside
that window.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, conveyor, memory, core, mirror, hold, comparator, dac, bias |
| top/ | the row (pixels and the membrane bench model) and the channel (blocks and switch drivers) |
| rtl/ | sar_ctrl.sv (PD synchronizer, sequencer, SAR and code registers) and its d_cosim wrapper |
| benches/ | ngspice decks registered in signoff/hakion.toml |
| hakion/ | Python: device tables, best-fit line, wake-up finder, bench post-processing, kit-cell netlister |
| layout/ | the core's gdstk script, its Magic and netgen checks and the picture |
| scripts/ | Yosys synthesis script of the logic |
| signoff/ | sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| crossings/ | configuration of the crossing runs |
| tests/ | pytest tests; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, plots |
