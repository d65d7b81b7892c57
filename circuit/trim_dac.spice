* Two-segment PMOS trim DAC
.subckt trim_dac VDD VSS VBP PD TRIM0 TRIM1 TRIM2 TRIM3 IG IC

* Unit size
* unit_w is the width of one IG unit at L 1 um, against the 80 um reference device in
* bias_ref, so one unit carries unit_w/80 of Iref. Every IG and IC leg scales with it.
* Rescale this one number to move the whole trim range (S21 moves about 0.65 dB for
* 10 % of unit_w near code 0). An IC unit is a quarter of an IG unit.
.param unit_w=10
.param cas_w={0.25*unit_w}

* Invert PD
XIPD pdn PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINPD pdn PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Release the unit gates slowly in PD
* The bypass shorts the resistor while PD is low, so wake-up does not wait on it. In PD it
* opens at once and the unit gates rise toward VDD through about 100 kohm against their own
* capacitance, so IG and IC fade over about 100 ns instead of stopping. A faster fade lets
* the off-chip choke kick RF_OUT above VDD.
XRF VBP vbpu VSS sky130_fd_pr__res_high_po w=0.35 l=100
XBYP VBP pdn vbpu VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay the leg switches in PD
* The legs open about 160 ns after PD rises, once the fade is over. On release the NAND
* follows PD at once.
XRD PD pdr VSS sky130_fd_pr__res_high_po w=0.35 l=80
XCD VSS pdr VSS VSS sky130_fd_pr__nfet_01v8 l=20 w=30 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32
XENP1 en PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENP2 en pdr VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN1 en PD enx VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN2 enx pdr VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFP off en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOFFN off en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate the low bits with the enable, low turns their legs on
XBP0A swa0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP0B swa0 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN0A swa0 TRIM0 bna0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0B bna0 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1A swa1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1B swa1 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1A swa1 TRIM1 bna1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1B bna1 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2A swa2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2B swa2 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2A swa2 TRIM2 bna2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2B bna2 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate the upper half with TRIM3
XBP3A swb TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3B swb en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3A swb TRIM3 bnb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3B bnb en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP0A swb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP0B swb0 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP0C swb0 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN0A swb0 TRIM0 cna0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN0B cna0 TRIM3 cnb0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN0C cnb0 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP1A swb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP1B swb1 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP1C swb1 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN1A swb1 TRIM1 cna1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN1B cna1 TRIM3 cnb1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN1C cnb1 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP2A swb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2B swb2 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2C swb2 en VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN2A swb2 TRIM2 cna2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN2B cna2 TRIM3 cnb2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN2C cnb2 en VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Legs
* TRIM[2:0] add 1, 2 and 4 units to a base of 10.5. TRIM3 adds a second copy of those bits
* and a base of 8.5, so the codes run 10.5 to 17.5 units, then 19 to 33. Every step is 5.7
* to 10.5 % of current, where a linear DAC's would shrink from 12.5 to 4.5 % and run out of
* range. The half units keep the steps at codes 0 to 1 and 7 to 8 under 0.75 dB of S21
* with mismatch.
* Longer units would match better, but they load VBP and slow the reference at wake-up.

* Lower base, ten and a half units on while enabled
XUGB1 dgB1 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB1 IG off dgB1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB2 dgB2 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB2 IG off dgB2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB3 dgB3 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB3 IG off dgB3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB4 dgB4 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB4 IG off dgB4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB5 dgB5 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB5 IG off dgB5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB6 dgB6 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB6 IG off dgB6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB7 dgB7 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB7 IG off dgB7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB8 dgB8 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB8 IG off dgB8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB9 dgB9 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB9 IG off dgB9 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGB10 dgB10 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGB10 IG off dgB10 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCB1 dcB1 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB1 IC off dcB1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB2 dcB2 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB2 IC off dcB2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB3 dcB3 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB3 IC off dcB3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB4 dcB4 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB4 IC off dcB4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB5 dcB5 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB5 IC off dcB5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB6 dcB6 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB6 IC off dcB6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB7 dcB7 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB7 IC off dcB7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB8 dcB8 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB8 IC off dcB8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB9 dcB9 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB9 IC off dcB9 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCB10 dcB10 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCB10 IC off dcB10 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUGB11 dgB11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={0.5*unit_w} nf=1 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.58} ps={unit_w+0.58}
XSGB11 IG off dgB11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCB11 dcB11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={0.5*cas_w} nf=1 ad={0.145*cas_w} as={0.145*cas_w} pd={cas_w+0.58} ps={cas_w+0.58}
XSCB11 IC off dcB11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM0 legs, 1 unit
XUG01 dg01 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG01 IG swa0 dg01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC01 dc01 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC01 IC swa0 dc01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM1 legs, 2 units
XUG11 dg11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG11 IG swa1 dg11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG12 dg12 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG12 IG swa1 dg12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC11 dc11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC11 IC swa1 dc11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC12 dc12 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC12 IC swa1 dc12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM2 legs, 4 units
XUG21 dg21 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG21 IG swa2 dg21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG22 dg22 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG22 IG swa2 dg22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG23 dg23 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG23 IG swa2 dg23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUG24 dg24 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSG24 IG swa2 dg24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUC21 dc21 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC21 IC swa2 dc21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC22 dc22 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC22 IC swa2 dc22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC23 dc23 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC23 IC swa2 dc23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUC24 dc24 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSC24 IC swa2 dc24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Upper base, eight and a half units on TRIM3
XUGH1 dgH1 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH1 IG swb dgH1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH2 dgH2 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH2 IG swb dgH2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH3 dgH3 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH3 IG swb dgH3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH4 dgH4 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH4 IG swb dgH4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH5 dgH5 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH5 IG swb dgH5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH6 dgH6 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH6 IG swb dgH6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH7 dgH7 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH7 IG swb dgH7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH8 dgH8 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH8 IG swb dgH8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH9 dgH9 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={0.5*unit_w} nf=1 ad={0.145*unit_w} as={0.145*unit_w} pd={unit_w+0.58} ps={unit_w+0.58}
XSGH9 IG swb dgH9 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCH1 dcH1 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH1 IC swb dcH1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH2 dcH2 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH2 IC swb dcH2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH3 dcH3 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH3 IC swb dcH3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH4 dcH4 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH4 IC swb dcH4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH5 dcH5 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH5 IC swb dcH5 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH6 dcH6 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH6 IC swb dcH6 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH7 dcH7 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH7 IC swb dcH7 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH8 dcH8 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH8 IC swb dcH8 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH9 dcH9 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={0.5*cas_w} nf=1 ad={0.145*cas_w} as={0.145*cas_w} pd={cas_w+0.58} ps={cas_w+0.58}
XSCH9 IC swb dcH9 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM0 legs with TRIM3, 1 unit
XUGH01 dgH01 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH01 IG swb0 dgH01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCH01 dcH01 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH01 IC swb0 dcH01 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM1 legs with TRIM3, 2 units
XUGH11 dgH11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH11 IG swb1 dgH11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH12 dgH12 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH12 IG swb1 dgH12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCH11 dcH11 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH11 IC swb1 dcH11 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH12 dcH12 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH12 IC swb1 dcH12 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM2 legs with TRIM3, 4 units
XUGH21 dgH21 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH21 IG swb2 dgH21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH22 dgH22 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH22 IG swb2 dgH22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH23 dgH23 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH23 IG swb2 dgH23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUGH24 dgH24 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={unit_w} nf=2 ad={0.29*unit_w} as={0.29*unit_w} pd={2*unit_w+1.16} ps={2*unit_w+1.16}
XSGH24 IG swb2 dgH24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XUCH21 dcH21 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH21 IC swb2 dcH21 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH22 dcH22 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH22 IC swb2 dcH22 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH23 dcH23 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH23 IC swb2 dcH23 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUCH24 dcH24 vbpu VDD VDD sky130_fd_pr__pfet_01v8 l=1 w={cas_w} nf=2 ad={0.29*cas_w} as={0.29*cas_w} pd={2*cas_w+1.16} ps={2*cas_w+1.16}
XSCH24 IC swb2 dcH24 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trim_dac
