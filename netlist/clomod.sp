.subckt clomod main0 main1 main2 main3 main5 main6 main7 main8 main9 mask
+ clk ck_enc enable mode ibias rext pad vdd vss

* CLOCK
* mask_hi follows the main lanes' g by the same two flops; mask_next_hi is one symbol ahead
xclock clk mode mask ck ck_hi clr_hi ck_enc mask_hi mask_next_hi vdd vss clock_buffer

* MAIN LANES
* Lanes 5 to 9 run on the gated clock and are cleared while it is stopped. Each main lane
* retimes its enable in one flop and drives g from a second, whose state q feeds the taps.
xlmain0 main0 ck vss g_main0 gd_main0 q_main0 vdd vreg vss predriver_mid
xlmain1 main1 ck vss g_main1 gd_main1 q_main1 vdd vreg vss predriver_mid
xlmain2 main2 ck vss g_main2 gd_main2 q_main2 vdd vreg vss predriver_mid
xlmain3 main3 ck vss g_main3 gd_main3 q_main3 vdd vreg vss predriver_mid
xlmain5 main5 ck_hi clr_hi g_main5 gd_main5 q_main5 vdd vreg vss predriver
xlmain6 main6 ck_hi clr_hi g_main6 gd_main6 q_main6 vdd vreg vss predriver
xlmain7 main7 ck_hi clr_hi g_main7 gd_main7 q_main7 vdd vreg vss predriver
xlmain8 main8 ck_hi clr_hi g_main8 gd_main8 q_main8 vdd vreg vss predriver
xlmain9 main9 ck_hi clr_hi g_main9 gd_main9 q_main9 vdd vreg vss predriver

* TAP PAIRS
* tap1 and tap2 of a group take the main state one and two symbols late. Groups 0 to 3 are
* used by both modes, so their taps are never masked. One dummy serves the pair, on tap1's
* dummy group; tap2's dummy group is held off.
xltaps0 q_main0 ck vss vdd vdd g_tap1_0 g_tap2_0 gd_tap1_0 q_taps0 vdd vreg vss predriver_taps
xltaps1 q_main1 ck vss vdd vdd g_tap1_1 g_tap2_1 gd_tap1_1 q_taps1 vdd vreg vss predriver_taps
xltaps2 q_main2 ck vss vdd vdd g_tap1_2 g_tap2_2 gd_tap1_2 q_taps2 vdd vreg vss predriver_taps
xltaps3 q_main3 ck vss vdd vdd g_tap1_3 g_tap2_3 gd_tap1_3 q_taps3 vdd vreg vss predriver_taps
xltaps5 q_main5 ck_hi clr_hi mask_hi mask_next_hi g_tap1_5 g_tap2_5 gd_tap1_5 q_taps5 vdd vreg vss predriver_taps
xltaps6 q_main6 ck_hi clr_hi mask_hi mask_next_hi g_tap1_6 g_tap2_6 gd_tap1_6 q_taps6 vdd vreg vss predriver_taps
xltaps7 q_main7 ck_hi clr_hi mask_hi mask_next_hi g_tap1_7 g_tap2_7 gd_tap1_7 q_taps7 vdd vreg vss predriver_taps
xltaps8 q_main8 ck_hi clr_hi mask_hi mask_next_hi g_tap1_8 g_tap2_8 gd_tap1_8 q_taps8 vdd vreg vss predriver_taps
xltaps9 q_main9 ck_hi clr_hi mask_hi mask_next_hi g_tap1_9 g_tap2_9 gd_tap1_9 q_taps9 vdd vreg vss predriver_taps

* LINE WIRES
* q runs one lane pitch to the tap pair beside its main lane, estimated 3 fF; the masks run
* along the five tap pairs of groups 5 to 9, estimated 40 fF each
cw_q_main0 q_main0 vss 3f
cw_q_main1 q_main1 vss 3f
cw_q_main2 q_main2 vss 3f
cw_q_main3 q_main3 vss 3f
cw_q_main5 q_main5 vss 3f
cw_q_main6 q_main6 vss 3f
cw_q_main7 q_main7 vss 3f
cw_q_main8 q_main8 vss 3f
cw_q_main9 q_main9 vss 3f
cw_mask_hi mask_hi vss 40f
cw_mask_next_hi mask_next_hi vss 40f

* gate lines from the lanes to the array's edge, estimated 10 fF a line, the dummy's line as long
* as its group's; the lines inside the array come with its extraction
cw_main0 g_main0 vss 10f
cw_main1 g_main1 vss 10f
cw_main2 g_main2 vss 10f
cw_main3 g_main3 vss 10f
cw_main5 g_main5 vss 10f
cw_main6 g_main6 vss 10f
cw_main7 g_main7 vss 10f
cw_main8 g_main8 vss 10f
cw_main9 g_main9 vss 10f
cw_tap1_0 g_tap1_0 vss 10f
cw_tap1_1 g_tap1_1 vss 10f
cw_tap1_2 g_tap1_2 vss 10f
cw_tap1_3 g_tap1_3 vss 10f
cw_tap1_5 g_tap1_5 vss 10f
cw_tap1_6 g_tap1_6 vss 10f
cw_tap1_7 g_tap1_7 vss 10f
cw_tap1_8 g_tap1_8 vss 10f
cw_tap1_9 g_tap1_9 vss 10f
cw_tap2_0 g_tap2_0 vss 10f
cw_tap2_1 g_tap2_1 vss 10f
cw_tap2_2 g_tap2_2 vss 10f
cw_tap2_3 g_tap2_3 vss 10f
cw_tap2_5 g_tap2_5 vss 10f
cw_tap2_6 g_tap2_6 vss 10f
cw_tap2_7 g_tap2_7 vss 10f
cw_tap2_8 g_tap2_8 vss 10f
cw_tap2_9 g_tap2_9 vss 10f
cwd_main0 gd_main0 vss 10f
cwd_main1 gd_main1 vss 10f
cwd_main2 gd_main2 vss 10f
cwd_main3 gd_main3 vss 10f
cwd_main5 gd_main5 vss 10f
cwd_main6 gd_main6 vss 10f
cwd_main7 gd_main7 vss 10f
cwd_main8 gd_main8 vss 10f
cwd_main9 gd_main9 vss 10f
cwd_tap1_0 gd_tap1_0 vss 10f
cwd_tap1_1 gd_tap1_1 vss 10f
cwd_tap1_2 gd_tap1_2 vss 10f
cwd_tap1_3 gd_tap1_3 vss 10f
cwd_tap1_5 gd_tap1_5 vss 10f
cwd_tap1_6 gd_tap1_6 vss 10f
cwd_tap1_7 gd_tap1_7 vss 10f
cwd_tap1_8 gd_tap1_8 vss 10f
cwd_tap1_9 gd_tap1_9 vss 10f

* ARRAY
xarray drain g_main0 g_main1 g_main2 g_main3 g_main5 g_main6 g_main7 g_main8 g_main9 g_tap1_0 g_tap1_1 g_tap1_2 g_tap1_3 g_tap1_5 g_tap1_6 g_tap1_7 g_tap1_8 g_tap1_9 g_tap2_0 g_tap2_1 g_tap2_2 g_tap2_3 g_tap2_5 g_tap2_6 g_tap2_7 g_tap2_8 g_tap2_9
+ gd_main0 gd_main1 gd_main2 gd_main3 gd_main5 gd_main6 gd_main7 gd_main8 gd_main9 gd_tap1_0 gd_tap1_1 gd_tap1_2 gd_tap1_3 gd_tap1_5 gd_tap1_6 gd_tap1_7 gd_tap1_8 gd_tap1_9 vss vss vss vss vss vss vss vss vss
+ vreg rep rep_source vss_array unit_array

* The array's extraction holds capacitance only, so the drain bus and the shared source return
* are hand figures from the drawn layout's sheet resistances (doc/unit_array.md): the bus's worst
* path, and the source straps' lift of the top row at full current. The replica returns on its
* own line to the vss pin (Kelvin).
rbus drain pad 0.29
rreturn vss_array vss 0.12
rkelvin rep_source vss 0.02

* SERVO
xota ibias enable rep rext gate clamp vdd vss servo_ota
xpass gate enable clamp vreg vdd vss servo_pass

* PAD
* kit ESD diodes and an estimated 60 fF bond pad
xesdp vdd pad vss diodevdd_2kv
xesdn vdd pad vss diodevss_2kv
cpad pad vss 60f
.ends clomod
