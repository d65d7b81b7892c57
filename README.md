# almond-line

almond-line is a four-stage distributed amplifier hard macro for the receive front end of an ultra-wideband radio on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, ahead of an on-chip mixer, with a power-down pin, a defined wake-up and a 4-bit bias trim. Four nfet_01v8 cascode cells sit between an artificial gate line and an artificial drain line. The drain line's cutoff (8.5 GHz) is staggered to about 0.7 of the gate line's (12.0 GHz), so that the gain stays flat to the band edge instead of peaking near cutoff. The lines (78 and 72 Ω) and their terminations are centred between the kit's two passive extremes, because res_high_po and cap_mim_m3_1 move together and tilt the band. Both lines are padded with cap_mim_m3_1 and terminated in res_high_po. A constant-gm reference, a two-segment PMOS current DAC and a diode replica set the cells' current, and the trim code, set once on the tester, removes the spread of process and mismatch. The core (da_core), which holds the cells, the replica and the cascode stack, is drawn in Magic and every row is simulated on its extraction. The extraction holds capacitance only, so the layout is drawn to keep resistance out of every route. Each cell's gate path, the one route above 1 Ω at the kit's high-resistance corner, is carried in the top-level netlist as resistors built from the kit's own corner parameters (1.9 Ω at tt_27, 2.6 Ω at ss_85), with the channel's own input resistance (1.2 Ω) in series.

```
 RF_IN ─┬─ Lg/2 ─ G1 ─ Lg ─ G2 ─ Lg ─ G3 ─ Lg ─ G4 ─ Lg/2 ─ GT ── RG ── VGB
        │          │         │         │         │                       │
        │        cell1     cell2     cell3     cell4   (cascodes, VCAS)  │
        │          │         │         │         │                       │
 DT ── Ld/2 ───── D1 ─ Ld ─ D2 ─ Ld ─ D3 ─ Ld ─ D4 ─ Ld/2 ─┬─ RF_OUT ── 100 nH choke (off chip) ── VDD
 │                                                          │
 RD + DC block ── VSS                                       └─ to the mixer

 PD, TRIM[3:0] ── bias_ref ── trim_dac ──┬─ IG ── replica (in da_core) ── VGB
                                          └─ IC ── stack (in da_core) ──── VCAS
```

## Results

Every figure is from `signoff run signoff/almond_line.toml` on the circuit of commit 7b1be6e, at the trimmed code that each bench finds itself, and the stagger from `signoff run signoff/da_core.toml` on the same tree. The run ended SIGNOFF PASS, with every row met (21 of 21, the four ground rows among them) and both planted circuit faults caught. The views behind the figures are these:

| Block | View in the run |
|---|---|
| da_core (cells, replica, stack, pads, terminations, decaps, PD switches) | extracted from build/layout/da_core.gds, capacitance only, with its parallel fingers merged (build/pex/da_core.spice) |
| each cell's gate path | the hand estimate of circuit/route_estimate.spice, at each run's resistance corner and temperature, and the channel's input resistance, a fixed 1.2 Ω |
| bias_ref, trim_dac | schematic |
| line inductors | L with a fixed series R (Q 8 at 3 GHz), as the specification sets them |
| routes between the blocks | estimated wire loads of circuit/almond_line.spice |
| Verilog-A model | its own parameters, taken by the model bench from the blocks above at the same corner and code |

| Row | Limit | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| Trimmed code | | 8 | 9 | 8 | 10 | 8 |
| S21 at 2 GHz after trim | 6.25 to 7.75 dB | 6.83 | 6.86 | 7.07 | 7.21 | 7.20 |
| S21 minimum, 0.5 to 3.5 GHz | at least 5.5 dB | 6.49 | 6.22 | 6.28 | 6.50 | 6.15 |
| S21 ripple, 0.5 to 3.5 GHz | at most 2 dB | 0.39 | 1.42 | 1.12 | 1.75 | 1.58 |
| S11 maximum in band | at most −7 dB | −11.9 | −10.9 | −10.6 | −10.4 | −10.1 |
| S22 maximum in band | at most −7 dB | −12.6 | −11.9 | −10.8 | −11.4 | −10.3 |
| Noise figure at 2 GHz | at most 7.5 dB | 5.26 | 4.34 | 5.89 | 5.67 | 4.47 |
| Rollett K, 0.1 to 10 GHz | above 1 | 19 | 23 | 15 | 21 | 16 |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.11 | 0.11 | 0.10 | 0.12 | 0.10 |
| Wake-up (ns) | at most 500 ns | 176 | 209 | 146 | 168 | 173 |
| Tone gain in transient | at least 5.5 dB | 6.84 | 6.90 | 7.07 | 7.22 | 7.20 |
| VGB above its final value after wake-up (mV) | printed | 0.94 | 0.71 | 1.16 | 2.03 | 0.86 |
| Supply current above its final value after wake-up (%) | printed | 0.07 | 0.04 | 0.09 | 0.33 | 0.00 |
| Supply current, drawn from VDD (mA) | printed | 6.70 | 5.98 | 7.79 | 8.37 | 6.02 |
| Supply power (mW) | at most 50 mW at tt_27 | 12.1 |  |  |  |  |
| Power-down current, stretch (µA) | at most 5 µA at ff_85 |  |  | 0.31 |  |  |
| Bias start-up current (µA) | at least 10 µA | 668 | 545 | 770 | 706 | 589 |
| Cascode drain to gate at PD entry (V) | at most 1.95 V | 1.80 | 1.70 | 1.90 | 1.69 | 1.90 |
| RF_OUT above VDD at PD entry (mV) | at most 50 mV | 9.2 | 9.5 | 9.0 | 7.6 | 19.2 |
| Model S21 error at 2 GHz (dB) | at most 0.5 dB | 0.040 | 0.057 | 0.032 | 0.061 | 0.033 |
| Input P1dB at 2 GHz on the model, stretch (dBm) | at least −12 dBm | −1.2 | −3.8 | 1.2 | −2.2 | −0.3 |
| Ground bench: Rollett K, 0.5 nH to the board, load on VSS | above 1 | 17.5 | 20.9 | 13.9 | 19.6 | 14.5 |
| Ground bench: \|Δ\| | below 1 | 0.39 | 0.41 | 0.37 | 0.41 | 0.37 |
| Ground bench: S21 minimum (dB) | at least 5.5 dB | 6.50 | 6.18 | 6.26 | 6.44 | 6.13 |
| Ground bench: S21 ripple (dB) | at most 2 dB | 0.37 | 1.44 | 1.21 | 1.78 | 1.69 |
| Stagger at the trimmed code (core_lines) | 0.63 to 0.77 | 0.711 | 0.689 | 0.740 | 0.683 | 0.744 |

S21 at 2 GHz after trim over 20 fixed-seed mismatch samples at tt_27 is 6.70 to 7.31 dB, against 6.25 to 7.75 dB, and at ff_m40 and ss_85 the samples trim between codes 6 and 10 with no step above 0.68 dB (`make mismatch`). `build/signoff/almond_line/spec/table.md` holds every figure of the run. Note that signoff labels these figures "on the schematic", because bias_ref and trim_dac are simulated as their schematics.

Every gate-line and drain-line pad is cap_mim_m3_1 and every termination res_high_po, on the schematic (tests/test_padding.py) and on the extraction (row line_padding of signoff/da_core.toml). The drain pad's 318 fF is most of a drain node's 522 fF, while the gate pad's 31 fF is a small part of a gate node's 347 fF (core_lines at tt_27), so the MIM corner moves the drain line's cutoff more than the gate line's, and the stagger spans 0.683 (ss_85) to 0.744 (ff_m40) at the trimmed codes. The kit's resistance corner moves both res_high_po terminations together with the MIM corner, and together they tilt the band. The ripple is at most 1.75 dB at the trimmed codes and 1.80 dB one code below (ss_85, `make ripple`), within the locked 2 dB but above the architecture's 1.7 dB budget. That budget, the stagger's budget of 0.7 ± 3 %, and the 5.8 dB in-band minimum one code below the trim (5.54 to 5.75 dB at three corners) stand on signoff/pending. The list also holds the other budgets of the architecture that the macro misses while it meets the locked rows: the noise figure (5.89 dB at ff_85 against 5.5 dB), S21 after trim within 0.3 dB of 7 dB (7.31 dB in one mismatch sample), and the wake-up with 220 pF of coupling (554 to 767 ns against 500 ns). It also lists the held part's in-band minimum, which fails at 1.7 V and −40 °C.

The macro's VSS reaches the board through the package. With 0.5 nH there, and the load and output pad on the macro's VSS as an on-chip mixer is, every ground row holds at the five corners (ground bench). With the load on the board, K stays above 1 up to 0.37 nH, and at 1 nH the amplifier oscillates (`make ground-record`, datasheet).

The merged extraction keeps each finger's drawn width and carries the finger count in the instance's m and in the kit's mult. A single device of the schematic's w=160 and nf=80 would not reproduce the drawn fingers, because the kit's threshold shift at its corners scales with each instance's own width, and its mismatch with l·w·mult. On the five corners the merged netlist gives the finger-by-finger extraction's figures to within 1e-5 dB (doc/failures.md, Merged fingers of the total width).

doc/datasheet.md carries the same figures with their margins, the model, the trim procedure, the drift of a trimmed part over temperature and the layout's resistance table. A part trimmed at 27 °C and 1.8 V and held at its code stays within 6.66 to 7.16 dB from −40 to 85 °C at 1.8 V for tt, ss and ff transistors with their passives (`make drift`), but at 1.7 V and −40 °C a held part with fast transistors, low passives and mismatch can fall below the 5.5 dB in-band minimum (R17). Every record of doc/corners.md was run on this circuit. The drawn core passes `signoff run signoff/da_core.toml` (DRC, LVS, extraction, its area of 89,235 µm², the stagger of its line nodes and the line padding check), and the records made outside CI are in doc/corners.md.

CI (`bash .ci/run`) runs the tests, draws and extracts the core, and signs off both configurations. The sign-off run above took 2 minutes 25 seconds on 8 cores (spec check 90 s, faults 54 s). On fewer cores it takes longer in proportion.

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
| `lines` | the stagger derivation, the centring of the lines and terminations over the five corners with the nodal model, the same centring at three gaps between the two lines' MIM shares (about ten minutes in all), its printed values and doc/plots/stagger.png (the model's optimum, not the built lines, which were re-centred on the transistors) |
| `layout` | da_core drawn by layout/da_core.tcl in batch Magic, written to build/layout/da_core.gds, with the MIM area of every capacitor, the core size, and the resistance and current density of every route checked against the architecture's budgets |
| `layout-plot` | doc/plots/da_core_layout.png, drawn from the GDS with KLayout, with the ports, the floorplan's blocks and a scale |
| `drc`, `lvs` | the layout, then that check of signoff/da_core.toml |
| `pex` | the layout, then build/pex/da_core.spice, the merged extraction that every row simulates (almond_line/extraction.py over a flat Magic extraction), and signoff's own build/extracted/da_core.spice beside it |
| `crossings` | each block's shortest bench at the six crossings of benches/crossings.toml, outside CI |
| `mismatch` | the trim bench with 20 mismatch samples at ff_m40 and ss_85, outside CI |
| `headroom-corners` | `make headroom` at the five corners, outside CI |
| `wake-coupling` | wake-up with 47 pF, 220 pF and 1 nF of input coupling at the five corners, and the largest capacitor that meets 500 ns, outside CI (25 minutes) |
| `drift` | a part trimmed at 27 °C held at its code from −40 to 85 °C, for tt, ss and ff transistors with their passives, outside CI |
| `estimates` | the source nodes and drain currents of the four cells at code 15 on the drawn VSS network with every VSS pin (benches/vss_spread.spice), and the gate estimate of circuit/route_estimate.spice, at the five corners, then the ripple at ss_85 with the gate estimate and with twice it, outside CI |
| `ripple` | S21's ripple and minimum at the five corners' kept codes, and one code below and above it, outside CI |
| `ground-record` | the ground bench with 0.1, 0.25, 0.5 and 1 nH between VSS and the board, for the load on the macro's VSS and on the board, at the five corners, and the largest inductance that keeps K above 1 with the load on the board, outside CI (2 minutes) |
| `channel` | a cell's bottom device at each corner's trimmed code on the schematic, with 1/(5·gm) and the input resistance that the card's rgatemod = 2 adds, outside CI |
| `replica` | a cell's current against the replica's at the five corners' trimmed codes on the extracted core, then the devices' drain-source voltages on the schematic, outside CI |
| `linearity` | input P1dB at 2 GHz of the model and of the trimmed transistors at the five corners, outside CI (about 10 minutes) |
| `plots` | the datasheet's plots in doc/plots, from their own runs at the five corners (about 3 minutes) |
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
