# Lane bench: operating point of the setup and hold searches

With the clock devices of the flop cut to 0.4 um, the first operating point of the setup and hold searches in benches/lane.sp failed at ss_0C_1v08 (schematic) with "timestep too small" after gmin and source stepping, and the run gave no figures. With the clock low, the flop's stored node is held by no device in DC, and the searches' short runs start from a DC point.

The bench now sets `.option rshunt=1e12`, which gives every node a path of 1 Tohm to ground. That adds at most about 1 pA at any node, far below the currents the bench prints.
