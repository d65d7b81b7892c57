almond-line power-down entry
.include ../circuit/almond_line.spice
.include board.spice

* supply and controls
* PD is asserted at 100 ns with a 100 ps edge, from the trimmed code.
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})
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
* assert PD and wait 2 us
tran 0.5n 2.2u 0 0.5n
meas tran pd_current avg i(vdd) from=2.08u to=2.1u
let rf_out_rise = v(rf_out) - v(vdd)
let vdg1 = v(xdut.d1) - v(xdut.vcas)
let vdg2 = v(xdut.d2) - v(xdut.vcas)
let vdg3 = v(xdut.d3) - v(xdut.vcas)
let vdg4 = v(xdut.d4) - v(xdut.vcas)
let vbp_offset = v(xdut.vbp) - v(vdd)
meas tran rf_out_peak max rf_out_rise from=100n to=2.2u
meas tran vdg1_max max vdg1 from=100n to=2.2u
meas tran vdg2_max max vdg2 from=100n to=2.2u
meas tran vdg3_max max vdg3 from=100n to=2.2u
meas tran vdg4_max max vdg4 from=100n to=2.2u
meas tran vbp_final find vbp_offset at=2.1u

* report power-down figures
let ipd_ua = -pd_current*1e6
let rf_out_peak_mv = rf_out_peak*1e3
let vdg_max_v = max(max(vdg1_max, vdg2_max), max(vdg3_max, vdg4_max))
let vbp_margin_mv = vbp_final*1e3
echo "ipd_ua = $&ipd_ua"
echo "rf_out_peak_mv = $&rf_out_peak_mv"
echo "vdg_max_v = $&vdg_max_v"
echo "vbp_margin_mv = $&vbp_margin_mv"
.endc
.end
