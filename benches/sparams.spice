almond-line S-parameters
.include ../circuit/almond_line.spice
.include board.spice

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.include trim_search.inc
.include sparams_sweep.inc

.control
* settle and read the supply
* The current is printed as drawn from VDD, so it is positive, in mA.
tran 2n 1u
let supply_draw_ma = -i(vdd)*1e3
meas tran supply_ma avg supply_draw_ma from=0.8u to=1u
let supply_mw = supply_ma*v(vdd)[0]
echo "supply_mw = $&supply_mw"
.endc
.end
