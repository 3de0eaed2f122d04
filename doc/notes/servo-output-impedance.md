# servo: the output impedance at idle trades against the full-load margin

The first try at a lower rail impedance had 151 pF, three times the OTA current and the short pass device. It gave 300 Ohm of peak |Zout| at idle at tt_27C_1v20 but 435 Ohm at ss_85C_1v08, while the full-load phase margin at ff_0C_1v32 was already down to 50 degrees (servo_loop deck on the candidate's netlists, schematic).
The plateau of |Zout| is 1/(A gm_pass), so it is worst where the pass device's gm is lowest, at idle and hot. The weak-inversion gm of the OTA and of the pass device both fall with temperature, and the pass device's gm rises four to five times from idle to full load, so the crossover spread about nine to one from ss_85C_1v08 at idle to ff_0C_1v32 at full load.
Raising the bleeder from 30 to 50 uA lifts gm_pass at idle by about 1.6 and narrows that spread, for 0.024 mW at tt. With 168 pF, four times the OTA current and the pair and mirror of servo-pair-common-mode.md the worst cases became 280 Ohm (ss_85C_1v08, idle) and 51.8 degrees (ff_0C_1v32, full load).
