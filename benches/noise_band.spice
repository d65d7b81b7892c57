almond-line noise figure over the band
.include ../circuit/almond_line.spice
.include board.spice

* supply and controls
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0

* noiseless source and mixer load
* The source's own noise is added in the figure, referred to 290 K, as in the noise bench.
Vsource source 0 dc 0 ac 1
Rsource source p1 50 noisy=0
Rload p2 0 50 noisy=0

Xboard p1 p2 rf_in rf_out vdd pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board
Xdut rf_in rf_out vdd 0 pd trim0 trim1 trim2 trim3 almond_line

.include trim_search.inc

.control
* noise from 0.5 to 3.5 GHz in 0.1 GHz steps
* The sweep lands on 2 GHz, so it can be compared with the noise bench's own point.
noise v(p2) vsource lin 31 0.5e9 3.5e9
setplot noise1
wrdata noise_band.txt inoise_spectrum
.endc
.end
