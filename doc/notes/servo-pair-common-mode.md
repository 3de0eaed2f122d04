# servo: the bridge's common mode leaks through the OTA at full load

A candidate with the first circuit's 40u/2u pair, a 2u/4u folded mirror, four times the OTA current, 151 pF on vreg and the eight-unit bridge gave 45.5 degrees at full load at ff_0C_1v32 (servo_loop deck on the candidate's netlists, schematic), with the crossover at 24.5 MHz.
Split into stages, the OTA from rep - rext to the gate lagged 12 degrees at 10 MHz and 23 degrees at 20 MHz more than its zero and gate pole explain.
The bridge moves rep and rext together by about eight times their difference, because the replica's current change is taken up by the Rb arm and rext follows the top node.
That common mode charges the tail node through the pair's gate and junction capacitance, and the current reaches the output wherever the folded mirror lags. With the OTA alone, a common-mode input gave 0.16 V/V at the gate at 20 MHz.
The mirror now has L = 2u, which moved its pole above the full-load crossover, and the pair is 20u/2u, which halves the capacitance on the tail. ff_0C_1v32 at full load then gave 60.6 degrees in the same candidate.
The smaller pair raises the OTA's offset sigma from 1.22 to 1.44 mV (30 mismatch seeds at tt_27C_1v20).
