# Lane: predriver and clock buffer

Each of the 27 lanes (main, tap1 and tap2 of groups 0 to 3 and 5 to 9) has one predriver. It retimes the encoder's output on the rising edge of its clock and drives the gate of its unit group (g) and of the group's charge dummy (gd) between vss and vreg. The predriver comes in three size classes, so that a one-unit tap lane does not carry the driver of a 59-unit group. One clock buffer feeds all lanes and the encoder. Lane figures come from benches/lane.sp on the schematics, run with `signoff sim signoff/clomod.toml lane --corner CORNER`. The charge figures of the whole circuit come from benches/rail.py, run with `signoff sim signoff/clomod.toml rail_2b --corner CORNER` (and rail_3b).

## Predriver

| port | dir | function |
|---|---|---|
| d | in | data from the encoder (0 to vdd), 1 turns the group on |
| ck | in | lane clock, captures on the rising edge |
| clr | in | static clear, high holds g and gd low with the clock stopped |
| g | out | gate of the lane's unit group, 0 to vreg |
| gd | out | gate of the dummy group, 0 to vreg |
| vdd, vreg, vss | supply | flop, buffers and dummy pulse on vdd, final stages on vreg |

The flop is a true single-phase clock (TSPC) flop of nine devices on vdd, with its clocked devices at 0.4 um. Two more devices clear it: under clr the precharge path is opened and the middle stage is pulled low, which forces the flop's output high without a clock edge. Two small inverters on vdd follow, and the final inverter (M16, M17) sits on vreg with its body on vreg. Its input swings to vdd, which is above vreg, so the final PMOS turns off hard and only the last stage draws from vreg.

The dummy pulse stage is a dynamic stage on vdd. It is pulled low while ck is high and, while ck is low, is pulled up when g is high or the next d is low, or when clr is asserted. Its output drives the gd driver (M23, M24), so gd is high except for a low pulse during the second half of a symbol. clr wins with the clock stopped low, which is how the clock buffer holds ck_hi whenever it asserts clr_hi.

### Size classes

| cell | lanes | sized for | M16, M17 (um) | M23, M24 (um) | M25 (um) | M26 (um) | devices |
|---|---|---|---|---|---|---|---|
| predriver_tap | tap1 and tap2 of every group (18) | 12 units plus 17 fF | 12, 1.7 | 6, 0.85 | 5.4 | 2.4/0.2 | 26 |
| predriver_mid | main 0 to 3 (4) | 26 units plus 19 fF | 18, 2.5 | 9, 1.25 | 8.1 | 3.6/0.2 | 26 |
| predriver | main 5 to 9 (5) | 59 units plus 24 fF | 32, 4.4 | 32, 4.4 | 14.4 | none | 25 |

The tap class covers tap groups up to 12 units, 20% above the largest tap group today, and its load is set mostly by the gate line, so a change of the tap counts does not move a lane out of its class. The buffers and the dummy pulse stage scale with the final stage. The 27 lanes hold 697 devices, against 648 in the first circuit, because the compensator and the trim device were added and none was taken out.

## Equal load on vreg

Each lane draws one gate charge from vreg in every symbol. When g is about to rise, the dummy pulse is skipped and g takes the charge. In every other symbol gd falls during the second half of the symbol and rises again at the next rising ck edge, which takes the same charge into the dummy. The benches count the charge in windows from one falling ck edge to the next, so that each window holds exactly one of the two events.

Two devices keep the windows equal:
- M25 is a PMOS with source, drain and body on vreg and its gate on the buffer node, which moves against the gate of M16. The gate charge that M16 draws from vreg when g rises, and returns only when g falls some symbols later, is returned at once by M25, and the reverse on a fall. At 0.5 times the width of M16 it overcompensated by 2 to 3 fC in the mid class at tt, and 0.45 is used.
- In the tap and mid classes the gd driver is half the size of the g driver, which saves about a third of the lane's vdd current because the pulse node toggles in three symbols out of four. The smaller driver takes less overlap and junction charge with gd, and M26, a MOS capacitor of the dummy's own kind on gd, makes it up. The large class runs only in 3-bit mode, where power is not budgeted, and keeps an exact copy.

The lane bench holds the group's drains at 1.05 V for the tap and mid classes (the 2-bit levels) and at 0.7 V for the large class, and the dummies' drains on vss. charge_swing is the largest departure of the running charge from its mean over the record.

| figure (fC) | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| charge_tap_fc | 36.9 | 34.9 | 34.8 | 38.2 |
| charge_rise_tap_fc | 36.7 | 35.8 | 35.9 | 38.3 |
| charge_fall_tap_fc | 36.7 | 34.9 | 34.9 | 37.7 |
| charge_hold_tap_fc | 37.1 | 34.3 | 34.1 | 38.5 |
| charge_swing_tap_fc | 0.6 | 2.5 | 3.0 | 1.0 |
| charge_mid_fc | 56.4 | 54.0 | 53.7 | 59.0 |
| charge_rise_mid_fc | 55.6 | 54.6 | 54.9 | 58.3 |
| charge_fall_mid_fc | 57.2 | 53.7 | 53.2 | 59.3 |
| charge_hold_mid_fc | 56.5 | 53.8 | 53.4 | 59.3 |
| charge_swing_mid_fc | 0.7 | 3.0 | 3.5 | 1.0 |
| charge_large_fc | 104.9 | 100.5 | 100.4 | 110.1 |
| charge_rise_large_fc | 102.1 | 98.3 | 95.3 | 107.6 |
| charge_fall_large_fc | 106.2 | 98.5 | 100.1 | 110.5 |
| charge_hold_large_fc | 105.7 | 101.3 | 101.6 | 111.2 |
| charge_swing_large_fc | 3.5 | 4.4 | 4.4 | 3.9 |

## Charge in the whole circuit

benches/rail.py runs the whole circuit (netlist/clomod.sp with the encoder in Icarus and the cable) with vreg held at its idle value by a bench source, PRBS-7 data through the encoder, and 60 symbols after 20 ns. It integrates the source's current from one falling ck edge to the next and removes the mean and a straight line in time, because the pass device still feeds a slowly drifting current into the held rail. What remains is the data-dependent charge. The servo corrects over about 16 symbols, so the budget (about 8 fC a symbol on 42 pF, 30 fC on 150 pF) compares with the peak-to-peak of the 16-symbol average. The bench then fits the window charge on the units and lanes that rise and fall and on the units held on times the fall of the pad. A run takes 630 to 1130 s of CPU (cpu_s) on this machine.

| figure (fC a symbol, summed over the lanes) | 2-bit, tt_27C_1v20 | 2-bit, ss_85C_1v08 | 3-bit, tt_27C_1v20 | 3-bit, ss_85C_1v08 | 3-bit, ff_0C_1v32 |
|---|---|---|---|---|---|
| charge_per_symbol_fc | 380.3 | 395.5 | 1110.4 | 1159.1 | 1063.3 |
| charge_spread_fc (rms) | 3.86 | 4.5 | 25.5 | 23.0 | 29.5 |
| charge_ptp_fc | 14.8 | 18.8 | 114.3 | 103.5 | 129.3 |
| charge_avg16_ptp_fc | 1.62 | 1.6 | 11.6 | 9.7 | 12.7 |
| fc_per_lane_rise | 1.03 | 1.00 | 0.94 | 0.20 | 1.34 |
| fc_per_lane_fall | -0.71 | -0.75 | -0.75 | -0.60 | -0.85 |
| fc_per_unit_rise | 0.041 | 0.083 | 0.202 | 0.208 | 0.215 |
| fc_per_unit_held_volt | 0.30 | -0.07 | 0.23 | 0.23 | 0.23 |

In the first circuit the same bench at tt_27C_1v20 gave 58.5 fC for the 3-bit avg16 and a spread of 165 fC, with 27 fC more in a symbol where a lane's g rose and 16 fC less where it fell. The lanes now leave about 1 fC a lane. The 2-bit figures meet the budget on 42 pF. The 3-bit avg16, 9.7 to 12.7 fC over the three corners run, meets 30 fC on 150 pF and misses 8 fC on 42 pF. It is set by the Miller charge of the units held on while the pad moves over 0.31 to 1.09 V, which the lanes cannot cancel (doc/notes/rail-data-dependent-charge.md). In 2-bit mode the pad moves over only about 0.24 V, so the fit leaves the Miller term poorly determined there (0.30 at tt, -0.07 at ss_85C_1v08).

## Clock buffer

| port | dir | function |
|---|---|---|
| ckin | in | bench clock |
| mode | in | the encoder's mode_q: 1 while the current or the previous symbol is a 3-bit symbol |
| ck | out | clocks of the 12 predrivers of groups 0 to 3 |
| ck_hi | out | clocks of the 15 predrivers of groups 5 to 9, held low when mode is 0 |
| clr_hi | out | high when mode is 0, clears the lanes of groups 5 to 9 |
| ck_enc | out | encoder clock, taken from the first stage so that it leads ck |
| vdd, vss | supply | |

Four inverters lead to ck. ck_hi has the same number of stages, with a NAND of the second stage and enable_hi in place of the third inverter. enable_hi is mode through a latch that is transparent while that stage is low and holds while it is high (M21 to M30, ten devices). mode_q leaves the encoder shortly after ck rises, so without the latch a rising mode would start ck_hi in the middle of a clock phase, with a runt edge at the moment the encoder's outputs change. With the latch a change of mode reaches ck_hi only at the next whole rising edge, the edge at which lanes 5 to 9 capture the first symbol of the new mode. ck_enc is the first stage (ckin_b) through one inverter (M17, M18), so it leads ck by the three stages that follow, less its own. clr_hi is enable_hi through one inverter, so the lanes are cleared only once their clock has stopped low.

The encoder keeps mode_q high for one symbol after the last 3-bit symbol. Lanes 5 to 9 capture one more symbol, the first 2-bit one, in which their groups are off, before the clear acts. link_2b passes through four of the deepest 3-bit symbols from lanes 5 to 9 preset to a 1 and scores them (doc/notes/link-mode-switch.md).

Each of ck and ck_hi carries a 50 fF wire estimate in the schematic. The lane bench adds the clock pins of the lanes that it does not instantiate (4.5 fF a tap lane, 5.4 fF a mid lane and 8.5 fF a large lane, from ck_pin_*_ff at tt) and on ck_enc the first buffer of the encoder's clock tree with 27 fF for its wires and the wire from the clock buffer. With the smaller clock pins the output stages were scaled down to 9 um PMOS on ck (10 um on ck_hi) and 4 um NMOS.

## Timing and edges

| figure | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| ck_to_g_tap_ps | 654.6 | 1104.4 | 1111.4 | 440.8 |
| ck_to_g_mid_ps | 661.6 | 1070.3 | 1070.1 | 446.7 |
| ck_to_g_large_ps | 678.9 | 1071.9 | 1071.2 | 460.0 |
| g_rise_tap_ps | 71.5 | 98.4 | 105.3 | 53.8 |
| g_rise_mid_ps | 73.2 | 100.0 | 106.8 | 55.6 |
| g_rise_large_ps | 75.4 | 101.6 | 108.0 | 57.7 |
| g_fall_tap_ps | 63.5 | 102.3 | 95.4 | 46.1 |
| g_fall_mid_ps | 64.0 | 102.2 | 94.7 | 46.9 |
| g_fall_large_ps | 63.5 | 99.7 | 91.6 | 46.9 |
| setup_ps | 69.8 | 144.0 | 152.2 | 41.5 |
| hold_ps | 46.4 | 59.4 | 56.8 | 30.7 |
| ck_enc_skew_ps | -146.3 | -228.1 | -227.5 | -100.7 |
| enc_output_ps | 274.7 | 458.5 | 466.5 | 184.1 |
| encoder_hold_margin_ps | 228.3 | 399.1 | 409.7 | 153.4 |
| ck_duty_pct | 50.6 | 50.3 | 50.5 | 50.2 |
| ck_edge_ps | 105.8 | 159.2 | 151.3 | 74.5 |
| clr_ok | 1 | 1 | 1 | 1 |

Currents at 800 MS/s, averaged over the PRBS record. The clock figure is for 2-bit mode, with ck_hi stopped. The large lane's figures are at 800 MS/s, which it never runs at in the transmitter.

| figure (uA, fF) | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| lane_vdd_tap_ua | 24.9 | 20.4 | 20.1 | 28.4 |
| lane_vdd_mid_ua | 34.3 | 28.6 | 28.3 | 39.0 |
| lane_vdd_large_ua | 76.4 | 61.8 | 61.4 | 86.9 |
| lane_vreg_tap_ua | 29.5 | 27.9 | 27.8 | 30.6 |
| lane_vreg_mid_ua | 45.2 | 43.2 | 43.0 | 47.3 |
| lane_vreg_large_ua | 84.0 | 80.4 | 80.3 | 88.1 |
| clock_vdd_ua | 228.1 | 200.7 | 200.9 | 257.1 |
| ck_pin_tap_ff | 4.4 | 4.1 | 4.1 | 4.8 |
| ck_pin_mid_ff | 5.3 | 4.9 | 4.9 | 5.7 |
| ck_pin_large_ff | 8.5 | 7.6 | 7.6 | 9.1 |

The encoder's clock leads the lanes' clock. With ck_enc taken after ck, as in the first circuit, it lagged ck by 87.7 to 213.1 ps, and the routed encoder missed setup at the slow Liberty by 0.37 ns, because its tree, clock-to-output, decode and port buffer take about 1.23 ns there (doc/notes/encoder-flow-setup.md). ck_enc now comes from the first stage through one inverter and leads ck by 100.7 to 228.1 ps. The lead grows with the gate delay, as the encoder's path does, so it is largest where the encoder is slowest. The extra load on ckin_b delays ck against ckin by 70 ps at tt and 120 ps at the slow corners, which shows in ck_to_g and moves nothing else in the lane. The clock current fell by 6.4 uA at tt, since the small inverter of the old ck_enc path is gone.

The encoder's SDC (flow/encoder.sdc) takes setup_ps, hold_ps and ck_enc_skew_ps from this bench at each corner, and rows of signoff/clomod.toml (lane_setup_slow and those after it) hold the lane's figures inside the SDC's, so a slower lane fails there. Setup at the slow corners rose from 130.5 and 141.3 ps to 144.0 and 152.2 ps with the new clock buffer, and hold fell from 70.7 to 59.4 ps at ss_85C_1v08.

The bench also carries the routed encoder's shortest kind of path on the kit's cells: ck_enc through two tree buffers to a toggling flop and one gate, loaded as in the routed layout. enc_output_ps is the time from the rising edge of ck to the change of that output, taken from the ck_enc edge that launched it, and encoder_hold_margin_ps is that time less the lane's hold time. At ff_0C_1v32, where hold binds, the output moves 184.1 ps after ck and 153.4 ps after the end of the lane's hold time. The encoder_flow bench checks the same with the real routed paths (doc/encoder.md).

Setup and hold come from a seven-step bisection of one data edge on a probe lane of the mid class, for both data polarities, so they resolve to about 3 ps. Edges are 10-90% at the largest group of each class with its gate line. The large class is clocked at 800 MS/s in the bench, although it runs at 333 MS/s in the transmitter.

The dummy pulse evaluates d while ck is low, so d must settle before ck falls, half a symbol after the capturing edge. A later d is still captured correctly, but the dummy then pulses once more than it should. The bench places every data edge 600 ps after the source clock edge, which lands it between the lane's hold time and the fall of ck at every corner.

## Power

At tt_27C_1v20 in 2-bit mode at 800 MS/s, with the 12 lanes of groups 0 to 3 running and the 15 lanes of groups 5 to 9 cleared. All lines are from the schematics and are paid at vdd.

| line | first circuit (mW) | now (mW) | target (mW) | how it is measured |
|---|---|---|---|---|
| lanes on vdd (flops, buffers, dummy pulse) | about 1.0 | 0.403 | 0.28 | lane: 8 times lane_vdd_tap_ua (24.9 uA) and 4 times lane_vdd_mid_ua (34.3 uA), at 1.2 V |
| vreg charge (units, gate lines, final stages) | about 0.66 | 0.365 | 0.22 | rail_2b: charge_per_symbol_fc (380.3 fC) at 800 MS/s, 304 uA at 1.2 V |
| clock buffer with its ck and ck_enc loads | 0.43 | 0.274 | 0.15 | lane: clock_vdd_ua (228.1 uA) with ck_hi stopped |
| total of these lines | about 2.09 | 1.042 | 0.65 | |

The lane lines do not depend on the group, so the lane bench's largest groups do not bias them. The vreg line comes from the whole circuit, so it holds the real groups and gate lines.

None of the three lines meets its target:
- The vreg line has a floor in the gate lines. Each lane charges either its g line or its gd line in every symbol, and 12 lines of 10 fF plus the array's own 5 to 9 fF take about 150 fC a symbol, 0.14 mW, before any unit or driver. The final stages are set by the 100 ps edges at the slow corners on those lines.
- The clock line has a floor in its loads. The 50 fF wire estimate on ck, the 30 fF of the encoder's flops and 12 clock pins of 4.5 to 5.4 fF cost about 0.16 mW at 800 MHz with no buffer at all.
- The lanes on vdd are now led by the dummy pulse, which swings the gate of the gd driver in three symbols out of four, and by the g driver's gate and M25. Halving the gd driver took the tap lane from 32.2 to 24.9 uA and the mid lane from 46.8 to 34.3 uA.
