Design review findings
======================

The plan was reviewed before design work (R1 to R10), the first whole amplifier after it (R11 to R16), and the trimmed part and its model after the core was drawn (R17 to R19). This table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run in this repository that covers it. A run marked *not yet run* belongs to a part that does not exist yet.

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
     - ``make layout`` and ``make layout-plot`` print the MIM area of each capacitor and the core size (33,630 µm² of MIM in a 293 × 322 µm core)
   * - R11
     - The passive corners tilt the band: ripple 2.15 dB at ss_85, and S21 down to 5.74 dB at 0.6 GHz at ff_85, with 0.12 dB of ripple margin left at ss_m40
     - high
     - The lines are centred over the five corners by the nodal model in ``make lines``, with the stagger held at 0.7: 73 and 70 Ω lines at 12.4 and 8.7 GHz, whose gate line is mostly cell and wiring capacitance, 63 and 64 Ω terminations, and the VGB decap (15.5 pF) and drain block (38.4 pF) as part of the low-band termination. The architecture's S11 and S22 budget of −12 dB was traded for −10 dB to do it. Ripple is at most 1.70 dB (ff_m40) and S21 at least 5.87 dB (ff_m40) on the extracted core, so both keep 0.3 dB or more to the locked limits after three recorded attempts (doc/failures.md). The schematic of da_core, which carries no in-core wiring, reaches 2.18 dB at ff_m40 and is not the sign-off netlist
     - sparams bench at the five corners on the extracted core; ``make crossings``; doc/plots/stagger.png shows the model at both passive extremes
   * - R12
     - ff_m40 trims at code 0, and mismatch samples there reach 8.20 dB at code 0
     - high
     - res_generic_nd reference resistor, a larger PMOS mirror and a quarter-cell replica (sigma of S21 at code 0 from 0.45 to 0.30 dB), and a two-segment DAC with half-unit bases, whose largest step over the mismatch samples is 0.70 dB. The five corners trim at codes 5 to 9
     - trim bench at the five corners and 20 samples at tt_27 in CI; ``make mismatch`` at ff_m40 and ss_85 (codes 4 to 6 and 9 to 10, largest step 0.70 dB)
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
     - The comment beside the cells gives 1.43 mA, 19.5 mS and VGS 0.76 V at tt_27's trimmed code 8
     - the operating point of the sparams bench at tt_27 (--schematic, code 8)
   * - R17
     - A part trimmed at 27 °C keeps its code at every temperature. With ff transistors and low passives at 1.8 V it trims to code 7 and 6.74 dB, then falls to 6.09 dB at 85 °C, outside 6.25 to 7.75 dB, and rises to 7.56 dB at −40 °C. Typical parts stay within 6.59 to 7.25 dB and ss parts with high passives within 7.15 to 7.29 dB
     - high
     - None in the circuit yet. The locked row trims each corner at its own temperature and is met, but a held code does not remove the temperature drift of the fast corner. The trim procedure rejects a part that keeps code 0 or 15, whose S21 at 27 °C need not be near 7 dB. Holding the window needs a bias whose gain tracks less with temperature at the fast corner, or a code that the application changes with temperature
     - ``make drift`` at 27 °C, then −40, 0, 27, 55 and 85 °C at the held code, on the extracted core (Corners and crossings, Fixed-code drift over temperature)
   * - R18
     - At PD release VGB overshoots to 1.26 V (ff_85) to 1.54 V (ss_m40) 62 to 107 ns after the edge, then settles. IG charges the VGB decap while VCAS is still low, so the replica's cascode is off and cannot hold VGB
     - low
     - None. Wake-up stays within 142 to 206 ns and the tone gain after it is met, but the cells' current peak during the overshoot, which the choke carries, was not measured. Starting VCAS ahead of IG or clamping VGB would remove it
     - the model bench's settling run at every corner (settling.txt, extracted core). The model's VGB settles without the overshoot, and the datasheet says so
   * - R19
     - The model's input P1dB at 2 GHz is 1.1 to 1.4 dB above the trimmed transistors' at every corner (0.4 against −0.8 dBm at tt_27, −2.7 against −4.1 dBm at ss_m40)
     - low
     - The model carries the cell's quasi-static law and the drain's pull on its current, which halved an earlier gap of 2.3 to 4.6 dB. The rest is not modelled, and the datasheet tells the user to take about 1.5 dB off the model's figure. The stretch row's limit of −12 dBm is met by 7.9 dB on the transistors
     - ``make linearity`` (the model bench and a tone sweep of the transistors at the five corners, extracted core)
