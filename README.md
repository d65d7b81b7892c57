# almond-line

almond-line is a four-stage distributed amplifier hard macro for the receive front end of an ultra-wideband radio on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, ahead of an on-chip mixer, with a power-down pin, a defined wake-up and a 4-bit bias trim. Four nfet_01v8 cascode cells sit between an artificial gate line and an artificial drain line. The drain line's cutoff (8.5 GHz) is staggered to about 0.7 of the gate line's (12.0 GHz), so that the gain stays flat to the band edge instead of peaking near cutoff. The lines (78 and 72 Ω) and their terminations are centred between the kit's two passive extremes, because res_high_po and cap_mim_m3_1 move together and tilt the band. A constant-gm reference, a two-segment PMOS current DAC and a diode replica set the cells' current, and the trim code removes the spread of process, supply, temperature and mismatch. The core (da_core) is drawn in Magic and every row is simulated on its extraction. The extraction holds capacitance only, so the layout is drawn to keep resistance out of every route, and the resistance that remains in each cell's gate (2.35 Ω) is a hand estimate in the top-level netlist.

```
 RF_IN ─┬─ Lg/2 ─ G1 ─ Lg ─ G2 ─ Lg ─ G3 ─ Lg ─ G4 ─ Lg/2 ─ GT ── RG ── VGB
        │          │         │         │         │                       │
        │        cell1     cell2     cell3     cell4   (cascodes, VCAS)  │
        │          │         │         │         │                       │
 DT ── Ld/2 ───── D1 ─ Ld ─ D2 ─ Ld ─ D3 ─ Ld ─ D4 ─ Ld/2 ─┬─ RF_OUT ── 100 nH choke (off chip) ── VDD
 │                                                          │
 RD + DC block ── VSS                                       └─ to the mixer

 PD, TRIM[3:0] ── bias_ref ── trim_dac ──┬─ IG ── gate_bias ──── VGB
                                          └─ IC ── cascode_bias ─ VCAS
```

## Results

Every figure is from `signoff run signoff/almond_line.toml` on commit 0f6101c, whose circuit is the one on this tree, at the trimmed code that each bench finds itself. In this run da_core is the netlist that Magic extracts from build/layout/da_core.gds, each gate tap carries the estimated resistance rgate_cell of circuit/almond_line.spice, and the bias blocks are their schematics. The run ended with every row met (17 of 17).

| Row | Limit | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| Trimmed code | | 8 | 10 | 7 | 10 | 6 |
| S21 at 2 GHz after trim | 6.25 to 7.75 dB | 6.89 | 6.85 | 7.13 | 6.81 | 7.05 |
| S21 minimum, 0.5 to 3.5 GHz | at least 5.5 dB | 6.62 | 6.27 | 6.30 | 6.15 | 5.95 |
| S21 ripple, 0.5 to 3.5 GHz | at most 2 dB | 0.28 | 1.33 | 1.23 | 1.68 | 1.69 |
| S11 maximum in band | at most −7 dB | −11.8 | −10.9 | −10.5 | −10.4 | −10.0 |
| S22 maximum in band | at most −7 dB | −12.5 | −11.8 | −10.6 | −11.3 | −10.1 |
| Noise figure at 2 GHz | at most 7.5 dB | 5.24 | 4.32 | 5.90 | 5.75 | 4.52 |
| Rollett K, 0.1 to 10 GHz | above 1 | 20 | 25 | 14 | 24 | 15 |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.11 | 0.12 | 0.10 | 0.13 | 0.10 |
| Wake-up (ns) | at most 500 ns | 176 | 192 | 158 | 168 | 199 |
| Tone gain in transient | at least 5.5 dB | 6.90 | 6.90 | 7.12 | 6.83 | 7.05 |
| VGB above its final value after wake-up (mV) | printed | 0.87 | 0.72 | 0.99 | 1.82 | 0.85 |
| Supply current above its final value after wake-up (%) | printed | 0.05 | 0.04 | 0.04 | 0.29 | 0.00 |
| Supply power (mW) | at most 50 mW at tt_27 | 12.1 |  |  |  |  |
| Power-down current, stretch (µA) | at most 5 µA at ff_85 |  |  | 0.32 |  |  |
| Bias start-up current (µA) | at least 10 µA | 668 | 545 | 769 | 706 | 589 |
| Cascode drain to gate at PD entry (V) | at most 1.95 V | 1.80 | 1.70 | 1.90 | 1.69 | 1.90 |
| RF_OUT above VDD at PD entry (mV) | at most 50 mV | 9.2 | 9.7 | 9.0 | 7.2 | 19.1 |
| Model S21 error at 2 GHz (dB) | at most 0.5 dB | 0.022 | 0.002 | 0.002 | 0.003 | 0.002 |
| Input P1dB at 2 GHz on the model, stretch (dBm) | at least −12 dBm | −1.2 | −2.6 | 0.4 | −1.3 | −1.2 |

S21 at 2 GHz after trim over 20 fixed-seed mismatch samples at tt_27 is 6.69 to 7.31 dB, against 6.25 to 7.75 dB. `build/signoff/almond_line/spec/table.md` holds every figure of the run. The two model rows compare the Verilog-A model (model/almond_line.va), whose parameters the model bench extracts from the extracted core and the bias blocks at the same corner and code, with the transistors. Note that signoff labels these figures "on the schematic", because the bias blocks are simulated as their schematics, while da_core is its extraction. The ripple at the two passive extremes (1.68 dB at ss_85 and 1.69 dB at ff_m40) is within the architecture's 1.7 dB budget by about 0.01 dB (doc/failures.md, Band tilted by the redrawn cells).

doc/datasheet.md carries the same figures with their margins, the model, the trim procedure, the drift of a trimmed part over temperature and the layout's resistance table. Note that a fast part with low passives, trimmed at 27 °C and held at its code, leaves the trim window at 85 °C (`make drift`), which the design review keeps open as R17. The drawn core passes `signoff run signoff/da_core.toml` (DRC, LVS, extraction, its area of 79,985 µm² and the stagger of its line nodes), and the records made outside CI are in doc/corners.md.

## Set-up

You need ngspice, OpenVAF (to compile the Verilog-A model), Magic, the SKY130 PDK under $PDK_ROOT, Python 3.11 or later with venv, GNU make, and `signoff`, the project's sign-off command. `make layout-plot` also needs a Python with KLayout's module ($PYTHON_EXE). Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

```
make venv && make sparams CORNER=tt_27
make check
```

The first command builds the Python environment and writes the S-parameters of the trimmed amplifier to build/almond_line_tt_27.s2p, read back with scikit-rf. The second runs the tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending. It is the test command that CI runs.

## Make targets

| Target | What it does |
|---|---|
| `sparams CORNER=...` | S11, S21, S22, Rollett K and \|Δ\| from 0.1 to 10 GHz, written as Touchstone and read back |
| `noise CORNER=...` | noise figure at 2 GHz from .noise, referred to 290 K |
| `wake CORNER=...` | PD released with a 100 ps edge, time until the 2 GHz tone settles within 1 dB |
| `trim` | the code search at the five corners and over 20 mismatch samples at tt_27, then the procedure a tester follows |
| `model-check CORNER=...` | the model bench at one corner, then S21 of the transistors and of the Verilog-A model side by side |
| `headroom CORNER=...` | VCAS, VDD − VCAS and the smallest VDS − VDSAT of the cells, replica, stack and DAC outputs at codes 0 to 15 (schematic only, outside CI) |
| `lines` | the stagger derivation, the centring of the lines and terminations over the five corners with the nodal model (about a minute), its printed values and doc/plots/stagger.png (the model's optimum, not the built lines, which were re-centred on the transistors) |
| `layout` | da_core drawn by layout/da_core.tcl in batch Magic, written to build/layout/da_core.gds, with the MIM area of every capacitor, the core size, and the resistance and current density of every route checked against the architecture's budgets |
| `layout-plot` | doc/plots/da_core_layout.png, drawn from the GDS with KLayout, with the ports, the floorplan's blocks and a scale |
| `drc`, `lvs` | the layout, then that check of signoff/da_core.toml |
| `pex` | the layout, then build/extracted/da_core.spice, the netlist that every row simulates |
| `crossings` | each block's shortest bench at the six crossings of benches/crossings.toml, outside CI |
| `mismatch` | the trim bench with 20 mismatch samples at ff_m40 and ss_85, outside CI |
| `headroom-corners` | `make headroom` at the five corners, outside CI |
| `wake-coupling` | wake-up with 47 pF, 220 pF and 1 nF of input coupling at the five corners, and the largest capacitor that meets 500 ns, outside CI (65 minutes on the core before its redraw, not run since) |
| `drift` | a part trimmed at 27 °C held at its code from −40 to 85 °C, for tt, ss and ff transistors with their passives, outside CI |
| `estimates` | the source nodes and drain currents of the four cells at code 15 on the VSS network of benches/vss_spread.spice at tt_27 and ff_85, then the ripple at ss_85 with the gate estimate rgate_cell of circuit/almond_line.spice and with twice it, outside CI |
| `linearity` | input P1dB at 2 GHz of the model and of the trimmed transistors at the five corners, outside CI (about 56 minutes on the redrawn core) |
| `plots` | the datasheet's plots in doc/plots, from their own runs at the five corners (about 30 minutes) |
| `datasheet-table` | the datasheet's table of every row, from the last `signoff run` |
| `test` | the Python tests |
| `check` | the tests, the layout, then `signoff run` on every configuration, then the pending list |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level almond_line.spice |
| benches/ | the board, the plain ngspice decks, the shared trim search and the model bench's decks |
| model/ | the Verilog-A model of the macro |
| almond_line/ | the measurement package, the model bench, the plots and the stagger derivation |
| layout/ | the Magic script that draws da_core and the script that plots it |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | the tests, their generated cases and the planted faults |
| doc/ | the datasheet, the design review table, the design failures, the corner records and the plots |
