# almond-line

almond-line is a four-stage distributed amplifier hard macro for the receive front end of an ultra-wideband radio on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, ahead of an on-chip mixer, with a power-down pin, a defined wake-up and a 4-bit bias trim. Four nfet_01v8 cascode cells sit between an artificial gate line and an artificial drain line. The drain line's cutoff (8.7 GHz) is staggered to 0.7 of the gate line's (12.4 GHz), so that the gain stays flat to the band edge instead of peaking near cutoff. The lines (73 and 70 Ω) and their terminations are centred between the kit's two passive extremes, because res_high_po and cap_mim_m3_1 move together and tilt the band. A constant-gm reference, a two-segment PMOS current DAC and a diode replica set the cells' current, and the trim code removes the spread of process, supply, temperature and mismatch. The core (da_core) is drawn in Magic and every row is simulated on its extraction.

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

Each cell gives the figure on the extracted core first and on the schematic in parentheses, at the trimmed code that each bench finds itself. The extracted figures are from `signoff run signoff/almond_line.toml` on this tree, in which da_core is the netlist that Magic extracts from build/layout/da_core.gds and the bias blocks are their schematics. The schematic figures are from `signoff sim signoff/almond_line.toml sparams noise trim wake powerdown startup --schematic`. Note that the schematic of da_core has no in-core wiring (about 30 fF on each gate node and 75 fF on each drain node in the extraction), because the wire-load estimates that the extraction now covers were removed. The schematic's drain line is therefore lighter than the drawn one, and its ripple at ff_m40 (2.18 dB) is not a sign-off figure.

| Row | Limit | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| Trimmed code | | 8 (8) | 9 (8) | 8 (8) | 9 (8) | 5 (5) |
| S21 at 2 GHz after trim | 6.25 to 7.75 dB | 6.78 (7.07) | 7.14 (7.00) | 6.76 (6.85) | 7.02 (6.89) | 6.87 (6.86) |
| S21 minimum, 0.5 to 3.5 GHz | at least 5.5 dB | 6.56 (6.78) | 6.56 (6.51) | 5.98 (5.95) | 6.35 (6.28) | 5.87 (5.76) |
| S21 ripple, 0.5 to 3.5 GHz | at most 2 dB | 0.29 (0.41) | 1.37 (0.97) | 1.26 (1.75) | 1.68 (1.29) | 1.70 (2.18) |
| S11 maximum in band | at most −7 dB | −11.9 (−10.9) | −10.9 (−10.9) | −10.4 (−9.4) | −10.4 (−10.4) | −10.1 (−9.1) |
| S22 maximum in band | at most −7 dB | −12.8 (−11.8) | −11.9 (−11.8) | −10.9 (−9.6) | −11.4 (−11.3) | −10.2 (−9.0) |
| Noise figure at 2 GHz | at most 7.5 dB | 5.16 (5.17) | 4.22 (4.33) | 5.90 (5.97) | 5.67 (5.79) | 4.42 (4.50) |
| Rollett K, 0.1 to 10 GHz | above 1 | 25 (36) | 32 (53) | 18 (24) | 32 (53) | 19 (35) |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.13 (0.12) | 0.15 (0.14) | 0.12 (0.11) | 0.16 (0.15) | 0.12 (0.12) |
| Wake-up (ns) | at most 500 ns | 172 (170) | 202 (218) | 142 (140) | 174 (186) | 206 (203) |
| Tone gain in transient | at least 5.5 dB | 6.77 (7.04) | 7.17 (6.99) | 6.72 (6.80) | 7.01 (6.87) | 6.85 (6.83) |
| Supply power (mW) | at most 50 mW at tt_27 | 12.1 (12.1) |  |  |  |  |
| Power-down current, stretch (µA) | at most 5 µA at ff_85 |  |  | 0.31 (0.31) |  |  |
| Bias start-up current (µA) | at least 10 µA | 668 (668) | 545 (545) | 770 (770) | 706 (706) | 589 (589) |
| Cascode drain to gate at PD entry (V) | at most 1.95 V | 1.80 (1.80) | 1.70 (1.70) | 1.90 (1.90) | 1.69 (1.70) | 1.90 (1.90) |
| RF_OUT above VDD at PD entry (mV) | at most 50 mV | 9.0 (9.2) | 9.6 (9.5) | 9.2 (9.2) | 6.7 (6.0) | 18.3 (18.4) |
| Model S21 error at 2 GHz (dB) | at most 0.5 dB | 0.023 | 0.024 | 0.009 | 0.034 | 0.023 |
| Input P1dB at 2 GHz on the model, stretch (dBm) | at least −12 dBm | 0.4 | −2.7 | 2.1 | −0.9 | 2.4 |

S21 at 2 GHz after trim over 20 fixed-seed mismatch samples at tt_27 is 6.69 to 7.31 dB on the extracted core (6.70 to 7.28 dB on the schematic), against 6.25 to 7.75 dB. `build/signoff/almond_line/spec/table.md` holds every figure of the run. The two model rows compare the Verilog-A model (model/almond_line.va), whose parameters the model bench extracts from the extracted core and the bias blocks at the same corner and code, with the transistors, and have no schematic figure. The run ends SIGNOFF PASS, and signoff/pending is empty. doc/datasheet.md carries the same figures with their margins, the model, the trim procedure and the drift of a trimmed part over temperature. Note that a fast part with low passives, trimmed at 27 °C and held at its code, falls to 6.09 dB at 85 °C (`make drift`), which the design review keeps open as R17. The drawn core passes `signoff run signoff/da_core.toml` (DRC, LVS, extraction, its area of 94,239 µm² and the stagger of its line nodes), and the records made outside CI are in doc/corners.md.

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
| `lines` | the stagger derivation, the centring of the lines and terminations over the five corners with the nodal model (about a minute), its printed values and doc/plots/stagger.png |
| `layout` | da_core drawn by layout/da_core.tcl in batch Magic, written to build/layout/da_core.gds, with the MIM area of every capacitor and the core size |
| `layout-plot` | doc/plots/da_core_layout.png, drawn from the GDS with KLayout |
| `drc`, `lvs` | the layout, then that check of signoff/da_core.toml |
| `pex` | the layout, then build/extracted/da_core.spice, the netlist that every row simulates |
| `crossings` | each block's shortest bench at the six crossings of benches/crossings.toml, outside CI |
| `mismatch` | the trim bench with 20 mismatch samples at ff_m40 and ss_85, outside CI |
| `headroom-corners` | `make headroom` at the five corners, outside CI |
| `wake-coupling` | wake-up with 47 pF, 220 pF and 1 nF of input coupling at the five corners, and the largest capacitor that meets 500 ns, outside CI (about 20 minutes) |
| `drift` | a part trimmed at 27 °C held at its code from −40 to 85 °C, for tt, ss and ff transistors with their passives, outside CI |
| `estimates` | the source nodes and drain currents of the four cells at code 15 on the VSS network of benches/vss_spread.spice at tt_27 and ff_85, then the ripple at ss_85 with the gate estimate rgate_cell of circuit/almond_line.spice and with twice it, outside CI |
| `linearity` | input P1dB at 2 GHz of the model and of the trimmed transistors at the five corners, outside CI (about 20 minutes) |
| `plots` | the datasheet's plots in doc/plots, from their own runs at the five corners (about 10 minutes) |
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
