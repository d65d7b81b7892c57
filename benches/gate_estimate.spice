almond-line gate estimate
.include ../circuit/gate_estimate.spice

* drive 1 mA into one cell's gate path
Itest 0 tap dc 1m
Xgate tap 0 gate_estimate

.control
set num_threads=1
op
let rgate_ohm = v(tap)/1m
echo "rgate_ohm = $&rgate_ohm"
.endc
.end
