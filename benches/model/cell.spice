almond-line model extraction, first cell's sweeps
.include @header@
.include @netlist@

* core alone at the fixture's bias
* The bias chain carries no current into the gates, so its voltages hold while the first cell
* is swept. Leaving it out spares every sweep point its slow convergence at ff_m40.
VDD vdd 0 {vdd}
Vpd pd 0 dc 0
Vpdb pdb 0 dc @pdb@
Vvgb vgb 0 dc @vgb@
Vvcas vcas 0 dc @vcas@
XCORE g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vcas pd pdb 0 da_core

* feed DC through chokes
* Vsweep offsets the first cell's gate for the transfer curve, and Vid1 drops its drain.
Vsweep sweep1 vgb dc 0
Lg1 sweep1 g1 1
Lg2 vgb g2 1
Lg3 vgb g3 1
Lg4 vgb g4 1
Lgt vgb gt 1
Vid1 vdd feed1 dc 0
Ld1 feed1 d1 1
Ld2 vdd d2 1
Ld3 vdd d3 1
Ld4 vdd d4 1
Ldt vdd dt 1

.control
set num_threads=1
shell rm -f cell_current.txt transfer.txt drain_*

* read the first cell's current at the bias
op
let current = i(vid1)
set numdgt=12
print current > cell_current.txt
destroy all

* sweep the first cell's gate
dc vsweep -0.45 0.45 0.01
let current = i(vid1)
wrdata transfer.txt current
destroy all

* sweep the first cell's drain down from VDD at four gate steps
foreach step 0 1 2 3
  let offset = 0.15*$step
  alter vsweep dc = offset
  dc vid1 0 1 0.05
  let current = i(vid1)
  wrdata drain_$step current
  destroy all
end
.endc
.end
