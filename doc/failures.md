# Design failures

## Trim centred at code 0
The first whole amplifier trimmed to code 0 at tt_27 (6.74 dB, 11.5 dB at code 15) and could not reach 7.75 dB at ff_85, where code 0 still gave 8.52 dB (trim row, signoff run). The IG unit copied the reference PMOS one to one, about 38 µA, so the cells ran near 4 mA at code 0 instead of at code 5. The IG and IC units were scaled to 0.6 of the reference device (24/0.5 and 9.6/0.5). The next run trimmed to codes 5, 11 and 1 at tt_27, ss_m40 and ff_85, with S21 at 2 GHz of 6.97, 7.12 and 6.82 dB.

## Inductive kick at PD entry
RF_OUT rises 59 to 62 mV above VDD when PD is asserted (schematic, signoff run, limit 50 mV). In PD the DAC legs open at once, so IG stops and the replica itself discharges VGB in about 40 ns, faster than the limited pull-down in da_core, and the 100 nH choke drives the cells' current step into RF_OUT. The VGB pull-down was already cut to about 0.12 mA, which took the figure from 166 mV to about 100 mV on a stand-in bias chain. A scratch run with IG fading over about 150 ns gave 20 mV, so the fix is a slow release of VBP or of the IG legs in PD. This row is still open.

## Triode replica with a low VCAS
The plan set VCAS near 1.05 V. With the 160 µm cell at about 4 mA, VGS is about 0.85 V and the top device's body effect is large, so 1.05 V leaves the bottom device in triode. The cascode stack was sized for about 1.2 V at tt_27. That figure was made on the first amplifier; the margins of the present circuit are in doc/corners.md.

## Band tilt at the passive corners
The first whole amplifier's ripple reached 2.15 dB at ss_85 (limit 2 dB), from 9.0 dB at 0.5 GHz down to 6.9 dB at 3.5 GHz, and S21 fell to 5.74 dB at 0.6 GHz at ff_85 (sparams bench, schematic). Below about 1 GHz the lines are short, so the gain is set by the terminations against the 50 Ω ports, while in mid-band it is set by the lines' own impedance. res_high_po and cap_mim_m3_1 move together in the kit's corners, so at the high extreme the terminations rise by up to 16 % (with the body's temperature coefficient at 85 °C) while the padded lines' impedance falls, and the trim at 2 GHz cannot remove the tilt. Three attempts were made with the nodal model of almond_line/network.py, each checked on the sparams bench at the five corners.

1. Terminations and cutoffs centred with 50 Ω lines: the model's best worst-corner ripple was 1.91 dB with S11 held at −12 dB.
2. Higher line impedance (about 60 Ω) with less MIM padding, S11 held at −11 dB: 1.81 dB.
3. 70 to 73 Ω lines, whose gate line is mostly cell and wiring capacitance, with the VGB decap and the drain block chosen as part of the low-band termination and S11 relaxed to −10 dB: 1.70 dB in the model, and 1.68 dB (ss_85) and 1.70 dB (ff_m40) on the extracted core (`signoff run signoff/almond_line.toml`).

Smaller DC blocks on their own (10 pF behind RD and at VGB) made the low band worse, so that candidate was dropped. On the extracted core the ripple is at most 1.70 dB (ff_m40), which holds the 0.3 dB of margin to the locked 2 dB that the architecture's budget set aside for the drawn core, but leaves nothing below the budget itself. The remaining tilt is the termination spread itself, which no combination of the kit's resistors and capacitors removes.

## Extracted core ran faster than the schematic
The first extraction of the re-centred core gave 2.13 dB of ripple at ff_m40, 0.3 dB more than the schematic (sparams bench, extracted). The schematic's ad and as give each 160 µm device 46 µm² of drain, while the drawn fingers share their diffusion and have about half that, so the drain line was lighter and its cutoff higher than designed. The nodal model's cell capacitances and pole were refitted to the extracted core at each corner (gate 244 fF, drain 72 fF, rms error 0.05 to 0.1 dB from 0.3 to 5 GHz), the extracted in-core wiring (about 30 fF on a gate node and 75 fF on a drain node) replaced the 20 fF estimate, and the lines were centred again.

## VCAS damping resistor under the poly minimum
The kit's generator draws a 0.5 µm res_high_po with a 0.34 µm body, which Magic's P+poly.1a rule refuses (0.35 µm). The VCAS damping resistors are 0.51 µm long in the schematic and the layout, which passes DRC and LVS.

## PD fade that did not fade
The first slow release of the DAC in PD used a MOS capacitor with its gate at VSS, so it added no capacitance. The delay was 2 ns and RF_OUT rose 63 to 87 mV above VDD at PD entry (powerdown bench). The gate now sits on the delay node, and the legs open about 160 ns after PD rises. RF_OUT now stays within 19 mV of VDD at every corner (ff_m40 worst, extracted core).

## Trim range used up by the reference resistor
With res_high_po in the constant-gm reference, S21 at code 0 spanned 2.4 to 7.3 dB over the five corners, and 20 mismatch samples at ff_m40 reached 8.20 dB at code 0 with a sigma of 0.45 dB (trim bench). The reference resistor is now res_generic_nd, 0.5 µm wide, whose narrow body follows the FET corner in the kit's model and partly offsets its sheet corner. A 1 µm wide one had only cut the span to 4.6 dB, because its temperature coefficient lifts the cold corners. The PMOS mirror was enlarged to 80/1 µm at four times the current, after a 20/1 µm one doubled the reference's offset, and the replica became a quarter cell. The DAC became two segments (TRIM[2:0] add 1, 2 and 4 units to a base, and TRIM3 adds a second copy and a second base), so its steps no longer shrink with the code. The five corners now trim at codes 5 to 9, and 20 samples at ff_m40 and ss_85 use codes 4 to 6 and 9 to 10 (`make mismatch`). Note that the narrow resistor's help comes from kit modelling, which gives it no mismatch.

## Slow wake with long DAC units
DAC units at L 2 µm put about 25 pF on VBP, which the reference took about 700 ns to pull down, so wake-up took 616 to 842 ns (wake bench). The units are 1 µm long, the reference runs four times the current, and the start-up sense device is longer, because the short one switched the injector off while the loop still carried almost no current.

## Stack at twice the cell's current density
With the larger replica, the IC ratio was left as it was, so the cascode stack ran at twice the cell's current density, VCAS reached 1.45 V and the DAC's margin fell to 64 mV at ss_m40 and code 15 (`make headroom`). An IC unit is now a quarter of an IG unit.

## Trim steps over 0.75 dB with mismatch
With whole-unit bases of 10 and 9, the steps from code 0 to 1 (10 % of current) and from 7 to 8 (11.8 %) reached 0.78 dB in 20 mismatch samples at ff_m40, and 0.77 dB at tt_27 (trim bench, extracted core). At the cells' low current density S21 moves about 0.07 dB for each percent of current. Half units in both bases (10.5 and 8.5 units) keep every step at 10.5 % or less, and the largest step over the samples is now 0.70 dB.

## Model without a current ceiling
The first cell law of the Verilog-A model was the softplus square law alone. Fitted over ±0.25 V around VGB, it held the transfer curve, but the model's 2 GHz tone gain fell only 0.02 dB at +10 dBm, and the output swung to −7.6 V (model bench, tt_27). The cell's current does not keep rising as a square: above VGB + 0.2 V the cascode node falls and the bottom device leaves saturation, so the drain current bends towards a ceiling (8.0 mA at +0.2 V, 13.2 mA at +0.4 V in the fixture's DC sweep). A velocity-saturation term that bends the law to linear could not follow this and fitted with 15 % rms error. The law is now the square law limited by a ceiling, i = i_sq/(1 + i_sq/i_max), fitted over ±0.45 V with 1.7 % rms error.

## Model gain 0.2 dB high at every frequency
The first model gave 6.99 dB at 2 GHz against the transistors' 6.78 dB at tt_27, with the same 0.2 dB offset from 0.1 to 3.5 GHz (`make model-check CORNER=tt_27`). The model took its wiring from the extracted core alone, but the top level adds 10 fF of estimated route to every line node, which lowers the gate line's impedance. The bench now reads those loads from circuit/almond_line.spice as well. The cells' gate loss was also missing: the fixture gives 0.083 mS at 2 GHz on each gate node, about 10 Ω behind the cell's 230 fF, and four such nodes take about 0.1 dB off the gate wave. With both, the model is within 0.04 dB at tt_27.

## Termination fit stuck at the fast corner
The gate-end fit of R into C and G started from the reactance at 1 MHz, where the replica's conductance dominates, and at ff_m40 and at code 15 it stopped 60 to 75 % away from the simulated impedance, so the model bench failed there (model bench). The fit now starts from the median reactance of the sweep at three scales and keeps the best, and it ends within 1 % at every corner.

## Line slips that the trim hides
Slips in the line wiring of the top level were tried as the model's planted fault on the model bench at tt_27. A drain section with the gate line's inductance moved the model's S21 error from 0.11 to 0.16 dB, a gate tap on a stub to 0.50 dB and two swapped drain taps to 0.39 dB, because the trim search restores the transistors' S21 at 2 GHz and the model follows the code that it keeps. None of these fails the model's row with margin, so the planted fault is the drain taps listed from the output end (tests/faults/reversed_drain_taps.patch). The transistors then reach the window only at code 15 at tt_27 (6.68 dB), while the model gives 10.1 dB at that code.

## Negative output conductance at 2 GHz
The first model bench took each cell's output conductance from the real part of the drain admittance at 2 GHz. At ss_m40 and ss_85 that part is negative, because the cascode feeds the drain back through its gate network at GHz, and ngspice refused the model card (gds out of bounds) in the first `signoff run` with the model. The bench now reads gds at 100 MHz (37 to 108 µS over the corners), and the model's S21 error at 2 GHz is 0.03 dB or less at every corner.

## Model compressing 2.3 to 4.6 dB late
With the gate law alone, the model's input P1dB at 2 GHz was 2.3 to 4.6 dB above the transistors' (`make linearity`: for example 2.2 dBm against −0.8 dBm at tt_27). The quasi-static law followed the cell's own DC transfer within 0.1 dB of compression up to 0.35 V of gate swing, so the gap was not in the law. At the peaks of a large tone the cell runs 8 to 14 mA while its drain swings down, and the cascode then loses 12 to 15 % of its current for each volt, against 4 % at the bias (fixture drain sweeps, tt_27). The model now scales the cell's current by an output conductance that grows with the square of its share of the ceiling, fitted to drain sweeps at four gate levels and held to the small-signal gds. Its P1dB was then 1.1 to 1.4 dB above the transistors' at every corner, and is 1.3 to 1.7 dB above them on the redrawn core. The rest is not modelled.

## Bottom plates merged into the VSS metal3
The first redraw of da_core let the MIM bottom plates touch the VSS spines and rails, since every bottom plate is VSS. KLayout's capm.2b_a and Magic's capm.11 refused it at 14 and 1,372 places (`signoff run signoff/da_core.toml --only drc`), because no other metal3 may come within 1.2 µm of a bottom plate, whatever its net. Every capacitor now keeps 1.4 µm of clearance and ties its plate through a via2 array in its contact end to a metal2 strap that drops to the rail under its row.

## Replica on long fingers
With the cells redrawn as 80 fingers of 2 µm, the replica in gate_bias still had 4 fingers of 10 µm. The kit bins nfet_01v8 by finger width, so the replica no longer set the cells' current at a quarter of its own, and the trimmed codes rose from 5 to 9 to 12 to 15 (sparams bench, extracted core). ss_m40 and ss_85 trimmed at code 15, the end of the range. The replica now has 20 fingers of 2 µm, and the codes came back to 7 to 11.

## Band tilted by the redrawn cells
The redrawn core first gave 2.04 dB of ripple at ss_85, over the locked 2 dB, and 1.31 dB at ff_m40, with the minimum at 3.5 GHz at every slow corner (sparams bench, extracted core, lines of 1.868 and 2.548 nH). The tilt moved, but the sum of the two extremes stayed near the 3.38 dB of the signed-off core. Three causes were separated on the bench at ss_85. The gate estimate of 2.47 Ω cost 0.12 dB (1.92 dB with 0.01 Ω). The middle node's metal3, which covered the gate buses, added Miller capacitance to the bottom device and slowed the cascode node. Keeping that metal3 over the fingers alone gave 1.94 dB at ss_85 and 1.38 dB at ff_m40, and the node capacitances fell to 342 fF (gate) and 522 fF (drain) at tt_27. What remained was the band's centre.

1. Lower spirals (0.93 and 0.96 of both) made ss_85 worse (2.30 and 2.18 dB), so the band had moved down, not up.
2. Both spirals raised together by 4 to 8 % gave 1.90 to 1.71 dB at ss_85 and 1.44 to 1.67 dB at ff_m40, and 12 % of both put ff_m40 at 1.72 dB. The gate spiral moves the balance about twice as fast as the drain spiral.
3. The nodal model, refitted to the new core (gate device 271 fF, drain wiring 93 fF, a 2.35 Ω gate resistance and a 9.3 GHz cascode pole), was centred again with `make lines`. Its best design, held to S11 and S22 of −10 dB, still left 1.80 dB in the model (ss_85), so the built lines were chosen on the transistors instead: the gate spiral up 10 % to 2.055 nH and the drain spiral up 6 % to 2.701 nH. That gives 1.68 dB at ss_85 and 1.69 dB at ff_m40. The centred panel of doc/plots/stagger.png shows the model's own optimum, which was not built.

The ripple therefore meets the architecture's 1.7 dB budget by about 0.01 dB at the two extreme corners, as the signed-off core did. The remaining tilt is the spread of the passives, which the nodal model also shows: moving 100 fF of each drain node's padding from MIM to a capacitance that does not follow the MIM corner would take 0.1 dB off both extremes, but the kit offers no capacitor for it whose spread its corners model.

## Gate contacts drawn twice
The first gate bars with two rows of poly contacts gave 1,248 to 1,840 licon.2 and ct.2 errors in KLayout's DRC, because the kit's generator still drew its own contact on every finger under the new rows. Generating with `topc 0 botc 0` alone still left one contact on alternate fingers. The cells and the replica are now generated with `min_allc 0 topc 0 botc 0`, and both rows are drawn in the cell script.

## Line nodes loaded by the gate redraw
The first redraw for the high-resistance corner added 11.5 fF to each gate node and 16.5 fF to each drain node (core_lines bench, extracted core, tt_27). The metal1 strap ran 0.25 µm from the tap metal1, the gate bus 0.15 µm from the rail, and the VCAS column crossed the drain routes on metal3. The strap now ends at 2.6 µm, the bus keeps its place, the column's metal3 stays 1.5 µm from the drains, and the CG and CD pads were trimmed. Cg is back to 346 fF and Cd to 522 fF at tt_27.

## Joints over 1 Ω at the high corner
During the redraw the VCAS feed came to 1.07 Ω and XRR's link to VGB to 1.07 Ω at the kit's high-resistance corner, both under 1 Ω at nominal values. The VCAS column was widened from 14 to 20 µm of metal4 (0.86 Ω) and the XRR link from 2 to 5.8 µm (0.60 Ω). The budget lines of `make layout` now judge both corners.

## Replica gate open
LVS found the replica's gate open after the VGB bus was narrowed. Its drop to VGB now follows the bus edge.

## Drain route carried in front of its pad
The drain tap's route (1.53 Ω nominal, 1.92 Ω high) was first carried as a netlist estimate in front of each drain pin. The extraction lumps the route, the pad and the cell's drain into one node, so the estimate also put the 343 fF pad behind the route, although the pad sits at the pin end, and the ripple at ss_85 rose from 1.68 to 1.89 dB (sparams bench, extracted core). The drains now run on metal3, metal4 and metal5 to metal5 pins (0.60 Ω nominal, 0.76 Ω high), so the route needs no estimate. The metal5 added 21 to 34 fF to each drain node, and the CD pads shrank from 12.90 to 12.42 µm to hold Cd at 522 fF.

## Merged fingers of the total width
A merged extraction written as one device of w=160 and nf=80 a cell did not reproduce the finger-by-finger extraction. The kit's threshold shift scales with (0.035·7/w + 0.965) of the instance's own w, and each instance gets its own body network, so at ss_85 the cells drew 7 % more current and S21 at code 10 rose from 6.81 to 7.26 dB, while the mismatch came out about a quarter smaller. Each group of fingers is now one 2 µm finger with m and the kit's mult set to the finger count, which gives the finger-by-finger figures to within 1e-5 dB at the five corners, and a drain-current mismatch of 1.60 % against the fingers' 1.49 % (120 seeds on one device). Magic's own `ext2spice merge conservative` was not used either, because it keeps one finger's junction areas or lumps a node's whole area on one device. The extraction is flat and the fingers are merged by almond_line/extraction.py.

## Model sweeps stepping gmin
At ff_m40 every DC point of the first cell's sweeps needed gmin stepping with the bias chain in the deck, and the model bench took 426 s there. The cell is now swept on the core alone, with the other core nodes held at the fixture's operating point (17 s).

## Fixture couplings of 1 F
The model fixture's 1 F couplings admitted so much more than the core at GHz that the port currents lost about 0.3 % to rounding. cgs moved by 0.4 %, cds by 3.6 % and the model's S21 by 0.016 dB between netlists that differ only in device order. The couplings are now 1 mF.

## Replica ratio above 4
A cell carries 4.11 to 4.27 times the replica's current at the trimmed codes (make replica, extracted core), not 4. The replica's cascode runs at 0.42 to 0.63 V of VDS against the cells' 1.26 to 1.57 V, so its source sits 27 to 51 mV below the cells' middle node. Three changes were tried on the schematic. A resistor between the replica's devices moved the ratio the wrong way (4.28 to 4.44), a wider replica cascode (52 or 60 µm) left ff_m40 over 2 % off, and the replica's cascode gate on the IC pin through about 500 Ω gave 3.96 to 4.04 but lifted IC by 39 to 65 mV and took the DAC's IC leg out of saturation at ss_85 and code 15. None was built, and the trim takes up the ratio.

## Band margin against the MIM shares
The stagger spanned 0.683 to 0.744 over the five corners because MIM was 10 % of each gate node and 68 % of each drain node, and the plan was to bring the two shares within 0.24 of each other. Three attempts on the extracted core (trial copies with only the pad, termination and decap sizes changed, signoff sim sparams and noise at the five corners) all cost margin:

| Attempt | Gate and drain share | Zg and Zd (Ω) | Worst ripple (dB) | Lowest S21 (dB) | Codes | NF at ff_85 (dB) |
|---|---|---|---|---|---|---|
| 1, centred by the nodal model at a gap of 0.24, before the channel resistance was carried | 0.40 and 0.64 | 45 and 71 | 1.93 (ff_m40) | 5.53 (ff_m40) | 11 to 14 | not run |
| 2, centred at a gap of 0.39 | 0.28 and 0.67 | 54 and 66 | 1.91 (ff_m40) | 6.00 (ff_m40) | 11 to 13 | 6.19 |
| 3, the built pads with Lg 1.95 to 2.165 nH and Ld 2.6 to 2.8 nH | 0.10 and 0.68 | 78 and 72 | 1.75 (ss_85) at Lg 2.055 nH, 1.68 (ss_85 and ff_m40) near Lg 2.09 nH, where S11 passes −10 dB at ff_m40 | 6.15 | 8 to 10 | 5.89 |

The nodal model gives the reason. Centred with all-MIM pads and the channel resistance, its worst ripple over the five corners is 1.90, 1.83 and 1.67 dB at share gaps of 0.24, 0.39 and 0.70 (`make lines`, share table). The two terminations are res_high_po, and the kit's resistance corner moves them by +16 % at ss_85 and −15 % at ff_m40 while the MIM corner moves the padding the same way. Raising RG and RD by 16 % alone lifts the band's low end against its top by 0.4 and 0.6 dB, against 0.3 dB for the whole drain MIM swing, and closer shares lower the line impedances, which makes the terminations' share of the low-band gain larger. Junction padding is no cure either, because the kit moves n+ junction capacitance by +15 % at ss and −16 % at ff, with the MIM. A drain padding that moves with neither corner took the nodal model's worst ripple from 1.80 to 1.49 dB, but the kit offers no such capacitor that the specification allows (see Drain line padded with thick-oxide nfet capacitors). The ripple stays at 1.75 dB at ss_85 with the MIM pads (signoff run on commit 7b1be6e, extracted core), over the 1.7 dB budget, which stands on signoff/pending.

## Channel resistance taken at 1/(5 gm)
A first run carried 1/(5·gm) referred to the gate node, 3.4 Ω a cell, and the ripple at ss_85 rose to 1.85 dB and the noise figure at ff_85 to 5.97 dB. At 0.15 µm the channel's transit time is set by the saturated velocity, about a third of the long-channel figure, and the card's own rgatemod = 2 gives 0.28 to 0.36 of 1/(5·gm) at the five corners (make channel). The netlist carries the card's figure at ss_85, 1.2 Ω referred to the node.

## Trim search read against the board
A first run of the ground bench read the trim search's S21 against the board's ground while port 2 sat on the macro's VSS, so the code fell by one or two as the ground inductance rose and the in-band minimum with the load on the macro's VSS fell to 5.61 dB at 0.5 nH and 4.91 dB at 1 nH. Read across port 2, the codes stay put from 0 to 1 nH and the minimum is 6.13 dB at 0.5 nH. The ground bench's post refuses a run whose swept S21 at 2 GHz differs from the search's by more than 0.01 dB.

## Conditional deck lines lose the kit's parameters
A `.if` block in the ground deck made ngspice report the kit's own parameters as undefined (rrdl, cp1f), and a guard naming an undefined parameter failed even when its branch was not taken. The ground inductance is split at the load's return into two inductors, one of them zero, and the load reference is checked with `.csparam` and `quit 1`.

## Channel record on the merged extraction
The channel record first ran on the merged extraction, and its copied cell drew −10 % to +12 % of the amplifier's cell current at the non-typical corners, because a 2 µm finger with m gets a larger corner threshold shift than a w=160 nf=80 device. The record now runs the schematic, where the two agree. The same width dependence makes the extracted view's process spread wider than the schematic's (see Merged fingers of the total width).

## Drain line padded with thick-oxide nfet capacitors
For a while the four drain pads were nfet_g5v0d10v5 capacitors (two fingers of 13.6 × 4 µm a node, gate on the drain node, channel on VSS), because their capacitance follows neither the MIM corner nor the drain voltage. That held the stagger at 0.709 to 0.714 and the ripple at 1.60 dB (ss_85), but the specification pads the lines with cap_mim_m3_1, and the substitute is lossy on silicon. A 4 µm inversion channel is a distributed RC whose series resistance is about a twelfth of the channel's own. The kit's card is quasi-static (acnqsmod = 0) and the extraction holds capacitance only, so every bench saw the pad as lossless. A fault report that modelled the channel with the card's own acnqsmod = 1 gave about 190 Ω and Q 1.6 a finger at 3.5 GHz, and 2.81 dB of ripple at ss_85 on the extracted core. That run was not repeated here.

The drain pads are cap_mim_m3_1 again (12.42 × 12.42 µm, 318 fF), in the schematic and the layout, with their plate tie and metal4 strap as before. A padding check (almond_line/padding.py) now runs on the schematic in tests/test_padding.py and on the extraction as the row line_padding of signoff/da_core.toml. It found 8 faults on the schematic and 12 on the extraction of the nfet-padded core (commit b8fdbe0), and none on the MIM-padded core. Every locked row holds with the MIM pads and unchanged lines (signoff run on commit 7b1be6e, extracted core): the ripple is 1.75 dB at ss_85 and the lowest S21 6.15 dB (ff_m40). The architecture's 1.7 dB ripple budget and its stagger budget of 0.7 ± 3 % are missed again (0.683 to 0.744), and both stand on signoff/pending.

While the nfet pads were drawn, their gate and channel ties were first left out of the resistance table, and once tabulated they were 1.75 Ω and 1.49 Ω at the high-resistance corner. They were widened to 0.47 and 0.64 Ω before the pads were taken out.
