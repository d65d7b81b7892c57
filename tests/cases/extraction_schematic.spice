* Cascode of three fingers
.subckt cascode IN BIAS OUT
+ VSS
XB mid IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=0.99 as=1.86 pd=6.99 ps=13.86
XT OUT BIAS mid VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=3 ad=1.86 as=0.99 pd=13.86 ps=6.99
.ends cascode
