* Binary-weighted PMOS trim DAC
.subckt trim_dac VDD VSS VBP PD TRIM0 TRIM1 TRIM2 TRIM3 IG IC

* Invert PD
XIPD pdn PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINPD pdn PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate each bit with PD, low turns its legs on
XBP0A sw0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP0B sw0 pdn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN0A sw0 TRIM0 bn0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0B bn0 pdn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1A sw1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1B sw1 pdn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1A sw1 TRIM1 bn1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1B bn1 pdn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2A sw2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2B sw2 pdn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2A sw2 TRIM2 bn2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2B bn2 pdn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3A sw3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3B sw3 pdn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3A sw3 TRIM3 bn3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3B bn3 pdn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Legs. An IG unit (24/0.5) is 0.6 of the reference PMOS, about 23 uA, with
* low overdrive, so it stays saturated into VGB at 1.7 V. An IC unit (9.6/0.5)
* is 0.4 of it. The IG switches drop up to about 0.18 V at ss_m40, because
* their body is at VDD, and the IG leg has the headroom for it.

* Base legs, eight units always on
XUGB1 dgB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB1 IG PD dgB1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB2 dgB2 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB2 IG PD dgB2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB3 dgB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB3 IG PD dgB3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB4 dgB4 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB4 IG PD dgB4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB5 dgB5 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB5 IG PD dgB5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB6 dgB6 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB6 IG PD dgB6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB7 dgB7 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB7 IG PD dgB7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB8 dgB8 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSGB8 IG PD dgB8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCB1 dcB1 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB1 IC PD dcB1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB2 dcB2 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB2 IC PD dcB2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB3 dcB3 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB3 IC PD dcB3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB4 dcB4 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB4 IC PD dcB4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB5 dcB5 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB5 IC PD dcB5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB6 dcB6 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB6 IC PD dcB6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB7 dcB7 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB7 IC PD dcB7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB8 dcB8 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSCB8 IC PD dcB8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM0 legs, 1 unit
XUG01 dg01 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG01 IG sw0 dg01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC01 dc01 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC01 IC sw0 dc01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM1 legs, 2 units
XUG11 dg11 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG11 IG sw1 dg11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG12 dg12 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG12 IG sw1 dg12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC11 dc11 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC11 IC sw1 dc11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC12 dc12 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC12 IC sw1 dc12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM2 legs, 4 units
XUG21 dg21 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG21 IG sw2 dg21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG22 dg22 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG22 IG sw2 dg22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG23 dg23 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG23 IG sw2 dg23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG24 dg24 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG24 IG sw2 dg24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC21 dc21 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC21 IC sw2 dc21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC22 dc22 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC22 IC sw2 dc22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC23 dc23 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC23 IC sw2 dc23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC24 dc24 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC24 IC sw2 dc24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM3 legs, 8 units
XUG31 dg31 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG31 IG sw3 dg31 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG32 dg32 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG32 IG sw3 dg32 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG33 dg33 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG33 IG sw3 dg33 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG34 dg34 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG34 IG sw3 dg34 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG35 dg35 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG35 IG sw3 dg35 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG36 dg36 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG36 IG sw3 dg36 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG37 dg37 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG37 IG sw3 dg37 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG38 dg38 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XSG38 IG sw3 dg38 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC31 dc31 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC31 IC sw3 dc31 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC32 dc32 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC32 IC sw3 dc32 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC33 dc33 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC33 IC sw3 dc33 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC34 dc34 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC34 IC sw3 dc34 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC35 dc35 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC35 IC sw3 dc35 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC36 dc36 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC36 IC sw3 dc36 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC37 dc37 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC37 IC sw3 dc37 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC38 dc38 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=9.6 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36
XSC38 IC sw3 dc38 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trim_dac
