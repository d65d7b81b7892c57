almond-line bias start-up
.include ../circuit/bias_ref.spice
.include ../circuit/trim_dac.spice
.include ../circuit/da_core.spice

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

* drain supply of the cells
* The cells' current is drawn from this source, so chain_current holds the bias chain alone.
Vdrain drain 0 pwl(0 0 20u {vdd})

* bias chain and the core
* The gate taps are tied to GT and the drain taps to DT, as the lines tie them at DC.
Xreference vdd 0 pd pdb vbp bias_ref
Xdac vdd 0 vbp pd trim0 trim1 trim2 trim3 ig ic trim_dac
Xcore gt gt gt gt drain drain drain drain gt drain vgb vcas ig ic pd pdb 0 da_core

.control
set num_threads=1
tran 20n 40u
meas tran chain_current avg i(vdd) from=38u to=40u
let iref_ua = -chain_current*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
