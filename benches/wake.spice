almond-line wake-up
.include ../circuit/almond_line.spice
.include board.spice

* supply and controls
* PD is high at the start of the transient and released at 10 ns with a 100 ps
* edge. Its dc value is 0, so the trim search runs with the part awake.
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0

* -30 dBm tone at 2 GHz from 50 ohm
Vsource source 0 dc 0 ac 1 sin(0 0.02 2e9)
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.include trim_search.inc

* record length
* A coupling capacitor larger than the bench's 47 pF needs a longer record,
* so that the tone settles before the final 50 ns window.
.param wake_stop=1010n
.csparam wake_stop={wake_stop}

.control
* release PD with the tone applied
tran 20p $&wake_stop 0 20p
linearize v(p2)
wrdata wake.txt v(p2)
.endc
.end
