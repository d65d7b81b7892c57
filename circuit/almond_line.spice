* almond-line top level
.include line_inductor.spice

* line inductance per section
.param lg=1.868n ld=2.548n

.subckt almond_line RF_IN RF_OUT VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3

* Build the gate line
* Lg = 1.868 nH and Cg = 0.352 pF give 73 ohm and a 12.4 GHz cutoff
XLG0 RF_IN G1 line_inductor l={lg/2}
XLG1 G1 G2 line_inductor l={lg}
XLG2 G2 G3 line_inductor l={lg}
XLG3 G3 G4 line_inductor l={lg}
XLG4 G4 GT line_inductor l={lg/2}

* Build the drain line
* Ld = 2.548 nH and Cd = 0.526 pF give 70 ohm and an 8.69 GHz cutoff, 0.7 of the gate line's
XLD0 DT D1 line_inductor l={ld/2}
XLD1 D1 D2 line_inductor l={ld}
XLD2 D2 D3 line_inductor l={ld}
XLD3 D3 D4 line_inductor l={ld}
XLD4 D4 RF_OUT line_inductor l={ld/2}

* Place the blocks
XCORE G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS PD PDB VSS da_core
XREF VDD VSS PD PDB VBP bias_ref
XDAC VDD VSS VBP PD TRIM0 TRIM1 TRIM2 TRIM3 IG IC trim_dac
XGATE IG VGB VCAS VSS gate_bias
XCASC IC VCAS VSS cascode_bias

* Add the wire loads outside the core
* The drawn core's own wiring comes from its extraction. What is left is estimated at about
* 0.1 fF/um of route: the line taps and the termination ends run about 100 um from the
* core's edge to the spirals, and the bias nets up to 300 um from the bias blocks.
CWG1 G1 VSS 10f
CWG2 G2 VSS 10f
CWG3 G3 VSS 10f
CWG4 G4 VSS 10f
CWD1 D1 VSS 10f
CWD2 D2 VSS 10f
CWD3 D3 VSS 10f
CWD4 D4 VSS 10f
CWGT GT VSS 10f
CWDT DT VSS 10f
CWVGB VGB VSS 30f
CWVCAS VCAS VSS 30f
CWIG IG VSS 20f
CWIC IC VSS 20f
CWVBP VBP VSS 20f
CWPD PD VSS 30f
CWPDB PDB VSS 20f

.ends almond_line
