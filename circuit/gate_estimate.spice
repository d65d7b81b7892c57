* Gate route estimate
* The extraction holds capacitance only and the kit's MOS card has no gate resistance, so each
* cell's gate path is carried here piece by piece. Every value is the drawn geometry times the
* kit's own corner parameter for its layer, so the run's resistance corner applies, and every
* piece has the kit's temperature coefficients for its layer. The kit gives its sheets at 30 C
* and the simulator refers tc1 and tc2 to 27 C, hence the (27 - 30) terms.
.param gate_estimate_scale=1

.subckt gate_estimate TAP GATE

* drawn geometry of one cell's gate path
* Squares are effective ones: a finger contacted at both ends counts R/12, each neck R/2 of
* its finger, and a bus fed from one end a third of its length.
.param poly_squares=0.018472
.param poly_contacts=160
.param head_mcons=160
.param strap_via1=238 route_via1=484
.param metal2_squares=5.527

* poly fingers and necks
RPOLY TAP POLY {gate_estimate_scale*poly_squares*sw_rp1
+ *(1 - 3*tc1sky130_fd_pr__res_generic_pobody + 9*tc2sky130_fd_pr__res_generic_pobody)}
+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}

* poly contacts
RLICON POLY LICON {gate_estimate_scale*sw_rcp1/poly_contacts*(1 - 3*tc1rcgp + 9*tc2rcgp)}
+ tc1={tc1rcgp} tc2={tc2rcgp}

* head mcon
RMCON LICON MCON {gate_estimate_scale*sw_rcl1/head_mcons*(1 - 3*tc1rcl1 + 9*tc2rcl1)}
+ tc1={tc1rcl1} tc2={tc2rcl1}

* strap and route via1
RVIA1 MCON VIA1 {gate_estimate_scale*sw_rcvia*(1/strap_via1 + 1/route_via1)
+ *(1 - 3*tc1rvia + 9*tc2rvia)} tc1={tc1rvia} tc2={tc2rvia}

* gate buses and route on metal2
RMETAL VIA1 GATE {gate_estimate_scale*metal2_squares*sw_sky130_fd_pr__res_generic_m2_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m2 + 9*tc2sky130_fd_pr__res_generic_m2)}
+ tc1={tc1sky130_fd_pr__res_generic_m2} tc2={tc2sky130_fd_pr__res_generic_m2}

.ends gate_estimate
