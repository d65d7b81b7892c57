* Constant-gm bias reference
.subckt bias_ref VDD VSS PD PDB VBP

* PMOS mirror, each device the same as one DAC unit so the DAC copies Iref
XMP1 ng VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* NMOS pair, K = 4 as four repeated devices, long L to stay near square law
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2A VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2B VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2C VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2D VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Reference resistor, about 2.1 kohm for Iref near 38 uA at tt_27
XR1 nr VSS VSS sky130_fd_pr__res_high_po w=2 l=11.5

* Start-up. While ng is dead, su is pulled high and the injector pulls VBP
* down; the sense device then takes su low and the injector turns off.
* The weak pull-up draws about 1 uA in operation and is cut by PD.
XSU1 su PD VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.08 ps=1.08
XSU2 su ng VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU3 su PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 VBP su VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps, VBP to VDD and ng to VSS
XPD1 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 ng PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD inverter, sized to drive the core's PD switches
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_ref
