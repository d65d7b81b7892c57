almond-line core line-node capacitance
.include ../circuit/da_core.spice
.include ../circuit/almond_line.spice

* bias at the trimmed code of tt_27
* Code 8 sets VGS 0.79 V on the cells and VCAS 1.10 V (model bench, extracted core). IG and IC
* sit at VGB and VCAS, as they do when the DAC feeds them, so the replica and the stack carry
* their own current from the bias sources.
VDD vdd 0 {vdd}
Vvgb vgb_set 0 0.79
Vvcas vcas 0 1.10
Vpd pd 0 0
Vpdb pdb 0 {vdd}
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

Xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas vgb_set vcas pd pdb 0 da_core

.control
set num_threads=1
op
let lg_now = v(lg_value)
let ld_now = v(ld_value)
set lg_read = "$&lg_now"
set ld_read = "$&ld_now"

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
.endc
.end
