# Corners and crossings

almond-line is signed off at five corners, each of which moves the transistors, the supply, the temperature and the passives (res_high_po and cap_mim_m3_1) together. The records below pull these apart inside the specification's ranges (1.7 to 1.9 V, −40 to 85 °C), press the trim range at its two ends with mismatch, follow the bias headroom over every code, and measure how the wake-up grows with the input coupling capacitor. They are too long or too many for CI, so you run them by hand with one make target each and paste the tables they print.

Every figure here is from the amplifier as signed off: da_core is the netlist extracted from the drawn core (build/layout/da_core.gds, run `make layout` first), and the bias blocks are their schematics. The headroom records are the exception, because the headroom deck probes device names that only the schematic has, so they are from the schematic. Every bench finds its own trimmed code first, as in CI.

## Running the records

Each target runs `signoff sim` on the project's own benches, at most three simulations at once, and prints a Markdown table at the end (it is also kept in build/records/TARGET.md, with the runs under build/records/TARGET/). Mismatch uses signoff's fixed seeds, and the wake-up search takes a fixed number of steps, so a second run on the same tree prints the same table. A target exits non-zero when any run gives no figure, and the table then says "not measured" where the figure would be.

| Target | What it runs | Wall time here |
|---|---|---|
| `make crossings` | sparams, startup, trim and powerdown at each crossing of benches/crossings.toml, then headroom at each | 223 s |
| `make mismatch` | the trim bench with 20 mismatch samples at ff_m40 and at ss_85 | 264 s |
| `make headroom-corners` | `make headroom` at tt_27, ss_m40, ff_85, ss_85 and ff_m40 | 7 s |
| `make wake-coupling` | the wake bench with 47 pF, 220 pF and 1 nF of input coupling at the five corners, then a 6-step search at the worst corner | 65 min (before the redraw) |
| `make drift` | the trim bench at 27 °C at the three corners of benches/drift.toml, then the drift bench at each corner's code from −40 to 85 °C | 68 s |
| `make estimates` | the DC run of the four cells at code 15 on the drawn VSS network (benches/estimates.toml), then sparams at ss_85 with the gate estimate and with twice it | 44 s |
| `make linearity` | the model bench and a 2 GHz tone sweep through the trimmed transistors (benches/linearity.toml) at the five corners | 56 min |

The redrawn core's extracted netlist has five times the devices of the earlier one, and these times were taken with other runs sharing the machine's eight cores, so they are longer than before. Start the targets with the project's venv first on PATH (the Makefile puts $(VENV)/bin there, so `make crossings VENV=/path/to/venv` also works).

Each table below says which circuit it was made on. The crossings, mismatch, headroom, drift and resistance-estimate tables were made on the redrawn core (commit 0f6101c), whose circuit is the one signed off in the README. The wake-up tables were made on the core before its redraw (commit ece837b), and the compression table on the circuit that its section names.

## Crossings

The crossings are [[corner]] entries of benches/crossings.toml, which includes the sign-off configuration, so that every locked row and the project's own rows are judged by `signoff sim` at each crossing. Each block is run once through its shortest bench: da_core through sparams, bias_ref through startup, trim_dac through trim, gate_bias and cascode_bias through headroom (codes 0 to 15) and powerdown, and the whole amplifier's PD through powerdown.

| Crossing | Process | VDD | Temperature | Passives | Why |
|---|---|---|---|---|---|
| ss_m40_1v7_typ | ss | 1.7 V | −40 °C | typical | slow and cold, with the passives held apart from the transistors |
| ff_85_1v7_low | ff | 1.7 V | 85 °C | low | fast and hot at low supply |
| ff_85_1v7_high | ff | 1.7 V | 85 °C | high | fast transistors against high passives, with the heat and low supply that put the code near the top of its range and tilt the band most |
| ss_m40_1v9_low | ss | 1.9 V | −40 °C | low | slow transistors against low passives, with the cold and high supply that put the code near the bottom of its range and deepen the low-band dip |
| tt_27_high | tt | 1.8 V | 27 °C | high | the passives' own tilt at the high extreme |
| tt_27_low | tt | 1.8 V | 27 °C | low | the passives' own tilt at the low extreme |

The "Budgets" column compares the architecture's schematic budgets (Budgets): ripple at most 1.7 dB, S21 minimum at least 5.8 dB, and a trimmed code between 1 and 14. The headroom figures are the smallest VDS − VDSAT of the cells, replica and stack (nfet) and the smallest VSD − VSDSAT of the DAC outputs (dac) over codes 0 to 15, without signal swing. signoff sim's own verdict on every row at every crossing is printed under the table by `make crossings` and kept in build/records/crossings.md. In this run every row was met at every crossing. Note that `--corner` makes signoff judge every row at the crossing, even a row that the specification bounds at fewer corners (power at tt_27) or that is a stretch row (pd_current at ff_85).

| Crossing | Corner | Bench | Figures | Budgets |
|---|---|---|---|---|
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | sparams | code 8, s21_min_db 6.53, s21_min_ghz 3.5, s21_max_ghz 2.3, s21_ripple_db 0.275, s11_max_db -11.6, s22_max_db -12.4, k_min 22.1, delta_max 0.113, supply_mw 10 | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | startup | iref_ua 647 |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | trim | code 8, s21_2g_db 6.79, s21_code0_db 2.59, s21_code15_db 10.2 | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | powerdown | code 8, ipd_ua 0.00119, rf_out_peak_mv 9.81, vdg_max_v 1.7 |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | headroom | nfet_margin_min_mv 106, dac_margin_min_mv 213 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | sparams | code 7, s21_min_db 6.02, s21_min_ghz 0.7, s21_max_ghz 3, s21_ripple_db 1.19, s11_max_db -10.5, s22_max_db -10.6, k_min 14.9, delta_max 0.101, supply_mw 12.7 | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | startup | iref_ua 745 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | trim | code 7, s21_2g_db 6.84, s21_code0_db 3.39, s21_code15_db 10.6 | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | powerdown | code 7, ipd_ua 0.217, rf_out_peak_mv 7.9, vdg_max_v 1.7 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | headroom | nfet_margin_min_mv 155, dac_margin_min_mv 89.8 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | sparams | code 12, s21_min_db 6.49, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.56, s11_max_db -10.4, s22_max_db -11.4, k_min 20.1, delta_max 0.124, supply_mw 12.9 | met |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | startup | iref_ua 504 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | trim | code 12, s21_2g_db 7.07, s21_code0_db 0.458, s21_code15_db 8.31 | met |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | powerdown | code 12, ipd_ua 0.22, rf_out_peak_mv 7.34, vdg_max_v 1.7 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | headroom | nfet_margin_min_mv 129, dac_margin_min_mv 251 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | sparams | code 5, s21_min_db 5.9, s21_min_ghz 0.7, s21_max_ghz 3.1, s21_ripple_db 1.55, s11_max_db -9.94, s22_max_db -10.1, k_min 17.8, delta_max 0.104, supply_mw 11.7 | met |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | startup | iref_ua 814 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | trim | code 5, s21_2g_db 6.95, s21_code0_db 4.28, s21_code15_db 11.4 | met |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | powerdown | code 5, ipd_ua 0.00142, rf_out_peak_mv 15.8, vdg_max_v 1.9 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | headroom | nfet_margin_min_mv 117, dac_margin_min_mv 332 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | sparams | code 10, s21_min_db 6.28, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.42, s11_max_db -10.6, s22_max_db -11.6, k_min 22.8, delta_max 0.12, supply_mw 12.1 | met |
| tt_27_high | tt, 1.8 V, 27 C, passives high | startup | iref_ua 557 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | trim | code 10, s21_2g_db 6.86, s21_code0_db 1.43, s21_code15_db 9.03 | met |
| tt_27_high | tt, 1.8 V, 27 C, passives high | powerdown | code 10, ipd_ua 0.00916, rf_out_peak_mv 8.57, vdg_max_v 1.8 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | headroom | nfet_margin_min_mv 121, dac_margin_min_mv 331 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | sparams | code 5, s21_min_db 5.88, s21_min_ghz 0.7, s21_max_ghz 3.1, s21_ripple_db 1.39, s11_max_db -10.1, s22_max_db -10.3, k_min 16.6, delta_max 0.104, supply_mw 12.2 | met |
| tt_27_low | tt, 1.8 V, 27 C, passives low | startup | iref_ua 822 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | trim | code 5, s21_2g_db 6.82, s21_code0_db 4.25, s21_code15_db 11.1 | met |
| tt_27_low | tt, 1.8 V, 27 C, passives low | powerdown | code 5, ipd_ua 0.0117, rf_out_peak_mv 10, vdg_max_v 1.8 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | headroom | nfet_margin_min_mv 144, dac_margin_min_mv 177 |  |

This table was made on the redrawn core (commit 0f6101c). What the crossings show:

- Every locked row and every budget is met at the six crossings. The worst ripple is 1.56 dB (ff_85_1v7_high) and the lowest S21 is 5.88 dB (tt_27_low).
- ff_85_1v7_high trims at code 12, with S21 at code 0 of 0.46 dB. There the fast transistors meet the high resistor corner at 85 °C and 1.7 V, so the reference current is at its lowest and the trim uses the top of its range.
- The DAC outputs keep 90 mV at ff_85_1v7_low and code 15, the least of the crossings, and code 15 is not used there (the crossing trims at code 7).
- S11 reaches −9.94 dB at ss_m40_1v9_low, within the locked −7 dB but just above the architecture's −10 dB.
- RF_OUT stays within 16 mV of VDD at PD entry, and the start-up draws at least 504 µA.

## Mismatch at the ends of the trim range

`make mismatch` runs `signoff sim signoff/almond_line.toml trim --corner CORNER --samples 20` at ff_m40 (the bottom of the trim range) and ss_85 (the top). The codes and S21 are read from each sample's own trim search, and the sigma is the sample standard deviation over the 20 samples.

| Corner | Samples | Codes used | At code 0 or 15 | S21 at 2 GHz after trim (dB) | S21 at code 0 (dB) | Sigma at code 0 (dB) | Largest step (dB) |
|---|---|---|---|---|---|---|---|
| ff_m40 | 20 | 5 to 7 | 0 | 6.82 to 7.17 | 3.65 to 4.60 | 0.29 | 0.65 |
| ss_85 | 20 | 10 to 11 | 0 | 6.76 to 7.22 | 0.98 to 1.83 | 0.25 | 0.72 |

This table was made on the redrawn core (commit 0f6101c). Both ends keep every sample inside codes 1 to 14: ff_m40 uses codes 5 to 7 and ss_85 codes 10 to 11, and S21 after trim stays within 6.76 to 7.22 dB, against 6.25 to 7.75 dB. The largest step of any sample's search is 0.72 dB (ss_85), under the 0.75 dB that the review asks for, with 0.03 dB to spare. The redrawn cells need about one code more than the signed-off ones at both ends (codes 4 to 6 and 9 to 10 before), because their gate resistance and slower cascode node take a little gain at 2 GHz. signoff judged trim_mismatch met at both corners.

## Headroom at the five corners

`make headroom-corners` runs the headroom deck (benches/headroom.toml, the same run as `make headroom`) at the five corners and prints, at each, the smallest margin over codes 0 to 15 and the code where it occurs. These are DC operating points of the schematic with no signal swing.

| Corner | Cells, replica, stack: smallest VDS - VDSAT (mV) | At code | DAC outputs: smallest VSD - VSDSAT (mV) | At code | VCAS over the codes (V) |
|---|---|---|---|---|---|
| tt_27 | 131 | 0 | 263 | 15 | 0.977 to 1.261 |
| ss_m40 | 99 | 0 | 265 | 15 | 0.976 to 1.198 |
| ff_85 | 158 | 0 | 270 | 15 | 0.979 to 1.319 |
| ss_85 | 144 | 0 | 43 | 15 | 1.016 to 1.345 |
| ff_m40 | 118 | 0 | 509 | 15 | 0.935 to 1.157 |

This table was made on the redrawn cells (commit 0f6101c). Their smallest margins at code 0 are 14 to 29 mV below those of the cells of 10 µm fingers. The cells, replica and stack keep at least 99 mV (ss_m40, code 0). ss_m40 trims at code 10, where the margin is larger, so code 0 is not used there. The DAC outputs have their least headroom at code 15, and at ss_85 they keep only 43 mV there. ss_85 trims at code 10, and its mismatch samples use codes 10 and 11, so code 15 is not used at that corner either. VCAS stays between 0.94 and 1.35 V over every code and corner.

## Wake-up and the input coupling capacitor

At PD release IG alone charges the input coupling capacitor through RG, together with the VGB decap, so the wake-up grows with the capacitor outside the chip. The board's coupling capacitor is the parameter cblock_in (benches/board.spice, 47 pF by default, which the locked wake row uses), and the wake bench's record length is the parameter wake_stop (1010 ns by default). `make wake-coupling` runs

```
signoff sim signoff/almond_line.toml wake --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 --at cblock_in=C --at wake_stop=T
```

for each capacitor, with a record of 1010 ns at 47 pF that grows by 5 ns for each further pF, so that the tone settles before the last 50 ns window that the wake measurement averages. It then takes the corner with the longest wake-up at 220 pF and searches it for the largest capacitor that meets 500 ns, by 6 geometric bisection steps between 47 pF and 1 nF, with every step rounded to three digits.

| Coupling | Record (ns) | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| 47 pF | 1010 | 172 | 202 | 142 | 174 | 206 |
| 220 pF | 1880 | 641 (over) | 743 (over) | 536 (over) | 586 (over) | 821 (over) |
| 1 nF | 5780 | 2751 (over) | 3181 (over) | 2306 (over) | 2444 (over) | 3596 (over) |

The figures are wake_ns in ns, each at the corner's own trimmed code, and "over" marks a wake-up above 500 ns. The search at ff_m40 took these steps:

| Step | Coupling at ff_m40 | wake_ns | Meets 500 ns |
|---|---|---|---|
| 1 | 217 pF | 810 | no |
| 2 | 101 pF | 398 | yes |
| 3 | 148 pF | 565 | no |
| 4 | 122 pF | 472 | yes |
| 5 | 134 pF | 516 | no |
| 6 | 128 pF | 494 | yes |

This record was made on the core before its redraw for resistance (commit ece837b) and was not run again; the redrawn core's wake-up with 47 pF is 158 to 199 ns (README). With the bench's 47 pF the earlier core woke within 142 to 206 ns. With 220 pF every corner misses 500 ns (536 to 821 ns), so the architecture's budget of 500 ns with 220 pF (Budgets) is not met, and 1 nF takes 2.3 to 3.6 µs. ff_m40 is the worst corner, because it trims at the lowest code, where IG is smallest. There the wake-up grows by about 3.6 ns for each pF, and the largest coupling capacitor that meets 500 ns is 128 pF (134 pF takes 516 ns). The quarter-cell replica doubled IG, which took this figure from 83 pF on the first amplifier. A fast charge of VGB at release is not built.

## Fixed-code drift over temperature

On the tester a part is trimmed once, at 27 °C and 1.8 V, and it then keeps that code at every temperature. The locked corners do not show what this costs, because each bench trims at its corner's own temperature. `make drift` trims the three corners of benches/drift.toml at 27 °C and then holds each corner's code over temperature:

```
signoff sim benches/drift.toml trim --corner tt_1v8_typ,ss_1v8_high,ff_1v8_low --samples 0
signoff sim benches/drift.toml drift --corner CORNER --at drift_code=CODE --at temp=-40,0,27,55,85
```

The corners pair the transistors with the passives as the locked corners do (ss with high, ff with low), and all run at 1.8 V. The drift bench (benches/drift.spice) sets TRIM[3:0] from the parameter drift_code, reads the code back from the pins and measures S21 at 2 GHz as the trim search does. The record refuses a run whose pins hold another code, or whose S21 at 27 °C differs from the trim search's by more than 0.01 dB. da_core is the extracted layout and the bias blocks are their schematics.

| Corner | Process and passives | Code | S21 at -40 C (dB) | S21 at 0 C (dB) | S21 at 27 C (dB) | S21 at 55 C (dB) | S21 at 85 C (dB) | Largest excursion from 7 dB | Within 6.25 to 7.75 dB |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v8_typ | tt, passives typical | 8 | 6.83 | 6.90 | 6.89 | 6.83 | 6.73 | 0.27 at 85 C | yes |
| ss_1v8_high | ss, passives high | 10 | 7.00 | 7.04 | 7.04 | 7.01 | 6.95 | 0.05 at 85 C | yes |
| ff_1v8_low | ff, passives low | 6 | 6.91 | 6.95 | 6.89 | 6.77 | 6.62 | 0.38 at 85 C | yes |

This table was made on the redrawn core (commit 0f6101c). At a held code S21 falls as the part warms above 27 °C. From its 27 °C value the typical part moves by at most 0.16 dB, the ss part with high passives by 0.09 dB and the ff part with low passives by 0.27 dB, which falls to 6.62 dB at 85 °C. Every part stays within the window. On the signed-off core of 10 µm fingers the same ff part moved by 1.48 dB and left the window at 85 °C (6.09 dB), so most of that drift belonged to the long fingers' gm per current, which the kit models differently at 2 µm. The review table keeps R17 open, because only 1.8 V was run and S21 is measured at 2 GHz alone.

## Compression of the model and the transistors

The specification takes the input P1dB at 2 GHz on the Verilog-A model. `make linearity` runs the model bench and, beside it, the same tone sweep through the trimmed transistors (benches/model/tones.spice): the trim search at 2 GHz, then a 2 GHz tone at −30, −12, −8, −6, −4 to +4 in 1 dB steps and +6 dBm available, each for 20 ns, with the gain read from the last ten periods. The compression point is interpolated between the two levels around 1 dB of gain loss from the −30 dBm gain. da_core is the extracted layout and the bias blocks are their schematics.

| Corner | Code | Model P1dB (dBm) | Transistors P1dB (dBm) | Model less transistors (dB) |
|---|---|---|---|---|
| tt_27 | 8 | −1.2 | −2.8 | +1.5 |
| ss_m40 | 10 | −2.6 | −4.2 | +1.6 |
| ff_85 | 7 | 0.4 | −1.0 | +1.4 |
| ss_85 | 10 | −1.3 | −2.6 | +1.3 |
| ff_m40 | 6 | −1.2 | −2.9 | +1.7 |

This table was made on the redrawn core (commit 0f6101c, 56 minutes with other runs sharing the machine). The model compresses later than the transistors by 1.3 to 1.7 dB at every corner, against 1.1 to 1.4 dB on the core before its redraw, and ss_m40 is the lowest corner on both. The redrawn transistors compress 2.0 to 4.0 dB earlier than the earlier ones at tt_27 and the fast corners, and 0.1 to 0.5 dB earlier at the slow corners. The cause was not separated. Every corner meets the specification's −12 dBm by 7.8 dB or more on both. The review table lists the gap as R19.

## Hand estimates of resistance

The extraction holds capacitance only, so the resistance of the drawn core is estimated from its geometry by layout/da_core.tcl (the datasheet's Layout section carries the table). `make estimates` checks two of the estimates once. The DC run (benches/vss_spread.spice) puts the four cells at code 15 on the VSS network of the table, with each cell's source bar to the west spine and the spine's segments between the rows and to its corner pins. It leaves out the east spine and the rails and takes no VSS pin along the west edge, so the spread is larger than drawn. The second part runs the sparams bench at ss_85, the corner of the worst ripple, with the gate estimate rgate_cell of circuit/almond_line.spice and with twice it.

| Corner | Source nodes, cells 1 to 4 (mV) | Spread (mV) | Drain currents, cells 1 to 4 (mA) |
|---|---|---|---|
| tt_27 | 1.825, 2.196, 2.017, 1.287 | 0.909 | 2.510, 2.499, 2.504, 2.526 |
| ff_85 | 2.104, 2.531, 2.325, 1.484 | 1.047 | 2.893, 2.880, 2.886, 2.912 |

Schematic bias chain at code 15 and the cells of da_core, on the VSS network of benches/vss_spread.spice (in ohm: rsource 0.306, rsouth 0.088, rspine 0.222, rnorth 0.252). The idle point is taken at the end of a transient.

| Run | rgate_cell (ohm) | Ripple (dB) | S21 minimum (dB) | S11 maximum (dB) | Code |
|---|---|---|---|---|---|
| estimate | 2.35 | 1.680 | 6.150 | -10.407 | 10 |
| doubled | 4.7 | 1.790 | 6.037 | -10.418 | 10 |

Doubling rgate_cell moves the ripple at ss_85 by +0.110 dB. da_core is extracted and the bias blocks are schematic, and each run is at its own trimmed code.

This table was made on the redrawn core (commit 0f6101c). The four sources sit within 1.05 mV of each other at code 15 (ff_85), against the 5 mV budget, and the cells' currents differ by at most 1.1 %. Doubling the gate estimate to 4.7 Ω raises the ripple at ss_85 by 0.11 dB, to 1.79 dB, above the 1.7 dB budget but within the locked 2 dB. A gate estimate off by a factor of two would therefore leave about 0.2 dB of the ripple's margin to the limit.

## Cases that miss a row

No record above misses a locked or project row, and no crossing misses a budget. The fixed-code drift record now stays within the trim window at every temperature at 1.8 V, but the supply range and the in-band minimum of a held part are not recorded yet (R17). The review table (doc/design_review.rst, R11, R14 and R31) lists what is left: the ripple at ss_85 and ff_m40 sits within 0.02 dB of the 1.7 dB budget on the extracted core with the estimated gate resistance, and the wake-up budget with 220 pF of coupling is discussed under wake-up, from a record made before the redraw.
