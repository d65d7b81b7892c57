almond-line core line-node capacitance at the trimmed code
.include ../circuit/almond_line.spice
.include board.spice

* supply, controls and ports of the whole amplifier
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

* bias of the probed core
* The sources start at tt_27's trimmed code and are set below to the VGB and VCAS that the
* amplifier reaches at this corner's own code. IG and IC sit at VGB and VCAS, as they do when
* the DAC feeds them, so the replica and the stack carry their own current from the sources.
Vvgb vgb_set 0 0.79
Vvcas vcas 0 1.10
Vprobe_pd probe_pd 0 0
Vprobe_pdb probe_pdb 0 {vdd}
Rvgb vgb_set vgb 10

* feed the line nodes through chokes that the 2 GHz probe does not see
Lg1 g1 vgb_set 10u
Lg2 g2 vgb_set 10u
Lg3 g3 vgb_set 10u
Lg4 g4 vgb_set 10u
Ld1 d1 vdd 10u
Ld2 d2 vdd 10u
Ld3 d3 vdd 10u
Ld4 d4 vdd 10u
Ldt dt vdd 10u

* spiral inductance per section, read back as voltages
Vlg lg_value 0 {lg}
Vld ld_value 0 {ld}

* probe currents
Ig 0 g2 dc 0 ac 0
Id 0 d2 dc 0 ac 0

Xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas vgb_set vcas probe_pd probe_pdb 0 da_core

.include trim_search.inc

.control
* read the amplifier's bias at the kept code
* A node that cannot be read leaves the value at -1, which the range check below refuses.
let vgb_v = -1
let vcas_v = -1
op
let vgb_v = v(xdut.vgb)
let vcas_v = v(xdut.vcas)
let lg_now = v(lg_value)
let ld_now = v(ld_value)
echo "vgb_v = $&vgb_v"
echo "vcas_v = $&vcas_v"

* refuse a bias that is not a working amplifier's
* The comparisons are written as gt and lt, because > and < redirect in ngspice's control
* language. An if whose vector is missing is false, so the stagger sits in the true branch.
let bias_ok = (vgb_v gt 0.4) and (vgb_v lt 1.2) and (vcas_v gt vgb_v) and (vcas_v lt vdd_level)
if bias_ok = 0
  echo "core_lines: error: no working bias read from xdut.vgb and xdut.vcas, so no stagger"
end
if bias_ok = 1
  set lg_read = "$&lg_now"
  set ld_read = "$&ld_now"
  set vgb_read = "$&vgb_v"
  set vcas_read = "$&vcas_v"

  * move the probed core to that bias
  alter vvgb dc = $vgb_read
  alter vvcas dc = $vcas_read
  alter vsource ac = 0

  * Read each node's capacitance from its admittance at 2 GHz
  alter Ig ac = 1
  ac lin 1 2e9 2e9
  let cg_ff = imag(1/v(g2))/(2*pi*2e9)*1e15
  echo "cg_ff = $&cg_ff"
  set cg_read = "$&cg_ff"
  alter Ig ac = 0
  alter Id ac = 1
  ac lin 1 2e9 2e9
  let cd_ff = imag(1/v(d2))/(2*pi*2e9)*1e15
  echo "cd_ff = $&cd_ff"

  * Compare the two sections' cutoffs with the spirals' inductance
  let stagger = sqrt($lg_read*$cg_read/($ld_read*cd_ff))
  echo "stagger = $&stagger"
end
.endc
.end
