# almond-line datasheet

almond-line is a four-stage distributed amplifier hard macro on SKY130. It gives 7 dB of trimmed, flat gain from 0.5 to 3.5 GHz between 50 Ω ports, and is meant to sit ahead of an on-chip mixer in the receive front end of an ultra-wideband radio. The input signal travels down an artificial gate line, four nfet_01v8 cascode cells add their currents to an artificial drain line, and the forward waves add in phase at RF_OUT. The drain line's cutoff is staggered to 0.7 of the gate line's, so the gain stays flat up to the band edge instead of peaking near cutoff. A constant-gm reference, a 4-bit PMOS current DAC and a diode replica set the cells' current, and the trim code TRIM[3:0], set once on the tester, removes the spread of process and mismatch. A power-down pin cuts every bias branch.

The macro needs three parts on your board: a 100 nH bias choke from VDD to RF_OUT, which carries the drain current of the cells, and a coupling capacitor at each RF port.

Every figure here names the run that made it. In these runs da_core, which holds the cells, the replica and the cascode stack, is simulated as the netlist extracted from the drawn core (capacitance only, with its parallel fingers merged), each cell's gate path as the hand estimate of circuit/route_estimate.spice, bias_ref and trim_dac as their schematics, and the line inductors as L with a fixed series R. The routes between the blocks carry estimated wire loads. Every figure is at the trimmed code that each testbench finds for itself at its corner. The sign-off figures come from `signoff run signoff/almond_line.toml` on commit 7b1be6e, whose circuit is the one on this tree.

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

When PD is asserted, the reference is cut, its mirror gate is pulled to VDD and its start-up is disabled. The DAC's unit currents fade over about 100 ns before its legs open, and VGB is discharged through a limited current before VCAS is pulled low. This slow ramp-down is deliberate, because a sudden stop of the drain current would let the off-chip choke kick RF_OUT well above VDD. With the slow ramp-down, RF_OUT rises at most 19.2 mV above VDD and the cascode drain-to-gate voltage stays at or below 1.90 V (rows rf_out_peak and vdg_max). In power-down the macro draws 0.31 µA at ff_85, against the specification's stretch limit of 5 µA (row pd_current, from the powerdown testbench, which reads the current 2 µs after PD rises).

When PD is released, the bias chain restarts and IG recharges the input coupling capacitor, together with the VGB decoupling capacitor, through the gate termination. The wake-up time is measured from the PD release (a 100 ps edge) until the 2 GHz output tone stays within 1 dB of its final level. The wake testbench applies a −30 dBm tone through the board's 47 pF input coupling capacitor. The table below gives the wake-up times that `signoff run signoff/almond_line.toml` measured on the extracted core.

| Input coupling | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 | Run |
|---|---|---|---|---|---|---|
| 47 pF | 176 ns | 209 ns | 146 ns | 168 ns | 173 ns | `signoff run signoff/almond_line.toml` |
| 220 pF | 656 ns | 767 ns | 554 ns | 566 ns | 698 ns | `make wake-coupling` |

Note that the wake-up grows with the input coupling capacitor that you place on the board. ss_m40 is the slowest corner, because its VGB is the highest (0.86 V against 0.75 to 0.81 V elsewhere, `make replica`), so IG must put the most charge on the capacitor. There the wake-up grows by about 3.2 ns for each pF, and the largest input coupling capacitor that meets 500 ns is 134 pF (141 pF takes 512 ns). These figures are from `make wake-coupling` on the extracted core, which runs the wake testbench with the board's capacitor set by `--at cblock_in=C` and then searches ss_m40 in six bisection steps (Corners and crossings, section Wake-up and the input coupling capacitor). To keep the wake-up within 500 ns at every corner, use an input coupling capacitor of at most 134 pF. With 220 pF every corner misses 500 ns.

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

The table gives every row of the specification at the five corners, from `signoff run signoff/almond_line.toml` on the circuit of commit 7b1be6e, followed by `make datasheet-table`, which generates the table from that run. Every row was met (21 of 21). Each gate tap carries the gate estimate of the layout's resistance table (Layout, below) at the run's resistance corner and temperature, and in series with it the channel's input resistance, 1.2 Ω, which the kit's card leaves out (the card's rgatemod = 2 figure at ss_85, referred to the gate node). The worst margin is the distance from the worst figure to the nearer bound of its limit, and is positive when the row is met. The mismatch row (trim_mismatch) runs 20 fixed-seed samples at tt_27, and its cell gives their range. Stretch rows are printed and gate nothing. The two model rows (model_s21 and the stretch row p1db) come from the Verilog-A model, and every other row from the extracted core. Note that signoff's own table labels these figures "on the schematic", because bias_ref and trim_dac are simulated as their schematics, while da_core is its extraction.

| Row | Limit | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 | Worst margin |
|---|---|---|---|---|---|---|---|
| s21_min | at least 5.5 dB | 6.49 | 6.22 | 6.28 | 6.50 | 6.15 | 0.650 dB (ff_m40) |
| s21_ripple | at most 2 dB | 0.388 | 1.42 | 1.12 | 1.75 | 1.58 | 0.252 dB (ss_85) |
| s11_max | at most −7 dB | −11.9 | −10.9 | −10.6 | −10.4 | −10.1 | 3.11 dB (ff_m40) |
| s22_max | at most −7 dB | −12.6 | −11.9 | −10.8 | −11.4 | −10.3 | 3.27 dB (ff_m40) |
| nf_2g | at most 7.5 dB | 5.26 | 4.34 | 5.89 | 5.67 | 4.47 | 1.61 dB (ff_85) |
| k_min | at least 1 | 19.4 | 22.7 | 15.5 | 21.3 | 15.7 | 14.5 (ff_85) |
| delta_max | at most 1 | 0.110 | 0.114 | 0.0995 | 0.123 | 0.103 | 0.877 (ss_85) |
| trim | 6.25 to 7.75 dB | 6.83 | 6.86 | 7.07 | 7.21 | 7.20 | 0.543 dB (ss_85) |
| trim_mismatch | 6.25 to 7.75 dB | 6.70 to 7.31 (20 samples) |  |  |  |  | 0.442 dB (tt_27 sample 13) |
| wake | at most 500 ns | 176 | 209 | 146 | 168 | 173 | 291 ns (ss_m40) |
| gain_tt | at least 5.5 dB | 6.84 |  |  |  |  | 1.34 dB (tt_27) |
| gain | at least 5.5 dB | 6.84 | 6.90 | 7.07 | 7.22 | 7.20 | 1.34 dB (tt_27) |
| power | at most 50 mW | 12.1 |  |  |  |  | 37.9 mW (tt_27) |
| startup | at least 10 uA | 668 | 545 | 770 | 706 | 589 | 535 uA (ss_m40) |
| model_s21 | at most 0.5 dB | 0.0400 | 0.0573 | 0.0322 | 0.0605 | 0.0334 | 0.440 dB (ss_85) |
| p1db (stretch) | at least −12 dBm | −1.23 | −3.81 | 1.23 | −2.20 | −0.311 | 8.19 dBm (ss_m40) |
| pd_current (stretch) | at most 5 uA |  |  | 0.314 |  |  | 4.69 uA (ff_85) |
| vdg_max | at most 1.95 V | 1.80 | 1.70 | 1.90 | 1.69 | 1.90 | 0.0500 V (ff_m40) |
| rf_out_peak | at most 50 mV | 9.17 | 9.45 | 9.02 | 7.58 | 19.2 | 30.8 mV (ff_m40) |
| ground_k_min | at least 1 | 17.5 | 20.9 | 13.9 | 19.6 | 14.5 | 12.9 (ff_85) |
| ground_delta_max | at most 1 | 0.391 | 0.409 | 0.371 | 0.413 | 0.368 | 0.587 (ss_85) |
| ground_s21_min | at least 5.5 dB | 6.50 | 6.18 | 6.26 | 6.44 | 6.13 | 0.632 dB (ff_m40) |
| ground_s21_ripple | at most 2 dB | 0.369 | 1.44 | 1.21 | 1.78 | 1.69 | 0.215 dB (ss_85) |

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
| ground_k_min, ground_delta_max, ground_s21_min, ground_s21_ripple | the same figures with 0.5 nH between the macro's VSS and the board, and the load and output pad on the macro's VSS (see Ground return) |
| vdg_max, rf_out_peak | cascode drain-to-gate voltage, and RF_OUT above VDD, during PD entry |

The drain line's cutoff over the gate line's, from the drawn core's node capacitances at each corner's trimmed code and the spirals' inductance (core_lines bench of `signoff run signoff/da_core.toml`), is 0.711 at tt_27, 0.689 at ss_m40, 0.740 at ff_85, 0.683 at ss_85 and 0.744 at ff_m40. Every gate-line and drain-line pad is cap_mim_m3_1 and every termination res_high_po, which the row line_padding of the same run checks on the extraction. The drain pad's 318 fF is most of a drain node's 522 fF, while the gate pad's 31 fF is a small part of a gate node's 347 fF (core_lines at tt_27), so the MIM corner moves the drain line's cutoff more than the gate line's. The stagger then misses the architecture's 0.7 ± 3 % at ff_85 and ff_m40, and the worst ripple, 1.75 dB at ss_85, misses its 1.7 dB budget while it meets the specification's 2 dB. One code below the trim, the in-band minimum is 5.54 to 5.75 dB at three corners, under the 5.8 dB that the architecture budgets. All three budgets stand on signoff/pending.

## Ground return

The macro's VSS reaches the board's ground through the package, and at RF the macro is a three-terminal network, so that inductance appears in every path that returns to the board. Keep the load of RF_OUT (the mixer) and the RF_OUT pad on the macro's own VSS, as an on-chip mixer is. Then only the input loop (port 1, the gate line and the bias blocks' supply capacitance) returns through the package, and K stays above 13 at every inductance up to 1 nH. At 1 nH the ripple reaches 2.14 dB at ss_85, so keep the package's ground inductance at 0.5 nH or less, where the ground rows are signed off. Read the trim's S21 across the load, not against the board's ground, because the board's ground moves with the input current and the code read against it falls by one or two steps at 0.5 nH. With the load on the board, the whole output current returns through the package and closes a loop through the cells' gate-to-source voltage, and K falls below 1 above 0.37 nH. Every decap, the drain line's DC block and the cells' sources must return to the one VSS net, because moving any of them to a separate return made every case worse.

The table gives the worst of the five corners at each inductance, each at its own trimmed code, from one run of `make ground-record` on the circuit of commit 7b1be6e (extracted core, bias blocks as schematics).

| Ground inductance | Load on | Codes | Lowest K (at GHz) | Highest \|Δ\| | Lowest S21 in band (dB) | Highest ripple (dB) |
|---|---|---|---|---|---|---|
| 0.1 nH | macro's VSS | 8 to 10 | 15.1 (5.3) | 0.12 | 6.15 | 1.74 |
| 0.25 nH | macro's VSS | 8 to 10 | 14.5 (5.5) | 0.19 | 6.14 | 1.74 |
| 0.5 nH | macro's VSS | 8 to 10 | 13.9 (5.6) | 0.41 | 6.13 | 1.78 |
| 1 nH | macro's VSS | 8 to 10 | 14.9 (5.3) | 0.48 | 5.83 | 2.14, over the 2 dB row (ss_85) |
| 0.1 nH | board | 8 to 10 | 1.96 (9.6) | 0.14 | 6.11 | 1.65 |
| 0.25 nH | board | 9 to 11 | 1.26 (8.6) | 0.31 | 6.66 | 1.75 |
| 0.37 nH | board | | 1.01 | | | |
| 0.5 nH | board | 10 to 12 | 0.41 (5.2), below 1 at every corner | 0.78 | 6.75 | 2.12 |
| 1 nH | board | 14 to 15 | −0.23 (4.7), oscillates | 26.9 | 6.63 | 3.93 |

The largest ground inductance that keeps K above 1 at every corner with the load on the board is 0.37 nH (five bisection steps, 0.378 nH does not). The signed-off ground rows hold 0.5 nH with the load on the macro's VSS.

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

The −30 dBm input is 18 dB below the specification's least input P1dB (−12 dBm) and 24.5 dB below the transistors' lowest (−5.5 dBm at ss_m40, `make linearity` on commit 7b1be6e, extracted core), so the part is measured in small signal.

1. Apply VDD with PD low and TRIM[3:0] at 0, and wait 1 µs for the bias to settle.
2. Step TRIM[3:0] from code 0 to 15 (TRIM3 is the MSB). After each step, wait 1 µs and measure S21 at 2 GHz.
3. Reject the part if S21 moves by less than 2 dB over the 16 codes, because the amplifier was then off.
4. Keep the code whose S21 is nearest 7.0 dB. If two codes are equally near, keep the lower one.
5. Reject the part if S21 at the kept code lies outside 6.25 to 7.75 dB.
6. Reject the part if the kept code is 0 or 15, even inside the window. Its best code may lie outside the range, so its S21 at 27 °C need not be within half a step of 7 dB, and the drift at a held code (below) can then take it out of the window.
7. Record the kept code with the part, and drive TRIM[3:0] with it at every temperature.

The five corners keep codes 8, 9, 8, 10 and 8 (tt_27, ss_m40, ff_85, ss_85, ff_m40), and the 20 mismatch samples at tt_27 keep code 7 (1 sample), 8 (15 samples) or 9 (4 samples), all from `make trim` on the extracted core. The records of `make mismatch` give codes 6 to 8 over 20 samples at ff_m40 and 9 to 10 at ss_85. No corner or sample keeps code 0 or 15, so the range has at least five codes to spare at each end. The crossing of fast transistors with high passives at 85 °C and 1.7 V trims at code 13, one code from the end of the usable range (Corners and crossings, section Crossings).

## Drift at a fixed code

A part keeps the code that it was trimmed to at 27 °C, while the signed-off trim rows trim each corner at its own temperature. `make drift` trims three parts at 27 °C and 1.8 V and holds each code from −40 to 85 °C (extracted core, Corners and crossings, section Fixed-code drift over temperature).

| Transistors and passives | Code | −40 °C | 0 °C | 27 °C | 55 °C | 85 °C |
|---|---|---|---|---|---|---|
| tt, typical | 8 | 6.77 dB | 6.84 dB | 6.83 dB | 6.77 dB | 6.66 dB |
| ss, high | 9 | 7.01 dB | 6.98 dB | 6.94 dB | 6.89 dB | 6.80 dB |
| ff, low | 8 | 7.06 dB | 7.16 dB | 7.14 dB | 7.06 dB | 6.93 dB |

At a held code and 1.8 V, S21 at 2 GHz moves by at most 0.21 dB from its 27 °C value between −40 and 85 °C, and every part stays within 6.66 to 7.16 dB. The fast part with low passives moves most, by 0.21 dB to 6.93 dB at 85 °C. `make drift` runs 1.8 V alone and reads S21 at 2 GHz. A held part with fast transistors, low passives and mismatch can fall below the specification's 5.5 dB in-band minimum at 1.7 V and −40 °C (design review, R17).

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
| cgs, r_gate, cgd, cds, tau_cell | admittances of the biased, extracted core at 2 GHz, less the pads and wiring (the top level's gate estimate and the channel's input resistance are not in r_gate) |
| lambda_0, lambda_1 | drain sweeps of the first cell at four gate levels, on the core alone with its other nodes held at the fixture's operating point, held to its gds from the admittances at 100 MHz |
| i_spec, v_th, v_slope, i_max | the first cell's DC transfer over VGB ± 0.45 V on the core alone, held to its current and gm at the bias |
| cpad_g, cpad_d | a lone copy of each line's MIM pad in the same run |
| cwire_* | the extracted core's wiring to VSS and the top level's estimated route loads |
| rg, cvgb, g_bias, rd, cblock | fits to the admittances at the two line ends, up to 4 GHz |
| vgb_0 to vgb_15, i_bias | operating points of the whole amplifier at each code |
| tau_bias | the time that VGB takes to settle within 1 % after PD is released |

The bench writes the parameters as model_card.txt in its run folder (build/signoff/almond_line/spec/model/CORNER after `signoff run`, or build/signoff/almond_line.sim.model/spec/model/CORNER after `make model-check CORNER=...`). A card is valid at its own corner, because the model has no temperature or process terms.

The model is compared with the transistors on S21 at 2 GHz, at the same corner and code. The table is from `signoff run signoff/almond_line.toml` (the model, against the extracted core).

| | tt_27 | ss_m40 | ff_85 | ss_85 | ff_m40 |
|---|---|---|---|---|---|
| Trimmed code | 8 | 9 | 8 | 10 | 8 |
| S21 error at 2 GHz, limit 0.5 dB | 0.040 dB | 0.057 dB | 0.032 dB | 0.061 dB | 0.033 dB |
| Input P1dB at 2 GHz, model | −1.2 dBm | −3.8 dBm | 1.2 dBm | −2.2 dBm | −0.3 dBm |

The specification takes P1dB on the model, because a tone sweep through the transistors is too long for every run. `make linearity` runs that sweep once at each corner outside CI (a 2 GHz tone stepped from −30 to +6 dBm through the trimmed amplifier, extracted core) and gives −3.0, −5.5, −0.5, −3.6 and −2.2 dBm at tt_27, ss_m40, ff_85, ss_85 and ff_m40. The model's P1dB is 1.4 to 1.9 dB higher than the transistors' at every corner, so subtract about 2 dB from the model's figure when you budget linearity. Both stay at least 6.5 dB above the specification's −12 dBm.

Note the model's limits. Its VGB rises smoothly to its final value. The transistors' VGB does the same on the board, where it peaks at most 2.0 mV above its final value (the wake testbench at each corner, extracted core), but in the model bench's own settling run, whose RF_IN is open, it overshoots by several hundred mV before it settles. The model's settling time is fitted to that run. The model has no noise and no temperature terms, and its drain's pull is fitted only down to 1 V below VDD.

## Plots

`make plots` runs `signoff sim benches/datasheet.toml sparams noise noise_band trim wake model --corner tt_27,ss_m40,ff_85,ss_85,ff_m40 -j 2 --samples 0` into build/plots/runs and draws every plot below from those runs. All of them are on the extracted core, at each corner's own trimmed code, and the last also shows the model. The whole target took 3 minutes on 8 cores.

![S21 from 0.1 to 10 GHz](plots/sparams_s21.png)

S21 stays between 6.15 dB (ff_m40) and 8.25 dB (ss_85) over the band. Below the band it rises, to 9.5 to 10.3 dB at 0.1 GHz, so your mixer sees more gain there than in the band.

![S11 from 0.1 to 10 GHz](plots/sparams_s11.png)

S11 stays at or below −10.1 dB in the band, and rises to −3.4 to −3.8 dB at 0.1 GHz, below the band.

![S22 from 0.1 to 10 GHz](plots/sparams_s22.png)

S22 stays at or below −10.3 dB in the band, and rises steeply above 8 GHz, near the drain line's cutoff.

![Noise figure from 0.5 to 3.5 GHz](plots/noise_figure.png)

The noise figure is 3.7 to 6.7 dB over the band, highest at ff_85 near the low band edge. It comes from a swept copy of the noise testbench (benches/noise_band.spice) with the same noiseless source and load and the source's noise added at 290 K. At 2 GHz the sweep gives the noise testbench's own figure at every corner to within 0.0001 dB (the rings), which `make plots` checks and prints. The specification's limit of 7.5 dB applies at 2 GHz.

![Wake-up envelope](plots/wake_envelope.png)

The plot gives the amplitude of the 2 GHz output tone, fitted over each period, against the time after PD is released. The dot on each curve marks its wake-up time, which matches the wake row at every corner, well inside the 500 ns limit.

![S21 at 2 GHz against the trim code](plots/trim_codes.png)

S21 at 2 GHz rises with every code at every corner, by 0.33 to 0.67 dB a step, and each corner keeps the code nearest 7 dB (rings). The five corners keep codes 8 to 10, which leaves codes to spare at both ends of the range.

![S21 of the model against the transistors](plots/model_s21.png)

The model (dashed) follows the transistors (solid) at each corner's kept code to within −0.03 to +0.14 dB from 0.5 to 3.5 GHz, and within 0.16 dB at 0.1 GHz. Above the band it departs from them, by 0.25 to 0.36 dB short at 5 GHz and by −1.4 to +1.4 dB at 8 GHz, near the drain line's cutoff, so use the model in the band and below it.

## Layout

![da_core layout](plots/da_core_layout.png)

The drawn core (da_core) holds the four cells, the replica and the cascode stack, the MIM line pads, the terminations, the VGB and VCAS decoupling and the drain DC block in 247 × 361 µm (89,235 µm², of which 33,443 µm² is MIM), and passes DRC and LVS in `signoff run signoff/da_core.toml`. `make layout` draws it from layout/da_core.tcl and prints the resistance table below, and `make layout-plot` draws this picture. The line inductors, bias_ref, trim_dac and the pads lie outside the core. bias_ref and trim_dac are simulated as their schematics and have no layout in this repository.

Each cell sits in a channel of its own row, with its gate end at the west edge beside its G pin and its drain routed east on metal3, metal4 and metal5 to its pad and its D pin on metal5. The capacitors fill the band above each channel. Each device of a cell has 80 fingers of 2 µm, contacted at both ends through merged poly bars that carry two rows of contacts, with a two-finger dummy at each end in the same row. The fingers' sources and drains leave on metal2 bars that rise to metal3 through via2 arrays along their whole length. The replica sits in a row of its own under cell 4, in the cells' fingers and orientation, beside a 20-finger dummy, and the cascode stack and the replica's two resistors sit beside its east end at the VCAS column. VSS runs on two spines of metal3 and metal4 at the west and east edges, joined by a metal2 and metal3 rail over every cell. All 14 VSS labels are pins of the one VSS port: the four corners, both ends of every rail, the end of the replica's source strip and the south edge under the stack. Each drain pad is a 12.42 µm MIM square in the band above its cell, east of the VCAS decap, joined to the drain route by a metal4 strap. Every bottom plate keeps 1.2 µm clear of other metal3, as the kit's MIM rules require, and joins the rail under its row through a metal3 bridge as wide as the plate.

### Resistance

The extraction holds capacitance only, and the kit's MOS model has no gate resistance, so the resistance of the drawn core is designed out and estimated by hand. `make layout` prints the table below from the geometry that layout/da_core.tcl draws, at the kit's nominal values and at its high-resistance corner. Both sets of sheet, contact and via resistances are read from the extract section of the kit's Magic technology file (its default style and the (hrhc) variant), and the current limits are the kit's tech LEF figures at 90 °C. Current density is given at 5.4 mA a cell, twice the code-15 current at the hot corner, for the peaks of a compressed tone. The replica's rows carry a quarter of that and the stack's about a sixteenth.

| Route | Layer | Width (um) | Length (um) | Cuts | Nominal (ohm) | High (ohm) | Current (mA) | Density (mA/um, mA a cut) | Limit | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| cell gate poly, 80 fingers contacted at both ends | poly | 0.15 | 2.0 | - | 0.669 | 0.775 | 0.00 | 0.00 | - | one finger, R/12 a finger, 80 in parallel |
| cell gate necks | poly | 0.15 | 0.1 | - | 0.161 | 0.186 | 0.00 | 0.00 | - | from the diffusion to the merged bar, 160 in parallel |
| cell gate bar to the first contact row | poly | 0.48 | 0.2 | - | 0.122 | 0.142 | 0.00 | 0.00 | - | one finger's share of the bar, 160 in parallel |
| cell gate poly contacts | licon | - | - | 448 | 0.386 | 0.619 | 0.00 | 0.000 | - | two rows of 112 on each bar, the second behind 0.34 um of bar |
| cell gate mcon | mcon | - | - | 424 | 0.022 | 0.054 | 0.00 | 0.000 | 0.36 | two rows on each bar |
| cell gate straps to the buses | via1 | - | - | 476 | 0.009 | 0.032 | 0.00 | 0.000 | 0.29 |  |
| cell gate bus, C to the fingers | metal2 | 4.00 | 2.7 | - | 0.085 | 0.098 | 0.00 | 0.00 | 2.8 | north and south |
| cell gate buses along the fingers | metal1+metal2 | 6.88 | 37.9 | - | 0.230 | 0.266 | 0.00 | 0.00 | 2.8 | straps and buses, north and south, fed from the west end |
| gate route from the pin | metal1+metal2 | 7.60 | 14.7 | - | 0.242 | 0.280 | 0.00 | 0.00 | 2.8 |  |
| gate route via1 strip | via1 | - | - | 484 | 0.009 | 0.031 | 0.00 | 0.000 | 0.29 |  |
| line pad CG strap | metal4 | 2.21 | 6.9 | - | 0.146 | 0.174 | 0.00 | 0.00 | 6.8 |  |
| line pad CG via2 | via2 | - | - | 28 | 0.122 | 0.286 | 0.00 | 0.000 | 0.48 |  |
| line pad CG via3 | via3 | - | - | 24 | 0.142 | 0.333 | 0.00 | 0.000 | 0.48 |  |
| drain pad CD strap | metal4 | 12.68 | 11.0 | - | 0.041 | 0.049 | 0.00 | 0.00 | 6.8 |  |
| cg plate and bridge to the rail | metal3 | 5.63 | 2.8 | - | 0.023 | 0.028 | 0.00 | 0.00 | 6.8 | 1 in parallel |
| cd plate and bridge to the rail | metal3 | 14.28 | 5.7 | - | 0.019 | 0.022 | 0.00 | 0.00 | 6.8 | 1 in parallel |
| cb plate and bridge to the rail | metal3 | 63.96 | 22.2 | - | 0.008 | 0.010 | 0.00 | 0.00 | 6.8 | 2 in parallel |
| ct plate and bridge to the rail | metal3 | 63.66 | 22.1 | - | 0.003 | 0.004 | 0.00 | 0.00 | 6.8 | 5 in parallel |
| cc plate and bridge to the rail | metal3 | 40.46 | 14.4 | - | 0.017 | 0.020 | 0.00 | 0.00 | 6.8 | 1 in parallel |
| cell source and drain stripes | via1 | - | - | 2 | 2.250 | 7.500 | 0.14 | 0.068 | 0.29 | each stripe |
| cell source and drain bars | metal2 | 0.80 | 0.5 | - | 0.075 | 0.087 | 0.14 | 0.17 | 2.8 | one stripe between via2 cuts |
| cell bars to metal3 | via2 | - | - | 192 | 0.018 | 0.042 | 5.40 | 0.028 | 0.48 | each bar |
| cell VSS bar to the west spine | metal3 | 3.40 | 22.1 | - | 0.306 | 0.364 | 5.40 | 1.59 | 6.8 | a third of the device, then the exit |
| cell middle node, bottom device to cascode | metal3 | 0.95 | 44.0 | - | 1.033 | 1.224 | 5.40 | 5.68 | 6.8 | with the metal2 bars, a third of each device, full height across the gap |
| cell drain bar | metal3+metal4+metal5 | 10.20 | 12.8 | - | 0.049 | 0.059 | 5.40 | 0.71 | 10.17 | a third of the device |
| cell drain bar at the strap | metal3+metal5 | 6.80 | 11.7 | - | 0.062 | 0.075 | 5.40 | 0.98 | 10.17 | metal4 left out, the whole gap at the full current |
| cell drain bar via3 | via3 | - | - | 468 | 0.007 | 0.017 | 5.40 | 0.012 | 0.48 |  |
| cell drain bar via4 | via4 | - | - | 38 | 0.010 | 0.023 | 5.40 | 0.142 | 2.49 |  |
| drain route to the VCAS column | metal3+metal4+metal5 | 10.20 | 42.3 | - | 0.162 | 0.196 | 5.40 | 0.71 | 10.17 |  |
| drain route at the VCAS column | metal2+metal3+metal5 | 10.20 | 20.8 | - | 0.096 | 0.116 | 5.40 | 0.86 | 10.17 |  |
| drain route past the VCAS column | metal3+metal4+metal5 | 16.20 | 71.3 | - | 0.166 | 0.202 | 5.40 | 0.43 | 10.17 |  |
| drain route via3 | via3 | - | - | 840 | 0.004 | 0.010 | 5.40 | 0.006 | 0.48 | the smaller array |
| drain route via4 | via4 | - | - | 52 | 0.007 | 0.017 | 5.40 | 0.104 | 2.49 | the smaller array |
| drain route over the east spine | metal5 | 6.40 | 8.4 | - | 0.038 | 0.047 | 5.40 | 0.84 | 10.17 |  |
| VSS spine, cell bar to its rail's pin | metal3+metal4 | 16.00 | 6.1 | - | 0.018 | 0.021 | 5.40 | 0.34 | 6.8 |  |
| VSS spine, cell bar to the rail pin below | metal3+metal4 | 16.00 | 69.4 | - | 0.204 | 0.243 | 5.40 | 0.34 | 6.8 |  |
| VSS spine, cell 4's bar to the replica's pin | metal3+metal4 | 16.00 | 11.1 | - | 0.033 | 0.039 | 5.40 | 0.34 | 6.8 |  |
| VSS spine between rows | metal3+metal4 | 16.00 | 75.5 | - | 0.222 | 0.264 | 21.60 | 1.35 | 6.8 | as if one pin took every cell |
| VSS spine via3 | via3 | - | - | 16200 | 0.000 | 0.000 | 21.60 | 0.001 | 0.48 |  |
| VSS rail over a cell | metal2+metal3 | 4.00 | 231.3 | - | 3.950 | 4.672 | 0.00 | 0.00 | 2.8 | joins the spines |
| VSS rail via2 | via2 | - | - | 1851 | 0.002 | 0.004 | 0.00 | 0.000 | 0.48 |  |
| cell taps to the rail | via1 | - | - | 285 | 0.016 | 0.053 | 0.00 | 0.000 | 0.29 |  |
| GT route to RG | metal1+metal2 | 6.00 | 18.7 | - | 0.389 | 0.452 | 0.00 | 0.00 | 2.8 | weighted |
| RG heads at GT | via1 | - | - | 240 | 0.019 | 0.062 | 0.00 | 0.000 | 0.29 | four heads |
| RG heads at VGB | via1 | - | - | 240 | 0.019 | 0.062 | 0.00 | 0.000 | 0.29 | four heads |
| RG to the VGB bus via2 | via2 | - | - | 128 | 0.027 | 0.062 | 0.00 | 0.000 | 0.48 |  |
| RG to the VGB bus via3 | via3 | - | - | 128 | 0.027 | 0.062 | 0.00 | 0.000 | 0.48 |  |
| VGB bus to the far decap | metal3+metal4 | 10.00 | 61.2 | - | 0.288 | 0.343 | 0.00 | 0.00 | 6.8 |  |
| VGB decap straps | metal4 | 10.00 | 27.2 | - | 0.128 | 0.152 | 0.00 | 0.00 | 6.8 |  |
| DT route from RD | metal1+metal2 | 3.60 | 15.3 | - | 0.532 | 0.617 | 0.00 | 0.00 | 2.8 | weighted |
| RD heads at DT | via1 | - | - | 240 | 0.019 | 0.062 | 0.00 | 0.000 | 0.29 | four heads |
| RD heads at the DC block | via1 | - | - | 240 | 0.019 | 0.062 | 0.00 | 0.000 | 0.29 | four heads |
| RD to the DC block bus via2 | via2 | - | - | 128 | 0.027 | 0.062 | 0.00 | 0.000 | 0.48 |  |
| RD to the DC block bus via3 | via3 | - | - | 128 | 0.027 | 0.062 | 0.00 | 0.000 | 0.48 |  |
| DC block bus | metal3+metal4 | 16.00 | 157.6 | - | 0.463 | 0.551 | 0.00 | 0.00 | 6.8 | all five, then three of five, weighted |
| DC block straps between rows | metal4 | 10.00 | 15.0 | - | 0.018 | 0.021 | 0.00 | 0.00 | 6.8 | two of five in each column, then one, weighted |
| VCAS column joint via2 | via2 | - | - | 72 | 0.047 | 0.111 | 0.00 | 0.000 | 0.48 |  |
| VCAS column joint via3 | via3 | - | - | 72 | 0.047 | 0.111 | 0.00 | 0.000 | 0.48 |  |
| VCAS damping resistor heads | via1 | - | - | 90 | 0.050 | 0.167 | 0.00 | 0.000 | 0.29 | two heads |
| VCAS damping resistor heads at the decap | via1 | - | - | 90 | 0.050 | 0.167 | 0.00 | 0.000 | 0.29 | two heads |
| VCAS decap joint via2 | via2 | - | - | 36 | 0.095 | 0.222 | 0.00 | 0.000 | 0.48 |  |
| VCAS decap joint via3 | via3 | - | - | 36 | 0.095 | 0.222 | 0.00 | 0.000 | 0.48 |  |
| VCAS pin to the column | metal2 | 18.00 | 2.4 | - | 0.017 | 0.019 | 0.00 | 0.00 | 2.8 |  |
| VCAS pin via2 | via2 | - | - | 132 | 0.026 | 0.061 | 0.00 | 0.000 | 0.48 |  |
| VCAS column to cell 1, metal4 alone | metal4 | 20.00 | 34.0 | - | 0.080 | 0.095 | 0.00 | 0.00 | 6.8 |  |
| VCAS column to cell 1, with metal3 | metal3+metal4 | 40.00 | 237.9 | - | 0.280 | 0.333 | 0.00 | 0.00 | 6.8 |  |
| VCAS branch to the cascode gate of cell 1 | metal3+metal4 | 9.00 | 43.0 | - | 0.225 | 0.268 | 0.00 | 0.00 | 6.8 | metal2 under it left out |
| VCAS branch via2 onto the gate bus of cell 1 | via2 | - | - | 96 | 0.036 | 0.083 | 0.00 | 0.000 | 0.48 |  |
| VCAS pin to the column | metal2 | 18.00 | 2.4 | - | 0.017 | 0.019 | 0.00 | 0.00 | 2.8 |  |
| VCAS pin via2 | via2 | - | - | 132 | 0.026 | 0.061 | 0.00 | 0.000 | 0.48 |  |
| VCAS column to the replica, with metal3 | metal3+metal4 | 40.00 | 36.5 | - | 0.043 | 0.051 | 0.00 | 0.00 | 6.8 |  |
| VCAS branch to the cascode gate of the replica | metal3+metal4 | 6.90 | 43.0 | - | 0.293 | 0.349 | 0.00 | 0.00 | 6.8 | metal2 under it left out |
| VCAS branch via2 onto the gate bus of the replica | via2 | - | - | 96 | 0.036 | 0.083 | 0.00 | 0.000 | 0.48 |  |
| IG pin | metal2 | 4.00 | 2.4 | - | 0.075 | 0.087 | 1.35 | 0.34 | 2.8 |  |
| IG pin via2 | via2 | - | - | 117 | 0.029 | 0.068 | 1.35 | 0.012 | 0.48 |  |
| IG riser | metal3+metal4 | 8.00 | 32.2 | - | 0.189 | 0.225 | 1.35 | 0.17 | 6.8 |  |
| IG riser at the VCAS feed | metal3 | 4.00 | 2.0 | - | 0.024 | 0.028 | 1.35 | 0.34 | 6.8 | metal3 alone |
| replica drain bar and exit | metal3 | 3.40 | 8.5 | - | 0.117 | 0.139 | 1.35 | 0.40 | 6.8 | a third of the device, then the exit |
| replica bars to metal3 | via2 | - | - | 48 | 0.071 | 0.167 | 1.35 | 0.028 | 0.48 | each bar |
| replica middle node | metal3 | 0.95 | 15.2 | - | 0.312 | 0.370 | 1.35 | 1.42 | 6.8 | with the metal2 bars, a third of each device, full height across the gap |
| replica VSS bar | metal3 | 4.00 | 7.8 | - | 0.092 | 0.109 | 1.35 | 0.34 | 6.8 | a third of the device, then the exit |
| replica VSS strip | metal3 | 7.80 | 62.3 | - | 0.375 | 0.447 | 1.35 | 0.17 | 6.8 |  |
| replica gate via2 at the VGB bus | via2 | - | - | 108 | 0.032 | 0.074 | 0.00 | 0.000 | 0.48 |  |
| replica gate drop | metal2 | 4.00 | 7.6 | - | 0.239 | 0.277 | 0.00 | 0.00 | 2.8 |  |
| XRR heads | via1 | - | - | 48 | 0.094 | 0.312 | 0.00 | 0.000 | 0.29 | each head |
| XRR to the IG riser via2 | via2 | - | - | 36 | 0.095 | 0.222 | 0.00 | 0.000 | 0.48 |  |
| XRR to the IG riser | metal2 | 2.00 | 2.4 | - | 0.152 | 0.176 | 0.00 | 0.00 | 2.8 |  |
| XRR heads at VGB | via1 | - | - | 48 | 0.094 | 0.312 | 0.00 | 0.000 | 0.29 | each head |
| XRR to the VGB bus via2 | via2 | - | - | 66 | 0.052 | 0.121 | 0.00 | 0.000 | 0.48 |  |
| XRR to the VGB bus | metal2 | 5.80 | 6.8 | - | 0.147 | 0.171 | 0.00 | 0.00 | 2.8 |  |
| IC pin | metal1 | 2.00 | 1.0 | - | 0.062 | 0.072 | 0.34 | 0.17 | 2.8 |  |
| IC strap to XSA's drain | metal1 | 2.89 | 3.3 | - | 0.144 | 0.167 | 0.34 | 0.12 | 2.8 |  |
| IC strap into XSA's drain stripe | metal1 | 0.23 | 0.4 | - | 0.196 | 0.227 | 0.34 | 1.47 | 2.8 |  |
| stack middle node | metal1 | 2.00 | 2.0 | - | 0.128 | 0.149 | 0.34 | 0.17 | 2.8 |  |
| XSB source strap | metal1 | 2.00 | 1.1 | - | 0.071 | 0.082 | 0.34 | 0.17 | 2.8 |  |
| XSB source via1 | via1 | - | - | 48 | 0.094 | 0.312 | 0.34 | 0.007 | 0.29 |  |
| XSB source via2 | via2 | - | - | 30 | 0.114 | 0.267 | 0.34 | 0.011 | 0.48 |  |
| XSB source drop to the rail | metal3 | 2.50 | 5.6 | - | 0.104 | 0.124 | 0.34 | 0.14 | 6.8 |  |
| IC strap to XSR | metal1 | 2.89 | 3.5 | - | 0.151 | 0.175 | 0.00 | 0.00 | 2.8 |  |
| XSR heads | via1 | - | - | 48 | 0.094 | 0.312 | 0.00 | 0.000 | 0.29 |  |
| XSR to the VCAS column | metal2 | 2.00 | 2.4 | - | 0.152 | 0.176 | 0.00 | 0.00 | 2.8 |  |
| XSR to the VCAS column via2 | via2 | - | - | 28 | 0.122 | 0.286 | 0.00 | 0.000 | 0.48 |  |

`make layout` checks the table against the architecture's budgets at both corners and stops on a miss. This run printed:

- gate: 1.94 ohm nominal, 2.48 ohm high a cell, at most 3 ohm, met
- current: highest density 84 % of its limit (cell middle node, bottom device to cascode), at most 100 %, met
- joint: CG pad 0.41 ohm nominal, 0.79 ohm high, at most 1 ohm, met
- joint: CD pad 0.04 ohm nominal, 0.05 ohm high, at most 1 ohm, met
- joint: CG plate tie 0.02 ohm nominal, 0.03 ohm high, at most 1 ohm, met
- joint: CD plate tie 0.02 ohm nominal, 0.02 ohm high, at most 1 ohm, met
- joint: VGB decap plate ties 0.01 ohm nominal, 0.01 ohm high, at most 1 ohm, met
- joint: DC block plate ties 0.00 ohm nominal, 0.00 ohm high, at most 1 ohm, met
- joint: VCAS decap plate tie 0.02 ohm nominal, 0.02 ohm high, at most 1 ohm, met
- joint: RG to GT 0.41 ohm nominal, 0.51 ohm high, at most 1 ohm, met
- joint: RG to VGB decap 0.49 ohm nominal, 0.68 ohm high, at most 1 ohm, met
- joint: RD to DT 0.55 ohm nominal, 0.68 ohm high, at most 1 ohm, met
- joint: RD to DC block 0.55 ohm nominal, 0.76 ohm high, at most 1 ohm, met
- joint: VCAS to damping resistors 0.14 ohm nominal, 0.39 ohm high, at most 1 ohm, met
- joint: damping resistors to VCAS decap 0.24 ohm nominal, 0.61 ohm high, at most 1 ohm, met
- joint: VCAS feed to cell 1 0.66 ohm nominal, 0.86 ohm high, at most 1 ohm, met
- joint: VCAS feed to the replica 0.41 ohm nominal, 0.56 ohm high, at most 1 ohm, met
- joint: IG pin to the replica 0.43 ohm nominal, 0.55 ohm high, at most 1 ohm, met
- joint: replica sources to the west spine 0.47 ohm nominal, 0.56 ohm high, at most 1 ohm, met
- joint: VGB bus to the replica gate 0.27 ohm nominal, 0.35 ohm high, at most 1 ohm, met
- joint: XRR to IG 0.34 ohm nominal, 0.71 ohm high, at most 1 ohm, met
- joint: XRR to VGB 0.29 ohm nominal, 0.60 ohm high, at most 1 ohm, met
- joint: IC pin to the stack 0.40 ohm nominal, 0.47 ohm high, at most 1 ohm, met
- joint: stack middle node 0.13 ohm nominal, 0.15 ohm high, at most 1 ohm, met
- joint: stack sources to the south rail 0.38 ohm nominal, 0.79 ohm high, at most 1 ohm, met
- joint: XSR to IC 0.15 ohm nominal, 0.17 ohm high, at most 1 ohm, met
- joint: XSR to the VCAS column 0.37 ohm nominal, 0.77 ohm high, at most 1 ohm, met

What the netlist carries:

- Each cell's gate path (1.94 Ω nominal and 2.48 Ω at the high corner in the table) is the subcircuit gate_estimate of circuit/route_estimate.spice, in series with each gate tap of circuit/almond_line.spice, so every row simulates it. Its resistors are the drawn geometry times the kit's own corner parameters (poly sheet, poly contact, mcon, via1 and metal2 sheet) with their temperature coefficients, so each run gets its own value: 1.91 Ω at tt_27, 2.15 Ω at ss_m40, 1.60 Ω at ff_85, 2.57 Ω at ss_85 and 1.33 Ω at ff_m40 (`make estimates`). The kit's ngspice corner values for contacts and vias are lower than those of its Magic technology file (for example 229 against 252 Ω for a poly contact at the high corner), which is why the table's high figure and the ss_85 estimate differ. Doubling every estimate moves the ripple at ss_85 from 1.75 to 1.87 dB (`make estimates`).
- Each drain reaches its pin through 0.60 Ω (0.76 Ω at the high corner), under the 1 Ω at which a route is carried. The pad sits at the pin end of the route, so only the cell's own drain capacitance lies behind it.
- The middle node of each cell (1.03 Ω, 1.22 Ω at the high corner, from the bottom device's drains to the cascode's sources) is not carried. It lies inside the core between the cell's own devices, where the extracted netlist has no place for a resistor, and it only degenerates the cascode.
- The cascode gates' own poly, contacts and buses (about 2 Ω, as for the bottom device) are not carried either. Each cascode gate is decoupled through its own 50 Ω damping resistor, beside which they are small.
- The VSS rails (3.95 Ω, 4.67 Ω at the high corner, end to end) carry none of the cells' current, because each cell returns through its own bar to the west spine and every rail end is a pin. With every VSS pin on the board's ground, the four sources sit within 0.017 mV of each other at code 15 at every corner (`make estimates`, doc/corners.md). That figure depends on the pins being ideal. The package's own return is not modelled here.
