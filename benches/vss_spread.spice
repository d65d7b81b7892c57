almond-line source spread and gate estimate at code 15
.include ../circuit/bias_ref.spice
.include ../circuit/trim_dac.spice
.include ../circuit/route_estimate.spice

* VSS network of the drawn core
* Every VSS label of da_core is a pin, and each pin is taken as the board's ground. A cell's
* metal3 source bar reaches the west spine through rsource, 6 um south of the pin at the west
* end of its own rail (rnorth) and 69 um north of the pin of the rail below (rspine). Cell 4
* has the replica's pin 11 um south of it instead (rsouth). The replica's sources reach that
* pin through their strip (rreplica), and the stack's the pin on the south rail (rstack). The
* rails have a pin at both ends, so they carry none of the cells' current and are left out.
* The values are the nominal ones of the resistance table that make layout prints, and every
* resistor carries the metals' temperature coefficient.
.param rsource=0.306 rnorth=0.018 rspine=0.204 rsouth=0.033 rreplica=0.467 rstack=0.383
.param tcmetal=3.4e-3

* drain line to VDD
* 13 ohm for every cell is half of the four 6.0 ohm drain-line sections plus the choke's
* 1 ohm, a fair figure for the series R that each cell's current shares on its way to VDD.
.param rdrain=13

* gain cell of da_core
* These are XB1 and XT1 of da_core with their sizes copied, and they must match it.
* The bodies go to the cell's source node, because the substrate taps are strapped to the
* source bars.
.subckt gain_cell D G VCAS S
XB M G S S sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.4 as=26.98 pd=186.4 ps=190.98
XT D VCAS M S sky130_fd_pr__nfet_01v8 l=0.15 w=160 nf=80 ad=26.98 as=26.4 pd=190.98 ps=186.4
.ends gain_cell

* replica and cascode stack of da_core
* These are XRB, XRT, XRR, XSA, XSB and XSR of da_core with their sizes copied, and they must
* match it. Each group's bodies go to its own source node, as in the gain cell.
.subckt core_bias IG IC VGB VCAS SR SS
XRB RX VGB SR SR sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=6.6 as=7.18 pd=46.6 ps=51.18
XRT IG VCAS RX SR sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=7.18 as=6.6 pd=51.18 ps=46.6
XRR IG VGB SR sky130_fd_pr__res_high_po w=2.85 l=1.2
XSA IC IC SY SS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB SY IC SS SS sky130_fd_pr__nfet_01v8 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSR IC VCAS SS sky130_fd_pr__res_high_po w=2.85 l=1.2
.ends core_bias

* supply and controls at code 15
VDD vdd 0 {vdd}
Vpd pd 0 dc 0
Vtrim0 trim0 0 dc {vdd}
Vtrim1 trim1 0 dc {vdd}
Vtrim2 trim2 0 dc {vdd}
Vtrim3 trim3 0 dc {vdd}

* bias chain as in almond_line, with the replica and stack inside the core
XREF vdd 0 pd pdb vbp bias_ref
XDAC vdd 0 vbp pd trim0 trim1 trim2 trim3 ig ic trim_dac
XBIAS ig ic vgb vcas sr ss core_bias

* cells on their gate paths and drain feeds
Xgate1 vgb g1 gate_estimate
Xgate2 vgb g2 gate_estimate
Xgate3 vgb g3 gate_estimate
Xgate4 vgb g4 gate_estimate
Vsense1 vdd f1 0
Vsense2 vdd f2 0
Vsense3 vdd f3 0
Vsense4 vdd f4 0
Rd1 f1 d1 {rdrain}
Rd2 f2 d2 {rdrain}
Rd3 f3 d3 {rdrain}
Rd4 f4 d4 {rdrain}
Xcell1 d1 g1 vcas s1 gain_cell
Xcell2 d2 g2 vcas s2 gain_cell
Xcell3 d3 g3 vcas s3 gain_cell
Xcell4 d4 g4 vcas s4 gain_cell

* source bars to the west spine
Rsource1 s1 n1 {rsource} tc1={tcmetal}
Rsource2 s2 n2 {rsource} tc1={tcmetal}
Rsource3 s3 n3 {rsource} tc1={tcmetal}
Rsource4 s4 n4 {rsource} tc1={tcmetal}

* spine to the pins, row 1 to row 4, then the replica's and the stack's pins
Rnorth1 n1 0 {rnorth} tc1={tcmetal}
Rspine1 n1 0 {rspine} tc1={tcmetal}
Rnorth2 n2 0 {rnorth} tc1={tcmetal}
Rspine2 n2 0 {rspine} tc1={tcmetal}
Rnorth3 n3 0 {rnorth} tc1={tcmetal}
Rspine3 n3 0 {rspine} tc1={tcmetal}
Rnorth4 n4 0 {rnorth} tc1={tcmetal}
Rsouth n4 0 {rsouth} tc1={tcmetal}
Rreplica sr 0 {rreplica} tc1={tcmetal}
Rstack ss 0 {rstack} tc1={tcmetal}

* probe the gate estimate with 1 mA
Igate_probe 0 gate_probe dc 1m
Xgate_probe gate_probe 0 gate_estimate

.control
* settle by transient
* A failed op would turn into a transient of its own without notice, so the idle point is
* read at the end of a transient instead.
tran 2n 2u
let last = length(time) - 1

* print the source nodes and the spread
let vs1_mv = 1e3*v(s1)[last]
let vs2_mv = 1e3*v(s2)[last]
let vs3_mv = 1e3*v(s3)[last]
let vs4_mv = 1e3*v(s4)[last]
let highest = max(max(vs1_mv, vs2_mv), max(vs3_mv, vs4_mv))
let lowest = min(min(vs1_mv, vs2_mv), min(vs3_mv, vs4_mv))
let spread_mv = highest - lowest
echo "vs1_mv = $&vs1_mv"
echo "vs2_mv = $&vs2_mv"
echo "vs3_mv = $&vs3_mv"
echo "vs4_mv = $&vs4_mv"
echo "spread_mv = $&spread_mv"

* print the drain currents
let cell1_ma = 1e3*i(vsense1)[last]
let cell2_ma = 1e3*i(vsense2)[last]
let cell3_ma = 1e3*i(vsense3)[last]
let cell4_ma = 1e3*i(vsense4)[last]
echo "cell1_ma = $&cell1_ma"
echo "cell2_ma = $&cell2_ma"
echo "cell3_ma = $&cell3_ma"
echo "cell4_ma = $&cell4_ma"

* print the gate estimate at this corner
let rgate_ohm = v(gate_probe)[last]/1m
echo "rgate_ohm = $&rgate_ohm"
.endc
.end
