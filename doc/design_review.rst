Design review findings
======================

The plan was reviewed before design work. This table keeps each finding with its failing case, its severity, the fix that the design carries, and the test or run in this repository that covers it. A run marked *not yet run* belongs to a part that does not exist yet.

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
     - sparams bench: s21_ripple and s21_min at every corner; the forced-termination run at tt_27 is not yet run
   * - R4
     - A fixed stack current lets the bottom device's margin fall to about 50 mV at code 15
     - medium
     - IC is a scaled copy of the IG units, switched by the same bits
     - ``make headroom CORNER=...`` over codes 0 to 15; run at tt_27 only, ss_m40 and the cold low-supply crossing not yet run
   * - R5
     - Two stacked diodes set VCAS near 1.5 V at ss_m40 and starve the PMOS leg and the replica cascode
     - medium
     - Wide-swing stack (a diode over a triode device) and a replica closed from its top drain
     - ``make headroom``; the short bias-chain transient at ss_m40 and 1.7 V is not yet run
   * - R6
     - The in-bench trim search runs with PD asserted and picks an arbitrary code
     - medium
     - The PD source's dc value is 0, every bench prints its code and S21, and fails on less than 2 dB of span
     - benches/trim_search.inc and the post check of every bench; tests/test_trim.py
   * - R7
     - Wake-up grows with the external input coupling capacitor (220 pF gives about 600 ns)
     - medium
     - The locked row keeps the 47 pF bench block; the datasheet will give the largest capacitor that meets 500 ns
     - wake bench with 47 pF at every corner; the 220 pF and 1 nF runs are not yet run
   * - R8
     - PD cuts 16 to 21 mA in a few ns, and the choke rings RF_OUT up by 0.5 to 0.7 V
     - medium
     - Limited VGB discharge in da_core and a VCAS pull-down that waits for VGB to fall
     - powerdown bench: rows vdg_max (met) and rf_out_peak (missed, 61.9 mV at ff_85, on signoff/pending)
   * - R9
     - A Touchstone file cut at a line boundary passes the read-back
     - medium
     - The read-back compares the point count and both end frequencies with the requested sweep
     - tests/test_touchstone.py: cut mid-line, cut at a line boundary and a missing middle line each fail
   * - R10
     - The MIM budget of 45 pF is too small for the decaps and padding
     - medium
     - Budget about 75 pF and 40,000 µm²
     - The core holds about 67 pF of MIM in its netlist; the layout script's area report is not yet run
