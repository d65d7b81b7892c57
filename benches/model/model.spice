almond-line model on the board
.include @root@/benches/board.spice

* supply, controls and ports
VDD vdd 0 @vdd@
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc @trim0@
Vtrim1 trim1_drive 0 dc @trim1@
Vtrim2 trim2_drive 0 dc @trim2@
Vtrim3 trim3_drive 0 dc @trim3@
Vsource source 0 dc 0 ac 1 sin(0 1m 2e9)
Rsource source p1 50
Rload p2 0 50

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Ndut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line_model
.model almond_line_model almond_line
@parameters@

.control
pre_osdi @osdi@
set num_threads=1
shell rm -f model_s21.txt model_s21_band.txt tone_*

* read S21 at 2 GHz and over the sweep
ac lin 1 2e9 2e9
let s21_db = db(2*v(p2))
echo "$&s21_db" > model_s21.txt
destroy all
ac dec 20 1e8 1e10
let s21 = 2*v(p2)
wrdata model_s21_band.txt s21
destroy all

* step the tone
@tones@
.endc
.end
