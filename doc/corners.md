# Corners and crossings

almond-line is signed off at five corners, each of which moves the transistors, the supply, the temperature and the passives (res_high_po and cap_mim_m3_1) together. The records below pull these apart inside the specification's ranges (1.7 to 1.9 V, −40 to 85 °C), press the trim range at its two ends with mismatch, follow the bias headroom over every code, and measure how the wake-up grows with the input coupling capacitor. They are too long or too many for CI, so you run them by hand with one make target each and paste the tables they print.

Every figure here is from the schematic with estimated wire loads, because no layout is drawn yet. Every bench finds its own trimmed code first, as in CI.

## Running the records

Each target runs `signoff sim` on the project's own benches, at most three simulations at once, and prints a Markdown table at the end (it is also kept in build/records/TARGET.md, with the runs under build/records/TARGET/). Mismatch uses signoff's fixed seeds, and the wake-up search takes a fixed number of steps, so a second run on the same tree prints the same table. A target exits non-zero when any run gives no figure or no verdict, and the table then says "not measured" where the figure would be.

| Target | What it runs | Wall time here |
|---|---|---|
| `make crossings` | sparams, startup, trim and powerdown at each crossing of benches/crossings.toml, then headroom at each | 45 s |
| `make mismatch` | the trim bench with 20 mismatch samples at ff_m40 and at ss_85 | 27 s |
| `make headroom-corners` | `make headroom` at tt_27, ss_m40, ff_85, ss_85 and ff_m40 | 5 s |
| `make wake-coupling` | the wake bench with 47 pF, 220 pF and 1 nF of input coupling at the five corners, then a 6-step search at the worst corner | 20 min 29 s |

Start the targets with the project's venv first on PATH (the Makefile puts $(VENV)/bin there, so `make crossings VENV=/path/to/venv` also works).

The crossings, mismatch and headroom tables below were made on commit 935b629, and the wake-up tables on commit 84ce300. Both commits hold the circuit of commit 88e9b88 unchanged, with the two bench parameters described under wake-up added. They differ only in the Python tests and in two columns of the printed tables (the mismatch samples at a range end, and the frequencies of the S21 minimum and maximum at each crossing).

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

The "Rows" column gives signoff's verdict on each row whose bench ran. Note that `--corner` makes signoff judge every row at the crossing, even a row that the specification bounds at fewer corners (power at tt_27) or that is a stretch row (pd_current at ff_85), and the table marks those. The "Budgets" column compares the schematic budgets of the architecture (Budgets): ripple at most 1.7 dB, S21 minimum at least 5.8 dB, and a trimmed code between 1 and 14. The headroom figures are the smallest VDS − VDSAT of the cells, replica and stack (nfet) and the smallest VSD − VSDSAT of the DAC outputs (dac) over codes 0 to 15, without signal swing.

| Crossing | Corner | Bench | Figures (schematic) | Rows | Budgets |
|---|---|---|---|---|---|
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | sparams | code 6, s21_min_db 6.61, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 0.678, s11_max_db -15.3, s22_max_db -15.3, k_min 102, delta_max 0.736, supply_mw 15.7 | met: s21_min, s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | startup | iref_ua 412 | met: startup |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | trim | code 6, s21_2g_db 7.04, s21_code0_db 3.7, s21_code15_db 9.55 | met: trim | met |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | powerdown | code 6, ipd_ua 0.00361, rf_out_peak_mv 55.2, vdg_max_v 1.7 | not measured: pd_current (stretch); met: vdg_max; missed: rf_out_peak |  |
| ss_m40_1v7_typ | ss, 1.7 V, -40 C, passives typical | headroom | nfet_margin_min_mv 84, dac_margin_min_mv 363 |  |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | sparams | code 2, s21_min_db 5.88, s21_min_ghz 0.6, s21_max_ghz 2.2, s21_ripple_db 1.1, s11_max_db -16.6, s22_max_db -15.7, k_min 47.3, delta_max 0.666, supply_mw 20.8 | met: s21_min, s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | startup | iref_ua 736 | met: startup |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | trim | code 2, s21_2g_db 6.96, s21_code0_db 5.73, s21_code15_db 10.7 | met: trim | met |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | powerdown | code 2, ipd_ua 0.161, rf_out_peak_mv 63.2, vdg_max_v 1.7 | met: pd_current (stretch), vdg_max; missed: rf_out_peak |  |
| ff_85_1v7_low | ff, 1.7 V, 85 C, passives low | headroom | nfet_margin_min_mv 171, dac_margin_min_mv 110 |  |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | sparams | code 11, s21_min_db 6.85, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.94, s11_max_db -12.8, s22_max_db -12.7, k_min 51.2, delta_max 0.779, supply_mw 25.8 | met: s21_min, s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | missed: s21_ripple_db 1.94 above 1.7 |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | startup | iref_ua 489 | met: startup |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | trim | code 11, s21_2g_db 6.95, s21_code0_db 2.09, s21_code15_db 7.86 | met: trim | met |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | powerdown | code 11, ipd_ua 0.163, rf_out_peak_mv 70.9, vdg_max_v 1.7 | met: pd_current (stretch), vdg_max; missed: rf_out_peak |  |
| ff_85_1v7_high | ff, 1.7 V, 85 C, passives high | headroom | nfet_margin_min_mv 135, dac_margin_min_mv 295 |  |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | sparams | code 1, s21_min_db 5.47, s21_min_ghz 0.6, s21_max_ghz 2.2, s21_ripple_db 1.36, s11_max_db -15.7, s22_max_db -14.7, k_min 98.7, delta_max 0.662, supply_mw 15.2 | missed: s21_min; met: s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | missed: s21_min_db 5.47 below 5.8 |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | startup | iref_ua 550 | met: startup |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | trim | code 1, s21_2g_db 6.8, s21_code0_db 6.11, s21_code15_db 11.4 | met: trim | met |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | powerdown | code 1, ipd_ua 0.00638, rf_out_peak_mv 56, vdg_max_v 1.9 | met: pd_current (stretch), vdg_max; missed: rf_out_peak |  |
| ss_m40_1v9_low | ss, 1.9 V, -40 C, passives low | headroom | nfet_margin_min_mv 100, dac_margin_min_mv 471 |  |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | sparams | code 10, s21_min_db 6.92, s21_min_ghz 3.5, s21_max_ghz 0.5, s21_ripple_db 1.92, s11_max_db -13.1, s22_max_db -12.8, k_min 74.6, delta_max 0.778, supply_mw 22.9 | met: s21_min, s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | missed: s21_ripple_db 1.92 above 1.7 |
| tt_27_high | tt, 1.8 V, 27 C, passives high | startup | iref_ua 439 | met: startup |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | trim | code 10, s21_2g_db 7.12, s21_code0_db 2.36, s21_code15_db 8.34 | met: trim | met |
| tt_27_high | tt, 1.8 V, 27 C, passives high | powerdown | code 10, ipd_ua 0.0165, rf_out_peak_mv 65.7, vdg_max_v 1.8 | met: pd_current (stretch), vdg_max; missed: rf_out_peak |  |
| tt_27_high | tt, 1.8 V, 27 C, passives high | headroom | nfet_margin_min_mv 112, dac_margin_min_mv 438 |  |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | sparams | code 1, s21_min_db 5.56, s21_min_ghz 0.6, s21_max_ghz 2.2, s21_ripple_db 1.23, s11_max_db -16.1, s22_max_db -15, k_min 71.2, delta_max 0.66, supply_mw 17.4 | met: s21_min, s21_ripple, s11_max, s22_max, k_min, delta_max, power (bound at tt_27) | missed: s21_min_db 5.56 below 5.8 |
| tt_27_low | tt, 1.8 V, 27 C, passives low | startup | iref_ua 660 | met: startup |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | trim | code 1, s21_2g_db 6.76, s21_code0_db 6.08, s21_code15_db 11.3 | met: trim | met |
| tt_27_low | tt, 1.8 V, 27 C, passives low | powerdown | code 1, ipd_ua 0.02, rf_out_peak_mv 55.5, vdg_max_v 1.8 | met: pd_current (stretch), vdg_max; missed: rf_out_peak |  |
| tt_27_low | tt, 1.8 V, 27 C, passives low | headroom | nfet_margin_min_mv 143, dac_margin_min_mv 276 |  |  |

What the crossings show:

- ss_m40_1v9_low misses the locked S21 minimum row (5.47 dB against at least 5.5 dB, code 1). With the passives low, S21 dips at 0.6 GHz and peaks at 2.2 GHz, and the trim at 2 GHz cannot remove that tilt.
- The budgets are missed at four crossings: ripple at ff_85_1v7_high (1.94 dB) and tt_27_high (1.92 dB), and S21 minimum at ss_m40_1v9_low (5.47 dB) and tt_27_low (5.56 dB). This is the passive tilt of the architecture (Corners), and it is set by the passives whatever the transistors do.
- rf_out_peak is missed at every crossing (55 to 71 mV against at most 50 mV), as at the five corners.
- At ss_m40_1v7_typ signoff does not measure pd_current. The power-down current there is 3.6 nA, and signoff refuses 0.0036 µA as a figure that seems to lack its unit's prefix, because the powerdown bench lists only vbp_margin_mv in as_printed. The row binds at ff_85 alone, so CI never meets this case, but `make crossings` exits non-zero until ipd_ua is added to the bench's as_printed.
- The trim keeps every crossing inside codes 1 to 11, and startup gives at least 412 µA.
- The smallest headroom of the cells, replica and stack is 84 mV, at ss_m40_1v7_typ and code 0, with no signal swing.

## Mismatch at the ends of the trim range

`make mismatch` runs `signoff sim signoff/almond_line.toml trim --corner CORNER --samples 20` at ff_m40 (the bottom of the trim range) and ss_85 (the top). The codes and S21 are read from each sample's own trim search, and the sigma is the sample standard deviation over the 20 samples.

| Corner | Samples | Codes used | At code 0 or 15 | S21 at 2 GHz after trim (dB) | S21 at code 0 (dB) | Sigma at code 0 (dB) | Row trim_mismatch |
|---|---|---|---|---|---|---|---|
| ff_m40 | 20 | 0 to 1 | 18 | 6.66 to 8.20 | 6.53 to 8.20 | 0.45 | missed on the schematic |
| ss_85 | 20 | 9 to 12 | 0 | 6.88 to 7.13 | 1.75 to 3.05 | 0.35 | met on the schematic |

At ff_m40 the range is used up. Eighteen of the 20 samples trim at code 0, and the highest reaches 8.20 dB after trim, so the trim_mismatch row is missed there (3 samples above 7.75 dB, as signoff reports). At ss_85 every sample trims between codes 9 and 12 with S21 within 6.88 to 7.13 dB.

## Headroom at the five corners

`make headroom-corners` runs the headroom deck (benches/headroom.toml, the same run as `make headroom`) at the five corners and prints, at each, the smallest margin over codes 0 to 15 and the code where it occurs. These are DC operating points with no signal swing.

| Corner | Cells, replica, stack: smallest VDS - VDSAT (mV) | At code | DAC outputs: smallest VSD - VSDSAT (mV) | At code | VCAS over the codes (V) |
|---|---|---|---|---|---|
| tt_27 | 125 | 0 | 372 | 15 | 1.009 to 1.282 |
| ss_m40 | 76 | 0 | 408 | 15 | 0.969 to 1.161 |
| ff_85 | 178 | 0 | 272 | 15 | 1.079 to 1.451 |
| ss_85 | 125 | 0 | 213 | 15 | 1.030 to 1.334 |
| ff_m40 | 137 | 0 | 550 | 15 | 0.982 to 1.213 |

The cells, replica and stack have their least headroom at code 0 at every corner, and ss_m40 is the worst (76 mV). At ss_m40 and code 15, where the architecture (Budgets) asks for 100 mV with a 0.2 V peak swing, the same run gives 150 mV at DC (build/records/headroom-corners/spec/headroom/ss_m40/run.log), so the swing case is not shown by this DC record. The DAC outputs have their least headroom at code 15. VCAS stays below 1.3 V at ss_m40 and reaches 1.45 V at ff_85.

## Wake-up and the input coupling capacitor

At PD release IG alone charges the input coupling capacitor, through RG, together with the VGB decap, so the wake-up grows with the capacitor outside the chip. The board's coupling capacitor is the parameter cblock_in (benches/board.spice, 47 pF by default, which the locked wake row uses), and the wake bench's record length is the parameter wake_stop (1010 ns by default). `make wake-coupling` runs

```
signoff sim signoff/almond_line.toml wake --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 --at cblock_in=C --at wake_stop=T
```

for each capacitor, with a record of 1010 ns at 47 pF that grows by 5 ns for each further pF, so that the tone settles before the last 50 ns window that the wake measurement averages. It then takes the corner with the longest wake-up at 220 pF and searches it for the largest capacitor that meets 500 ns, by 6 geometric bisection steps between 47 pF and 1 nF, with every step rounded to three digits.

| Coupling | Record (ns) | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|---|
| 47pF | 1010 | 229 | 256 | 206 | 185 | 322 |
| 220pF | 1880 | 764 (over) | 836 (over) | 700 (over) | 621 (over) | 1100 (over) |
| 1000pF | 5780 | 3176 (over) | 3452 (over) | 2928 (over) | 2549 (over) | 4580 (over) |

The figures are wake_ns in ns, each at the corner's own trimmed code, and "over" marks a wake-up above 500 ns. The search at ff_m40 took these steps:

| Step | Coupling at ff_m40 | wake_ns | Meets 500 ns |
|---|---|---|---|
| 1 | 217pF | 1086 | no |
| 2 | 101pF | 564 | no |
| 3 | 68.9pF | 420 | yes |
| 4 | 83.4pF | 486 | yes |
| 5 | 91.8pF | 523 | no |
| 6 | 87.5pF | 504 | no |

With the bench's 47 pF every corner wakes within 185 to 322 ns, as the locked wake row shows. With 220 pF every corner misses 500 ns (621 to 1100 ns), so the architecture's budget of 500 ns with 220 pF (Budgets) is not met at any corner, and 1 nF takes 2.5 to 4.6 µs. ff_m40 is the worst corner at every capacitor, because it trims at code 0, where IG is smallest. There the wake-up grows by about 4.5 ns for each pF, and the largest coupling capacitor that meets 500 ns is 83.4 pF (87.5 pF takes 504 ns). This is the figure that the datasheet can give until the VGB fast charge at release is built.

Note that ss_85 trims at code 10 with 220 pF and 1 nF, and at code 11 with 47 pF. S21 at 2 GHz lies almost midway between those two codes there (6.87 and 7.13 dB), and the larger capacitor raises it by about 0.01 dB, which is enough to change the nearest code.

## Cases that miss a row

These cases miss a locked or project row in the records above. Each must be mended, or listed in signoff/pending, before the corners count as closed.

| Case | Row | Figure | Limit | Source |
|---|---|---|---|---|
| crossing ss_m40_1v9_low | s21_min | 5.47 dB | at least 5.5 dB | schematic, `make crossings` |
| every crossing | rf_out_peak | 55 to 71 mV | at most 50 mV | schematic, `make crossings` |
| crossing ss_m40_1v7_typ | pd_current (stretch) | not measured (3.6 nA, refused for its unit) | at most 5 µA | schematic, `make crossings` |
| ff_m40, 20 mismatch samples | trim_mismatch | up to 8.20 dB | 6.25 to 7.75 dB | schematic, `make mismatch` |
