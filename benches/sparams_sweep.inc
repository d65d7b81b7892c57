* S-parameter sweep
* The sparams post reads sparams.txt and refuses it unless it holds the sweep in sweep.txt.

.control
set sweep_points = 100
sp lin $sweep_points 1e8 1e10
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
echo "$sweep_points 1e8 1e10" > sweep.txt
destroy all
.endc
