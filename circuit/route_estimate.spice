* Route resistance estimates
* The extraction holds capacitance only and the kit's MOS card has no gate resistance, so the
* routes above 1 ohm are carried here piece by piece. Every value is the drawn geometry times
* the kit's own corner parameter for its layer, so the run's resistance corner applies, and
* every piece has the kit's temperature coefficients for its layer. The kit gives its sheets
* at 30 C while the simulator refers tc1 and tc2 to 27 C, hence the (27 - 30) terms. Metal1
* and metal2 have the same sheet in the kit, so a route of both is priced as metal2.
.param gate_estimate_scale=1

* Gate path of one cell, from its pin to its fingers
* Poly squares are effective ones: a finger contacted at both ends counts R/12, and the necks
* and the bar up to the first contact row are 160 in parallel. The buses along the fingers
* are fed from one end and count a third of their length.
.subckt gate_estimate TAP GATE
.param poly_squares={0.0138889 + 0.533/160 + 0.406/160}
.param row_contacts=224
.param row_squares={0.00893/2}
.param mcons=424
.param strap_via1=476 route_via1=484
.param metal2_squares={0.678 + 1.836 + 1.934}

* metal1 and metal2 route, C and buses
RMETAL TAP M {gate_estimate_scale*metal2_squares*sw_sky130_fd_pr__res_generic_m2_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m2 + 9*tc2sky130_fd_pr__res_generic_m2)}
+ tc1={tc1sky130_fd_pr__res_generic_m2} tc2={tc2sky130_fd_pr__res_generic_m2}

* route and strap via1
RVIA1 M V {gate_estimate_scale*sw_rcvia*(1/route_via1 + 1/strap_via1)
+ *(1 - 3*tc1rvia + 9*tc2rvia)} tc1={tc1rvia} tc2={tc2rvia}

* strap mcon
RMCON V C {gate_estimate_scale*sw_rcl1/mcons*(1 - 3*tc1rcl1 + 9*tc2rcl1)}
+ tc1={tc1rcl1} tc2={tc2rcl1}

* two contact rows on each bar, the second behind one contact pitch of bar poly
RROW1 C B {gate_estimate_scale*sw_rcp1/row_contacts*(1 - 3*tc1rcgp + 9*tc2rcgp)}
+ tc1={tc1rcgp} tc2={tc2rcgp}
RROW2 C R {gate_estimate_scale*sw_rcp1/row_contacts*(1 - 3*tc1rcgp + 9*tc2rcgp)}
+ tc1={tc1rcgp} tc2={tc2rcgp}
RBAR R B {gate_estimate_scale*row_squares*sw_rp1
+ *(1 - 3*tc1sky130_fd_pr__res_generic_pobody + 9*tc2sky130_fd_pr__res_generic_pobody)}
+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}

* bar, necks and fingers
RPOLY B GATE {gate_estimate_scale*poly_squares*sw_rp1
+ *(1 - 3*tc1sky130_fd_pr__res_generic_pobody + 9*tc2sky130_fd_pr__res_generic_pobody)}
+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}
.ends gate_estimate

* Drain route of one cell, from its pin to its drain bar
* The drain bar is priced over a third of the device, where the fingers feed it, and its exit.
* The route drops to metal2 under the VCAS column and to metal1 and metal2 under the east
* spine.
.subckt drain_estimate TAP DRAIN
.param metal3_squares={17.2/3.4 + 114.5/6.8}
.param crossing_squares={20.8/3.4}
.param metal2_squares={11/6.8}
.param via3_cuts=1432 via2_cuts=48 via1_cuts=330

* metal1 and metal2 under the east spine
RSPINE TAP S {metal2_squares*sw_sky130_fd_pr__res_generic_m2_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m2 + 9*tc2sky130_fd_pr__res_generic_m2)}
+ tc1={tc1sky130_fd_pr__res_generic_m2} tc2={tc2sky130_fd_pr__res_generic_m2}

* drop from metal4 to metal1
RVIA1 S V1 {sw_rcvia/via1_cuts*(1 - 3*tc1rvia + 9*tc2rvia)} tc1={tc1rvia} tc2={tc2rvia}
RVIA2 V1 V2 {sw_rcvia2/via2_cuts*(1 - 3*tc1rvia2 + 9*tc2rvia2)} tc1={tc1rvia2} tc2={tc2rvia2}
RVIA3 V2 R {sw_rcvia3/via3_cuts*(1 - 3*tc1rvia3 + 9*tc2rvia3)} tc1={tc1rvia3} tc2={tc2rvia3}

* crossing under the VCAS column, metal3 and metal2 side by side
RCROSS3 R X {crossing_squares*sw_sky130_fd_pr__res_generic_m3_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m3 + 9*tc2sky130_fd_pr__res_generic_m3)}
+ tc1={tc1sky130_fd_pr__res_generic_m3} tc2={tc2sky130_fd_pr__res_generic_m3}
RCROSS2 R X {crossing_squares*sw_sky130_fd_pr__res_generic_m2_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m2 + 9*tc2sky130_fd_pr__res_generic_m2)}
+ tc1={tc1sky130_fd_pr__res_generic_m2} tc2={tc2sky130_fd_pr__res_generic_m2}

* metal3 and metal4 route and the drain bar
RMETAL3 X DRAIN {metal3_squares*sw_sky130_fd_pr__res_generic_m3_rs
+ *(1 - 3*tc1sky130_fd_pr__res_generic_m3 + 9*tc2sky130_fd_pr__res_generic_m3)}
+ tc1={tc1sky130_fd_pr__res_generic_m3} tc2={tc2sky130_fd_pr__res_generic_m3}
.ends drain_estimate
