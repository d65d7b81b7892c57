# almond-line

almond-line is a four-stage distributed amplifier hard macro for the receive front end of an ultra-wideband radio on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, ahead of an on-chip mixer, with a power-down pin, a defined wake-up and a 4-bit bias trim. Four nfet_01v8 cascode cells sit between an artificial gate line and an artificial drain line. The drain line's cutoff (6.5 GHz) is staggered to 0.7 of the gate line's (9.3 GHz), so that the gain stays flat to the band edge instead of peaking near cutoff. A constant-gm reference, a binary-weighted PMOS current DAC and a diode replica set the cells' current, and the trim code removes the spread of process, supply, temperature and mismatch.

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

Every figure below is from the schematic, from a run made before da_core was drawn, at the trimmed code that each bench finds itself, from one `signoff run signoff/almond_line.toml` on this tree. The mismatch row is 20 fixed-seed samples at tt_27.

| Row | Limit | tt_27 | ss_m40 | ff_85 |
|---|---|---|---|---|
| Trimmed code | | 5 | 11 | 1 |
| S21 at 2 GHz after trim | 6.25 to 7.75 dB | 6.97 | 7.12 | 6.82 |
| S21 at 2 GHz after trim, 20 mismatch samples | 6.25 to 7.75 dB | 6.84 to 7.22 | | |
| S21 minimum, 0.5 to 3.5 GHz | at least 5.5 dB | 6.62 | 6.84 | 5.74 |
| S21 ripple, 0.5 to 3.5 GHz | at most 2 dB | 0.72 | 1.88 | 1.12 |
| S11 maximum in band | at most −7 dB | −15.0 | −13.3 | −16.6 |
| S22 maximum in band | at most −7 dB | −15.2 | −12.9 | −15.5 |
| Noise figure at 2 GHz | at most 7.5 dB | 4.82 | 4.03 | 5.59 |
| Rollett K, 0.1 to 10 GHz | above 1 | 74 | 108 | 53 |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.74 | 0.78 | 0.67 |
| Wake-up | at most 500 ns | 229 | 256 | 207 |
| Tone gain in transient | at least 5.5 dB | 6.98 | 7.11 | 6.82 |
| Supply power | at most 50 mW at tt_27 | 19.9 | | |
| Power-down current (stretch) | at most 5 µA at ff_85 | | | 0.23 |
| Bias start-up current | at least 10 µA | 525 | 347 | 779 |
| Cascode drain to gate at PD entry | at most 1.95 V | 1.80 | 1.70 | 1.90 |
| RF_OUT above VDD at PD entry | at most 50 mV | 60.1 (missed) | 59.0 (missed) | 61.9 (missed) |
| Model S21 error, input P1dB (stretch) | 0.5 dB, −12 dBm | not built | | |

`build/signoff/almond_line/spec/table.md` holds every figure of the run. The rows that are not met, and the parts not built yet, are listed in signoff/pending.

## Set-up

You need ngspice, the SKY130 PDK under $PDK_ROOT, Python 3 with venv, GNU make, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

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
| `trim` | the code search at each corner and the procedure a tester follows |
| `headroom CORNER=...` | VCAS, VDD − VCAS and the smallest VDS − VDSAT of the cells, replica, stack and DAC outputs at codes 0 to 15 (schematic only, outside CI) |
| `lines` | the stagger derivation, its printed line values and doc/plots/stagger.png |
| `layout` | da_core drawn by layout/da_core.tcl in batch Magic, written to build/layout/da_core.gds, with the MIM area of every capacitor and the core size |
| `layout-plot` | doc/plots/da_core_layout.png, drawn from the GDS with KLayout |
| `drc`, `lvs` | the layout, then that check of signoff/da_core.toml |
| `pex` | the layout, then build/extracted/da_core.spice, the netlist that every row simulates |
| `test` | the Python tests |
| `check` | the tests, then `signoff run` on every configuration, then the pending list |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level almond_line.spice |
| benches/ | the board, the plain ngspice decks and the shared trim search |
| almond_line/ | the measurement package and the stagger derivation |
| layout/ | the Magic script that draws da_core and the script that plots it |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | the tests, their generated cases and the planted faults |
| doc/ | the design review table, the design failures and the plots |
