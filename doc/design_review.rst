Design review findings
======================

The plan was reviewed before design work (R1 to R10), the first whole amplifier after it (R11 to R16), the trimmed part and its model after the core was drawn (R17 to R19), the signed-off macro's drawn core and the revised plan (R20 to R24, R27, R31 and R32), and the redrawn core and the plan after it (R33 to R41 and R43), and one fault found later in the line padding (R44). Findings R25, R26, R28 to R30 and R42 of the same reviews concern the bias over temperature and the power-down sequences, and are not in this table yet. This table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run in this repository that covers it. A run marked *not yet run* belongs to a part that does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PD high at ff_85 leaves the trim DAC and the start-up conducting, so VBP floats and the DAC sources into the PD switches
     - high
     - In PD, bias_ref pulls VBP to VDD, its NMOS gates to VSS and cuts the start-up, and every DAC leg opens
     - powerdown bench: ipd_ua and vbp_margin_mv at every corner (row pd_current at ff_85)
   * - R2
     - A trim range of 2.25:1 in current gives only about 3.5 dB of span
     - high
     - 8 to 23 IG units (2.9:1), typical corner near code 5
     - trim bench: code and S21 at codes 0 and 15 at every corner and over 20 mismatch samples; ``make trim``
   * - R3
     - Ripple exceeds 2 dB at ss_m40 with 50 Ω terminations and a 5.5 GHz drain cutoff
     - high
     - Drain cutoff 6.5 GHz, gate 9.3 GHz, terminations about 47 Ω
     - sparams bench: s21_ripple and s21_min at every corner. The forced-termination run was replaced by the crossings tt_27_high and tt_27_low of ``make crossings``, which move the terminations with the MIM (doc/corners.md)
   * - R4
     - A fixed stack current lets the bottom device's margin fall to about 50 mV at code 15
     - medium
     - IC is a scaled copy of the IG units, switched by the same bits
     - ``make headroom-corners`` at the five corners and ``make crossings`` at the six crossings, over codes 0 to 15 (doc/corners.md)
   * - R5
     - Two stacked diodes set VCAS near 1.5 V at ss_m40 and starve the PMOS leg and the replica cascode
     - medium
     - Wide-swing stack (a diode over a triode device) and a replica closed from its top drain
     - ``make headroom-corners`` (VCAS over the codes at each corner); the short bias-chain transient at ss_m40 and 1.7 V is not run, and the headroom table stands in for it
   * - R6
     - The in-bench trim search runs with PD asserted and picks an arbitrary code
     - medium
     - The PD source's dc value is 0, every bench prints its code and S21, and fails on less than 2 dB of span
     - benches/trim_search.inc and the post check of every bench; tests/test_trim.py
   * - R7
     - Wake-up grows with the external input coupling capacitor (220 pF gives about 600 ns)
     - medium
     - The locked row keeps the 47 pF bench block; the datasheet will give the largest capacitor that meets 500 ns
     - wake bench with 47 pF at every corner; ``make wake-coupling`` with 47 pF, 220 pF and 1 nF at the five corners (doc/corners.md)
   * - R8
     - PD cuts 16 to 21 mA in a few ns, and the choke rings RF_OUT up by 0.5 to 0.7 V
     - medium
     - Limited VGB discharge in da_core and a VCAS pull-down that waits for VGB to fall
     - powerdown bench: rows vdg_max and rf_out_peak at every corner (see R13)
   * - R9
     - A Touchstone file cut at a line boundary passes the read-back
     - medium
     - The read-back compares the point count and both end frequencies with the requested sweep
     - tests/test_touchstone.py: cut mid-line, cut at a line boundary and a missing middle line each fail
   * - R10
     - The MIM budget of 45 pF is too small for the decaps and padding
     - medium
     - Budget about 75 pF and 40,000 µm²
     - ``make layout`` and ``make layout-plot`` print the MIM area of each capacitor and the core size (33,527 µm² of MIM in a 231 × 346 µm core after the redraw)
   * - R11
     - The passive corners tilt the band: ripple 2.15 dB at ss_85, and S21 down to 5.74 dB at 0.6 GHz at ff_85, with 0.12 dB of ripple margin left at ss_m40
     - high
     - The lines are centred over the five corners by the nodal model in ``make lines``, with the stagger held at 0.7: 73 and 70 Ω lines at 12.4 and 8.7 GHz, whose gate line is mostly cell and wiring capacitance, 63 and 64 Ω terminations, and the VGB decap (15.5 pF) and drain block (38.4 pF) as part of the low-band termination. The architecture's S11 and S22 budget of −12 dB was traded for −10 dB to do it. On the redrawn core the spirals were raised to 2.055 and 2.701 nH (78 and 72 Ω, 12.0 and 8.5 GHz) to re-centre the band with the cells' gate resistance. With the replica and stack drawn into the core and the gate estimated at each resistance corner, the ripple is at most 1.69 dB (ss_85, 1.63 dB at ff_m40) and S21 at least 6.15 dB (ff_m40) on the extracted core, so both keep 0.3 dB or more to the locked limits (doc/failures.md, Band tilt at the passive corners and Band tilted by the redrawn cells). The schematic of da_core carries no in-core wiring and is not the sign-off netlist
     - sparams bench at the five corners on the extracted core; ``make crossings``; doc/plots/stagger.png shows the model at both passive extremes
   * - R12
     - ff_m40 trims at code 0, and mismatch samples there reach 8.20 dB at code 0
     - high
     - res_generic_nd reference resistor, a larger PMOS mirror and a quarter-cell replica (sigma of S21 at code 0 from 0.45 to 0.30 dB), and a two-segment DAC with half-unit bases, whose largest step over the mismatch samples is 0.68 dB on the present core. The five corners trim at codes 8 to 10
     - trim bench at the five corners and 20 samples at tt_27 in CI; ``make mismatch`` at ff_m40 and ss_85 (codes 6 to 8 and 9 to 10, largest step 0.68 dB)
   * - R13
     - RF_OUT rises 57.6 to 68.3 mV above VDD at PD entry
     - medium
     - The DAC's unit gates rise through about 100 kΩ in PD, and the legs open about 160 ns after PD, so IG fades over about 100 ns
     - row rf_out_peak at every corner (at most 18.3 mV, ff_m40)
   * - R14
     - Wake-up is a slew of IG into the coupling capacitor, so 220 pF takes about 600 ns
     - medium
     - The replica became a quarter cell, which doubles IG and brings wake-up with the 47 pF block to 142 to 206 ns. No fast-charge driver was added, so 220 pF still takes 536 to 821 ns. The largest coupling capacitor that meets 500 ns is 128 pF (ff_m40), recorded for the datasheet
     - ``make wake-coupling`` (doc/corners.md)
   * - R15
     - S21 rises about 5 dB above the band at 100 MHz
     - low
     - None in the circuit. S21 at 0.1 GHz is now 9.5 to 10 dB, because the drain block grew to 38.4 pF. The datasheet shows S21 from 0.1 to 10 GHz and tells the user so
     - ``make plots``, doc/plots/sparams_s21.png, whose 0.1 GHz points read 9.5 to 10.0 dB
   * - R16
     - The cells' comments give a bias that the trimmed part does not run
     - low
     - The comment beside the cells gives 1.49 mA, 20.5 mS and VGS 0.79 V at tt_27's trimmed code 8 on the redrawn cells
     - the model bench's operating point at tt_27 (operating_point.txt and cell_currents.txt, extracted core, code 8)
   * - R17
     - A part trimmed at 27 °C keeps its code at every temperature. With ff transistors and low passives at 1.8 V it trims to code 7 and 6.74 dB, then falls to 6.09 dB at 85 °C, outside 6.25 to 7.75 dB, and rises to 7.56 dB at −40 °C. Typical parts stay within 6.59 to 7.25 dB and ss parts with high passives within 7.15 to 7.29 dB
     - high
     - No bias change yet. The redrawn cells of 2 µm fingers drift much less, because the kit models their gm per current differently, and at 1.8 V the three parts now stay within 6.69 to 7.18 dB from −40 to 85 °C (the ff part falls 0.21 dB). A held part with fast transistors, low passives and mismatch falls below the 5.5 dB in-band minimum at 1.7 V and −40 °C, so the finding stays open. The trim procedure rejects a part that keeps code 0 or 15, whose S21 at 27 °C need not be near 7 dB
     - ``make drift`` at 27 °C, then −40, 0, 27, 55 and 85 °C at the held code, on the extracted core (Corners and crossings, Fixed-code drift over temperature)
   * - R18
     - At PD release VGB overshoots to 1.26 V (ff_85) to 1.54 V (ss_m40) 62 to 107 ns after the edge, then settles. IG charges the VGB decap while VCAS is still low, so the replica's cascode is off and cannot hold VGB
     - low
     - Restated as R27. The overshoot belongs to the model bench's settling run, whose RF_IN is open, so nothing charges the input block. On the board it does not occur
     - the model bench's settling run at every corner (settling.txt, extracted core), and the wake bench for the board (R27)
   * - R19
     - The model's input P1dB at 2 GHz is 1.3 to 1.7 dB above the trimmed transistors' at every corner on the redrawn core (−1.2 against −2.8 dBm at tt_27, −2.6 against −4.2 dBm at ss_m40)
     - low
     - The model carries the cell's quasi-static law and the drain's pull on its current, which halved an earlier gap of 2.3 to 4.6 dB. The rest is not modelled, and the datasheet tells the user to take about 1.7 dB off the model's figure. The stretch row's limit of −12 dBm is met by 7.8 dB on the transistors
     - ``make linearity`` (the model bench and a tone sweep of the transistors at the five corners, extracted core)
   * - R20
     - All four cells return their current through one 1.2 µm metal1 rail and single via1 cuts to one VSS pin, about 22 Ω in all. With these resistances a DC run gave 0.42 to 0.56 mA a cell against 1.30 mA, and each via1 carried 4.5 to 4.9 times its limit
     - high
     - Each cell's sources rise through via2 arrays to a 3.4 µm metal3 bar that enters the west VSS spine (0.31 Ω at 5.4 mA). Two spines of 8 µm of metal3 and metal4 joined by via3 arrays, and a metal2 and metal3 rail over every cell, form the grid, with VSS pins at the four corners of the core, and since R36 at every rail end, the replica's strip and the south edge
     - the resistance table of ``make layout`` (datasheet, Layout), and ``make estimates``, whose DC run of the four cells at code 15 gives the source spread (doc/corners.md, Hand estimates of resistance)
   * - R21
     - Each cell's gate sits behind about 36 Ω of route, contacts and 10 µm poly fingers that no netlist holds. With 36 Ω added, the ripple at ss_85 rose from 1.68 to 3.21 dB and the minimum fell to 5.31 dB
     - high
     - 80 fingers of 2 µm, contacted at both ends, with via1 strips to two metal2 gate buses and a 3.8 µm metal1 and metal2 route from the pin, carried as the gate estimate of circuit/route_estimate.spice, so that every row sees it (see R35 for its present form). The lines were re-centred with it (doc/failures.md, Band tilted by the redrawn cells)
     - sparams and noise at the five corners in CI, with the estimate; ``make estimates`` runs ss_85 with twice the estimate
   * - R22
     - RG and RD reach their decap and DC block through single via2 and via3 cuts, about 12 Ω on RG's 63 Ω and 9 Ω on RD's 64 Ω, and the pads hang on single cuts too
     - medium
     - Via arrays at every joint and metal3 and metal4 buses 5 µm wide. Every joint of a termination, pad or decap is 0.04 to 0.96 Ω (RD to the DC block is the largest)
     - the joint lines of the resistance table of ``make layout``
   * - R23
     - The drain current runs through 0.6 µm metal2 risers and a 1 µm track, about 3.5 mA/µm at code 15 against 2.8 mA/µm
     - medium
     - Metal2 bars over the fingers rise through via2 arrays to metal3, so no bar carries the current along its length. The drain leaves on a 3.4 µm metal3 bar and a metal3 and metal4 route to the pad. At 5.4 mA a cell the highest density is 84 % of its limit (the middle node's metal3 over the fingers)
     - the resistance table of ``make layout``
   * - R24
     - The only dummies sit 55 to 69 µm from the cells, at the two ends of the cell column
     - low
     - A two-finger dummy at both ends of each device, in the cells' row and orientation, its fingers, gates and diffusion tied to the substrate taps by one sheet of local interconnect
     - LVS of ``signoff run signoff/da_core.toml``, which drops the shorted dummies, and the layout plot (doc/plots/da_core_layout.png)
   * - R27
     - R18's VGB overshoot was read from the model bench's settling run, whose RF_IN is open
     - low
     - None needed. On the board, with the 47 pF input block, VGB peaks at most 1.8 mV above its final value (ss_85, 0.7 to 1.0 mV elsewhere) and the supply current, averaged over a tone period, at most 0.29 % above its own (ss_85, 0.05 % or less elsewhere)
     - the wake bench at every corner in CI, which prints vgb_overshoot_mv and supply_overshoot_pct (the README's results)
   * - R31
     - A 5 Ω gate budget leaves out the poly contacts (about 145 Ω each), and scaled from the 36 Ω trial it would still take the ripple at ss_85 to about 1.9 dB
     - high
     - At most 3 Ω a cell at the kit's high-resistance corner, with fingers of 2 µm on merged poly bars that carry two rows of contacts (see R35)
     - sparams at the five corners in CI with the gate estimate of circuit/route_estimate.spice; ``make estimates`` (the ripple at ss_85 with the estimate and with twice it)
   * - R32
     - Electromigration was sized at the typical current, and at 3 µm fingers the metal2 bars over the device are about 1 µm wide, 2.8 mA at the limit
     - medium
     - Every route is sized at 5.4 mA a cell, twice the code-15 current at the hot corner. The current leaves each finger pair on a metal2 bar that rises to metal3 through via2 arrays along its whole length, so a bar carries one stripe's current at most (0.14 mA)
     - the resistance table of ``make layout``, whose budget line gives the highest density against its limit
   * - R33
     - With 0.5 nH between VSS and the board and the load on the board, K fell to 0.39 at ff_m40, 1 nH oscillated, and with the load on the macro's VSS the in-band minimum fell to 5.55 dB at 0.5 nH
     - high
     - The fall with the load on the macro's VSS came from the trim search reading S21 against the board's ground. Read across port 2, the codes hold from 0 to 1 nH, and only the input loop carries current through the inductance. Moving the VGB decaps, the VCAS decaps or the drain block to the board made every case worse, so every return stays on the one VSS net. The ground bench holds K 13.9, \|Δ\| 0.413, the minimum 6.13 dB and the ripple 1.78 dB at 0.5 nH with the load on the macro's VSS (worst of the five corners)
     - the ground bench and its four rows at the five corners in CI; ``make ground-record`` (0.1 to 1 nH, both load references)
   * - R34
     - The ripple was 1.68 dB at ss_85 and 1.69 dB at ff_m40 against the 1.7 dB budget, with no channel input resistance in the netlist, and one code off it reached 1.81 dB
     - high
     - The channel's input resistance is carried at every gate (R41). Closer MIM shares were tried three times and cost more ripple than they saved, because the terminations' resistance corner moves the band more than the stagger does. The ripple is 1.75 dB at the trimmed codes and 1.80 dB one code below (ss_85), over the 1.7 dB budget and within the locked 2 dB, and one code below the trim the in-band minimum is 5.54 to 5.75 dB at three corners against the 5.8 dB budget. Both stand on signoff/pending (doc/failures.md, Band margin against the MIM shares)
     - sparams at the five corners in CI; ``make ripple`` (the trimmed code and one code either side at the five corners); ``make lines`` (the share table)
   * - R35
     - The gate is 2.6 Ω at the kit's nominal values and 3.6 Ω at its high-resistance corner, while the netlist carried a fixed 2.35 Ω. The CG pad joint (1.50 Ω), RD to the DC block (1.24 Ω), the VCAS joints (2.11 Ω), the capacitors' bottom-plate ties (up to 2.06 Ω) and the VCAS feed (4.8 Ω) pass 1 Ω at the high corner, and the last two were in neither the table nor the netlist
     - high
     - The table reads the sheet, contact and via values of both corners from the kit's Magic technology file and holds every path of signal or current, and ``make layout`` stops on a budget missed at either corner. The gate's bars carry two rows of contacts and reach the bus through 476 via1 (1.94 Ω nominal, 2.48 Ω high). Every joint is at most 0.86 Ω at the high corner (the VCAS feed to cell 1), each bottom plate reaches its rail through a metal3 bridge as wide as the plate (at most 0.03 Ω), and each drain reaches its pin on metal3, metal4 and metal5 (0.76 Ω). circuit/route_estimate.spice carries the gate path as plain resistors built from the kit's corner parameters and temperature coefficients: 1.91 Ω at tt_27, 2.15 Ω at ss_m40, 1.60 Ω at ff_85, 2.57 Ω at ss_85 and 1.33 Ω at ff_m40. Each cell's middle node (1.22 Ω at the high corner) lies between the cell's own devices and is not carried
     - the budget lines of ``make layout``; ``make estimates`` (the gate path at the five corners, and the ripple at ss_85 with it and with twice it); sparams at the five corners in CI
   * - R36
     - Only one of the twelve VSS labels was a port, and on that pin the sources spread 3.34 mV and the cell currents 3.5 % at code 15 (ff_85)
     - medium
     - All 14 VSS labels of the core are pins of the one VSS port. On that pin set, each pin taken as the board's ground, the sources spread 0.008 to 0.017 mV and the cell currents less than 0.02 % at code 15 at the five corners
     - ``make estimates`` (benches/vss_spread.spice), doc/corners.md
   * - R37
     - The README said that a fast part held at its code leaves the window, named a commit whose circuit was not the tree's, and called every figure extracted although the line inductors are ideal, the bias blocks schematic and the gate a hand estimate. The sparams bench printed a negative supply current with no unit
     - medium
     - README and datasheet name the run and commit behind each figure and the view of each block (the core extracted with the gate estimated by hand, the reference and DAC as schematics, the line inductors as L with a fixed R). The sparams bench prints supply_ma, drawn from VDD, and the read-back says why it refuses a file
     - reading README and datasheet against the last run; tests/test_touchstone.py and tests/test_sparams_deck.py
   * - R38
     - CI took 1,118 s on 8 cores, 545 s a corner for the wake bench and 602 s for the model fault, with more benches to come
     - medium
     - Every row simulates a merged extraction of da_core (55 devices in place of 784), in which each group of parallel fingers is one 2 µm finger with m and the kit's mult set to the finger count, so that the kit's width-dependent threshold terms and mismatch stay those of the drawn fingers. The wake record ends at 710 ns, the model bench sweeps the first cell on the core alone, and each fault reruns its own row. The sign-off run of signoff/almond_line.toml took 2 minutes 25 seconds on 8 cores (spec check 90 s, faults 54 s)
     - the CI time in each closing note; tests/test_extraction.py
   * - R39
     - Equal MIM shares force the drain line to about 2.7 times the gate line's impedance
     - medium
     - Shares 0.24 and 0.39 apart were centred by the nodal model and run on the extracted core. At 0.24 the worst ripple was 1.93 dB, the lowest S21 5.53 dB and the codes 11 to 14, at 0.39 the ripple 1.91 dB and the noise figure 6.19 dB at ff_85. The lines keep 78 and 72 Ω with the MIM pads that the specification names (31 fF on each gate node of 347 fF, 318 fF on each drain node of 522 fF), so the stagger spans 0.683 to 0.744 at the five corners' trimmed codes, outside the 0.7 ± 3 % budget, which stands on signoff/pending
     - ``make lines`` (the share table); core_lines at the five corners in signoff/da_core.toml
   * - R40
     - No return inside the macro holds K at 0.5 nH with the load on the board
     - medium
     - The ground rows are held with the load and output pad on the macro's VSS, as the on-chip mixer is. With the load on the board, K stays above 1 up to 0.37 nH (bisected at the five corners), and the datasheet gives that limit
     - ``make ground-record``, whose bisection gives the largest inductance for a load on the board
   * - R41
     - The kit's generic poly resistor narrows the poly by its own bias (5,128 Ω for a 3,213 Ω piece at tt_27), and neither generic model holds the contacts and vias, about 40 % of the gate
     - medium
     - The gate estimate is a chain of plain resistors, each the drawn geometry times the kit's corner parameter for its layer (sw_rp1, sw_rcp1, sw_rcl1, sw_rcvia and the metal2 sheet), with the layer's temperature coefficients. The channel's input resistance follows gm, which the trim holds, so it is a fixed 1.2 Ω a cell in series with the estimate. That is the card's rgatemod = 2 figure at ss_85 (3.8 Ω at the device) referred to the gate node through the device's 194 fF of the node's 349 fF. Long-channel theory's 1/(5·gm) is about three times as large, because it leaves out velocity saturation (``make channel``)
     - ``make estimates``, which prints the estimate at the five corners beside the table's nominal and high figures of ``make layout``; ``make channel`` (1/(5·gm) and the rgatemod = 2 figure at the five corners)
   * - R43
     - Drawing the replica into da_core after the re-centring would have moved the lines again
     - medium
     - The replica (a quarter cell beside a 20-finger dummy, in the cells' row and orientation) and the cascode stack are drawn into da_core now, and gate_bias and cascode_bias are gone. The CG and CD pads were trimmed to hold Cg at 346 fF and Cd at 522 fF at tt_27, and the stagger spans 0.683 to 0.744 over the five corners' trimmed codes (core_lines bench). A cell carries 4.11 to 4.27 times the replica's current, because the replica's cascode runs at a lower VDS
     - ``signoff run signoff/da_core.toml`` (DRC, LVS, the stagger row); ``make replica``
   * - R44
     - Drain pads were nfet_g5v0d10v5, not the specified cap_mim_m3_1, and their channel loss, unseen by the quasi-static card, raised the ripple to 2.81 dB (ss_85)
     - high
     - MIM drain pads restored
     - tests/test_padding.py; row line_padding of signoff/da_core.toml
