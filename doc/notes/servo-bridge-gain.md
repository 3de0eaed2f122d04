# servo: the six-unit bridge raised the loop gain

With six replica units, Ra/Rb becomes 2/15. We took Rb as two strings of five units and Ra as three in parallel, which keeps the bridge top near 0.82 V at 1.08 V.
The gain from vreg to rep - rext is about (Ra + Rb) gm / (1 + gds (Rb + rext)), and it rose from about 1.6 to 1.9 because Ra + Rb grew faster than the replica's gm fell.
With Rz still at 64 kOhm the full-load phase margin at ff_0C_1v32 fell to 40.6 degrees, with the crossover at 31.8 MHz (servo_loop deck on the candidate's netlists, schematic).
Rz is now 54 kOhm with Cc at 2.8 pF, so the zero stays near 1 MHz. That gave 51.8 degrees there and 280 Ohm of peak output impedance at ss_85C_1v08 at idle.
Rb as 1.5 units (top near 0.78 V) would by hand have 28% less gain than the eight-unit bridge, which only a larger Rz could return, at the cost of the gate pole.
