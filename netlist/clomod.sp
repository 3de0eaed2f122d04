.subckt clomod main0 main1 main2 main3 main5 main6 main7 main8 main9 tap1_0 tap1_1 tap1_2 tap1_3 tap1_5 tap1_6 tap1_7 tap1_8 tap1_9 tap2_0 tap2_1 tap2_2 tap2_3 tap2_5 tap2_6 tap2_7 tap2_8 tap2_9
+ clk ck_enc enable mode ibias rext pad vdd vss

* CLOCK
xclock clk mode ck ck_hi clr_hi ck_enc vdd vss clock_buffer

* LANES
* Lanes 5 to 9 run on the gated clock and are cleared while it is stopped. Each lane's
* final stage is sized for its class: taps, main groups 0 to 3, main groups 5 to 9.
xlmain0 main0 ck vss g_main0 gd_main0 vdd vreg vss predriver_mid
xlmain1 main1 ck vss g_main1 gd_main1 vdd vreg vss predriver_mid
xlmain2 main2 ck vss g_main2 gd_main2 vdd vreg vss predriver_mid
xlmain3 main3 ck vss g_main3 gd_main3 vdd vreg vss predriver_mid
xlmain5 main5 ck_hi clr_hi g_main5 gd_main5 vdd vreg vss predriver
xlmain6 main6 ck_hi clr_hi g_main6 gd_main6 vdd vreg vss predriver
xlmain7 main7 ck_hi clr_hi g_main7 gd_main7 vdd vreg vss predriver
xlmain8 main8 ck_hi clr_hi g_main8 gd_main8 vdd vreg vss predriver
xlmain9 main9 ck_hi clr_hi g_main9 gd_main9 vdd vreg vss predriver
xltap1_0 tap1_0 ck vss g_tap1_0 gd_tap1_0 vdd vreg vss predriver_tap
xltap1_1 tap1_1 ck vss g_tap1_1 gd_tap1_1 vdd vreg vss predriver_tap
xltap1_2 tap1_2 ck vss g_tap1_2 gd_tap1_2 vdd vreg vss predriver_tap
xltap1_3 tap1_3 ck vss g_tap1_3 gd_tap1_3 vdd vreg vss predriver_tap
xltap1_5 tap1_5 ck_hi clr_hi g_tap1_5 gd_tap1_5 vdd vreg vss predriver_tap
xltap1_6 tap1_6 ck_hi clr_hi g_tap1_6 gd_tap1_6 vdd vreg vss predriver_tap
xltap1_7 tap1_7 ck_hi clr_hi g_tap1_7 gd_tap1_7 vdd vreg vss predriver_tap
xltap1_8 tap1_8 ck_hi clr_hi g_tap1_8 gd_tap1_8 vdd vreg vss predriver_tap
xltap1_9 tap1_9 ck_hi clr_hi g_tap1_9 gd_tap1_9 vdd vreg vss predriver_tap
xltap2_0 tap2_0 ck vss g_tap2_0 gd_tap2_0 vdd vreg vss predriver_tap
xltap2_1 tap2_1 ck vss g_tap2_1 gd_tap2_1 vdd vreg vss predriver_tap
xltap2_2 tap2_2 ck vss g_tap2_2 gd_tap2_2 vdd vreg vss predriver_tap
xltap2_3 tap2_3 ck vss g_tap2_3 gd_tap2_3 vdd vreg vss predriver_tap
xltap2_5 tap2_5 ck_hi clr_hi g_tap2_5 gd_tap2_5 vdd vreg vss predriver_tap
xltap2_6 tap2_6 ck_hi clr_hi g_tap2_6 gd_tap2_6 vdd vreg vss predriver_tap
xltap2_7 tap2_7 ck_hi clr_hi g_tap2_7 gd_tap2_7 vdd vreg vss predriver_tap
xltap2_8 tap2_8 ck_hi clr_hi g_tap2_8 gd_tap2_8 vdd vreg vss predriver_tap
xltap2_9 tap2_9 ck_hi clr_hi g_tap2_9 gd_tap2_9 vdd vreg vss predriver_tap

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
cwd_tap2_0 gd_tap2_0 vss 10f
cwd_tap2_1 gd_tap2_1 vss 10f
cwd_tap2_2 gd_tap2_2 vss 10f
cwd_tap2_3 gd_tap2_3 vss 10f
cwd_tap2_5 gd_tap2_5 vss 10f
cwd_tap2_6 gd_tap2_6 vss 10f
cwd_tap2_7 gd_tap2_7 vss 10f
cwd_tap2_8 gd_tap2_8 vss 10f
cwd_tap2_9 gd_tap2_9 vss 10f

* ARRAY
xarray drain g_main0 g_main1 g_main2 g_main3 g_main5 g_main6 g_main7 g_main8 g_main9 g_tap1_0 g_tap1_1 g_tap1_2 g_tap1_3 g_tap1_5 g_tap1_6 g_tap1_7 g_tap1_8 g_tap1_9 g_tap2_0 g_tap2_1 g_tap2_2 g_tap2_3 g_tap2_5 g_tap2_6 g_tap2_7 g_tap2_8 g_tap2_9
+ gd_main0 gd_main1 gd_main2 gd_main3 gd_main5 gd_main6 gd_main7 gd_main8 gd_main9 gd_tap1_0 gd_tap1_1 gd_tap1_2 gd_tap1_3 gd_tap1_5 gd_tap1_6 gd_tap1_7 gd_tap1_8 gd_tap1_9 gd_tap2_0 gd_tap2_1 gd_tap2_2 gd_tap2_3 gd_tap2_5 gd_tap2_6 gd_tap2_7 gd_tap2_8 gd_tap2_9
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
