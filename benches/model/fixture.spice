almond-line model extraction, core fixture
.include @header@
.include @netlist@

* supply and controls at the kept code
VDD vdd 0 {vdd}
Vpd pd 0 dc 0
Vtrim0 trim0 0 dc @trim0@
Vtrim1 trim1 0 dc @trim1@
Vtrim2 trim2 0 dc @trim2@
Vtrim3 trim3 0 dc @trim3@

* bias chain and core
XREF vdd 0 pd pdb vbp bias_ref
XDAC vdd 0 vbp pd trim0 trim1 trim2 trim3 ig ic trim_dac
XCORE g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas ig ic pd pdb 0 da_core

* feed DC through chokes
* The 1 H chokes and 1 mF couplings open and close at every analysed frequency, so each port
* sees the core alone. Couplings of 1 F admitted so much more than the core at GHz that the
* port currents lost about 0.3 % to rounding, which moved the fitted cgs and cds.
Lg1 vgb g1 1
Lg2 vgb g2 1
Lg3 vgb g3 1
Lg4 vgb g4 1
Lgt vgb gt 1
Vid1 vdd feed1 dc 0
Ld1 feed1 d1 1
Vid2 vdd feed2 dc 0
Ld2 feed2 d2 1
Vid3 vdd feed3 dc 0
Ld3 feed3 d3 1
Vid4 vdd feed4 dc 0
Ld4 feed4 d4 1
Ldt vdd dt 1

* drive each port through a coupling
Cg1 g1 ag1 1m
Vg1 ag1 0 dc 0 ac 0
Cg2 g2 ag2 1m
Vg2 ag2 0 dc 0 ac 0
Cg3 g3 ag3 1m
Vg3 ag3 0 dc 0 ac 0
Cg4 g4 ag4 1m
Vg4 ag4 0 dc 0 ac 0
Cgt gt agt 1m
Vgt agt 0 dc 0 ac 0
Cd1 d1 ad1 1m
Vd1 ad1 0 dc 0 ac 0
Cd2 d2 ad2 1m
Vd2 ad2 0 dc 0 ac 0
Cd3 d3 ad3 1m
Vd3 ad3 0 dc 0 ac 0
Cd4 d4 ad4 1m
Vd4 ad4 0 dc 0 ac 0
Cdt dt adt 1m
Vdt adt 0 dc 0 ac 0

* lone pads, as drawn
XPADG padg 0 sky130_fd_pr__cap_mim_m3_1 w=@gate_pad_w@ l=@gate_pad_l@
Vpadg padg 0 dc 0 ac 0
XPADD padd 0 sky130_fd_pr__cap_mim_m3_1 w=@drain_pad_w@ l=@drain_pad_l@
Vpadd padd 0 dc 0 ac 0

.control
set num_threads=1
shell rm -f cell_currents.txt bias.txt y_v*

* read the cells' currents and every core node, which the first cell's sweeps hold
op
let current1 = i(vid1)
let current2 = i(vid2)
let current3 = i(vid3)
let current4 = i(vid4)
echo "$&current1 $&current2 $&current3 $&current4" > cell_currents.txt
set numdgt=12
print @core_nodes@ > bias.txt
destroy all

* excite one port at a time
foreach port vg1 vg2 vg3 vg4 vgt vd1 vd2 vd3 vd4 vdt vpadg vpadd
  alter $port ac = 1
  ac dec 10 1e6 1e10
  wrdata y_$port i(vg1) i(vg2) i(vg3) i(vg4) i(vgt) i(vd1) i(vd2) i(vd3) i(vd4) i(vdt) i(vpadg) i(vpadd)
  alter $port ac = 0
  destroy all
end
.endc
.end
