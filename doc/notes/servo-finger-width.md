# servo: wide single-finger devices carry too little current

A first attempt scaled the OTA's folding sources by width to 24u in one finger. They carried 7.55 uA instead of 12 uA, the slew-boost window sat active at balance, and rep settled 31 mV above rext at tt_27C_1v20 (servo_loop deck on the candidate's netlists, schematic).
An operating point of single PMOS devices of L = 2u at the reference's Vsg gave 5.0 uA at 10u, 7.8 uA at 16u and 7.7 uA at 24u, against 12.1 uA for 24u in three fingers. The kit's model stops adding current somewhere between 10 and 16 um of finger width.
Devices that were scaled now keep their unit finger and take m (tail, folding sources, cascodes and mirror at m=4). Ratios are also kept between devices of equal width, because a 6u/2u tail under a 2u/2u diode carried 8.7 uA where 6.3 uA was meant.
