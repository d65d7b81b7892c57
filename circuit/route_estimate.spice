* Route resistance estimates
* The extraction holds capacitance only and the kit's MOS card has no gate resistance, so the
* gate path, the one route above 1 ohm, is carried here piece by piece. Every value is the
* drawn geometry times the kit's own corner parameter for its layer, so the run's resistance
* corner applies, and every piece has the kit's temperature coefficients for its layer. The
* kit gives its sheets at 30 C while the simulator refers tc1 and tc2 to 27 C, so each value
* is scaled by at_27c. Metal1 and metal2 have the same sheet in the kit, so a route of both is
* priced as metal2.
.param gate_estimate_scale=1
.func at_27c(tc1, tc2) {1 - 3*tc1 + 9*tc2}

* Channel input resistance of each cell, referred to its gate node
* The kit's card has rgatemod = 0, so no netlist holds the channel's own input resistance. It
* sits behind the bottom device's 194 fF of input capacitance, not the whole 347 fF node (make
* channel, core_lines), so it is carried as R*(194/347)^2 in series with the node. The card's
* own rgatemod = 2 gives R = 3.4 ohm at tt_27's trimmed code and 3.8 ohm at ss_85's, which refer
* to 1.1 and 1.2 ohm. Long-channel theory gives 1/(5*gm) = 10.4 and 10.6 ohm (3.2 and 3.4 ohm
* referred), but at 0.15 um the carriers cross the channel at their saturated velocity, in
* about a third of the long-channel transit time, which brings it to the card's figure. The
* larger card figure, 1.2 ohm, is carried at every corner, because the trim holds gm nearly
* constant.
.param channel_resistance=1.2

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
+ *at_27c(tc1sky130_fd_pr__res_generic_m2, tc2sky130_fd_pr__res_generic_m2)}
+ tc1={tc1sky130_fd_pr__res_generic_m2} tc2={tc2sky130_fd_pr__res_generic_m2}

* route and strap via1
RVIA1 M V {gate_estimate_scale*sw_rcvia*(1/route_via1 + 1/strap_via1)
+ *at_27c(tc1rvia, tc2rvia)} tc1={tc1rvia} tc2={tc2rvia}

* strap mcon
RMCON V C {gate_estimate_scale*sw_rcl1/mcons*at_27c(tc1rcl1, tc2rcl1)}
+ tc1={tc1rcl1} tc2={tc2rcl1}

* two contact rows on each bar, the second behind one contact pitch of bar poly
RROW1 C B {gate_estimate_scale*sw_rcp1/row_contacts*at_27c(tc1rcgp, tc2rcgp)}
+ tc1={tc1rcgp} tc2={tc2rcgp}
RROW2 C R {gate_estimate_scale*sw_rcp1/row_contacts*at_27c(tc1rcgp, tc2rcgp)}
+ tc1={tc1rcgp} tc2={tc2rcgp}
RBAR R B {gate_estimate_scale*row_squares*sw_rp1
+ *at_27c(tc1sky130_fd_pr__res_generic_pobody, tc2sky130_fd_pr__res_generic_pobody)}
+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}

* bar, necks and fingers
RPOLY B GATE {gate_estimate_scale*poly_squares*sw_rp1
+ *at_27c(tc1sky130_fd_pr__res_generic_pobody, tc2sky130_fd_pr__res_generic_pobody)}
+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody}
.ends gate_estimate
