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
* The tone is flat within 0.01 dB about 100 ns after it wakes (158 to 199 ns after the release
* over the corners), so 710 ns reads a part that wakes as late as the row's 500 ns limit. A
* slower part fails in the post script, which refuses a final window that still moves or a
* final tone away from the AC gain. A coupling capacitor larger than the bench's 47 pF needs
* a longer record.
.param wake_stop=710n
.csparam wake_stop={wake_stop}

.control
* release PD with the tone applied
tran 20p $&wake_stop 0 20p
linearize v(p2) v(xdut.vgb) i(vdd)
wrdata wake.txt v(p2)
let final_start = wake_stop - 50n

* take VGB's peak and final mean
* The peak is read on VGB unfiltered, so it includes the tone's own ripple on that node.
meas tran vgb_peak max v(xdut.vgb) from=10n to=$&wake_stop
meas tran vgb_final avg v(xdut.vgb) from=$&final_start to=$&wake_stop
let vgb_overshoot_mv = (vgb_peak - vgb_final)*1e3
echo "vgb_overshoot_mv = $&vgb_overshoot_mv"

* average the supply over one tone period
* The tone modulates the supply current at 2 and 4 GHz, so its peak is taken on a running
* mean over one 0.5 ns period (the difference of the running charge), which nulls both.
let supply = -i(vdd)
let charge = integ(supply)
let last = length(time) - 1
let lag = floor(0.5n/(time[1] - time[0]) + 0.5)
let window_mean = (charge[lag, last] - charge[0, last - lag])/(time[lag, last] - time[0, last - lag])
let after_release = time[0, last - lag] ge 10n
let supply_peak = vecmax(window_mean*after_release)
meas tran supply_final avg supply from=$&final_start to=$&wake_stop
let supply_overshoot_pct = (supply_peak/supply_final - 1)*100
echo "supply_overshoot_pct = $&supply_overshoot_pct"
.endc
.end
