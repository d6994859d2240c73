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

All figures below come from the sign-off run of commit 62c9076 (`.ci/run` on a
clean clone with an empty HOME, which runs `signoff run` on signoff/core.toml
and signoff/hakion.toml whole); the commits after it change records, comments
and the pending list only. The core (conveyor and memory) is simulated as its
Magic extraction, every other block on its schematic, and the wake bench runs
the logic as kit cells at transistor level. That run ended SIGNOFF PASS for the
core and SIGNOFF FAIL for the channel, only because its pending list still
named model_agreement, offset_steady_state and wake_up, which it met; every
other row that fails is in signoff/pending, the list no longer names those
three, and all three of the channel's planted faults and the core's layout
fault are caught.

Rows of the specification:

| Row | Limit | Figure, tt / ss / ff | Source | Status |
|---|---|---|---|---|
| transfer_typical | at most 1.5 LSB, tt | 0.82 LSB | extracted core | met |
| transfer_corners | at most 2 LSB | 0.82 / 4.82 / 0.49 LSB | extracted core | missed at ss, pending |
| frontend_linearity | at most 0.5% of span | 0.39 / 0.55 / 0.30% | extracted core | missed at ss, pending |
| offset_sigma | at most 1 LSB sigma | 0.77 / 0.70 / 0.81 LSB, code at zero input less 128, 16 samples at each corner | extracted core | met |
| wake_up | at most 3 us | 2.86 / 2.86 / 2.86 us | extracted core, logic as kit cells | met |
| power | at most 0.75 mW, tt | 0.331 mW | extracted core, logic as kit cells | met |
| powerdown_current | at most 1000 nA, ff | 281 nA | extracted core, logic as kit cells | met |
| loop_stability | at least 45 degrees | 53.5 / 55.2 / 52.8 degrees | extracted core | met |
| model_agreement | at most 1 LSB | 0 / 1 / 1 LSB | model against extracted core | met |
| logic_bench | 0 failures | 0 of 573 checks | Icarus, RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 of 530 checks, RTL and kit-cell netlist | Icarus | met |
| logic_setup_slack | at least 0 ns | 0.294 ns, slow and fast, 5% derate | stock OpenROAD flow | met |
| logic_hold_slack | at least 0 ns | 0.084 ns | stock OpenROAD flow | met |
| logic_route | 0 violations | 0 | stock OpenROAD flow | met |
| model_dnl (stretch) | at most 0.7 LSB | 0.31 LSB, worst of 4 samples at tt | model, DAC bits from a block run | printed, met |
| gate_noise (stretch) | at most 0.3 mV | 0.20 / 0.17 / 0.26 mV | extracted core, .noise plus kT/C | printed, met |

The project's own rows, from the same run:

| Row | Bench | Limit | Figure, tt / ss / ff | Source | Status |
|---|---|---|---|---|---|
| bus_error (core.toml) | core | at most 5 mV | 0.21 / 0.20 / 0.41 mV | extracted core | met |
| core_stress_bus_error | core_stress | at most 5 mV | 0.38 / 0.37 / 0.56 mV | core schematic with the drawn sa and sb | met |
| core_stress_sense_offset | core_stress | at most 0.5 mV | 0.24 / 0.23 / 0.46 mV | core schematic with the drawn sa and sb | met |
| comparator rows (four) | comparator | +-14 nA read right after a -+3.6 uA trial | all read right | schematic | met |
| autozero_polarity | loops | error into C raises the storage gate | yes | extracted core | met |
| reset_pedestal | reset | at most 3 mV | 8.18 / 8.85 / 7.64 mV | schematic pixel, extracted core | missed, pending |
| pixel_drift | pixel | at most 0.5 LSB over 127 conversions | 0.023 / 0.0075 / 1.51 LSB | schematic pixel | missed at ff, pending |
| mirror_curvature | frontend | at most 0.12% of span | 0.028 / 0.077 / 0.004% | schematic | met |
| mirror_gain_spread | frontend | at most 1.5% sigma, 16 samples | 1.30%, tt | schematic | met |
| hold_headroom | frontend | at most 0.5% of span | 0.08 / 0.22 / 0.03% | schematic | met |
| transfer_unclipped | transfer | 0 clipped codes | 1 / 1 / 0 | extracted core | missed at tt and ss, pending |
| bias_fast_settle | bias | at most 0.5 us | 0.43 / 0.41 / 0.40 us | schematic | met |
| bias_fast_start | bias | at least 2 uA | 3.62 / 2.88 / 4.86 uA | schematic | met |
| bias_dac_error, bias_dac_move | bias | at most 1%, 0.4% | 0.09%, 0.09% at worst | schematic | met |
| bias_sink_move, bias_vd_move, bias_lines | bias | at most 0.4%, 0.3 mV, 2% | under 0.0001%, 0.001 mV, 0.003% | schematic | met |
| memory_droop | memory | at most 0.1 LSB, ff | 0.0070 LSB | extracted core | met |
| autozero_removal | memory | at least 0.6 | 0.98 / 0.91 / 0.96 | extracted core | met |
| wake_conversions | wake | at least 3 codes | 3 / 3 / 3 | extracted core, logic as kit cells | met |
| model_nominal_dnl | model_dnl | at most 0.25 LSB | 0.031 / 0.031 / 0 LSB | model | met |
| offset_steady_state | offset | at most 0.5 LSB in every sample | 0.43 LSB at worst of 16 samples at tt | extracted core | met |
| clamp_conductance | offset_terms | at most 4 uS | 5.25 / 4.28 / 5.95 uS | schematic comparator | missed, pending |
| transconductor_offset | offset_terms | at most 2.5 mV sigma, 16 samples | 1.94 mV, tt | extracted core | met |
| hold_pedestal | offset_terms | at most 0.15 LSB sigma, 16 samples | 0.140 LSB, tt | schematic hold, extracted core | met |

The pixel now has the specification's three transistors. Its single reset
switch leaves a pedestal of about -8 mV, which no size or edge inside the
signal window removes, and that moves every signal code up by about 23, so
pH 12 clips at tt and ss. With the transfer bench's inputs interleaved in
time, the held current at ss also keeps a share of the previous conversion's
input, which is why frontend_linearity misses there. Both are explained in
doc/design_notes.rst and listed in signoff/pending. The offset is read on the
code at zero input, so it carries the comparator's decisions and the code's own
step: the held current less the DAC at 128 and the sink spreads 0.58 / 0.53 /
0.66 LSB sigma in the same samples. The drawn core is 6199 um2 (163.1 x 38.0
um), with every matched group common-centroid on one diffusion.

The run took 1626 s of wall time for build, tests and sign-off on 8 cores, and
its simulations about 176 CPU-minutes; the longest are the 48 offset runs
(16 samples at each corner, 93 to 132 s each) and the three wake runs, 745 to
784 s each, with the logic at transistor level under Gear at trtol=1.

![transfer at tt](doc/transfer_tt.png)

The crossings (ss cold at 1.89 V, ff hot at 1.71 V, and passives against the
transistors) are run outside CI with `make crossings`; their results and
misses are in doc/design_notes.rst and signoff/pending.

Rows not met, and parts not built, are listed in signoff/pending with their
figures and reasons; doc/design_notes.rst holds the attempts and the design
failures met on the way.

## Sign-off

The project needs ngspice, Icarus Verilog (iverilog and vvp), Yosys with
read_slang, Magic, netgen, KLayout, OpenROAD with the stock OpenROAD flow
scripts in $FLOW_HOME (platform sky130hd), the sky130A PDK in $PDK_ROOT,
Python 3 with pytest, matplotlib and gdstk, and the `signoff` command
(installed on the machine, see `signoff help`), which runs the benches at the specification's corners and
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
CI). `make layout` draws the core (build/layout/core.gds), prints its area and
each matched finger's sa and sb, and
runs Magic DRC with the full rules, netgen LVS against cells/core.spice and
Magic's capacitance extraction; `signoff run signoff/core.toml` checks the
drawn core alone (doc/core_layout.png). `make model CORNER=ss` fits the
behavioural model to block runs at one corner, compares it with its own
transistor transfer (bench `model`) and prints its INL, DNL and SNDR (bench
`model_dnl`). `make flow` runs the logic through the stock OpenROAD flow to a
routed block and prints its slack and routing figures. CI runs `.ci/run`.

## Ports and timing

Ports, operating conditions, the conversion sequence and the rule for the
pixel's reset are in doc/datasheet.rst. The pixel's reset switch is driven by
the chip, and RST must fall while SELSIG_B is low, with its whole edge inside
that window. The fall must take at least 300 ns, the edge that the documented
figures assume, and a faster fall leaves a larger pedestal on the floating gate.
The floating gate leaks through the reset switch's drain junction,
so a pixel must be reset at least every 42 conversions at ff and 70 C to stay
within 0.5 LSB (every 2.7 ms at tt).

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pixel, conveyor, memory, core, mirror, hold, comparator, dac, bias |
| top/ | the row (pixels and the membrane bench model) and the channel (blocks and switch drivers) |
| rtl/ | sar_ctrl.sv (PD synchronizer, sequencer, SAR and code registers) and its d_cosim wrapper |
| model/ | real-number SystemVerilog model of the channel, run under rtl/sar_ctrl.sv |
| tb/ | the logic's self-checking testbench around the model and its Icarus reset test |
| flow/ | configuration, constraints and script of the stock OpenROAD flow for the logic |
| benches/ | ngspice decks registered in signoff/hakion.toml |
| hakion/ | Python: device tables, best-fit line, wake-up finder, bench post-processing, INL, DNL and SNDR, the model's fit, the logic and flow benches, the core's stress bench, kit-cell netlister, datasheet plots |
| layout/ | the core's gdstk script (sizes read from cells/conveyor.spice and cells/memory.spice), the reader of each drawn finger's sa and sb, its Magic and netgen checks and the picture |
| scripts/ | Yosys synthesis script of the logic |
| signoff/ | sign-off configurations (the channel, and the drawn core alone), the locked limits and the pending list |
| crossings/ | configuration of the crossing runs |
| tests/ | pytest tests; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, plots |
