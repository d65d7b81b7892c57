* Gate-line bias replica
.subckt gate_bias IG VGB VCAS VSS

* One quarter of a gain cell, cascode gate on VCAS as in the cell
* A quarter rather than an eighth, because the replica's offset against the cells was the
* largest mismatch term of the gain. IG doubles for it.
* The fingers are the cells' 2 um, because the kit bins its model by finger width.
XM1 x VGB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=6.6 as=7.18 pd=46.6 ps=51.18
XM2 IG VCAS x VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=7.18 as=6.6 pd=51.18 ps=46.6

* Close the diode from the top drain, so the bottom device sees the cell's own VDS
* and the cascode keeps VGB - VX of headroom. The resistor carries no DC.
XR1 IG VGB VSS sky130_fd_pr__res_high_po w=2 l=0.5

.ends gate_bias
