* Cascode gate bias stack
.subckt cascode_bias IC VCAS VSS

* Diode at 1.25 times the cell's current density (IC is a sixteenth of a cell's current)
* The extra density lifts VCAS for the bottom devices' margin at code 0 at ss_m40.
XMA IC IC y VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Triode device, holds y near the cell's cascode node
XMB y IC VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output resistor, carries no DC and isolates the stack from the VCAS decaps
XR1 IC VCAS VSS sky130_fd_pr__res_high_po w=2 l=0.5

.ends cascode_bias
