* almond-line top level
.include line_inductor.spice
.include route_estimate.spice

* line inductance per section
* Both were raised from 1.868 and 2.548 nH when the cells were redrawn with short fingers,
* whose slower cascode node and gate resistance tilted the band down at the slow corners.
.param lg=2.055n ld=2.701n

.subckt almond_line RF_IN RF_OUT VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3

* Build the gate line
* Lg = 2.055 nH and Cg = 0.342 pF give 78 ohm and a 12.0 GHz cutoff
XLG0 RF_IN G1 line_inductor l={lg/2}
XLG1 G1 G2 line_inductor l={lg}
XLG2 G2 G3 line_inductor l={lg}
XLG3 G3 G4 line_inductor l={lg}
XLG4 G4 GT line_inductor l={lg/2}

* Build the drain line
* Ld = 2.701 nH and Cd = 0.522 pF give 72 ohm and an 8.48 GHz cutoff, 0.71 of the gate line's
XLD0 DT D1 line_inductor l={ld/2}
XLD1 D1 D2 line_inductor l={ld}
XLD2 D2 D3 line_inductor l={ld}
XLD3 D3 D4 line_inductor l={ld}
XLD4 D4 RF_OUT line_inductor l={ld/2}

* Place the blocks
XCORE G1I G2I G3I G4I D1 D2 D3 D4 GT DT VGB VCAS IG IC PD PDB VSS da_core
XREF VDD VSS PD PDB VBP bias_ref
XDAC VDD VSS VBP PD TRIM0 TRIM1 TRIM2 TRIM3 IG IC trim_dac

* Add the wire loads outside the core
* The drawn core's own wiring comes from its extraction. What is left is estimated at about
* 0.1 fF/um of route: the line taps and the termination ends run about 100 um from the
* core's edge to the spirals, and the bias nets up to 300 um from the bias blocks. VGB and
* VCAS are made and used inside the core, so they carry no load here.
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
CWIG IG VSS 20f
CWIC IC VSS 20f
CWVBP VBP VSS 20f
CWPD PD VSS 30f
CWPDB PDB VSS 20f


* Add the resistance that the extraction and the card leave out
* Each gate tap carries its cell's gate path from the drawn core's resistance table and the
* channel's input resistance. Every other route that the lines or the cells' current pass
* meets 1 ohm at the high-resistance corner, except each cell's middle node (1.2 ohm there),
* which lies between the cell's own devices.
XRGATE1 G1 G1C gate_estimate
XRGATE2 G2 G2C gate_estimate
XRGATE3 G3 G3C gate_estimate
XRGATE4 G4 G4C gate_estimate
RCHANNEL1 G1C G1I {channel_resistance}
RCHANNEL2 G2C G2I {channel_resistance}
RCHANNEL3 G3C G3I {channel_resistance}
RCHANNEL4 G4C G4I {channel_resistance}

.ends almond_line
