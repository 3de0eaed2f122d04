# Lane: predriver and clock buffer

The lanes drive the unit array's gate lines from the encoder's main thermometer. Each group k has a main lane and a tap pair. The main lane retimes the encoder's enable in a first flop (F0) and drives the group's gate line g from a second (F1), so F0 always holds the symbol ahead. The tap pair takes F1's state (q) into its flop T1 on the same edge, and T1's state into T2, so T1 and T2 hold the main state one and two symbols back: this is the de-emphasis delay line, and it carries main states. tap1 and tap2 switch on while their flop holds "off", gated by the encoder's mask in groups 5 to 9 (both modes use groups 0 to 3, whose taps are never masked). Every lane decides only from what it has captured, and no lane reads d between edges.

All lines swing 0 to vdd except the final stages, which sit on vreg, so the gates of the units go to vreg. Lanes 5 to 9 run on the gated clock ck_hi and are held cleared while it is stopped.

## Cells

| cell | lanes | ports |
|---|---|---|
| predriver_mid | main lane of groups 0 to 3 (4) | d ck clr g gd q vdd vreg vss |
| predriver | main lane of groups 5 to 9 (5) | d ck clr g gd q vdd vreg vss |
| predriver_taps | tap pair of every group (9) | d ck clr mask mask_next g1 g2 gd q vdd vreg vss |
| clock_buffer | one | ckin mode mask ck ck_hi clr_hi ck_enc mask_hi mask_next_hi vdd vss |

| port | function |
|---|---|
| d | main lane: the encoder's enable, 1 turns the group on; tap pair: the main lane's q |
| ck | lane clock, captures on the rising edge |
| clr | static clear, high holds every flop at "off" and g, g1, g2 and gd low with the clock stopped |
| mask, mask_next | tap pair: the encoder's mask aligned with g, and one symbol ahead; vdd in groups 0 to 3 |
| g, g1, g2 | gate lines of the main group, of tap1 and of tap2, 0 to vreg |
| gd | gate line of the dummy group (tap1's dummy group for a pair), 0 to vreg |
| q | the state of F1 (main lane) or T2 (tap pair) on vdd, for the next flop of the line |

The flops are true single-phase clock (TSPC) flops of nine devices on vdd with two more for the clear. Their clocked devices are 0.4 um wide, except the precharge devices of F0 (M33, M7 at 1.0 um), which discharge early in the slow clock edge and hold the lane's hold time at ss under the SDC's 65 ps. The final inverters (M16, M17 in a main lane, sized as before per class) sit on vreg with their bodies on vreg, and a compensating PMOS on vreg (M25) returns the charge that the final PMOS's gate draws while g is high. In a tap pair each of g1 and g2 has its own driver of the former tap class (12 units plus 17 fF), behind a NAND with the mask; the mask input has the clear taken out, so the NANDs hold g1 and g2 low under clr whatever the flops hold.

## The dummies

Each lane draws one gate charge from vreg in every symbol. Its dummy pulse stage is a dynamic stage on vdd, pulled low while ck is high and, while ck is low, pulled up unless a gate line of the lane is about to rise. Its output drives the gd driver, so gd falls during the second half of a symbol and rises again with the next rising edge of ck, the edge at which a gate line would have risen. The stage reads captured states only:
- In a main lane, g is about to rise when F1 holds "off" and F0 holds "on".
- In a tap pair, tap j is about to rise when its g is low, mask_next is high and its flop's input (the main lane's q for T1, T1's state for T2) holds "off". tap1 and tap2 of a group never rise at the same edge, because tap1 rises when the main group fell one symbol earlier and tap2 when it fell two symbols earlier, so one dummy serves the pair. It drives tap1's dummy group, and tap2's dummy group is held off at the top level. A rise of tap2 then takes the charge of tap2's group where the dummy would have taken tap1's, which differs by one to three units (the tap2 groups hold one or two units, the tap1 groups two to five), about 2 to 5 fC.

The pair's dummy costs one gate charge a symbol where the two tap lanes of the earlier circuit cost two. The gd drivers are half the size of the g drivers and a MOS capacitor of the dummy's own kind on gd (M26, M61) makes up the charge they no longer take.

## Charge in the whole circuit

benches/rail.py runs the whole circuit (netlist/clomod.sp with the encoder in Icarus and the cable) with vreg held at its idle value by a bench source, PRBS-7 data through the encoder, and 60 symbols after 20 ns. It integrates the source's current from one falling ck edge to the next and removes the mean and a straight line in time, because the pass device still feeds a slowly drifting current into the held rail. What remains is the data-dependent charge. The servo corrects over about 16 symbols, so the budget (about 8 fC a symbol on 42 pF, 30 fC on 150 pF) compares with the peak-to-peak of the 16-symbol average. The bench then fits the window charge on the units and lanes that rise and fall and on the units held on times the fall of the pad. A run takes 630 to 1130 s of CPU (cpu_s) on this machine.

With the delay line, rail_2b at tt_27C_1v20 (`signoff sim benches/rail.toml rail_2b --corner tt_27C_1v20`, the lanes and servo of commit 545a73f on their schematics, extracted array, outside CI, 421 s of CPU) gave 370.3 fC a symbol, a spread of 22.7 fC rms, 81.6 fC peak to peak and 7.4 fC for the 16-symbol average, within the 30 fC of the budget on 168 pF. The fit gives 9.3 fC more in a symbol where a lane's gate line fell and 5.0 fC less where one rose: 2 to 5 fC of that is the pair's dummy, which stands for tap1's group when tap2 rises, and the rest was not traced further. The rail rows of link_2b judge the result. The table below is the earlier circuit's, with one dummy for every lane.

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

Four inverters lead to ck. ck_hi has the same number of stages, with a NAND of the second stage and enable_hi in place of the third inverter. enable_hi is the encoder's mode_q through a latch that is transparent while that stage is low, so a change of mode reaches ck_hi only at the next whole rising edge. clr_hi is enable_hi through one inverter, so lanes 5 to 9 are cleared only once their clock has stopped low. ck_enc is the first stage through one inverter, so it leads ck.

Two TSPC flops on ck_hi, cleared low by clr_hi, take the encoder's mask: mask_next_hi one edge later and mask_hi one edge more, so mask_hi lines up with the main lanes' g and mask_next_hi with their F0. The encoder keeps mode_q high for two symbols after the last 3-bit symbol (mode_q is the OR of the mode and the registered modes of the current and previous symbols), so F0 and then F1 of lanes 5 to 9 capture the first 2-bit symbol, with their groups off and mask_hi low, before the clear acts. At the first 3-bit symbol F1 still holds "off" and mask_hi is low at ck_hi's first edge, so the taps of groups 5 to 9 come on only with the symbol after it, as the reference tap decode has them.

Each of ck and ck_hi carries a 50 fF wire estimate in the schematic and each mask line 40 fF at the top level. The lane bench adds the clock pins of the lanes that it does not instantiate and, on ck_enc, the routed encoder's clock tree with its six registers.

## Figures

The figures below are from benches/lane.sp on the schematics, run with `signoff sim signoff/clomod.toml lane --corner tt_27C_1v20,ss_85C_1v08,ss_0C_1v08,ff_0C_1v32` on the netlists of commit 545a73f, outside CI. The bench holds the group's drains at 1.05 V for the mid class and the tap pair (the 2-bit levels) and at 0.7 V for the large class, and the dummies' drains on vss. It places its data edges late, after ck falls, to show that the dummies no longer depend on when d settles. charge_swing is the largest departure of the running charge from its mean over the record.

### Charge per symbol from vreg (fC)

| figure | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| charge_taps_fc | 36.4 | 35.2 | 35.2 | 37.7 |
| charge_rise_taps_fc | 36.3 | 35.3 | 35.0 | 37.8 |
| charge_fall_taps_fc | 36.2 | 34.9 | 35.3 | 37.2 |
| charge_hold_taps_fc | 36.7 | 35.4 | 35.6 | 38.1 |
| charge_swing_taps_fc | 1.2 | 0.9 | 2.0 | 1.8 |
| charge_mid_fc | 56.3 | 54.0 | 53.7 | 58.9 |
| charge_rise_mid_fc | 55.4 | 54.1 | 53.9 | 58.2 |
| charge_fall_mid_fc | 56.9 | 53.9 | 53.5 | 59.1 |
| charge_hold_mid_fc | 56.5 | 53.9 | 53.6 | 59.3 |
| charge_swing_mid_fc | 1.5 | 1.2 | 1.9 | 2.0 |
| charge_large_fc | 104.8 | 100.3 | 100.2 | 109.9 |
| charge_rise_large_fc | 102.1 | 95.7 | 90.0 | 107.4 |
| charge_fall_large_fc | 106.0 | 100.0 | 102.7 | 110.3 |
| charge_hold_large_fc | 105.7 | 103.1 | 104.6 | 111.1 |
| charge_swing_large_fc | 5.7 | 6.7 | 12.9 | 6.8 |

### Timing and edges

setup_ps and hold_ps come from a seven-step bisection of one data edge on a probe lane of the mid class, for both data polarities. line_margin_main_ps is the hold margin from F0 to F1 inside a main lane, line_margin_boundary_ps from a main lane's q to its tap pair's T1 across a lane pitch of wire, line_margin_pair_ps from T1 to T2, and line_hold_margin_ps the worst of them. The SDC of the encoder (flow/encoder.sdc) takes setup_ps, hold_ps and ck_enc_skew_ps from this bench, and rows of signoff/clomod.toml hold each figure inside the SDC's number.

| figure | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| ck_to_g_taps_ps | 664.6 | 1067.5 | 1071.4 | 448.4 |
| ck_to_g_mid_ps | 652.7 | 1047.3 | 1052.5 | 440.2 |
| ck_to_g_large_ps | 665.6 | 1059.3 | 1063.4 | 457.1 |
| g_rise_taps_ps | 73.2 | 99.2 | 105.7 | 55.7 |
| g_rise_mid_ps | 74.5 | 101.2 | 107.6 | 56.3 |
| g_rise_large_ps | 76.1 | 101.9 | 108.2 | 58.3 |
| g_fall_taps_ps | 65.4 | 104.2 | 96.9 | 48.1 |
| g_fall_mid_ps | 64.6 | 102.9 | 95.3 | 47.3 |
| g_fall_large_ps | 63.8 | 100.0 | 92.0 | 47.1 |
| setup_ps | 68.6 | 119.7 | 127.8 | 40.5 |
| hold_ps | 36.5 | 61.7 | 64.6 | 20.6 |
| ck_enc_skew_ps | -148.5 | -230.4 | -229.4 | -102.7 |
| enc_output_ps | 266.9 | 434.6 | 442.6 | 173.8 |
| encoder_hold_margin_ps | 230.4 | 372.9 | 378.0 | 153.2 |
| line_margin_main_ps | 80.0 | 129.8 | 133.5 | 55.5 |
| line_margin_boundary_ps | 211.6 | 349.5 | 359.1 | 138.2 |
| line_margin_pair_ps | 159.6 | 269.9 | 280.7 | 102.8 |
| line_hold_margin_ps | 80.0 | 129.8 | 133.5 | 55.5 |
| ck_duty_pct | 50.7 | 50.4 | 50.7 | 50.3 |
| ck_edge_ps | 119.4 | 176.8 | 168.0 | 84.9 |
| clr_ok | 1.0 | 1.0 | 1.0 | 1.0 |
| mask_ok | 1.0 | 1.0 | 1.0 | 1.0 |

### Currents

At 800 MS/s, averaged over the PRBS record. The clock figure is for 2-bit mode, with ck_hi stopped. The large lane's figures are at 800 MS/s, which it never runs at in the transmitter.

| figure | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| lane_vdd_taps_ua | 46.5 | 39.5 | 39.0 | 54.8 |
| lane_vdd_mid_ua | 40.9 | 34.9 | 34.6 | 46.6 |
| lane_vdd_large_ua | 83.9 | 68.9 | 68.5 | 95.5 |
| lane_vreg_taps_ua | 29.1 | 28.2 | 28.2 | 30.2 |
| lane_vreg_mid_ua | 45.1 | 43.2 | 42.9 | 47.2 |
| lane_vreg_large_ua | 84.0 | 80.2 | 80.2 | 88.0 |
| clock_vdd_ua | 239.5 | 209.4 | 209.4 | 272.3 |
| ck_pin_taps_ff | 9.4 | 8.6 | 8.6 | 10.0 |
| ck_pin_mid_ff | 9.6 | 8.9 | 8.9 | 10.3 |
| ck_pin_large_ff | 12.7 | 11.7 | 11.7 | 13.7 |

At tt_27C_1v20 in 2-bit mode the four main lanes of groups 0 to 3 and their four tap pairs draw 0.42 mW from vdd (against 0.40 mW for the twelve lanes of the earlier circuit), and the clock buffer 0.29 mW (0.27 mW). The second flop of each main lane and the clock buffer's mask flops are what the delay line costs on vdd, and the shared dummy of each tap pair is what it saves on vreg. doc/power.md has every line of the supply power.
