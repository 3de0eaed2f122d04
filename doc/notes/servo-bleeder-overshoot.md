# servo: a smaller bleeder stretched the start from 0 V

With the three-unit replica we swept the bleeder down from 50 uA (scratch runs of servo_loop and servo_start on the candidate's netlists, schematic).
The idle phase margin allowed far less than 50 uA, but settling from 0 V missed the 1 us row first: 0.82 us at 37 uA and 1.16 us at 25 uA, both at ss_85C_1v08.
The start overshoots by about 60 mV, because the pass device charges 168 pF at up to 1.4 mA. With the pass device then off, only the bleeder discharged vreg, at about 0.13 V/us with 25 uA.

A first flag taken from the slew boost's low branch (k2) drove clamp, and so Mdc, during the overshoot. It worked at tt_27C_1v20, ss_0C_1v08 and ff_0C_1v32 but not at ss_85C_1v08.
There the strong replica pulls the bridge top down to about 0.62 V and both OTA inputs to about 0.5 V, where the OTA's tail has no headroom, so its folded current barely leaves the slew window.

The flag now comes from a small PMOS pair on rep and rext with a 7:5 mirror load, which works at that common mode and trips at about 20 mV whatever the currents.
It only switches Mdc, since the gate pull-up and the floating Cc belong to the rext clamp. With it, 25 uA settled in 0.65 us at the worst corner.

The crossings then set the bleeder. At ff_85C_1v08 the bcs resistors and capacitors raise the Rz Cc zero and the hot pass device has its least gm, so with 2.8 pF of Cc the idle margin there was 45.9 degrees at 15 uA and 49.7 degrees at 20 uA.
Cc is now 4.1 pF, which moves the zero from 1.0 to 0.73 MHz, and the bleeder 20 uA: 56.9 degrees at ff_85C_1v08 and at least 64 degrees at the four corners.
