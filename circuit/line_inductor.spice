* Line inductor model
.subckt line_inductor A B l=1n
L1 A mid {l}
* Hold R at 2*pi*3 GHz*l/8 at every frequency, so Q is 8 only at 3 GHz
R1 mid B {2.35619449e9*l}
.ends line_inductor
