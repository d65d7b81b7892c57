almond-line replica against a cell at the trimmed code
.include ../circuit/almond_line.spice
.include board.spice

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vsource source 0 dc 0 ac 1
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

* second bias chain and core on the same code, for their currents
* The lines and the choke are shorts at DC, so the gate taps sit on GT and the drains on VDD,
* each drain and IG through a sense source. Its extracted devices carry no names to probe.
XREF2 vdd 0 pd pdb2 vbp2 bias_ref
XDAC2 vdd 0 vbp2 pd trim0 trim1 trim2 trim3 ig_dac ic2 trim_dac
Vsense_ig ig_dac ig2 dc 0
Vsense_d1 vdd d1 dc 0
Vsense_d2 vdd d2 dc 0
XCORE2 gt2 gt2 gt2 gt2 d1 d2 vdd vdd gt2 vdd vgb2 vcas2 ig2 ic2 pd pdb2 0 da_core

.include trim_search.inc

.control
op

* compare the currents
let cell_ma = i(vsense_d1)*1e3
let replica_ma = i(vsense_ig)*1e3
let ratio = cell_ma/replica_ma
echo "cell_ma = $&cell_ma"
echo "replica_ma = $&replica_ma"
echo "ratio = $&ratio"
echo "vgb = $&v(vgb2)"
echo "vcas = $&v(vcas2)"
.endc
.end
