* model_edges: pad current edges of one lane of each class and its group

* clomod/model.py runs this after the corner's header, the cells and benches/drivers.sp, and
* sets rail to the servo's vreg from model_levels. The pad is held at 0.9 V, between the
* levels of the two modes, so the current read in vsense is the group's own; the pad's
* capacitance comes with the ladder's step response.

.param period=1.25n edge=40p
.param pad=0.9

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vrail vreg 0 {rail}
vpad pad_source 0 {pad}

* LANE CLOCK
* ck rises at (n + 1/2) periods. A bench inverter loaded by its own lanes alone gives an
* edge near the clock buffer's, which is left out with the lanes it serves.
vclk clk_source 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
xck clk_source ck bench 0 bench_inv
xckhi clk_source ck_hi bench 0 bench_inv

* DATA
* Each group is on for one symbol in its own slot: mid from 2 periods, large from 4, tap from 6.
* A main lane's g follows its d one symbol later, so that d is on a period earlier. The pair's d
* is the main state, and tap1 is on in the symbol after main was off, so that d is off for one
* symbol. Data move a half period away from the capturing edge.
vmid mid_source 0 pwl(0 {vdd} {period} {vdd} {period+edge} 0 {2*period} 0 {2*period+edge} {vdd})
vlarge large_source 0 pwl(0 {vdd} {3*period} {vdd} {3*period+edge} 0 {4*period} 0 {4*period+edge} {vdd})
vtap tap_source 0 pwl(0 0 {6*period} 0 {6*period+edge} {vdd} {7*period} {vdd} {7*period+edge} 0)
xmid mid_source d_mid bench 0 bench_inv
xlarge large_source d_large bench 0 bench_inv
xtap tap_source d_tap bench 0 bench_inv

* LANES
* main group 3 (mid class), main group 9 (large class), tap1 of group 9 (tap pair); tap2 of the
* pair drives its line alone, and each q a pair's d and the wire
xlmid d_mid ck 0 g_mid gd_mid q_mid vdd vreg 0 predriver_mid
xllarge d_large ck_hi 0 g_large gd_large q_large vdd vreg 0 predriver
xltap d_tap ck_hi 0 vdd vdd g_tap g2_tap gd_tap q_tap vdd vreg 0 predriver_taps
cq_mid q_mid 0 3f
cq_large q_large 0 3f
cw_tap2 g2_tap 0 10f
cw_mid g_mid 0 10f
cw_large g_large 0 10f
cw_tap g_tap 0 10f
cwd_mid gd_mid 0 10f
cwd_large gd_large 0 10f
cwd_tap gd_tap 0 10f

* ARRAY
xarray drain
+ 0 0 0 g_mid 0 0 0 0 g_large
+ 0 0 0 0 0 0 0 0 g_tap
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 gd_mid 0 0 0 0 gd_large
+ 0 0 0 0 0 0 0 0 gd_tap
+ 0 0 0 0 0 0 0 0 0
+ vreg rep rep_source vss_array unit_array
rbus drain pad 0.29
vsense pad pad_source 0
rreturn vss_array 0 0.12
rkelvin rep_source 0 0.02

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 10.6n 0 10p
wrdata edges.txt v(ck) v(ck_hi) i(vsense)
.endc
