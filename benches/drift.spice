almond-line S21 at a held trim code
.include ../circuit/almond_line.spice
.include board.spice

* held code, set by the run
* The default of -1 is no code, so a run that does not set drift_code prints
* code = -1 and its reader refuses it.
.param drift_code=-1

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc {vdd*(drift_code - 2*floor(drift_code/2))}
Vtrim1 trim1_drive 0 dc {vdd*(floor(drift_code/2) - 2*floor(drift_code/4))}
Vtrim2 trim2_drive 0 dc {vdd*(floor(drift_code/4) - 2*floor(drift_code/8))}
Vtrim3 trim3_drive 0 dc {vdd*floor(drift_code/8)}
Vsource source 0 dc 0 ac 1
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.control
* read back the code on the pins
op
let code = (v(trim0_drive) + 2*v(trim1_drive) + 4*v(trim2_drive) + 8*v(trim3_drive))/v(vdd)
echo "code = $&code"

* S21 at 2 GHz
ac lin 1 2e9 2e9
let s21_2g_db = db(2*v(p2))
echo "s21_2g_db = $&s21_2g_db"
.endc
.end
