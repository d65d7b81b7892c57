* almond-line board
.param cblock_in=47p

* Join both sides on the board's ground
.subckt board P1 P2 RF_IN RF_OUT VDD PD_DRIVE PD TRIM0_DRIVE TRIM1_DRIVE TRIM2_DRIVE TRIM3_DRIVE
+ TRIM0 TRIM1 TRIM2 TRIM3
Xinput P1 RF_IN PD_DRIVE PD TRIM0_DRIVE TRIM1_DRIVE TRIM2_DRIVE TRIM3_DRIVE
+ TRIM0 TRIM1 TRIM2 TRIM3 board_input
Xoutput RF_OUT P2 VDD 0 board_output
.ends board

* Build the input side and the control drivers
.subckt board_input P1 RF_IN PD_DRIVE PD TRIM0_DRIVE TRIM1_DRIVE TRIM2_DRIVE TRIM3_DRIVE
+ TRIM0 TRIM1 TRIM2 TRIM3

* input coupling and pad
Cblock_in P1 RF_IN {cblock_in}
Cpad_in RF_IN 0 100f

* control drivers
Rpd PD_DRIVE PD 1k
Rtrim0 TRIM0_DRIVE TRIM0 1k
Rtrim1 TRIM1_DRIVE TRIM1 1k
Rtrim2 TRIM2_DRIVE TRIM2 1k
Rtrim3 TRIM3_DRIVE TRIM3 1k
.ends board_input

* Build the output side on its own ground node
* The ground bench returns the output pad and the mixer to the macro's VSS behind the package,
* while every other bench ties LOAD_GROUND to the board's ground.
.subckt board_output RF_OUT P2 VDD LOAD_GROUND

* output pad, bias choke and coupling
* The choke's parallel resistance gives Q 30 at 2 GHz (30 * 2*pi * 2 GHz * 100 nH).
Cpad_out RF_OUT LOAD_GROUND 100f
Rchoke_dc VDD choke 1
Lchoke choke RF_OUT 100n
Rchoke_q choke RF_OUT 37.7k
Cblock_out RF_OUT P2 47p

* mixer input capacitance
* The mixer's 50 ohm is port 2 itself, or the deck's load resistor.
Cmixer P2 LOAD_GROUND 150f
.ends board_output
