noise: far-end random noise at the deepest level of each mode, servo closed, from .noise

* SUPPLIES AND LINE
vdd vdd 0 {vdd}
vterm term 0 {vterm} ac 1
rterm term far 50
.include ../netlist/awg42.sp
xcable pad far 0 awg42

* SERVO
ibias ibias 0 10u
rext rext 0 {17.5k*rext_scale}
xenable 0 enable vdd 0 bench_inverter
xota ibias enable rep rext gate clamp vdd 0 servo_ota
xpass gate enable clamp vreg vdd 0 servo_pass
vrepsense rep_source 0 0

* WIRE AND PAD ESTIMATES
cwire_rep rep 0 10f           $ replica drain line, 200 um
cwire_vreg vreg 0 25f         $ rail to the predrivers, 500 um
cpad_rext rext 0 300f         $ rext bond pad and ESD

* ARRAY
* Main groups 0 to 3 follow m03 and groups 5 to 9 follow m59; taps are off in a steady deepest symbol.
xarray pad
+ m03 m03 m03 m03 m59 m59 m59 m59 m59
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vreg rep rep_source 0 unit_array

* LAST PREDRIVER STAGE
.subckt bench_inverter in out rail vss
xp out in rail rail sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
xm03 in03 m03 vreg 0 bench_inverter
xm59 in59 m59 vreg 0 bench_inverter
vin03 in03 0 {vdd}
vin59 in59 0 {vdd}

.control
set num_threads=1

* The noise is integrated from 10 kHz, below which the servo holds the level, to 2 GHz,
* past both modes' Nyquist frequencies. A receiver's own filter would narrow it.
* IDLE, ARRAY OFF: TERMINATION AND LINE
op
let ok = v(far) * 0 + 1
if ok = 0
  echo noise: the idle operating point failed
  quit 1
end
noise v(far) vterm dec 20 10k 2g
let total = onoise_total * 1e6
echo "noise_idle_uv = $&total"

* DEEPEST 2-BIT LEVEL: SERVO, UNITS, TERMINATION AND LINE
alter vin03 dc = 0
op
let level = v(far)
echo "level_2b_v = $&level"
noise v(far) vterm dec 20 10k 2g
let total = onoise_total * 1e6
echo "noise_2b_uv = $&total"

* DEEPEST 3-BIT LEVEL
alter vin59 dc = 0
op
let level = v(far)
echo "level_3b_v = $&level"
noise v(far) vterm dec 20 10k 2g
let total = onoise_total * 1e6
echo "noise_3b_uv = $&total"
.endc

.end
