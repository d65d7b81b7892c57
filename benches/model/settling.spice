almond-line model extraction, bias settling
.include @header@
.include @netlist@
.include @root@/circuit/almond_line.spice

* supply and controls at the kept code
* The output is held at VDD as the choke holds it, and the input is left open, so the
* bias settles with the core's own load and without the board's coupling capacitor.
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pd_drive pd 1k
Vtrim0 trim0 0 dc @trim0@
Vtrim1 trim1 0 dc @trim1@
Vtrim2 trim2 0 dc @trim2@
Vtrim3 trim3 0 dc @trim3@
Xdut rf_in vdd vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.control
set num_threads=1

* VGB settles within 1 % about 160 ns after the release, so 400 ns leaves a flat final 50 ns
tran 0.5n 400n 0 0.5n
linearize v(xdut.vgb)
let vgb = v(xdut.vgb)
wrdata settling.txt vgb
.endc
.end
