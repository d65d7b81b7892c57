almond-line replica and cell drain-source voltages at the trimmed code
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

.include trim_search.inc

.control
op

* print the drain-source voltages
let cell_top_vds = @m.xdut.xcore.xt1.msky130_fd_pr__nfet_01v8[vds]
let cell_bottom_vds = @m.xdut.xcore.xb1.msky130_fd_pr__nfet_01v8[vds]
let replica_top_vds = @m.xdut.xcore.xrt.msky130_fd_pr__nfet_01v8[vds]
let replica_bottom_vds = @m.xdut.xcore.xrb.msky130_fd_pr__nfet_01v8[vds]
let vgb = v(xdut.vgb)
let vcas = v(xdut.vcas)
echo "cell_top_vds = $&cell_top_vds"
echo "cell_bottom_vds = $&cell_bottom_vds"
echo "replica_top_vds = $&replica_top_vds"
echo "replica_bottom_vds = $&replica_bottom_vds"
echo "vgb = $&vgb"
echo "vcas = $&vcas"
.endc
.end
