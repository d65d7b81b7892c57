almond-line ground return
.include ../circuit/almond_line.spice
.include board.spice

* package and load return
* ground_inductance lies between the macro's VSS and the board's ground. load_on_macro = 1
* returns the output pad, the mixer capacitance and port 2 to the macro's VSS, as the on-chip
* mixer does, and 0 returns them to the board's ground.
.param ground_inductance=0.5n
.param load_on_macro=1

* supply, controls and ports
VDD vdd 0 {vdd}
Vpd pd_drive 0 dc 0
Vtrim0 trim0_drive 0 dc 0
Vtrim1 trim1_drive 0 dc 0
Vtrim2 trim2_drive 0 dc 0
Vtrim3 trim3_drive 0 dc 0
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 p2 load_ground dc 0 ac 0 portnum 2 z0 50

* Return the macro and the load through the package
* The package inductance is split at the load's return, so that the load returns above it on
* the macro's VSS (load_on_macro = 1) or below it on the board (0). The other part is then a
* zero-valued inductor, which ngspice takes as a short.
Lmacro macro_vss load_ground {ground_inductance*(1 - load_on_macro)}
Lboard load_ground 0 {ground_inductance*load_on_macro}

Xinput p1 rf_in pd_drive pd trim0_drive trim1_drive trim2_drive trim3_drive
+ trim0 trim1 trim2 trim3 board_input
Xoutput rf_out p2 vdd load_ground board_output
Xdut rf_in rf_out vdd macro_vss pd trim0 trim1 trim2 trim3 almond_line

* Refuse a load reference other than 0 or 1, then read S21 across port 2
.csparam load_on_macro={load_on_macro}
.control
if (load_on_macro ne 0) & (load_on_macro ne 1)
  echo "Error: load_on_macro is $&load_on_macro, not 0 or 1"
  quit 1
end
set port2_return = load_ground
.endc

.include trim_search.inc
.include sparams_sweep.inc
.end
