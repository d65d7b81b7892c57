* Gate-line bias replica
.subckt gate_bias IG VGB VCAS VSS

* One eighth of a gain cell, cascode gate on VCAS as in the cell
XM1 x VGB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM2 IG VCAS x VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Close the diode from the top drain, so the bottom device sees the cell's own VDS
* and the cascode keeps VGB - VX of headroom. The resistor carries no DC.
XR1 IG VGB VSS sky130_fd_pr__res_high_po w=2 l=0.5

.ends gate_bias
