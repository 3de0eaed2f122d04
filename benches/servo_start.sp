servo start-up from enable, vreg starting at 0 V and at vdd, and the supply current while disabled

.param start_fraction=0
.param enable_at=2n

* SUPPLIES AND BENCH DRIVE
vsup vdd 0 {vdd}
vt vterm 0 {vterm}
ibias ibias 0 10u
rext rext 0 {17.5k*rext_scale}
ven enable_n 0 pwl(0 {vdd} {enable_at} {vdd} {enable_at+0.1n} 0)
xinv_en enable enable_n vdd 0 bench_inverter
xinv_lo low vdd vdd 0 bench_inverter

* SERVO AND ARRAY
xota ibias enable rep rext gate clamp vdd 0 servo_ota
xpass gate enable clamp vreg vdd 0 servo_pass
xarr pad low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low
+ vreg rep 0 0 unit_array
rpad pad vterm 61.25

* WIRE AND PAD ESTIMATES
cwire_rep rep 0 10f           $ replica drain line, 200 um
cwire_vreg vreg 0 25f         $ rail to the predrivers, 500 um
cpad_rext rext 0 300f         $ rext bond pad and ESD

* The operating point is solved with enable low and vreg held by .ic, so each run
* starts from the disabled state with the rail left at 0 V or at vdd.
.ic v(vreg)={start_fraction*vdd}

.subckt bench_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vreg) v(enable) i(vsup)

* DISABLED
* enable stays low for the whole run, and the current is averaged once the rail has discharged
alterparam enable_at=3u
reset
tran 1n 1u
meas tran disabled_supply avg i(vsup) from=0.5u to=1u
let idle_disabled_ua = -disabled_supply*1e6
alterparam enable_at=2n

* FROM 0 V
reset
tran 1n 2u
wrdata start_zero.txt v(vreg) v(enable)
let vfinal = v(vreg)[length(v(vreg))-1]
let error = abs(v(vreg)/vfinal-1)
meas tran t_enable_zero when v(enable)=0.5*vfinal rise=1
meas tran t_settle_zero when error=0.01 cross=last
let settle_from_zero_us = (t_settle_zero-t_enable_zero)*1e6
let vreg_start_zero = v(vreg)[0]

* FROM VDD
alterparam start_fraction=1
reset
tran 1n 2u
wrdata start_vdd.txt v(vreg) v(enable)
let vfinal = v(vreg)[length(v(vreg))-1]
let error = abs(v(vreg)/vfinal-1)
meas tran t_enable_vdd when v(enable)=0.5*vfinal rise=1
meas tran t_settle_vdd when error=0.01 cross=last
let settle_from_vdd_us = (t_settle_vdd-t_enable_vdd)*1e6
let vreg_start_vdd = v(vreg)[0]

let settle_us = tran2.settle_from_zero_us
if settle_from_vdd_us > settle_us
  let settle_us = settle_from_vdd_us
end
let settle_from_zero_us = tran2.settle_from_zero_us
let vreg_final = vfinal
let vreg_start_zero = tran2.vreg_start_zero
let idle_disabled_ua = tran1.idle_disabled_ua
print settle_us settle_from_zero_us settle_from_vdd_us vreg_final vreg_start_zero vreg_start_vdd
print idle_disabled_ua
.endc
.end
