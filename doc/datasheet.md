# almond-line datasheet

almond-line is a four-stage distributed amplifier hard macro on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, and is meant to sit ahead of an on-chip mixer in the receive front end of an ultra-wideband radio. The input signal travels down an artificial gate line, four nfet_01v8 cascode cells add their currents to an artificial drain line, and the forward waves add in phase at RF_OUT. The drain line's cutoff is staggered to 0.7 of the gate line's, so the gain stays flat up to the band edge instead of peaking near cutoff. A constant-gm reference, a 4-bit PMOS current DAC and a diode replica set the cells' current, and the trim code TRIM[3:0] removes the spread of process, supply, temperature and mismatch. A power-down pin cuts every bias branch.

The macro needs three parts on your board: a 100 nH bias choke from VDD to RF_OUT, which carries the drain current of the cells, and a coupling capacitor at each RF port.

Every figure here comes from the extracted layout. In these runs da_core is simulated as the netlist that Magic extracts from the drawn core, and the bias blocks (bias_ref, trim_dac, gate_bias and cascode_bias) as their schematics. Every figure is at the trimmed code that each testbench finds for itself at its corner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RF_IN | input | DC at the gate-line bias (VGB), set inside the macro | gate-line input, 50 Ω. It must be AC-coupled. |
| RF_OUT | output | DC at VDD through the off-chip choke | drain-line output, 50 Ω. The choke feeds the cells' drain current here. |
| VDD | supply | 1.7 to 1.9 V | supply of the bias blocks. The choke returns to the same rail. |
| VSS | ground | 0 V | ground of the cells, terminations and bias |
| PD | input | CMOS, VSS or VDD | power-down, active high |
| TRIM[3:0] | input | CMOS, VSS or VDD | bias trim code, TRIM3 is the MSB. A higher code gives more cell current and more gain. |

## Supply and control levels

The macro runs from 1.7 to 1.9 V between −40 and 85 °C, and is signed off at five corners that move the transistors, the supply, the temperature and the passives together (tt_27, ss_m40, ff_85, ss_85 and ff_m40). At tt_27 it draws 12.1 mW, the drain current through the choke included (row power in the results table below).

PD and TRIM[3:0] drive the gates of 1.8 V core devices inside the macro. PD feeds the inverters and start-up switches of bias_ref, the enable gate and delay of trim_dac and the VGB pull-down in da_core, and each TRIM bit feeds a NAND gate that switches its DAC legs. They are therefore CMOS inputs referred to VDD. Drive a low to VSS and a high to VDD, and never above VDD. None of these pins has a pull-up or pull-down inside the macro, so you must drive every one of them, because a floating bit leaves the bias current undefined. The testbenches drive each control pin through 1 kΩ from a source that switches between 0 V and VDD, and PD with a 100 ps edge. Hold the trim code steady while the amplifier is in use, since every bench changes it only between analyses.

The self-biased reference starts by itself on a slow supply ramp with PD low. The startup testbench ramps VDD over 20 µs, and the bias chain then draws at least 545 µA at every corner (row startup).

## Power-down and wake-up

When PD is asserted, the reference is cut, its mirror gate is pulled to VDD and its start-up is disabled. The DAC's unit currents fade over about 100 ns before its legs open, and VGB is discharged through a limited current before VCAS is pulled low. This slow ramp-down is deliberate, because a sudden stop of the drain current would let the off-chip choke kick RF_OUT well above VDD. With the slow ramp-down, RF_OUT rises at most 19.1 mV above VDD and the cascode drain-to-gate voltage stays at or below 1.90 V (rows rf_out_peak and vdg_max). In power-down the macro draws 0.32 µA at ff_85, against the specification's stretch limit of 5 µA (row pd_current, from the powerdown testbench, which reads the current 2 µs after PD rises).

When PD is released, the bias chain restarts and IG recharges the input coupling capacitor, together with the VGB decoupling capacitor, through the gate termination. The wake-up time is measured from the PD release (a 100 ps edge) until the 2 GHz output tone stays within 1 dB of its final level. The wake testbench applies a −30 dBm tone through the board's 47 pF input coupling capacitor. The table below gives the wake-up times that `signoff run signoff/almond_line.toml` measured on the extracted core.

| Input coupling | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 | Run |
|---|---|---|---|---|---|---|
| 47 pF | 176 ns | 192 ns | 158 ns | 168 ns | 199 ns | `signoff run signoff/almond_line.toml` |
| 220 pF | 641 ns | 743 ns | 536 ns | 586 ns | 821 ns | `make wake-coupling`, on the core before its redraw |

Note that the wake-up grows with the input coupling capacitor that you place on the board. ff_m40 is the slowest corner, because it trims at the lowest code and so has the smallest IG. There the wake-up grows by about 3.6 ns for each pF, and the largest input coupling capacitor that meets 500 ns is 128 pF (134 pF takes 516 ns). These figures are from `make wake-coupling` on the extracted core as it was before its redraw for resistance (commit ece837b), which runs the wake testbench with the board's capacitor set by `--at cblock_in=C` and then searches ff_m40 in six bisection steps (Corners and crossings, section Wake-up and the input coupling capacitor). The record was not run again on the redrawn core. Its wake-up with 47 pF moved by −10 to +16 ns against the earlier core's, and at ff_m40, the corner that sets the largest capacitor, it is 7 ns shorter. To keep the wake-up within 500 ns at every corner, use an input coupling capacitor of at most 128 pF. With 220 pF every corner misses 500 ns.

## Board

The testbenches place the macro on the board model below, and every figure of the whole amplifier in this datasheet includes it. The S-parameters are referred to the two 50 Ω ports of the board, so the coupling capacitors, the pads and the mixer's input capacitance are inside the two-port.

| Part | Value | Placed | Note |
|---|---|---|---|
| Input coupling capacitor | 47 pF | from port 1 to RF_IN | sets the wake-up, see above |
| RF_IN pad | 100 fF | RF_IN to ground | |
| Bias choke | 100 nH, Q 30 at 2 GHz | VDD to RF_OUT | 1 Ω of DC resistance in series, 37.7 kΩ in parallel for the Q |
| RF_OUT pad | 100 fF | RF_OUT to ground | |
| Output coupling capacitor | 47 pF | RF_OUT to the mixer input | |
| Mixer input | 50 Ω in parallel with 150 fF | mixer input to ground | the 50 Ω is port 2 itself, or the load resistor of a transient testbench |
| Control drivers | 1 kΩ in series | at PD and each TRIM bit | |

## Results

The table gives every row of the specification at the five corners, from `signoff run signoff/almond_line.toml` on commit 0f6101c, whose circuit is the one on this tree, followed by `make datasheet-table`, which generates the table from that run. Every row was met (17 of 17). Each gate tap carries the estimated gate resistance of the layout's resistance table (Layout, below). The worst margin is the distance from the worst figure to the nearer bound of its limit, and is positive when the row is met. The mismatch row (trim_mismatch) runs 20 fixed-seed samples at tt_27, and its cell gives their range. Stretch rows are printed and gate nothing. The two model rows (model_s21 and the stretch row p1db) come from the Verilog-A model, and every other row from the extracted core. Note that signoff's own table labels these figures "on the schematic", because the bias blocks are simulated as their schematics, while da_core is its extraction.

| Row | Limit | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 | Worst margin |
|---|---|---|---|---|---|---|---|
| s21_min | at least 5.5 dB | 6.62 | 6.27 | 6.30 | 6.15 | 5.95 | 0.454 dB (ff_m40) |
| s21_ripple | at most 2 dB | 0.278 | 1.33 | 1.23 | 1.68 | 1.69 | 0.313 dB (ff_m40) |
| s11_max | at most −7 dB | −11.8 | −10.9 | −10.5 | −10.4 | −10.0 | 3.03 dB (ff_m40) |
| s22_max | at most −7 dB | −12.5 | −11.8 | −10.6 | −11.3 | −10.1 | 3.05 dB (ff_m40) |
| nf_2g | at most 7.5 dB | 5.24 | 4.32 | 5.90 | 5.75 | 4.52 | 1.60 dB (ff_85) |
| k_min | at least 1 | 20.3 | 24.5 | 14.5 | 23.7 | 15.0 | 13.5 (ff_85) |
| delta_max | at most 1 | 0.113 | 0.119 | 0.102 | 0.125 | 0.105 | 0.875 (ss_85) |
| trim | 6.25 to 7.75 dB | 6.89 | 6.85 | 7.13 | 6.81 | 7.05 | 0.563 dB (ss_85) |
| trim_mismatch | 6.25 to 7.75 dB | 6.69 to 7.31 (20 samples) |  |  |  |  | 0.439 dB (tt_27 sample 15) |
| wake | at most 500 ns | 176 | 192 | 158 | 168 | 199 | 301 ns (ff_m40) |
| gain_tt | at least 5.5 dB | 6.90 |  |  |  |  | 1.40 dB (tt_27) |
| gain | at least 5.5 dB | 6.90 | 6.90 | 7.12 | 6.83 | 7.05 | 1.33 dB (ss_85) |
| power | at most 50 mW | 12.1 |  |  |  |  | 37.9 mW (tt_27) |
| startup | at least 10 uA | 668 | 545 | 769 | 706 | 589 | 535 uA (ss_m40) |
| model_s21 | at most 0.5 dB | 0.0217 | 0.00210 | 0.00160 | 0.00310 | 0.00160 | 0.478 dB (tt_27) |
| p1db (stretch) | at least −12 dBm | −1.25 | −2.64 | 0.441 | −1.32 | −1.20 | 9.36 dBm (ss_m40) |
| pd_current (stretch) | at most 5 uA |  |  | 0.316 |  |  | 4.68 uA (ff_85) |
| vdg_max | at most 1.95 V | 1.80 | 1.70 | 1.90 | 1.69 | 1.90 | 0.0500 V (ff_m40) |
| rf_out_peak | at most 50 mV | 9.18 | 9.73 | 8.98 | 7.20 | 19.1 | 30.9 mV (ff_m40) |

| Row | What it measures |
|---|---|
| s21_min, s21_ripple | lowest S21, and highest less lowest S21, from 0.5 to 3.5 GHz |
| s11_max, s22_max | highest S11 and S22 from 0.5 to 3.5 GHz |
| nf_2g | noise figure at 2 GHz from .noise, referred to 290 K |
| k_min, delta_max | lowest Rollett K and highest \|Δ\| from 0.1 to 10 GHz |
| trim, trim_mismatch | S21 at 2 GHz at the code nearest 7 dB, at the corners and over the mismatch samples |
| wake | wake-up time after the PD release, as defined above |
| gain_tt, gain | gain of the 2 GHz tone in transient after wake-up |
| power | supply power, the drain current through the choke included |
| startup | current drawn by the bias chain after a slow supply ramp with PD low |
| model_s21, p1db | model S21 at 2 GHz against the transistors, and the input 1 dB compression point on the model |
| pd_current | supply current with PD high |
| vdg_max, rf_out_peak | cascode drain-to-gate voltage, and RF_OUT above VDD, during PD entry |

## Trim procedure

Every part must be trimmed once on the tester, and the kept code is then driven on TRIM[3:0] in your application. `make trim` prints the procedure below together with the codes that the five corners and the mismatch samples keep.

| Condition | Value |
|---|---|
| Supply | VDD 1.8 V |
| Temperature | 27 °C, part soaked |
| PD | low |
| Ports | 50 Ω source at RF_IN and 50 Ω load at RF_OUT, both AC-coupled, 47 pF at the input |
| Stimulus | 2 GHz continuous wave, −30 dBm available at RF_IN |
| Measured | S21 at 2 GHz, referred to the package pins |

The −30 dBm input is 18 dB below the specification's least input P1dB (−12 dBm) and about 26 dB below the transistors' lowest (−4.2 dBm at ss_m40, `make linearity`), so the part is measured in small signal.

1. Apply VDD with PD low and TRIM[3:0] at 0, and wait 1 µs for the bias to settle.
2. Step TRIM[3:0] from code 0 to 15 (TRIM3 is the MSB). After each step, wait 1 µs and measure S21 at 2 GHz.
3. Reject the part if S21 moves by less than 2 dB over the 16 codes, because the amplifier was then off.
4. Keep the code whose S21 is nearest 7.0 dB. If two codes are equally near, keep the lower one.
5. Reject the part if S21 at the kept code lies outside 6.25 to 7.75 dB.
6. Reject the part if the kept code is 0 or 15, even inside the window. Its best code may lie outside the range, so its S21 at 27 °C need not be within half a step of 7 dB, and the drift at a held code (below) can then take it out of the window.
7. Record the kept code with the part, and drive TRIM[3:0] with it at every temperature.

The five corners keep codes 8, 10, 7, 10 and 6 (tt_27, ss_m40, ff_85, ss_85, ff_m40), and the 20 mismatch samples at tt_27 keep code 8 (15 samples) or 9 (5 samples), all from `make trim` on the extracted core. The records of `make mismatch` give codes 5 to 7 over 20 samples at ff_m40 and 10 to 11 at ss_85. No corner or sample keeps code 0 or 15, so the range has at least four codes to spare at each end.

## Drift at a fixed code

A part keeps the code that it was trimmed to at 27 °C, while the signed-off trim rows trim each corner at its own temperature. `make drift` trims three parts at 27 °C and 1.8 V and holds each code from −40 to 85 °C (extracted core, Corners and crossings, section Fixed-code drift over temperature).

| Transistors and passives | Code | −40 °C | 0 °C | 27 °C | 55 °C | 85 °C |
|---|---|---|---|---|---|---|
| tt, typical | 8 | 6.83 dB | 6.90 dB | 6.89 dB | 6.83 dB | 6.73 dB |
| ss, high | 10 | 7.00 dB | 7.04 dB | 7.04 dB | 7.01 dB | 6.95 dB |
| ff, low | 6 | 6.91 dB | 6.95 dB | 6.89 dB | 6.77 dB | 6.62 dB |

At a held code and 1.8 V, S21 at 2 GHz moves by at most 0.27 dB from its 27 °C value between −40 and 85 °C, and every part stays within 6.62 to 7.04 dB. The fast part with low passives moves most, and falls to 6.62 dB at 85 °C. The cells of 2 µm fingers drift much less than the earlier cells of 10 µm fingers, with which the same fast part fell to 6.09 dB. Only 1.8 V was run, and S21 was measured at 2 GHz alone, so the drift over the supply range and the in-band minimum of a held part are not covered here (design review, R17).

## Verilog-A model

model/almond_line.va models the whole macro between RF_IN, RF_OUT, VDD, VSS, PD and TRIM[3:0], so that you can simulate a receiver without the transistors. Compile it with OpenVAF and load it in ngspice:

```
openvaf model/almond_line.va -o almond_line.osdi
```

```
.control
pre_osdi almond_line.osdi
.endc
Namp rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line_model
.include model_card.txt
```

The model holds the same lumped gate and drain lines as the circuit, each inductor with its fixed series resistance (Q 8 at 3 GHz), and four cells on them. Each cell has its gate resistance and Cgs, Cgd and Cds, and its drain current follows a square law from weak to strong inversion, limited by a current ceiling that the cascode sets, with one pole for the cascode node. The current falls as the drain swings below VDD, by an output conductance that grows with the cell's current as the cascode runs out of headroom. These laws set both the small-signal gm and gds at the bias and the compression. The gate line ends in RG to VGB, which is held by the bias through its own conductance and decoupled, and the drain line ends in RD and its DC block. PD and each TRIM bit are decoded against VDD/2 through smooth switches, the code selects VGB from a table of the 16 codes, and VGB settles after PD is released through two RC stages. The model draws the bias chain's own current from VDD, and the cells' current flows through the off-chip choke as in the circuit.

Every parameter comes from block simulations at the same corner and trimmed code, made by the model bench (`python3 -m almond_line.model_bench`, a command bench of signoff/almond_line.toml). Nothing is typed in from an earlier run.

| Parameters | Taken from |
|---|---|
| lg, ld, r_per_henry | circuit/almond_line.spice and circuit/line_inductor.spice |
| cgs, r_gate, cgd, cds, tau_cell | admittances of the biased, extracted core at 2 GHz, less the pads and wiring |
| lambda_0, lambda_1 | drain sweeps of the first cell at four gate levels, held to its gds from the admittances at 100 MHz |
| i_spec, v_th, v_slope, i_max | the first cell's DC transfer over VGB ± 0.45 V, held to its current and gm at the bias |
| cpad_g, cpad_d | a lone MIM capacitor of each pad size in the same run |
| cwire_* | the extracted core's wiring to VSS and the top level's estimated route loads |
| rg, cvgb, g_bias, rd, cblock | fits to the admittances at the two line ends, up to 4 GHz |
| vgb_0 to vgb_15, i_bias | operating points of the whole amplifier at each code |
| tau_bias | the time that VGB takes to settle within 1 % after PD is released |

The bench writes the parameters as model_card.txt in its run folder (build/signoff/almond_line/spec/model/CORNER after `signoff run`, or build/signoff/almond_line.sim.model/spec/model/CORNER after `make model-check CORNER=...`). A card is valid at its own corner, because the model has no temperature or process terms.

The model is compared with the transistors on S21 at 2 GHz, at the same corner and code. The table is from `signoff run signoff/almond_line.toml` (the model, against the extracted core).

| | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|
| Trimmed code | 8 | 10 | 7 | 10 | 6 |
| S21 error at 2 GHz, limit 0.5 dB | 0.022 dB | 0.002 dB | 0.002 dB | 0.003 dB | 0.002 dB |
| Input P1dB at 2 GHz, model | −1.2 dBm | −2.6 dBm | 0.4 dBm | −1.3 dBm | −1.2 dBm |

The specification takes P1dB on the model, because a tone sweep through the transistors is too long for every run. `make linearity` runs that sweep once at each corner outside CI (a 2 GHz tone stepped from −30 to +6 dBm through the trimmed amplifier, extracted core) and gives −2.8, −4.2, −1.0, −2.6 and −2.9 dBm at tt_27, ss_m40, ff_85, ss_85 and ff_m40. The model's P1dB is 1.3 to 1.7 dB higher than the transistors' at every corner, so subtract about 1.7 dB from the model's figure when you budget linearity. Both stay at least 7.8 dB above the specification's −12 dBm.

Note the model's limits. Its VGB rises smoothly to its final value. The transistors' VGB does the same on the board, where it peaks at most 1.8 mV above its final value (the wake testbench at each corner, extracted core), but in the model bench's own settling run, whose RF_IN is open, it overshoots by several hundred mV before it settles. The model's settling time is fitted to that run. The model has no noise and no temperature terms, and its drain's pull is fitted only down to 1 V below VDD.

## Plots

`make plots` runs `signoff sim benches/datasheet.toml sparams noise noise_band trim wake model --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 -j 2 --samples 0` into build/plots/runs and draws every plot below from those runs. All of them are on the extracted core, at each corner's own trimmed code, and the last also shows the model. The whole target took 30 minutes on the redrawn core, with other runs sharing the machine.

![S21 from 0.1 to 10 GHz](plots/sparams_s21.png)

S21 stays between 5.95 dB (ff_m40) and 7.83 dB (ss_85) over the band. Below the band it rises, to 9.5 to 9.8 dB at 0.1 GHz, so your mixer sees more gain there than in the band.

![S11 from 0.1 to 10 GHz](plots/sparams_s11.png)

S11 stays at or below −10.0 dB in the band, and rises to −3.3 to −3.8 dB at 0.1 GHz, below the band.

![S22 from 0.1 to 10 GHz](plots/sparams_s22.png)

S22 stays at or below −10.1 dB in the band, and rises steeply above 8 GHz, near the drain line's cutoff.

![Noise figure from 0.5 to 3.5 GHz](plots/noise_figure.png)

The noise figure is 3.7 to 6.7 dB over the band, highest at ff_85 at the low band edge. It comes from a swept copy of the noise testbench (benches/noise_band.spice) with the same noiseless source and load and the source's noise added at 290 K. At 2 GHz the sweep gives the noise testbench's own figure at every corner to within 0.0001 dB (the rings), which `make plots` checks and prints. The specification's limit of 7.5 dB applies at 2 GHz.

![Wake-up envelope](plots/wake_envelope.png)

The plot gives the amplitude of the 2 GHz output tone, fitted over each period, against the time after PD is released. The dot on each curve marks its wake-up time, which matches the wake row at every corner, well inside the 500 ns limit.

![S21 at 2 GHz against the trim code](plots/trim_codes.png)

S21 at 2 GHz rises with every code at every corner, by 0.34 to 0.71 dB a step, and each corner keeps the code nearest 7 dB (rings). The five corners keep codes 6 to 10, which leaves codes to spare at both ends of the range.

![S21 of the model against the transistors](plots/model_s21.png)

The model (dashed) follows the transistors (solid) at each corner's kept code to within −0.14 to +0.13 dB from 0.5 to 3.5 GHz, and within 0.15 dB at 0.1 GHz. Above the band it departs from them, by 0.4 to 0.5 dB short at 5 GHz and by −1.2 to +0.5 dB at 8 GHz, near the drain line's cutoff, so use the model in the band and below it.

## Layout

![da_core layout](plots/da_core_layout.png)

The drawn core (da_core) holds the four cells, the line pads, the terminations, the VGB and VCAS decoupling and the drain DC block in 231 × 346 µm (79,985 µm², of which 33,527 µm² is MIM), and passes DRC and LVS in `signoff run signoff/da_core.toml`. `make layout` draws it from layout/da_core.tcl and prints the resistance table below, and `make layout-plot` draws this picture. The line inductors, the bias blocks and the pads lie outside the core, and the bias blocks are simulated as their schematics, with no layout in this repository.

Each cell sits in a channel of its own row, with its gate end at the west edge beside its G pin and its drain routed east to its pad and D pin. The capacitors fill the band above each channel. Each device of a cell has 80 fingers of 2 µm, contacted at both ends, with a two-finger dummy at each end in the same row. The fingers' sources and drains leave on metal2 bars that rise to metal3 through via2 arrays along their whole length. VSS runs on two spines of metal3 and metal4 at the west and east edges, joined by a metal2 and metal3 rail over every cell, with VSS pins at the four corners and at both ends of every rail. Every bottom plate keeps 1.2 µm clear of other metal3, as the kit's MIM rules require, and joins the rail under its row through a via2 array.

### Resistance

The extraction holds capacitance only, and the kit's MOS model has no gate resistance, so the resistance of the drawn core is designed out and estimated by hand. The table is printed by `make layout` from the geometry that layout/da_core.tcl draws (here on commit 0f6101c). Resistance is the sheet resistance times the squares, or the kit's resistance of a cut over the cut count, with the sheet and EM figures of the kit's tech LEF at 90 °C. Current density is given at 5.4 mA a cell, twice the code-15 current at the hot corner, for the peaks of a compressed tone, and the VSS spines carry all four cells as if one pin took them.

| Route | Layer | Width (um) | Length (um) | Cuts | Resistance (ohm) | Current (mA) | Density (mA/um, mA a cut) | Limit | Note |
|---|---|---|---|---|---|---|---|---|---|
| cell gate poly, 80 fingers contacted at both ends | poly | 0.15 | 2.0 | - | 0.667 | 0.00 | 0.00 | - | one finger, R/12 a finger, 80 in parallel |
| cell gate poly contacts | licon | - | - | 160 | 0.906 | 0.00 | 0.000 | - | two a finger |
| cell gate head mcon | mcon | - | - | 160 | 0.058 | 0.00 | 0.000 | 0.36 | two a finger |
| cell gate straps to the buses | via1 | - | - | 238 | 0.019 | 0.00 | 0.000 | 0.29 |  |
| cell gate buses, north and south | metal2 | 4.00 | 43.1 | - | 0.449 | 0.00 | 0.00 | 2.8 | fed from the west end, a third of the length |
| gate route from the pin | metal2 | 7.60 | 14.7 | - | 0.242 | 0.00 | 0.00 | 2.8 | metal1 and metal2 together |
| gate route via1 strip | via1 | - | - | 484 | 0.009 | 0.00 | 0.000 | 0.29 |  |
| line pad CG strap | metal4 | 2.33 | 7.2 | - | 0.144 | 0.00 | 0.00 | 6.8 |  |
| line pad CG via2 | via2 | - | - | 12 | 0.284 | 0.00 | 0.000 | 0.48 |  |
| line pad CG via3 | via3 | - | - | 12 | 0.284 | 0.00 | 0.000 | 0.48 |  |
| cell source and drain stripes | via1 | - | - | 2 | 2.250 | 0.14 | 0.068 | 0.29 | each stripe |
| cell source and drain bars | metal2 | 0.80 | 0.5 | - | 0.075 | 0.14 | 0.17 | 2.8 | one stripe between via2 cuts |
| cell bars to metal3 | via2 | - | - | 192 | 0.018 | 5.40 | 0.028 | 0.48 | each bar |
| cell VSS bar to the west spine | metal3 | 3.40 | 22.1 | - | 0.306 | 5.40 | 1.59 | 6.8 | a third of the device, then the exit |
| cell middle node, bottom device to cascode | metal3 | 0.95 | 44.0 | - | 1.033 | 5.40 | 5.68 | 6.8 | with the metal2 bars, a third of each device, full height across the gap |
| cell drain bar | metal3 | 3.40 | 17.2 | - | 0.237 | 5.40 | 1.59 | 6.8 | a third of the device, then the exit |
| drain route to the pad | metal3 | 6.80 | 118.8 | - | 0.821 | 5.40 | 0.79 | 6.8 | metal3 and metal4 together |
| drain route at the VCAS column | metal3 | 3.40 | 3.8 | - | 0.053 | 5.40 | 1.59 | 6.8 | metal3 alone |
| drain route via3 | via3 | - | - | 1432 | 0.002 | 5.40 | 0.004 | 0.48 |  |
| drain drop via2 | via2 | - | - | 48 | 0.071 | 5.40 | 0.113 | 0.48 |  |
| drain drop via1 | via1 | - | - | 330 | 0.014 | 5.40 | 0.016 | 0.29 |  |
| drain under the east spine | metal1 | 6.80 | 11.0 | - | 0.202 | 5.40 | 0.79 | 2.8 | metal1 and metal2 together |
| drain pad CD strap | metal4 | 13.43 | 11.0 | - | 0.038 | 0.00 | 0.00 | 6.8 |  |
| VSS spine, south pins to row 4 | metal3 | 16.00 | 30.1 | - | 0.088 | 21.60 | 1.35 | 6.8 | metal3 and metal4 together |
| VSS spine between rows | metal3 | 16.00 | 75.5 | - | 0.222 | 21.60 | 1.35 | 6.8 | metal3 and metal4 together |
| VSS spine, row 1 to the north pins | metal3 | 16.00 | 85.7 | - | 0.252 | 21.60 | 1.35 | 6.8 | metal3 and metal4 together |
| VSS spine via3 | via3 | - | - | 15534 | 0.000 | 21.60 | 0.001 | 0.48 |  |
| VSS rail over a cell | metal3 | 4.00 | 215.3 | - | 2.529 | 0.00 | 0.00 | 6.8 | metal2 and metal3 together, joins the spines |
| VSS rail via2 | via2 | - | - | 1728 | 0.002 | 0.00 | 0.000 | 0.48 |  |
| cell taps to the rail | via1 | - | - | 285 | 0.016 | 0.00 | 0.000 | 0.29 |  |
| GT route to RG | metal1 | 6.00 | 18.7 | - | 0.389 | 0.00 | 0.00 | 2.8 | metal1 and metal2 together, weighted |
| RG heads at GT | via1 | - | - | 240 | 0.019 | 0.00 | 0.000 | 0.29 | four heads |
| RG heads at VGB | via1 | - | - | 240 | 0.019 | 0.00 | 0.000 | 0.29 | four heads |
| RG to the VGB bus via2 | via2 | - | - | 128 | 0.027 | 0.00 | 0.000 | 0.48 |  |
| RG to the VGB bus via3 | via3 | - | - | 128 | 0.027 | 0.00 | 0.000 | 0.48 |  |
| VGB bus to the far decap | metal3 | 10.00 | 61.2 | - | 0.288 | 0.00 | 0.00 | 6.8 | metal3 and metal4 together |
| VGB decap straps | metal4 | 10.00 | 15.2 | - | 0.071 | 0.00 | 0.00 | 6.8 |  |
| DT route from RD | metal1 | 3.60 | 15.3 | - | 0.532 | 0.00 | 0.00 | 2.8 | metal1 and metal2 together, weighted |
| RD heads at DT | via1 | - | - | 240 | 0.019 | 0.00 | 0.000 | 0.29 | four heads |
| RD heads at the DC block | via1 | - | - | 240 | 0.019 | 0.00 | 0.000 | 0.29 | four heads |
| RD to the DC block bus via2 | via2 | - | - | 128 | 0.027 | 0.00 | 0.000 | 0.48 |  |
| RD to the DC block bus via3 | via3 | - | - | 128 | 0.027 | 0.00 | 0.000 | 0.48 |  |
| DC block bus to the far column | metal3 | 10.00 | 173.6 | - | 0.816 | 0.00 | 0.00 | 6.8 | metal3 and metal4 together |
| DC block straps between rows | metal4 | 10.00 | 15.0 | - | 0.070 | 0.00 | 0.00 | 6.8 |  |
| VCAS column joint via2 | via2 | - | - | 9 | 0.379 | 0.00 | 0.000 | 0.48 |  |
| VCAS column joint via3 | via3 | - | - | 9 | 0.379 | 0.00 | 0.000 | 0.48 |  |
| VCAS damping resistor heads | via1 | - | - | 45 | 0.100 | 0.00 | 0.000 | 0.29 |  |
| VCAS decap joint via2 | via2 | - | - | 12 | 0.284 | 0.00 | 0.000 | 0.48 |  |
| VCAS decap joint via3 | via3 | - | - | 12 | 0.284 | 0.00 | 0.000 | 0.48 |  |

`make layout` checks the table against the architecture's budgets and stops on a miss. This run printed:

- gate: 2.35 ohm a cell, at most 3 ohm, met
- current: highest density 84 % of its limit (cell middle node, bottom device to cascode), at most 100 %, met
- joint: CG pad 0.71 ohm, at most 1 ohm, met
- joint: CD pad 0.04 ohm, at most 1 ohm, met
- joint: RG to GT 0.41 ohm, at most 1 ohm, met
- joint: RG to VGB decap 0.43 ohm, at most 1 ohm, met
- joint: RD to DT 0.55 ohm, at most 1 ohm, met
- joint: RD to DC block 0.96 ohm, at most 1 ohm, met
- joint: VCAS to damping resistors 0.86 ohm, at most 1 ohm, met
- joint: damping resistors to VCAS decap 0.57 ohm, at most 1 ohm, met

What the netlist carries:

- Each cell's gate path (2.35 Ω: poly, contacts, buses and route) is the resistor rgate_cell in circuit/almond_line.spice, in series with each gate tap, so every row simulates it. Doubling it moves the ripple at ss_85 from 1.68 to 1.79 dB (`make estimates`, doc/corners.md).
- The middle node of each cell (1.03 Ω from the bottom device's drains to the cascode's sources) is not carried. It lies inside the core between the cell's own devices, where the extracted netlist has no place for a resistor, and it only degenerates the cascode, whose current it does not change.
- The cascode gates' own poly, contacts and buses (about 2 Ω, as for the bottom device) are not carried either. Each cascode gate is decoupled through its own 50 Ω damping resistor, beside which they are small.
- Every other route is below 1 Ω. The DC run of `make estimates` puts the four sources within 1.05 mV of each other at code 15 (ff_85), against the 5 mV budget, on a network that takes VSS only at the two corners of the west spine.
