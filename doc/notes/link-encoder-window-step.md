# Link: the earliest encoder delay and the run's time step

At ff_0C_1v32 the link benches must change the lanes' inputs no later than the routed encoder's earliest output, and encoder_window_2b and encoder_window_3b hold that. The d_cosim delay was the routed figure less 80 ps for the bridges and the bench driver.

The .ci/run on commit 1b2ddac gave encoder_window_3b at -1.4 ps at ff_0C_1v32, against 7.5 ps before, while link_2b kept 13.7 ps. The input bridge reads ck_enc at the run's accepted time points and has no interpolation, so it sees an edge up to one time step late. link_3b runs with a 50 ps largest step and link_2b with 20 ps, so the 3-bit margin moved by several ps with any change to the circuit that moved the time points around ck_enc's edge.

Where the earliest output binds, encoder_delay() in benches/link.py now also leaves out the run's largest step. link_3b at ff_0C_1v32 (`signoff sim signoff/clomod.toml link_3b --corner ff_0C_1v32`, outside CI) gave a margin of 48.5 ps, no symbol errors and a 40.19 mV eye. The tap and rail benches pass their own 20 ps step.
