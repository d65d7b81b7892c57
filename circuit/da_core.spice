* Distributed amplifier core
.subckt da_core G1 G2 G3 G4 D1 D2 D3 D4 GT DT VGB VCAS IG IC PD PDB VSS

* Build the gain cells
* Every device is W 160 um in 80 fingers of 2 um at L 0.15 um, each finger contacted at both
* ends through merged bars with two rows of contacts, so that the poly and its contacts add
* about 1.4 ohm to each gate, and 1.8 ohm at the kit's high-resistance corner. At tt_27 and its
* trimmed code 8 a cell runs 1.49 mA with gm 20.5 mS at VGS 0.79 V, with VCAS at 1.10 V (model
* bench, extracted core). The bottom and top devices are the same size so that the quarter
* replica below tracks them. Junction areas are
* those of the drawn fingers: 40 inner stripes on one side, 39 inner and two end stripes on
* the other.
XB1 M1 G1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XT1 D1 VCAS M1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4
XB2 M2 G2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XT2 D2 VCAS M2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4
XB3 M3 G3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XT3 D3 VCAS M3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4
XB4 M4 G4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XT4 D4 VCAS M4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4

* Pad the gate nodes
* 31 fF brings each gate node to Cg = 342 fF at tt_27 with VGB at 0.76 V, and 346 fF at the
* trimmed code's 0.79 V, with the cell and its gate buses, as extracted. The cell and its
* wiring carry most of the line capacitance, so the MIM corner moves the gate line less.
XCG1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG2 G2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG3 G3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
XCG4 G4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77

* Pad the drain nodes
* 318 fF brings each drain node to Cd = 522 fF at tt_27 with the cell, its route to the pin
* and its coupling to the VCAS column, as extracted
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XCD3 D3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42
XCD4 D4 VSS sky130_fd_pr__cap_mim_m3_1 w=12.42 l=12.42

* Terminate the gate line
* Four 252 ohm devices give 63 ohm, chosen with the lines so that the two passive extremes
* tilt the band by equal and opposite amounts
XRG1 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15
XRG2 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15
XRG3 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15
XRG4 GT VGB VSS sky130_fd_pr__res_high_po w=5.73 l=3.15

* Decouple VGB
* 15.5 pF is part of the termination below 1 GHz. Its reactance falls at the MIM-high
* corner while RG rises, which trims the low-band gain that the passive corners move.
XCB1 VGB VSS sky130_fd_pr__cap_mim_m3_1 w=62.1 l=62.1
XCB2 VGB VSS sky130_fd_pr__cap_mim_m3_1 w=62.1 l=62.1

* Terminate the drain line
* Four 254 ohm devices give 64 ohm
XRD1 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRD2 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRD3 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2
XRD4 DT DTB VSS sky130_fd_pr__res_high_po w=5.73 l=3.2

* Block DC behind RD
* 38.4 pF keeps the choke's DC out of RD
XCT1 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8
XCT2 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8
XCT3 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8
XCT4 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8
XCT5 DTB VSS sky130_fd_pr__cap_mim_m3_1 w=61.8 l=61.8

* Decouple VCAS at each cell
* 3 pF at every cell through 50 ohm. The resistor damps the decap against the inductance of
* the VCAS route, which the schematic does not model.
XRC1 VCAS VC1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRC1B VCAS VC1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XCC1 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XRC2 VCAS VC2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRC2B VCAS VC2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XCC2 VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XRC3 VCAS VC3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRC3B VCAS VC3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XCC3 VC3 VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
XRC4 VCAS VC4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRC4B VCAS VC4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XCC4 VC4 VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* Discharge VGB in PD
* Keep this pull-down near 0.12 mA at VGB 0.8 V. The replica already sinks its
* own 0.5 mA from VGB once IG stops, and a stronger switch would steepen the current ramp
* that the off-chip choke kicks against.
XPG VGB PD VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Detect VGB below threshold
* The inverter runs from PD, so it is dead while the amplifier is on. Its trip point sits
* near 0.5 V, below the cells' threshold, because the PMOS is long and the NMOS wide.
XPE VLOW VGB PD PD sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE VLOW VGB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Clear VLOW at PD release, because the PMOS alone leaves it near its threshold
XNR VLOW PDB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull VCAS down late
* Weak on purpose, about 30 uA, because the cells are already off when it turns on
XPC VCAS VLOW VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror the cells into VGB
* One quarter of a gain cell, cascode gate on VCAS as in the cell, drawn in the cells' row
* and orientation beside a dummy. A quarter rather than an eighth, because the replica's
* offset against the cells was the largest mismatch term of the gain, and IG doubles for it.
* The fingers are the cells' 2 um, because the kit bins its model by finger width.
* A cell carries 4.11 to 4.27 times the replica's current at the trimmed codes of the five
* corners (make replica, extracted core), not 4. The replica's cascode drain sits at VGB, 0.42
* to 0.63 V above RX against the cells' 1.26 to 1.57 V (schematic), so the short cascode's
* drain-induced barrier lowering holds RX 27 to 51 mV below the cells' middle node and the
* bottom device draws less at the same VGB. The trim takes up the difference.
XRB RX VGB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=6.6 as=7.18 pd=46.6 ps=51.18
XRT IG VCAS RX VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=7.18 as=6.6 pd=51.18 ps=46.6

* Close the replica's diode from its top drain
* The bottom device then sees nearly the cell's own VDS and the cascode keeps VGB - RX of
* headroom.
* The resistor carries no DC.
XRR IG VGB VSS sky130_fd_pr__res_high_po w=2.85 l=1.2

* Stack the cascode bias
* The diode runs at 1.25 times the cell's current density (IC is a sixteenth of a cell's
* current), which lifts VCAS for the bottom devices' margin at code 0 at ss_m40. The long
* device below it sits in triode and holds SY near the cells' middle node.
XSA IC IC SY VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB SY IC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Isolate the stack from the VCAS decaps
* The resistor carries no DC.
XSR IC VCAS VSS sky130_fd_pr__res_high_po w=2.85 l=1.2

.ends da_core
