almond-line compression on the transistors
.include @header@
.include @netlist@
.include @root@/circuit/almond_line.spice
.include @root@/benches/board.spice

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vsource source 0 dc 0 ac 1 sin(0 1m 2e9)
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.include @root@/benches/trim_search.inc

.control
* step the tone at the kept code
shell rm -f tone_*
@tones@
.endc
.end
