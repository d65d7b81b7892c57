# Corners and crossings

almond-line is signed off at five corners, each of which moves the transistors, the supply, the temperature and the passives (res_high_po and cap_mim_m3_1) together. The records below pull these apart inside the specification's ranges (1.7 to 1.9 V, −40 to 85 °C), press the trim range at its two ends with mismatch, follow the bias headroom over every code, and measure how the wake-up grows with the input coupling capacitor. They are too long or too many for CI, so you run them by hand with one make target each and paste the tables they print.

Every figure here is from the amplifier as signed off: da_core, which holds the cells, the replica and the cascode stack, is the merged netlist extracted from the drawn core (build/pex/da_core.spice, which the Makefile writes from build/layout/da_core.gds), each gate tap carries the gate estimate of circuit/route_estimate.spice, bias_ref and trim_dac are their schematics, and the line inductors are L with a fixed series R. The headroom records and the replica's drain-source voltages are the exception, because their decks probe device names that only the schematic has, so they are from the schematic. Every bench finds its own trimmed code first, as in CI.

## Running the records

Each target runs `signoff sim` on the project's own benches, at most three simulations at once, and prints a Markdown table at the end (it is also kept in build/records/TARGET.md, with the runs under build/records/TARGET/). Mismatch uses signoff's fixed seeds, and the wake-up search takes a fixed number of steps, so a second run on the same tree prints the same table. A target exits non-zero when any run gives no figure, and the table then says "not measured" where the figure would be.

| Target | What it runs | Wall time here |
|---|---|---|
| `make crossings` | sparams, startup, trim and powerdown at each crossing of benches/crossings.toml, then headroom at each | 80 s |
| `make mismatch` | the trim bench with 20 mismatch samples at ff_m40 and at ss_85 | 44 s |
| `make headroom-corners` | `make headroom` at tt_27, ss_m40, ff_85, ss_85 and ff_m40 | 6 s |
| `make wake-coupling` | the wake bench with 47 pF, 220 pF and 1 nF of input coupling at the five corners, then a 6-step search at the worst corner | 25 min |
| `make drift` | the trim bench at 27 °C at the three corners of benches/drift.toml, then the drift bench at each corner's code from −40 to 85 °C | 29 s |
| `make estimates` | the DC run of the four cells at code 15 on the drawn VSS network at the five corners, with the gate estimate at each (benches/estimates.toml), then sparams at ss_85 with the gate estimate and with twice it | 22 s |
| `make ripple` | sparams at the five corners, and at each with the applied code one below and one above the kept one | 25 s |
| `make replica` | a cell's current against the replica's at the five corners' trimmed codes, then the devices' drain-source voltages on the schematic | about 1 min |
| `make linearity` | the model bench and a 2 GHz tone sweep through the trimmed transistors (benches/linearity.toml) at the five corners | 9.5 min |

The times were taken on 8 cores with one record running at a time. Start the targets with the project's venv first on PATH (the Makefile puts $(VENV)/bin there, so `make crossings VENV=/path/to/venv` also works).

Every table below was made on commit 7b1be6e, whose circuit is the one signed off in the README: both lines padded with cap_mim_m3_1, and the channel's input resistance in each gate estimate.

## Crossings

The crossings are [[corner]] entries of benches/crossings.toml, which includes the sign-off configuration, so that every locked row and the project's own rows are judged by `signoff sim` at each crossing. Each block is run once through its shortest bench: da_core through sparams, bias_ref through startup, trim_dac through trim, the replica and stack of da_core through headroom (codes 0 to 15) and powerdown, and the whole amplifier's PD through powerdown.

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
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | sparams | code 7, s21_min_db 6.54, s21_min_ghz 3.5, s21_max_ghz 2.2, s21_ripple_db 0.317, s11_max_db -11.7, s22_max_db -12.6, k_min 20.7, delta_max 0.11, supply_mw 10.1 | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | startup | iref_ua 647 |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | trim | code 7, s21_2g_db 6.85, s21_code0_db 3.37, s21_code15_db 10.6 | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | powerdown | code 7, ipd_ua 0.00139, rf_out_peak_mv 10.1, vdg_max_v 1.7 |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | headroom | nfet_margin_min_mv 106, dac_margin_min_mv 213 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | sparams | code 8, s21_min_db 6.01, s21_min_ghz 0.7, s21_max_ghz 3, s21_ripple_db 1.07, s11_max_db -10.6, s22_max_db -10.8, k_min 15.7, delta_max 0.0988, supply_mw 12.7 | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | startup | iref_ua 745 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | trim | code 8, s21_2g_db 6.78, s21_code0_db 2.65, s21_code15_db 10.2 | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | powerdown | code 8, ipd_ua 0.217, rf_out_peak_mv 8.22, vdg_max_v 1.7 |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | headroom | nfet_margin_min_mv 155, dac_margin_min_mv 89.8 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | sparams | code 13, s21_min_db 6.29, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.68, s11_max_db -10.4, s22_max_db -11.5, k_min 19, delta_max 0.123, supply_mw 12.9 | met |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | startup | iref_ua 504 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | trim | code 13, s21_2g_db 6.95, s21_code0_db -0.388, s21_code15_db 7.78 | met |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | powerdown | code 13, ipd_ua 0.221, rf_out_peak_mv 7.6, vdg_max_v 1.7 |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | headroom | nfet_margin_min_mv 129, dac_margin_min_mv 251 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | sparams | code 4, s21_min_db 6.08, s21_min_ghz 0.7, s21_max_ghz 3, s21_ripple_db 1.47, s11_max_db -10, s22_max_db -10.4, k_min 18.2, delta_max 0.103, supply_mw 12 | met |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | startup | iref_ua 814 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | trim | code 4, s21_2g_db 7.1, s21_code0_db 4.98, s21_code15_db 11.7 | met |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | powerdown | code 4, ipd_ua 0.00143, rf_out_peak_mv 16.3, vdg_max_v 1.9 |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | headroom | nfet_margin_min_mv 117, dac_margin_min_mv 332 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | sparams | code 10, s21_min_db 6.16, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.53, s11_max_db -10.6, s22_max_db -11.6, k_min 21.3, delta_max 0.118, supply_mw 12.1 | met |
| tt_27_high | tt, 1.8 V, 27 C, passives high | startup | iref_ua 557 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | trim | code 10, s21_2g_db 6.81, s21_code0_db 1.38, s21_code15_db 8.98 | met |
| tt_27_high | tt, 1.8 V, 27 C, passives high | powerdown | code 10, ipd_ua 0.0097, rf_out_peak_mv 8.55, vdg_max_v 1.8 |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | headroom | nfet_margin_min_mv 121, dac_margin_min_mv 331 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | sparams | code 6, s21_min_db 6.25, s21_min_ghz 0.7, s21_max_ghz 3, s21_ripple_db 1.3, s11_max_db -10.2, s22_max_db -10.6, k_min 16.7, delta_max 0.102, supply_mw 13 | met |
| tt_27_low | tt, 1.8 V, 27 C, passives low | startup | iref_ua 822 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | trim | code 6, s21_2g_db 7.15, s21_code0_db 4.18, s21_code15_db 11.1 | met |
| tt_27_low | tt, 1.8 V, 27 C, passives low | powerdown | code 6, ipd_ua 0.0114, rf_out_peak_mv 10.4, vdg_max_v 1.8 |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | headroom | nfet_margin_min_mv 144, dac_margin_min_mv 177 |  |

What the crossings show:

- Every locked row and every budget is met at the six crossings. The worst ripple is 1.68 dB (ff_85_1v7_high) and the lowest S21 is 6.01 dB (ff_85_1v7_low).
- ff_85_1v7_high trims at code 13, with S21 at code 0 of −0.39 dB. There the fast transistors meet the high resistor corner at 85 °C and 1.7 V, so the reference current is at its lowest and the trim uses the top of its range, one code from the architecture's limit of 14.
- The DAC outputs keep 90 mV at ff_85_1v7_low and code 15, the least of the crossings, and code 15 is not used there (the crossing trims at code 8).
- S11 reaches −10.0 dB at ss_m40_1v9_low, within the locked −7 dB and at the architecture's −10 dB.
- RF_OUT stays within 16.3 mV of VDD at PD entry, and the start-up draws at least 504 µA.

## Mismatch at the ends of the trim range

`make mismatch` runs `signoff sim signoff/almond_line.toml trim --corner CORNER --samples 20` at ff_m40 (the bottom of the trim range) and ss_85 (the top). The codes and S21 are read from each sample's own trim search, and the sigma is the sample standard deviation over the 20 samples.

| Corner | Samples | Codes used | At code 0 or 15 | S21 at 2 GHz after trim (dB) | S21 at code 0 (dB) | Sigma at code 0 (dB) | Largest step (dB) |
|---|---|---|---|---|---|---|---|
| ff_m40 | 20 | 6 to 8 | 0 | 6.79 to 7.24 | 2.70 to 3.94 | 0.34 | 0.67 |
| ss_85 | 20 | 9 to 10 | 0 | 6.75 to 7.24 | 1.64 to 2.63 | 0.26 | 0.68 |

Both ends keep every sample inside codes 1 to 14: ff_m40 uses codes 6 to 8 and ss_85 codes 9 to 10, and S21 after trim stays within 6.75 to 7.24 dB, against 6.25 to 7.75 dB. The largest step of any sample's search is 0.68 dB (ss_85), under the 0.75 dB that the review asks for. With the replica drawn in the cells' array the corners trim closer together than before (codes 5 to 7 at ff_m40 and 10 to 11 at ss_85 on the previous core), because the replica now has the cells' drawn 2 µm fingers in the extraction, and so the kit's width-dependent threshold shift of the cells. signoff judged trim_mismatch met at both corners.

## Headroom at the five corners

`make headroom-corners` runs the headroom deck (benches/headroom.toml, the same run as `make headroom`) at the five corners and prints, at each, the smallest margin over codes 0 to 15 and the code where it occurs. These are DC operating points of the schematic with no signal swing.

| Corner | Cells, replica, stack: smallest VDS - VDSAT (mV) | At code | DAC outputs: smallest VSD - VSDSAT (mV) | At code | VCAS over the codes (V) |
|---|---|---|---|---|---|
| tt_27 | 131 | 0 | 263 | 15 | 0.977 to 1.261 |
| ss_m40 | 99 | 0 | 265 | 15 | 0.976 to 1.198 |
| ff_85 | 158 | 0 | 270 | 15 | 0.979 to 1.319 |
| ss_85 | 144 | 0 | 43 | 15 | 1.016 to 1.345 |
| ff_m40 | 118 | 0 | 509 | 15 | 0.935 to 1.157 |

The cells, replica and stack keep at least 99 mV (ss_m40, code 0). ss_m40 trims at code 9, where the margin is larger, so code 0 is not used there. The DAC outputs have their least headroom at code 15, and at ss_85 they keep only 43 mV there. ss_85 trims at code 10, and its mismatch samples use codes 9 and 10, so code 15 is not used at that corner either. VCAS stays between 0.94 and 1.35 V over every code and corner. These are the same figures as on the previous core, because the replica's and the stack's schematic did not change in any way that moves a DC point.

## Wake-up and the input coupling capacitor

At PD release IG alone charges the input coupling capacitor through RG, together with the VGB decap, so the wake-up grows with the capacitor outside the chip. The board's coupling capacitor is the parameter cblock_in (benches/board.spice, 47 pF by default, which the locked wake row uses), and the wake bench's record length is the parameter wake_stop (710 ns by default). `make wake-coupling` runs

```
signoff sim signoff/almond_line.toml wake --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 --at cblock_in=C --at wake_stop=T
```

for each capacitor, with the bench's own record of 710 ns at 47 pF that grows by 5 ns for each further pF, so that the tone settles before the last 50 ns window that the wake measurement averages. It then takes the corner with the longest wake-up at 220 pF and searches it for the largest capacitor that meets 500 ns, by 6 geometric bisection steps between 47 pF and 1 nF, with every step rounded to three digits.

| Coupling | Record (ns) | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| 47pF | 710 | 176 | 209 | 146 | 168 | 173 |
| 220pF | 1580 | 656 (over) | 767 (over) | 554 (over) | 566 (over) | 698 (over) |
| 1000pF | 5480 | 2812 (over) | 3280 (over) | 2387 (over) | 2359 (over) | 3063 (over) |

The figures are wake_ns in ns, each at the corner's own trimmed code, and "over" marks a wake-up above 500 ns. The search at ss_m40 took these steps:

| Step | Coupling at ss_m40 | wake_ns | Meets 500 ns |
|---|---|---|---|
| 1 | 217pF | 757 | no |
| 2 | 101pF | 384 | yes |
| 3 | 148pF | 535 | no |
| 4 | 122pF | 451 | yes |
| 5 | 134pF | 490 | yes |
| 6 | 141pF | 512 | no |

With the bench's 47 pF the core wakes within 146 to 209 ns. With 220 pF every corner misses 500 ns (554 to 767 ns), so the architecture's budget of 500 ns with 220 pF (Budgets) is not met, and 1 nF takes 2.4 to 3.3 µs. ss_m40 is now the worst corner, because the corners trim closer together and its VGB is the highest (0.86 V), so IG must put the most charge on the capacitor. The largest coupling capacitor that meets 500 ns is 134 pF (141 pF takes 512 ns). On the previous core the worst corner was ff_m40, at code 6, and the figure was 128 pF. A fast charge of VGB at release is not built.

## Fixed-code drift over temperature

On the tester a part is trimmed once, at 27 °C and 1.8 V, and it then keeps that code at every temperature. The locked corners do not show what this costs, because each bench trims at its corner's own temperature. `make drift` trims the three corners of benches/drift.toml at 27 °C and then holds each corner's code over temperature:

```
signoff sim benches/drift.toml trim --corner tt_1v8_typ,ss_1v8_high,ff_1v8_low --samples 0
signoff sim benches/drift.toml drift --corner CORNER --at drift_code=CODE --at temp=-40,0,27,55,85
```

The corners pair the transistors with the passives as the locked corners do (ss with high, ff with low), and all run at 1.8 V. The drift bench (benches/drift.spice) sets TRIM[3:0] from the parameter drift_code, reads the code back from the pins and measures S21 at 2 GHz as the trim search does. The record refuses a run whose pins hold another code, or whose S21 at 27 °C differs from the trim search's by more than 0.01 dB. da_core is the extracted layout and the bias blocks are their schematics.

| Corner | Process and passives | Code | S21 at -40 C (dB) | S21 at 0 C (dB) | S21 at 27 C (dB) | S21 at 55 C (dB) | S21 at 85 C (dB) | Largest excursion from 7 dB | Within 6.25 to 7.75 dB |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v8_typ | tt, passives typical | 8 | 6.77 | 6.84 | 6.83 | 6.77 | 6.66 | 0.34 at 85 C | yes |
| ss_1v8_high | ss, passives high | 9 | 7.01 | 6.98 | 6.94 | 6.89 | 6.80 | 0.20 at 85 C | yes |
| ff_1v8_low | ff, passives low | 8 | 7.06 | 7.16 | 7.14 | 7.06 | 6.93 | 0.16 at 0 C | yes |

At a held code S21 falls as the part warms above 27 °C. From its 27 °C value the typical part moves by at most 0.16 dB, the ss part with high passives by 0.14 dB and the ff part with low passives by 0.21 dB, which falls to 6.93 dB at 85 °C. Every part stays within 6.66 to 7.16 dB. This record runs 1.8 V alone and reads S21 at 2 GHz. The review table keeps R17 open because a held part fails at 1.7 V and −40 °C (Cases that miss a row).

## Compression of the model and the transistors

The specification takes the input P1dB at 2 GHz on the Verilog-A model. `make linearity` runs the model bench and, beside it, the same tone sweep through the trimmed transistors (benches/model/tones.spice): the trim search at 2 GHz, then a 2 GHz tone at −30, −12, −8, −6, −4 to +4 in 1 dB steps and +6 dBm available, each for 20 ns, with the gain read from the last ten periods. The compression point is interpolated between the two levels around 1 dB of gain loss from the −30 dBm gain. da_core is the extracted layout and the bias blocks are their schematics.

| Corner | Code | Model P1dB (dBm) | Transistors P1dB (dBm) | Model less transistors (dB) |
|---|---|---|---|---|
| tt_27 | 8 | −1.2 | −3.0 | +1.8 |
| ss_m40 | 9 | −3.8 | −5.5 | +1.7 |
| ff_85 | 8 | 1.2 | −0.5 | +1.7 |
| ss_85 | 10 | −2.2 | −3.6 | +1.4 |
| ff_m40 | 8 | −0.3 | −2.2 | +1.9 |

The model compresses later than the transistors by 1.4 to 1.9 dB at every corner, and ss_m40 is the lowest corner on both, at −3.8 dBm on the model and −5.5 dBm on the transistors. Every corner meets the specification's −12 dBm by 6.5 dB or more on both. The review table lists the gap as R19.

## Hand estimates of resistance

The extraction holds capacitance only, so the resistance of the drawn core is estimated from its geometry by layout/da_core.tcl (the datasheet's Layout section carries the table at the kit's nominal and high-resistance values). The one route above 1 Ω, each cell's gate path, is carried in the netlist by circuit/route_estimate.spice. `make estimates` checks both once. The DC run (benches/vss_spread.spice) puts the four cells, the replica and the stack at code 15 on the VSS network of the table, with every VSS pin of the core on the board's ground, and each cell behind its gate estimate. It prints the estimate itself at each corner's resistance corner and temperature. The second part runs the sparams bench at ss_85, the corner of the worst ripple, with the gate estimate and with twice it (the parameter gate_estimate_scale).

| Corner | Source nodes, cells 1 to 4 (mV) | Spread (mV) | Drain currents, cells 1 to 4 (mA) | Gate path (ohm) |
|---|---|---|---|---|
| tt_27 | 0.822, 0.822, 0.822, 0.809 | 0.012 | 2.548, 2.548, 2.548, 2.548 | 1.906 |
| ss_m40 | 0.518, 0.518, 0.518, 0.510 | 0.008 | 2.079, 2.079, 2.079, 2.079 | 2.149 |
| ff_85 | 1.133, 1.133, 1.133, 1.116 | 0.017 | 2.934, 2.934, 2.934, 2.935 | 1.596 |
| ss_85 | 1.027, 1.027, 1.027, 1.012 | 0.015 | 2.660, 2.660, 2.660, 2.661 | 2.568 |
| ff_m40 | 0.569, 0.569, 0.569, 0.560 | 0.009 | 2.285, 2.285, 2.285, 2.285 | 1.334 |

Schematic bias chain at code 15 and the cells of da_core, on the VSS network of benches/vss_spread.spice (in ohm: rsource 0.306, rsouth 0.033, rspine 0.204, rnorth 0.018), each cell behind the gate estimate of circuit/route_estimate.spice. The idle point is taken at the end of a transient. The gate path is that estimate at each corner's own resistance corner and temperature.

| Run | gate_estimate_scale | Ripple (dB) | S21 minimum (dB) | S11 maximum (dB) | Code |
|---|---|---|---|---|---|
| estimate | 1 | 1.748 | 6.501 | -10.423 | 10 |
| doubled | 2 | 1.870 | 6.376 | -10.435 | 10 |

Doubling every gate estimate moves the ripple at ss_85 by +0.121 dB. da_core is extracted and the bias blocks are schematic, and each run is at its own trimmed code.


The four sources sit within 0.017 mV of each other at code 15 (ff_85), against the 5 mV budget, and the cells' currents differ by about 0.02 %. That assumes each of the 14 VSS pins is on the board's ground, and the network's resistances are the table's nominal ones with the metals' temperature coefficient. With one pin in the north-west corner, as the core was pinned before, the review measured 3.34 mV and 3.5 % at ff_85 on the previous core (R36 of the review table). The gate estimate runs from 1.33 Ω (ff_m40) to 2.57 Ω (ss_85), against the table's 1.94 Ω nominal and 2.48 Ω at the high corner at room temperature. Doubling every gate estimate raises the ripple at ss_85 by 0.12 dB, from 1.75 to 1.87 dB, within the locked 2 dB.

## Ripple one code off the trim

Mismatch can leave a part one code away from the code that its corner keeps. `make ripple` runs the sparams bench at the five corners, and again at each with the applied code moved one below and one above the kept one (the trim search's parameter trim_offset, 0 in every signed-off bench).

| Corner | Offset | Code | S21 ripple (dB) | S21 minimum (dB) | Budgets |
|---|---|---|---|---|---|
| tt_27 | -1 | 7 | 0.43 | 5.94 | met |
| tt_27 | 0 | 8 | 0.39 | 6.49 | met |
| tt_27 | +1 | 9 | 0.35 | 7.15 | met |
| ss_m40 | -1 | 8 | 1.47 | 5.54 | missed: s21_min_db 5.54 below 5.8 |
| ss_m40 | 0 | 9 | 1.42 | 6.22 | met |
| ss_m40 | +1 | 10 | 1.37 | 6.83 | met |
| ff_85 | -1 | 7 | 1.09 | 5.75 | missed: s21_min_db 5.75 below 5.8 |
| ff_85 | 0 | 8 | 1.12 | 6.28 | met |
| ff_85 | +1 | 9 | 1.14 | 6.91 | met |
| ss_85 | -1 | 9 | 1.80 | 5.92 | missed: s21_ripple_db 1.8 above 1.7 |
| ss_85 | 0 | 10 | 1.75 | 6.50 | missed: s21_ripple_db 1.75 above 1.7 |
| ss_85 | +1 | 11 | 1.71 | 7.02 | missed: s21_ripple_db 1.71 above 1.7 |
| ff_m40 | -1 | 7 | 1.56 | 5.62 | missed: s21_min_db 5.62 below 5.8 |
| ff_m40 | 0 | 8 | 1.58 | 6.15 | met |
| ff_m40 | +1 | 9 | 1.60 | 6.78 | met |

S21 from 0.5 to 3.5 GHz, da_core extracted, the bias blocks schematic. Offset 0 is the code that each run's trim search kept, and the offsets move the applied code from it.
Largest ripple: 1.80 dB at ss_85, code 9 (offset -1).
Lowest minimum: 5.54 dB at ss_m40, code 8 (offset -1).

The ripple misses the architecture's 1.7 dB budget at ss_85 at every code, with 1.75 dB at the kept code and 1.80 dB one code below, and meets it at the other corners. One code below the kept code the in-band minimum falls under the 5.8 dB budget at ss_m40, ff_85 and ff_m40 (5.54 dB at ss_m40), because a step moves S21 by about 0.6 dB and the band's minimum sits 0.3 to 1.1 dB under S21 at the 2 GHz trim point. Every figure stays within the locked rows. Both budgets stand on signoff/pending.

## Replica against a cell

`make replica` reads one cell's drain current and the replica's (the current into IG) at each corner's trimmed code. The extracted core has no device names to probe, so benches/replica.spice places a second bias chain and core on the same trim pins beside the trimmed amplifier, with its gate taps on GT and its drains on VDD as the lines and choke leave them at DC, and reads the currents through sense sources. The drain-source voltages come from the schematic (benches/replica_vds.spice), where the devices can be probed.

| Corner | Code | Cell (mA) | Replica (mA) | Ratio | VGB (V) | VCAS (V) |
|---|---|---|---|---|---|---|
| tt_27 | 8 | 1.488 | 0.356 | 4.18 | 0.794 | 1.102 |
| ss_m40 | 9 | 1.334 | 0.322 | 4.15 | 0.862 | 1.095 |
| ff_85 | 8 | 1.733 | 0.410 | 4.23 | 0.747 | 1.129 |
| ss_85 | 10 | 1.869 | 0.455 | 4.11 | 0.814 | 1.221 |
| ff_m40 | 8 | 1.340 | 0.314 | 4.27 | 0.790 | 1.033 |

| Corner (schematic) | Code | Cell cascode VDS (V) | Replica cascode VDS (V) | Cell bottom VDS (V) | Replica bottom VDS (V) |
|---|---|---|---|---|---|
| tt_27 | 7 | 1.417 | 0.519 | 0.305 | 0.268 |
| ss_m40 | 8 | 1.392 | 0.634 | 0.240 | 0.213 |
| ff_85 | 7 | 1.438 | 0.425 | 0.372 | 0.321 |
| ss_85 | 8 | 1.258 | 0.468 | 0.355 | 0.322 |
| ff_m40 | 7 | 1.571 | 0.571 | 0.260 | 0.221 |

A cell carries 4.11 to 4.27 times the replica's current, not the 4 of their sizes. The replica's cascode drain is closed onto VGB, so the cascode runs at 0.42 to 0.63 V where the cells' runs at 1.26 to 1.57 V, and its drain-induced barrier lowering holds the replica's middle node 27 to 51 mV below the cells'. The trim takes up the difference. The schematic trims one or two codes lower than the extraction, because its cells are single devices of w=160 and nf=80, which the kit's width-dependent threshold shift treats differently from the drawn 2 µm fingers.

## Cases that miss a row

No record above misses a locked or project row at the signed-off conditions, and no crossing misses a budget. The five corners miss the architecture's ripple budget at ss_85 (1.75 dB at the trimmed code, 1.80 dB one code below), and a part one code below its kept code misses the S21 minimum budget at three corners (5.54 dB at ss_m40), within the locked rows (Ripple one code off the trim). The fixed-code drift record stays within the trim window at every temperature at 1.8 V, but a held part with fast transistors, low passives and mismatch falls below the 5.5 dB in-band minimum at 1.7 V and −40 °C (R17). The wake-up budget with 220 pF of coupling is not met (Wake-up and the input coupling capacitor).
