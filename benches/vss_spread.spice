almond-line source spread of the four cells at code 15
.include ../circuit/bias_ref.spice
.include ../circuit/trim_dac.spice
.include ../circuit/gate_bias.spice
.include ../circuit/cascode_bias.spice

* VSS network of the drawn core
* Each cell's metal3 source bar reaches the west spine through rsource. The spine (8 um of
* metal3 and metal4) runs from the VSS pins at the south corner past rows 4, 3, 2 and 1 to
* those at the north corner: rsouth and rnorth are its end segments, rspine the 75.5 um
* between two rows. The east spine and the rails are left out and no pin is taken along the
* west edge, which makes the spread larger than drawn.
.param rsource=0.306 rsouth=0.088 rspine=0.222 rnorth=0.252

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

* supply and controls at code 15
VDD vdd 0 {vdd}
Vpd pd 0 dc 0
Vtrim0 trim0 0 dc {vdd}
Vtrim1 trim1 0 dc {vdd}
Vtrim2 trim2 0 dc {vdd}
Vtrim3 trim3 0 dc {vdd}

* bias chain as in almond_line
XREF vdd 0 pd pdb vbp bias_ref
XDAC vdd 0 vbp pd trim0 trim1 trim2 trim3 ig ic trim_dac
XGATE ig vgb vcas 0 gate_bias
XCASC ic vcas 0 cascode_bias

* cells on their gate taps and drain feeds
* The lines carry no gate current, so 1 ohm stands for the whole gate path.
Rg1 vgb g1 1
Rg2 vgb g2 1
Rg3 vgb g3 1
Rg4 vgb g4 1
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

* source bars to the spine
Rsource1 s1 n1 {rsource}
Rsource2 s2 n2 {rsource}
Rsource3 s3 n3 {rsource}
Rsource4 s4 n4 {rsource}

* spine from the north pins to the south pins
Rnorth 0 n1 {rnorth}
Rspine12 n1 n2 {rspine}
Rspine23 n2 n3 {rspine}
Rspine34 n3 n4 {rspine}
Rsouth n4 0 {rsouth}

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
.endc
.end
