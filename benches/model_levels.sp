* model_levels: pad current and output conductance of every encoder state, DC, servo closed

* clomod/model.py runs this after the corner's header, the cells and netlist/awg42.sp.
* One DC sweep steps through the states: each point starts from the previous solution,
* where an op after every alter needs gmin stepping (2.7 s a state at tt). A second sweep
* with the far end raised by 50 mV gives each state's output conductance at the pad.

* SUPPLIES AND LINE
vdd vdd 0 {vdd}
vterm term 0 {vterm}
vraise term raised 0
rterm raised far 50
xcable pad far 0 awg42

* SERVO
ibias ibias 0 10u
rext rext 0 {17.5k*rext_scale}
xenable 0 enable vdd 0 bench_inverter
xota ibias enable rep rext gate clamp vdd 0 servo_ota
xpass gate enable clamp vreg vdd 0 servo_pass
cwire_rep rep 0 10f
cwire_vreg vreg 0 25f
cpad_rext rext 0 300f

* PAD, BUS AND RETURN
* as in netlist/clomod.sp; vsense reads the current that the array sinks from the pad
xesdp vdd pad 0 diodevdd_2kv
xesdn vdd pad 0 diodevss_2kv
vsense pad bus 0
rbus bus drain 0.29
rreturn vss_array 0 0.12
rkelvin rep_source 0 0.02

* ARRAY
* dummy gates held low, since they carry no DC current
xarray drain
+ gm0 gm1 gm2 gm3 gm5 gm6 gm7 gm8 gm9
+ gt1_0 gt1_1 gt1_2 gt1_3 gt1_5 gt1_6 gt1_7 gt1_8 gt1_9
+ gt2_0 gt2_1 gt2_2 gt2_3 gt2_5 gt2_6 gt2_7 gt2_8 gt2_9
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vreg rep rep_source vss_array unit_array

* LAST PREDRIVER STAGE
.subckt bench_inverter in out rail vss
xp out in rail rail sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

xmain0 am0 gm0 vreg 0 bench_inverter
xmain1 am1 gm1 vreg 0 bench_inverter
xmain2 am2 gm2 vreg 0 bench_inverter
xmain3 am3 gm3 vreg 0 bench_inverter
xmain5 am5 gm5 vreg 0 bench_inverter
xmain6 am6 gm6 vreg 0 bench_inverter
xmain7 am7 gm7 vreg 0 bench_inverter
xmain8 am8 gm8 vreg 0 bench_inverter
xmain9 am9 gm9 vreg 0 bench_inverter
xtap1_0 at1_0 gt1_0 vreg 0 bench_inverter
xtap1_1 at1_1 gt1_1 vreg 0 bench_inverter
xtap1_2 at1_2 gt1_2 vreg 0 bench_inverter
xtap1_3 at1_3 gt1_3 vreg 0 bench_inverter
xtap1_5 at1_5 gt1_5 vreg 0 bench_inverter
xtap1_6 at1_6 gt1_6 vreg 0 bench_inverter
xtap1_7 at1_7 gt1_7 vreg 0 bench_inverter
xtap1_8 at1_8 gt1_8 vreg 0 bench_inverter
xtap1_9 at1_9 gt1_9 vreg 0 bench_inverter
xtap2_0 at2_0 gt2_0 vreg 0 bench_inverter
xtap2_1 at2_1 gt2_1 vreg 0 bench_inverter
xtap2_2 at2_2 gt2_2 vreg 0 bench_inverter
xtap2_3 at2_3 gt2_3 vreg 0 bench_inverter
xtap2_5 at2_5 gt2_5 vreg 0 bench_inverter
xtap2_6 at2_6 gt2_6 vreg 0 bench_inverter
xtap2_7 at2_7 gt2_7 vreg 0 bench_inverter
xtap2_8 at2_8 gt2_8 vreg 0 bench_inverter
xtap2_9 at2_9 gt2_9 vreg 0 bench_inverter

* STATES
* The index runs over the 64 states of 2-bit mode, then the 512 of 3-bit mode: level of the
* current symbol, the previous and the earlier one, the earlier fastest. Groups below on()
* carry the current level, and the taps run from on() of their symbol up to the mode's mask.
vstate state 0 0
.func index(s) {floor(s + 0.5)}
.func three(s) {index(s) > 63.5 ? 1 : 0}
.func count(s) {three(s) > 0.5 ? 8 : 4}
.func local(s) {index(s) - 64 * three(s)}
.func current(s) {floor(local(s) / (count(s) * count(s)))}
.func previous(s) {floor(local(s) / count(s)) - count(s) * current(s)}
.func earlier(s) {local(s) - count(s) * floor(local(s) / count(s))}
.func on(s, l) {three(s) > 0.5 ? (l < 3.5 ? 2 * l : l + 3) : (l < 1.5 ? l : 2 * l - 1)}
.func mask(s) {three(s) > 0.5 ? 10 : 5}
* inverter inputs: low turns the group on
.func main(s, k) {k < on(s, current(s)) ? 0 : vdd}
.func tap(s, l, k) {k < mask(s) ? (k < on(s, l) ? vdd : 0) : vdd}

bam0 am0 0 v = main(v(state), 0)
bam1 am1 0 v = main(v(state), 1)
bam2 am2 0 v = main(v(state), 2)
bam3 am3 0 v = main(v(state), 3)
bam5 am5 0 v = main(v(state), 5)
bam6 am6 0 v = main(v(state), 6)
bam7 am7 0 v = main(v(state), 7)
bam8 am8 0 v = main(v(state), 8)
bam9 am9 0 v = main(v(state), 9)
bat1_0 at1_0 0 v = tap(v(state), previous(v(state)), 0)
bat1_1 at1_1 0 v = tap(v(state), previous(v(state)), 1)
bat1_2 at1_2 0 v = tap(v(state), previous(v(state)), 2)
bat1_3 at1_3 0 v = tap(v(state), previous(v(state)), 3)
bat1_5 at1_5 0 v = tap(v(state), previous(v(state)), 5)
bat1_6 at1_6 0 v = tap(v(state), previous(v(state)), 6)
bat1_7 at1_7 0 v = tap(v(state), previous(v(state)), 7)
bat1_8 at1_8 0 v = tap(v(state), previous(v(state)), 8)
bat1_9 at1_9 0 v = tap(v(state), previous(v(state)), 9)
bat2_0 at2_0 0 v = tap(v(state), earlier(v(state)), 0)
bat2_1 at2_1 0 v = tap(v(state), earlier(v(state)), 1)
bat2_2 at2_2 0 v = tap(v(state), earlier(v(state)), 2)
bat2_3 at2_3 0 v = tap(v(state), earlier(v(state)), 3)
bat2_5 at2_5 0 v = tap(v(state), earlier(v(state)), 5)
bat2_6 at2_6 0 v = tap(v(state), earlier(v(state)), 6)
bat2_7 at2_7 0 v = tap(v(state), earlier(v(state)), 7)
bat2_8 at2_8 0 v = tap(v(state), earlier(v(state)), 8)
bat2_9 at2_9 0 v = tap(v(state), earlier(v(state)), 9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstate 0 575 1
wrdata levels.txt i(vsense) v(pad) v(far) v(vreg)
+ v(am0) v(am1) v(am2) v(am3) v(am5) v(am6) v(am7) v(am8) v(am9)
+ v(at1_0) v(at1_1) v(at1_2) v(at1_3) v(at1_5) v(at1_6) v(at1_7) v(at1_8) v(at1_9)
+ v(at2_0) v(at2_1) v(at2_2) v(at2_3) v(at2_5) v(at2_6) v(at2_7) v(at2_8) v(at2_9)
alter vraise dc = -0.05
dc vstate 0 575 1
wrdata raised.txt i(vsense) v(pad)
.endc
