almond-line bias start-up
.include ../circuit/bias_ref.spice
.include ../circuit/trim_dac.spice
.include ../circuit/gate_bias.spice
.include ../circuit/cascode_bias.spice

* slow supply ramp with PD low, code 5
VDD vdd 0 pwl(0 0 20u {vdd})
Vpd pd_drive 0 dc 0
Rpd pd_drive pd 1k
Vtrim0 trim0_drive 0 pwl(0 0 20u {vdd})
Vtrim2 trim2_drive 0 pwl(0 0 20u {vdd})
Rtrim0 trim0_drive trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 0 trim3 1k

* bias chain with the core's decaps
Xreference vdd 0 pd pdb vbp bias_ref
Xdac vdd 0 vbp pd trim0 trim1 trim2 trim3 ig ic trim_dac
Xgate ig vgb vcas 0 gate_bias
Xcascode ic vcas 0 cascode_bias
Cvgb vgb 0 30p
Cvcas vcas 0 12p

.control
set num_threads=1
tran 20n 40u
meas tran chain_current avg i(vdd) from=38u to=40u
let iref_ua = -chain_current*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
