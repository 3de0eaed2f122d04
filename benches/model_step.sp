* model_step: far-end response of the ladder to a step of pad current, drawn array on the pad

* clomod/model.py runs this after the corner's header, the cells and netlist/awg42.sp.

* SUPPLIES AND LINE
vdd vdd 0 {vdd}
vterm term 0 {vterm}
rterm term far 50
xcable pad far 0 awg42

* PAD
* ESD, bond pad, bus and the array with every gate low, as in netlist/clomod.sp
xesdp vdd pad 0 diodevdd_2kv
xesdn vdd pad 0 diodevss_2kv
cpad pad 0 60f
rbus pad drain 0.29
xarray drain
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 unit_array

* STEP
* 2 mA on 4 mA puts the pad mid-way between the levels of the two modes, where the drain
* junctions are biased as in a record; the response is read per ampere of the step.
.param bias=4m step=2m start=1n edge=10p
istep pad 0 pwl(0 {bias} {start} {bias} {start+edge} {bias+step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 102n 0 20p
wrdata step.txt v(far) v(pad)
.endc
