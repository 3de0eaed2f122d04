servo loop gain, broken at the pass gate, and vreg output impedance, idle and full switching load

* SUPPLIES AND BENCH DRIVE
vsup vdd 0 {vdd}
vt vterm 0 {vterm}
ibias ibias 0 10u
rext rext 0 {17.5k*rext_scale}
xinv_en enable 0 vdd 0 bench_inverter
xinv_lo low vdd vdd 0 bench_inverter

* SERVO AND ARRAY
xota ibias enable rep rext gate_a clamp vdd 0 servo_ota
xpass gate_b enable clamp vreg vdd 0 servo_pass
xarr pad low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low
+ vreg rep 0 0 unit_array
rpad pad vterm 61.25

* WIRE AND PAD ESTIMATES
cwire_rep rep 0 10f           $ replica drain line, 200 um
cwire_vreg vreg 0 25f         $ rail to the predrivers, 500 um
cpad_rext rext 0 300f         $ rext bond pad and ESD

* LOOP BREAK AND LOAD
vinj gate_b gate_a dc 0 ac 0
iinj 0 gate_b dc 0 ac 0
rload vreg 0 1e12
cshort vreg 0 1e-18
izout 0 vreg dc 0 ac 0

.subckt bench_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT AT IDLE
op
let vreg = v(vreg)
let bridge_top_v = v(xota.top)
let servo_supply_ua = -i(vsup)*1e6
let ota_input_margin_mv = 1e3*(@n.xota.xmnt.nsg13_lv_nmos[vds]-@n.xota.xmnt.nsg13_lv_nmos[vdss])
let pass_idle_ua = @n.xpass.xmpass.nsg13_lv_pmos[ids]*1e6
let bridge_ua = @n.xota.xmpbr.nsg13_lv_pmos[ids]*1e6
print vreg bridge_top_v servo_supply_ua bridge_ua ota_input_margin_mv pass_idle_ua

* POWER AT IDLE
* The pass device carries only the bleeder here. The OTA line is the rest of vdd's current:
* ibias, the OTA and its bias, the slew boost and the clamp detector.
let supply = v(vdd)
let bridge_mw = bridge_ua*supply*1e-3
let bleeder_mw = pass_idle_ua*supply*1e-3
let ota_mw = (servo_supply_ua-bridge_ua-pass_idle_ua)*supply*1e-3
let servo_mw = servo_supply_ua*supply*1e-3
print bridge_mw ota_mw bleeder_mw servo_mw

* IDLE, MIDDLEBROOK DOUBLE INJECTION
alter vinj acmag=1
ac dec 40 1e3 1e9
let tv = -v(gate_a)/v(gate_b)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 1e9
let ti = i(vinj)/(1-i(vinj))
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_idle.txt loop_db loop_deg
meas ac f_idle when loop_db=0 fall=1
meas ac ph_idle find loop_deg at=f_idle

* IDLE, OUTPUT IMPEDANCE WITH THE LOOP CLOSED
alter iinj acmag=0
alter izout acmag=1
ac dec 40 1e5 1e9
let zout_mag = mag(v(vreg))
meas ac zout_idle max zout_mag from=1e6 to=1e8
alter izout acmag=0

* FULL LOAD, 0.42 MA AT NOMINAL VREG (lane_load_ua of link_3b is 405 uA at tt)
* The gate level at full load is the pass device's headroom.
alter rload r=1.8k
op
let vreg_full = v(vreg)
let gate_full_v = v(gate_b)
let pass_full_ua = @n.xpass.xmpass.nsg13_lv_pmos[ids]*1e6
print vreg_full gate_full_v pass_full_ua
alter vinj acmag=1
ac dec 40 1e3 1e9
let tv = -v(gate_a)/v(gate_b)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 1e9
let ti = i(vinj)/(1-i(vinj))
let loop = (ac4.tv*ti-1)/(ac4.tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_full.txt loop_db loop_deg
meas ac f_full when loop_db=0 fall=1
meas ac ph_full find loop_deg at=f_full

* FULL LOAD, OUTPUT IMPEDANCE
alter iinj acmag=0
alter izout acmag=1
ac dec 40 1e5 1e9
let zout_mag = mag(v(vreg))
meas ac zout_full max zout_mag from=1e6 to=1e8
alter izout acmag=0
alter iinj acmag=1

* GATE NODE IMPEDANCE, VREG SHORTED SO THE LOOP IS OPEN
alter cshort c=1
ac dec 40 1e3 1e10
let zgate_deg = 180/pi*cph(v(gate_b))
meas ac f_gate when zgate_deg=-45 fall=last

* Every figure is taken from its own meas result, so a meas that found no crossing
* leaves an undefined vector and the run stops with an error.
let phase_margin_idle_deg = 180+ac2.ph_idle
let phase_margin_full_deg = 180+ac5.ph_full
let phase_margin_deg = phase_margin_idle_deg
if phase_margin_full_deg < phase_margin_idle_deg
  let phase_margin_deg = phase_margin_full_deg
end
let unity_gain_mhz = ac2.f_idle/1e6
let unity_gain_full_mhz = ac5.f_full/1e6
let f_top = ac2.f_idle
if ac5.f_full > ac2.f_idle
  let f_top = ac5.f_full
end
let gate_pole_ratio = f_gate/f_top
let zout_peak_idle_ohm = ac3.zout_idle
let zout_peak_full_ohm = ac6.zout_full
let zout_peak_ohm = zout_peak_idle_ohm
if zout_peak_full_ohm > zout_peak_idle_ohm
  let zout_peak_ohm = zout_peak_full_ohm
end
print phase_margin_deg phase_margin_idle_deg phase_margin_full_deg
print unity_gain_mhz unity_gain_full_mhz gate_pole_ratio
print zout_peak_ohm zout_peak_idle_ohm zout_peak_full_ohm
.endc
.end
