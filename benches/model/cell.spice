almond-line model extraction, first cell's sweeps
.include @header@
.include @netlist@

* core alone, every node held at the fixture's operating point
* The bias chain carries no current into the cells' gates, so its levels hold while the first
* cell is swept. Leaving it out spares every sweep point its slow convergence at ff_m40.
@core@
@held@

* offset the first cell's gate and drop its drain from their operating points
Vgate1 gate1 0 dc @g1@
Vsweep g1 gate1 dc 0
Vdrain1 drain1 0 dc @d1@
Vid1 drain1 d1 dc 0

.control
set num_threads=1
shell rm -f cell_current.txt transfer.txt drain_*

* read the first cell's current at the operating point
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

* sweep the first cell's drain down at four gate steps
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
