lane: clock_buffer and one predriver of each size class at its largest group

.param per=1.25n vrail=0.8 tmode=10n
.param tprobe=100n dprobe=1
.param cpin_tap=4.5f cpin_mid=5.4f cpin_large=8.5f
* The flops' stored nodes float in a DC operating point with the clock low, which
* stopped the searches' operating points at ss_0C_1v08.
.option rshunt=1e12
.csparam vsupply={vdd}
.csparam rail={vrail}
.csparam period={per}

* SUPPLIES
* The lanes under test and the clock buffer have their own sources for the current figures.
vdd vdd 0 {vdd}
vddclock vdd_clock 0 {vdd}
vddtap vdd_tap 0 {vdd}
vddmid vdd_mid 0 {vdd}
vddlarge vdd_large 0 {vdd}
vregtap vreg_tap 0 {vrail}
vregmid vreg_mid 0 {vrail}
vreglarge vreg_large 0 {vrail}
vreg vreg 0 {vrail}

* Drains near the 2-bit levels for the lanes of groups 0 to 3, mid-range of the 3-bit
* levels for the large class.
vpad pad 0 1.05
vpaddeep pad_deep 0 0.7

* BENCH INVERTER
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* CLOCK AND MODE
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p {per/2-30p} {per})
xclockin clock_source ckin vdd 0 bench_inverter

* 3-bit mode first, so that the gated lane holds g high when its clock stops
vmode mode_source 0 pwl(0 0 {tmode} 0 {tmode+40p} {vdd})
xmodein mode_source mode vdd 0 bench_inverter

xclock ckin mode ck ck_hi clr_hi ck_enc vdd_clock 0 clock_buffer
cenc ck_enc 0 27f $ wire to the encoder and its clock port wire, estimate, beside the root buffer below

* LANES UNDER TEST
* One lane of each size class at the largest group it serves, with its gate line. The
* large class runs on ck here, although it runs at 333 MS/s in the transmitter.
* PRBS-7 from symbol 2. Each change comes 600 ps after the source clock edge, which
* lands it between the lane's hold time and the fall of ck at every corner.
vdata data_source 0 pwl(0.000n {vdd} 7.475n {vdd} 7.515n 0 8.725n 0 8.765n {vdd} 9.975n {vdd} 10.015n 0 11.225n 0
+ 11.265n {vdd} 14.975n {vdd} 15.015n 0 19.975n 0 20.015n {vdd} 22.475n {vdd} 22.515n 0
+ 23.725n 0 23.765n {vdd} 27.475n {vdd} 27.515n 0 28.725n 0 28.765n {vdd} 29.975n {vdd}
+ 30.015n 0 32.475n 0 32.515n {vdd} 34.975n {vdd} 35.015n 0 38.725n 0 38.765n {vdd} 39.975n
+ {vdd} 40.015n 0 41.225n 0 41.265n {vdd} 42.475n {vdd} 42.515n 0 43.725n 0 43.765n {vdd}
+ 46.225n {vdd} 46.265n 0 52.475n 0 52.515n {vdd})
xdatain data_source d vdd 0 bench_inverter

vcktap ck ck_tap 0
xtap d ck_tap 0 g_tap gd_tap vdd_tap vreg_tap 0 predriver_tap
xgrouptap pad g_tap 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=12 $ tap1 of group 9 with 20% to spare
xdummytap 0 gd_tap 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=12
cgtap g_tap 0 17f $ gate line
cgdtap gd_tap 0 17f

vckmid ck ck_mid 0
xmid d ck_mid 0 g_mid gd_mid vdd_mid vreg_mid 0 predriver_mid
xgroupmid pad g_mid 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26 $ main group 3
xdummymid 0 gd_mid 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26
cgmid g_mid 0 19f $ gate line
cgdmid gd_mid 0 19f

vcklarge ck ck_large 0
xlarge d ck_large 0 g_large gd_large vdd_large vreg_large 0 predriver
xgrouplarge pad_deep g_large 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59 $ main group 9
xdummylarge 0 gd_large 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
cglarge g_large 0 24f $ gate line
cgdlarge gd_large 0 24f

* PROBE LANE
* One data edge at tprobe to the level dprobe, moved by the setup and hold searches.
vprobe probe_source 0 pwl(0 {vdd*dprobe} {tprobe} {vdd*dprobe} {tprobe+40p} {vdd*(1-dprobe)})
xprobein probe_source d_probe vdd 0 bench_inverter
xprobe d_probe ck 0 g_probe gd_probe vdd vreg 0 predriver_mid
xprobegroup pad g_probe 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26
xprobedummy 0 gd_probe 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26
cgprobe g_probe 0 19f $ gate line
cgdprobe gd_probe 0 19f

* GATED LANE
* d held high, so g is high when the clock stops and clr must pull it down
vhigh high_source 0 0
xhighin high_source d_high vdd 0 bench_inverter
xhigh d_high ck_hi clr_hi g_high gd_high vdd vreg 0 predriver
xhighgroup pad_deep g_high 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
xhighdummy 0 gd_high 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
cghigh g_high 0 24f $ gate line
cgdhigh gd_high 0 24f

* ENCODER OUTPUT
* The routed encoder's shortest kind of path on the kit's cells: ck_enc through the tree's two
* buffers to a flop, then one gate to a lane input. The flop toggles, so its output changes after
* every ck_enc edge; the loads stand for the other leaf, the other flops' clock pins and the wires
* of the routed layout.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xtreeroot tree_root ck_enc vdd 0 sg13g2_buf_2
ctreeroot tree_root 0 7.8f $ 5.2 fF of wire, the other leaf buffer
xtreeleaf tree_leaf tree_root vdd 0 sg13g2_buf_2
ctreeleaf tree_leaf 0 23.8f $ 7.0 fF of wire, six more clock pins
xencflop enc_q tree_leaf enc_d vdd vdd 0 sg13g2_dfrbpq_1
xenctoggle enc_d enc_q vdd 0 sg13g2_inv_1
xencgate enc_out enc_q vdd 0 sg13g2_inv_1
cencout enc_out 0 8f $ lane input and wire

* OTHER LANES
* Clock pin capacitance of each class from its charge per rising ck edge at tt (ck_pin_*_ff).
* ck carries 12 lanes (4 mid, 8 tap), with the large lane under test standing in for a mid one.
* ck_hi carries 15 (5 large, 10 tap).
cck ck 0 {2*cpin_mid + 7*cpin_tap}
cckhi ck_hi 0 {4*cpin_large + 10*cpin_tap}
cclr clr_hi 0 {14*0.9f}

.control
save v(ckin) v(ck) v(ck_enc) v(enc_out) v(d_probe) v(g_probe) v(g_high) v(gd_high)
+ v(g_tap) v(g_mid) v(g_large) i(vregtap) i(vregmid) i(vreglarge) i(vddtap) i(vddmid) i(vddlarge)
+ i(vddclock) i(vcktap) i(vckmid) i(vcklarge)
tran 10p 55n

let half = vsupply/2
let tenth = 0.1*vsupply
let ninth = 0.9*vsupply
let mid = rail/2
let low = 0.1*rail
let high = 0.9*rail
let bad = 0
let first = -1
meas tran first when v(ckin)=$&half rise=1 > /dev/null
let bad = bad + (first lt 0)

* SYMBOL WINDOWS
* Each window runs from one falling ck edge to the next, so it holds either the
* rising edge of g or one dummy pulse, never both.
let windows = 38
let starts = vector(windows)
let k = 0
while k lt windows + 1
  let n1 = k + 4
  let t_fall = -1
  meas tran t_fall when v(ck)=$&half fall=$&n1 > /dev/null
  let bad = bad + (t_fall lt 0)
  if k lt windows
    let starts[k] = t_fall
  end
  let k = k + 1
end
let t_last = t_fall

foreach lane tap mid large
  let charge = vector(windows)
  let rising = vector(windows)
  let falling = vector(windows)
  let delay_rise = 0
  let delay_fall = 0
  let edge_rise = 0
  let edge_fall = 0
  let k = 0
  while k lt windows
    let start = starts[k]
    let stop = t_last
    if k lt windows - 1
      let stop = starts[k + 1]
    end
    meas tran window_charge integ i(vreg$lane) from=$&start to=$&stop > /dev/null
    meas tran g_start find v(g_$lane) at=$&start > /dev/null
    meas tran g_stop find v(g_$lane) at=$&stop > /dev/null
    let charge[k] = -window_charge
    let rising[k] = (g_start lt mid) & (g_stop gt mid)
    let falling[k] = (g_start gt mid) & (g_stop lt mid)
    let t_cross = -1
    let t_from = -1
    let t_to = -1
    if rising[k] gt 0
      meas tran t_cross when v(g_$lane)=$&mid rise=1 td=$&start > /dev/null
      meas tran t_from when v(g_$lane)=$&low rise=1 td=$&start > /dev/null
      meas tran t_to when v(g_$lane)=$&high rise=1 td=$&start > /dev/null
      let bad = bad + (t_cross lt 0) + (t_from lt 0) + (t_to lt 0)
      let delay = t_cross - first - floor((t_cross - first)/period)*period
      let edge = t_to - t_from
      let delay_rise = (delay gt delay_rise)*delay + (delay le delay_rise)*delay_rise
      let edge_rise = (edge gt edge_rise)*edge + (edge le edge_rise)*edge_rise
    end
    if falling[k] gt 0
      meas tran t_cross when v(g_$lane)=$&mid fall=1 td=$&start > /dev/null
      meas tran t_from when v(g_$lane)=$&high fall=1 td=$&start > /dev/null
      meas tran t_to when v(g_$lane)=$&low fall=1 td=$&start > /dev/null
      let bad = bad + (t_cross lt 0) + (t_from lt 0) + (t_to lt 0)
      let delay = t_cross - first - floor((t_cross - first)/period)*period
      let edge = t_to - t_from
      let delay_fall = (delay gt delay_fall)*delay + (delay le delay_fall)*delay_fall
      let edge_fall = (edge gt edge_fall)*edge + (edge le edge_fall)*edge_fall
    end
    let k = k + 1
  end

  * CHARGE BY STATE
  * The running charge is the sum of each window's departure from the mean; its
  * largest excursion is what the rail has to absorb.
  let average = mean(charge)
  let rise_count = mean(rising)*windows
  let fall_count = mean(falling)*windows
  let hold_count = windows - rise_count - fall_count
  let running = 0
  let running_max = 0
  let k = 0
  while k lt windows
    let running = running + charge[k] - average
    let running_max = (abs(running) gt running_max)*abs(running) + (abs(running) le running_max)*running_max
    let k = k + 1
  end
  let charge_{$lane}_fc = average*1e15
  let charge_rise_{$lane}_fc = mean(charge*rising)*windows/rise_count*1e15
  let charge_fall_{$lane}_fc = mean(charge*falling)*windows/fall_count*1e15
  let charge_hold_{$lane}_fc = mean(charge*(1 - rising - falling))*windows/hold_count*1e15
  let charge_swing_{$lane}_fc = running_max*1e15
  let ck_to_g_{$lane}_ps = ((delay_rise gt delay_fall)*delay_rise + (delay_rise le delay_fall)*delay_fall)*1e12
  let g_rise_{$lane}_ps = edge_rise*1e12
  let g_fall_{$lane}_ps = edge_fall*1e12

  * CURRENTS AND CLOCK PIN
  meas tran t_begin when v(ck)=$&half fall=4 > /dev/null
  meas tran lane_vdd avg i(vdd$lane) from=$&t_begin to=$&t_last > /dev/null
  meas tran lane_vreg avg i(vreg$lane) from=$&t_begin to=$&t_last > /dev/null
  meas tran t_edge when v(ck)=$&half rise=20 > /dev/null
  let pin_from = t_edge - 0.2n
  let pin_to = t_edge + 0.3n
  meas tran pin_charge integ i(vck$lane) from=$&pin_from to=$&pin_to > /dev/null
  let lane_vdd_{$lane}_ua = -lane_vdd*1e6
  let lane_vreg_{$lane}_ua = -lane_vreg*1e6
  let ck_pin_{$lane}_ff = pin_charge/vsupply*1e15
end

* CLOCK CURRENT
* 2-bit mode from ck fall 12 on, so the clock figure has ck_hi stopped
meas tran t_quiet when v(ck)=$&half fall=12 > /dev/null
meas tran clock_vdd avg i(vddclock) from=$&t_quiet to=$&t_last > /dev/null

* CLOCK EDGES
let ck_from = -1
let ck_to = -1
meas tran ck_from when v(ck)=$&half rise=10 > /dev/null
meas tran ck_to when v(ck)=$&half fall=11 > /dev/null
let ck_rise = -1
let ck_fall = -1
meas tran ck_rise trig v(ck) val=$&tenth rise=10 targ v(ck) val=$&ninth rise=10 > /dev/null
meas tran ck_fall trig v(ck) val=$&ninth fall=11 targ v(ck) val=$&tenth fall=11 > /dev/null
let bad = bad + (ck_from lt 0) + (ck_to lt 0) + (ck_rise lt 0) + (ck_fall lt 0)
let ck_duty_pct = (ck_to - ck_from)/period*100
let ck_edge_ps = ((ck_rise gt ck_fall)*ck_rise + (ck_rise le ck_fall)*ck_fall)*1e12

* ENCODER CLOCK
let enc_skew = -1
meas tran enc_skew trig v(ck) val=$&half rise=20 targ v(ck_enc) val=$&half rise=20 > /dev/null
let bad = bad + (enc_skew eq -1)

* CLEAR
meas tran g_before find v(g_high) at=9.9n > /dev/null
meas tran g_after max v(g_high) from=12n to=55n > /dev/null
meas tran gd_after max v(gd_high) from=12n to=55n > /dev/null
let clr_ok = (g_before gt high) & (g_after lt low) & (gd_after lt low)

* ENCODER OUTPUT AGAINST THE LANE'S HOLD TIME
* Timed from the ck_enc edge that launches it, so an output that moves before ck shows as negative.
let enc_change = -1
meas tran t_launch when v(ck_enc)=$&half rise=20 > /dev/null
meas tran t_capture when v(ck)=$&half rise=20 > /dev/null
meas tran enc_change when v(enc_out)=$&half cross=1 td=$&t_launch > /dev/null
let bad = bad + (enc_change eq -1)
let enc_output_ps = (enc_change - t_capture)*1e12

* FIGURES
let ck_enc_skew_ps = enc_skew*1e12
let clock_vdd_ua = -clock_vdd*1e6
print ck_to_g_tap_ps ck_to_g_mid_ps ck_to_g_large_ps g_rise_tap_ps g_rise_mid_ps g_rise_large_ps
print g_fall_tap_ps g_fall_mid_ps g_fall_large_ps
print charge_tap_fc charge_rise_tap_fc charge_fall_tap_fc charge_hold_tap_fc charge_swing_tap_fc
print charge_mid_fc charge_rise_mid_fc charge_fall_mid_fc charge_hold_mid_fc charge_swing_mid_fc
print charge_large_fc charge_rise_large_fc charge_fall_large_fc charge_hold_large_fc charge_swing_large_fc
print lane_vdd_tap_ua lane_vdd_mid_ua lane_vdd_large_ua lane_vreg_tap_ua lane_vreg_mid_ua lane_vreg_large_ua
print ck_pin_tap_ff ck_pin_mid_ff ck_pin_large_ff
print ck_duty_pct ck_edge_ps ck_enc_skew_ps enc_output_ps clr_ok clock_vdd_ua

* SETUP AND HOLD
* Bisection on the probe lane's data edge around ck rise 2. The setup cases move
* the edge to the new level before the clock, the hold cases move it away from
* the old level after the clock. Loop state lives in the const plot because
* every run opens a new plot.
meas tran t_edge when v(ck)=$&half rise=2 > /dev/null
setplot const
let half = tran1.half
let mid = tran1.mid
let edge_time = tran1.t_edge
let misses = tran1.bad
let setup = -1
let hold = -1
let case = 0
while case lt 4
  let level = case % 2
  let passing = edge_time - 0.25n
  let failing = edge_time + 0.1n
  if case ge 2
    let passing = edge_time + 0.25n
    let failing = edge_time - 0.1n
  end
  let want = level
  if case ge 2
    let want = 1 - level
  end
  let found = -1
  let step = 0
  while step lt 7
    let t_try = (passing + failing)/2
    alterparam tprobe = $&t_try
    alterparam dprobe = $&level
    reset
    tran 10p 3.1n
    let t_clock = -1
    let t_data = -1
    meas tran t_clock when v(ck)=$&half rise=2 > /dev/null
    meas tran t_data when v(d_probe)=$&half cross=1 > /dev/null
    meas tran g_end find v(g_probe) at=3n > /dev/null
    let misses = misses + (t_clock lt 0) + (t_data lt 0)
    if (g_end gt mid) eq want
      let passing = t_try
      let found = t_clock - t_data
    else
      let failing = t_try
    end
    let step = step + 1
  end
  let misses = misses + (found eq -1)
  if case lt 2
    let setup = (found gt setup)*found + (found le setup)*setup
  else
    let hold = (-found gt hold)*(-found) + (-found le hold)*hold
  end
  let case = case + 1
end
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let encoder_hold_margin_ps = tran1.enc_output_ps - hold_ps
let measure_failures = misses
print setup_ps hold_ps encoder_hold_margin_ps measure_failures
.endc
.end
