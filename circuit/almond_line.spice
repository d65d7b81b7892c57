* almond-line top level
.include line_inductor.spice

.subckt almond_line RF_IN RF_OUT VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3

* Build the gate line
* Lg = 1.835 nH and Cg = 0.363 pF give 71 ohm and a 12.3 GHz cutoff
XLG0 RF_IN G1 line_inductor l=0.9175n
XLG1 G1 G2 line_inductor l=1.835n
XLG2 G2 G3 line_inductor l=1.835n
XLG3 G3 G4 line_inductor l=1.835n
XLG4 G4 GT line_inductor l=0.9175n

* Build the drain line
* Ld = 2.511 nH and Cd = 0.541 pF give 68 ohm and an 8.64 GHz cutoff, 0.7 of the gate line's
XLD0 DT D1 line_inductor l=1.256n
XLD1 D1 D2 line_inductor l=2.511n
XLD2 D2 D3 line_inductor l=2.511n
XLD3 D3 D4 line_inductor l=2.511n
XLD4 D4 RF_OUT line_inductor l=1.256n

* Place the blocks
XCORE G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS PD PDB VSS da_core
XREF VDD VSS PD PDB VBP bias_ref
XDAC VDD VSS VBP PD TRIM0 TRIM1 TRIM2 TRIM3 IG IC trim_dac
XGATE IG VGB VCAS VSS gate_bias
XCASC IC VCAS VSS cascode_bias

* Add the wire loads
* Estimated at about 0.1 fF/um of route. Line taps run about 200 um from the spirals
* outside the core, the bias nets up to 300 um across it, and the termination taps about 100 um.
CWG1 G1 VSS 20f
CWG2 G2 VSS 20f
CWG3 G3 VSS 20f
CWG4 G4 VSS 20f
CWD1 D1 VSS 20f
CWD2 D2 VSS 20f
CWD3 D3 VSS 20f
CWD4 D4 VSS 20f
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
