* Constant-gm bias reference
.subckt bias_ref VDD VSS PD PDB VBP

* PMOS mirror
* L 1 um like the DAC units, so the DAC copies Iref over the corners. Wide, because its
* offset moves Iref through the loop.
XMP1 ng VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* NMOS pair, K = 4 as four repeated devices
* Long L keeps them near square law and raises Iref*R to about 0.16 V, so the pair's offset
* moves Iref less.
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN2A VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=4 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN2B VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=4 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN2C VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=4 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN2D VBP ng nr VSS sky130_fd_pr__nfet_01v8 l=4 w=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* Reference resistor, about 1 kohm for Iref near 140 uA at tt_27
* N diffusion rather than poly, because the cells' gm follows 1/R and res_high_po moves
* +/-14 % with the kit's res corner against +/-10 % here. At this narrow width the
* diffusion's edge bias moves with the FET corner and takes back a few percent more at ss
* and ff. Its tc1 of 1.4e-3/K is three times the poly's, which lifts the cold corners.
XR1 nr VSS VSS sky130_fd_pr__res_generic_nd w=0.5 l=4.25

* Start-up. While ng is dead, su is pulled high and the injector pulls VBP
* down; the sense device then takes su low and the injector turns off.
* The weak pull-up draws about 1 uA in operation and is cut by PD.
* The sense device is long, so the injector stays on until ng is well above threshold.
XSU1 su PD VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.08 ps=1.08
XSU2 su ng VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU3 su PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU4 VBP su VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps, VBP to VDD and ng to VSS
XPD1 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD2 ng PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD inverter, sized to drive the core's PD switches
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_ref
