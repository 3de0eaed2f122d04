lane: clock_buffer, a main lane of each size class and a tap pair, with the delay line between them

.param per=1.25n vrail=0.8 tmode=10n tburst=50n
.param tearly=0.3n tmid=0.5n tlate=0.7n
.param tprobe=100n dprobe=1 tline=100n dline=1 tpair=100n dpair=1
.param cpin_mid=7.5f cpin_large=10.6f cpin_taps=9.3f
* The flops' stored nodes float in a DC operating point with the clock low, which
* stopped the searches' operating points at ss_0C_1v08.
.option rshunt=1e12
.csparam vsupply={vdd}
.csparam rail={vrail}
.csparam period={per}
.csparam restart={tburst}

* SUPPLIES
* The lanes under test and the clock buffer have their own sources for the current figures.
vdd vdd 0 {vdd}
vddclock vdd_clock 0 {vdd}
vddmid vdd_mid 0 {vdd}
vddlarge vdd_large 0 {vdd}
vddtaps vdd_taps 0 {vdd}
vregmid vreg_mid 0 {vrail}
vreglarge vreg_large 0 {vrail}
vregtaps vreg_taps 0 {vrail}
vreg vreg 0 {vrail}

* Drains near the 2-bit levels for the lanes of groups 0 to 3, mid-range of the 3-bit
* levels for the large class.
vpad pad 0 1.05
vpaddeep pad_deep 0 0.7

* BENCH INVERTERS
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt line_inverter in out vdd vss wp=0.6u wn=0.3u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* CLOCK, MODE AND MASK
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p {per/2-30p} {per})
xclockin clock_source ckin vdd 0 bench_inverter

* 3-bit mode first, so that the gated lanes hold their gates high when the clock stops, then
* 2-bit mode, then 3-bit mode again for the first edges of ck_hi after a clear
vmode mode_source 0 pwl(0 0 {tmode} 0 {tmode+40p} {vdd} {tburst} {vdd} {tburst+40p} 0)
xmodein mode_source mode vdd 0 bench_inverter

* The mask toggles in the first 3-bit stretch to exercise the mask flops, and is high for the
* second; each change comes with the data's middle phase.
vmask mask_source 0 pwl(0 0 {2*per+tmid} 0 {2*per+tmid+40p} {vdd} {3*per+tmid} {vdd} {3*per+tmid+40p} 0
+ {5*per+tmid} 0 {5*per+tmid+40p} {vdd} {6*per+tmid} {vdd} {6*per+tmid+40p} 0 {7*per+tmid} 0
+ {7*per+tmid+40p} {vdd} {38*per+tmid} {vdd} {38*per+tmid+40p} 0)
xmaskin mask_source mask vdd 0 bench_inverter

xclock ckin mode mask ck ck_hi clr_hi ck_enc mask_hi mask_next_hi vdd_clock 0 clock_buffer
cenc ck_enc 0 27f $ wire to the encoder and its clock port wire, estimate, beside the root buffer below

* LANES UNDER TEST
* A main lane of each class at the largest group it serves, with its gate line, and the tap
* pair of a group of 0 to 3 fed from the mid lane's q. The large class runs on ck here,
* although it runs at 333 MS/s in the transmitter. PRBS-7 from symbol 2. Every data edge lands
* after ck falls, at one of three phases set from ck by the first run below: 50 ps after ck
* falls, 0.2 ns before the next rising edge, and midway.
vdata data_source 0 pwl(0 {vdd} {2*per+tlate} {vdd} {2*per+tlate+40p} 0
+ {4*per+tmid} 0 {4*per+tmid+40p} {vdd} {6*per+tearly} {vdd} {6*per+tearly+40p} 0
+ {7*per+tmid} 0 {7*per+tmid+40p} {vdd} {10*per+tmid} {vdd} {10*per+tmid+40p} 0
+ {11*per+tlate} 0 {11*per+tlate+40p} {vdd} {12*per+tearly} {vdd} {12*per+tearly+40p} 0
+ {14*per+tlate} 0 {14*per+tlate+40p} {vdd} {16*per+tmid} {vdd} {16*per+tmid+40p} 0
+ {19*per+tmid} 0 {19*per+tmid+40p} {vdd} {20*per+tlate} {vdd} {20*per+tlate+40p} 0
+ {21*per+tearly} 0 {21*per+tearly+40p} {vdd} {22*per+tmid} {vdd} {22*per+tmid+40p} 0
+ {23*per+tlate} 0 {23*per+tlate+40p} {vdd} {25*per+tmid} {vdd} {25*per+tmid+40p} 0
+ {30*per+tearly} 0 {30*per+tearly+40p} {vdd} {31*per+tmid} {vdd} {31*per+tmid+40p} 0
+ {32*per+tlate} 0 {32*per+tlate+40p} {vdd} {36*per+tearly} {vdd} {36*per+tearly+40p} 0
+ {39*per+tearly} 0 {39*per+tearly+40p} {vdd} {42*per+tearly} {vdd} {42*per+tearly+40p} 0
+ {43*per+tmid} 0 {43*per+tmid+40p} {vdd} {45*per+tearly} {vdd} {45*per+tearly+40p} 0)
xdatain data_source d vdd 0 bench_inverter

vckmid ck ck_mid 0
xmid d ck_mid 0 g_mid gd_mid q_mid vdd_mid vreg_mid 0 predriver_mid
xgroupmid pad g_mid 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26 $ main group 3
xdummymid 0 gd_mid 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=26
cgmid g_mid 0 19f $ gate line
cgdmid gd_mid 0 19f
cwire q_mid 0 1f $ q to the pair's d, one group's 4.8 um of the array's channel

vcktaps ck ck_taps 0
xtaps q_mid ck_taps 0 vdd vdd g_taps g2_taps gd_taps q_taps vdd_taps vreg_taps 0 predriver_taps
xgrouptaps pad g_taps 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=12 $ tap1, the class's 12 units
xgroup2taps pad g2_taps 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=12 $ tap2, the same load
xdummytaps 0 gd_taps 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=12
cgtaps g_taps 0 17f $ gate line
cg2taps g2_taps 0 17f
cgdtaps gd_taps 0 17f

vcklarge ck ck_large 0
xlarge d ck_large 0 g_large gd_large q_large vdd_large vreg_large 0 predriver
xgrouplarge pad_deep g_large 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59 $ main group 9
xdummylarge 0 gd_large 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
cglarge g_large 0 24f $ gate line
cgdlarge gd_large 0 24f
cqlarge q_large 0 3f $ a pair's d and the wire

* PROBE LANES
* Each moves one data edge at its own time, set by the setup and hold searches. The probe lane
* takes its edge from a bench inverter, as the encoder's outputs come. The line's probes stand
* for a flop of the delay line: a main lane whose d comes from an inverter the size of F0's
* output stage, and a tap pair whose d comes from an inverter the size of the mid lane's q
* buffer, loaded as that node is.
vprobe probe_source 0 pwl(0 {vdd*dprobe} {tprobe} {vdd*dprobe} {tprobe+40p} {vdd*(1-dprobe)})
xprobein probe_source d_probe vdd 0 bench_inverter
xprobe d_probe ck 0 g_probe gd_probe q_probe vdd vreg 0 predriver_mid
cgprobe g_probe 0 19f $ gate line
cgdprobe gd_probe 0 19f
cqprobe q_probe 0 3f

vline line_source 0 pwl(0 {vdd*(1-dline)} {tline} {vdd*(1-dline)} {tline+40p} {vdd*dline})
xlinein line_source line_drive vdd 0 bench_inverter
xlinestage line_drive d_line vdd 0 line_inverter wp=0.6u wn=0.3u
xline d_line ck 0 g_line gd_line q_line vdd vreg 0 predriver_mid
cgline g_line 0 19f
cgdline gd_line 0 19f
cqline q_line 0 3f

vpair pair_source 0 pwl(0 {vdd*(1-dpair)} {tpair} {vdd*(1-dpair)} {tpair+40p} {vdd*dpair})
xpairin pair_source pair_drive vdd 0 bench_inverter
xpairstage pair_drive d_pair vdd 0 line_inverter wp=1.2u wn=0.6u
cpairq d_pair 0 23f $ the mid lane's gate_drive stage, M25 and the wire
xpair d_pair ck 0 vdd vdd g_pair g2_pair gd_pair q_pair vdd vreg 0 predriver_taps
cgpair g_pair 0 17f
cg2pair g2_pair 0 17f
cgdpair gd_pair 0 17f

* GATED LANES
* The main lane's d is held high, so g is high when the clock stops and clr must pull it down.
* The pair's d is held low with its mask tied high, so g1 and g2 are high when the clock stops
* and the clear alone must hold them low.
vhigh high_source 0 0
xhighin high_source d_high vdd 0 bench_inverter
xhigh d_high ck_hi clr_hi g_high gd_high q_high vdd vreg 0 predriver
xhighgroup pad_deep g_high 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
xhighdummy 0 gd_high 0 0 sg13_lv_nmos w=0.6u l=0.2u ng=1 m=59
cghigh g_high 0 24f $ gate line
cgdhigh gd_high 0 24f
cqhigh q_high 0 3f
vlow low_source 0 {vdd}
xlowin low_source d_low vdd 0 bench_inverter
xhightaps d_low ck_hi clr_hi vdd vdd g_hightaps g2_hightaps gd_hightaps q_hightaps vdd vreg 0 predriver_taps
cghightaps g_hightaps 0 17f
cg2hightaps g2_hightaps 0 17f
cgdhightaps gd_hightaps 0 17f

* ENCODER OUTPUT
* The routed encoder's shortest kind of path on the kit's cells: ck_enc through the tree's one
* buffer to a flop, then one gate to a lane input. The flop toggles, so its output changes after
* every ck_enc edge; the load stands for the other five flops' clock pins and the clock net's
* routed wire.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xtreeroot tree_root ck_enc vdd 0 sg13g2_buf_2
ctreeroot tree_root 0 18f $ 4.1 fF of wire, five more clock pins
xencflop enc_q tree_root enc_d vdd vdd 0 sg13g2_dfrbpq_1
xenctoggle enc_d enc_q vdd 0 sg13g2_inv_1
xencgate enc_out enc_q vdd 0 sg13g2_inv_1
cencout enc_out 0 8f $ lane input and wire

* OTHER LANES
* Clock pin capacitance of each class from its charge per rising ck edge at tt (ck_pin_*_ff).
* ck carries groups 0 to 3, four main lanes and four pairs: the mid, probe and line lanes and
* the large lane standing in for a mid one, two pairs here and two more. ck_hi carries groups
* 5 to 9 beside the mask flops: one large lane and one pair here and four of each more. The
* mask lines carry five pairs' mask pins, and clr_hi four more main lanes and pairs.
cck ck 0 {2*cpin_taps}
cckhi ck_hi 0 {4*cpin_large + 4*cpin_taps}
cclr clr_hi 0 13.2f
cmask mask_hi 0 3.5f
cmasknext mask_next_hi 0 6f

.control
save v(ckin) v(ck) v(ck_hi) v(clr_hi) v(ck_enc) v(enc_out) v(d) v(mask) v(mask_hi) v(mask_next_hi)
+ v(g_mid) v(g_large) v(g_taps) v(g2_taps) v(g_high) v(gd_high) v(g_hightaps) v(g2_hightaps) v(gd_hightaps)
+ v(xmid.next) v(xlarge.next) v(xtaps.d_b) v(xtaps.tap1_on) v(d_probe) v(d_line) v(xpair.d_b)
+ v(xprobe.next) v(xline.next) v(xpair.tap1_on) v(data_source)
+ i(vregmid) i(vreglarge) i(vregtaps) i(vddmid) i(vddlarge) i(vddtaps) i(vddclock)
+ i(vckmid) i(vcklarge) i(vcktaps)

* DATA PHASES
* A short first run finds ck against the source clock and the bench inverter's delay, and
* places the data edges from them.
tran 10p 4n
let half = vsupply/2
meas tran t_rise when v(ck)=$&half rise=2 > /dev/null
meas tran t_fall when v(ck)=$&half fall=2 > /dev/null
meas tran t_source when v(data_source)=$&half fall=1 > /dev/null
meas tran t_data when v(d)=$&half rise=1 > /dev/null
let inverter = t_data - t_source
let rise_offset = t_rise - 2*period
let fall_after = t_fall - t_rise
if fall_after lt 0
  let fall_after = fall_after + period
end
let fall_offset = rise_offset + fall_after
let early = fall_offset + 50p - 20p - inverter
let late = rise_offset + period - 200p - 20p - inverter
let middle = (early + late)/2
alterparam tearly = $&early
alterparam tmid = $&middle
alterparam tlate = $&late
reset

* MAIN RUN
tran 10p 56n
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
* Each window runs from one falling ck edge to the next, so it holds either the rising edge of
* a g or one dummy pulse, never both.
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

foreach lane mid large taps
  * a main lane has one gate, the pair two
  strcmp pair $lane "taps"
  set gates = ( g_$lane )
  if $pair eq 0
    set gates = ( g_taps g2_taps )
  end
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
    let charge[k] = -window_charge
    let up = 0
    let down = 0
    foreach gate $gates
      meas tran g_start find v($gate) at=$&start > /dev/null
      meas tran g_stop find v($gate) at=$&stop > /dev/null
      let gate_up = (g_start lt mid) & (g_stop gt mid)
      let gate_down = (g_start gt mid) & (g_stop lt mid)
      let up = up + gate_up
      let down = down + gate_down
      let t_cross = -1
      let t_from = -1
      let t_to = -1
      if gate_up gt 0
        meas tran t_cross when v($gate)=$&mid rise=1 td=$&start > /dev/null
        meas tran t_from when v($gate)=$&low rise=1 td=$&start > /dev/null
        meas tran t_to when v($gate)=$&high rise=1 td=$&start > /dev/null
        let bad = bad + (t_cross lt 0) + (t_from lt 0) + (t_to lt 0)
        let delay = t_cross - first - floor((t_cross - first)/period)*period
        let edge = t_to - t_from
        let delay_rise = (delay gt delay_rise)*delay + (delay le delay_rise)*delay_rise
        let edge_rise = (edge gt edge_rise)*edge + (edge le edge_rise)*edge_rise
      end
      if gate_down gt 0
        meas tran t_cross when v($gate)=$&mid fall=1 td=$&start > /dev/null
        meas tran t_from when v($gate)=$&high fall=1 td=$&start > /dev/null
        meas tran t_to when v($gate)=$&low fall=1 td=$&start > /dev/null
        let bad = bad + (t_cross lt 0) + (t_from lt 0) + (t_to lt 0)
        let delay = t_cross - first - floor((t_cross - first)/period)*period
        let edge = t_to - t_from
        let delay_fall = (delay gt delay_fall)*delay + (delay le delay_fall)*delay_fall
        let edge_fall = (edge gt edge_fall)*edge + (edge le edge_fall)*edge_fall
      end
    end
    * a pair's window with a rise counts as a rise, one with only a fall as a fall
    let rising[k] = up gt 0
    let falling[k] = (down gt 0) & (up eq 0)
    let k = k + 1
  end

  * CHARGE BY STATE
  * The running charge is the sum of each window's departure from the mean; its
  * largest excursion is what the rail has to absorb.
  let average = mean(charge)
  let rise_count = mean(rising)*windows
  let fall_count = mean(falling)*windows
  let hold_count = windows - rise_count - fall_count
  let bad = bad + (rise_count lt 1) + (fall_count lt 1) + (hold_count lt 1)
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

* DELAY LINE ARRIVALS
* The earliest change at each receiving flop's input after the edge that launched it: F0 to F1
* in both main lanes, the mid lane's q through the wire to T1 (its input d_b), T1 to T2 (tap1_on).
* A node that does not change within half a period of an edge is skipped at that edge.
let arrivals = vector(4)
let index = 0
foreach node xmid.next xlarge.next xtaps.d_b xtaps.tap1_on
  let earliest = period
  let k = 4
  while k lt 42
    meas tran t_clock when v(ck)=$&half rise=$&k > /dev/null
    let t_change = -1
    meas tran t_change when v($node)=$&half cross=1 td=$&t_clock > /dev/null
    let arrival = t_change - t_clock
    if (t_change gt 0) & (arrival lt period/2)
      let earliest = (arrival lt earliest)*arrival + (arrival ge earliest)*earliest
    end
    let k = k + 1
  end
  let bad = bad + (earliest ge period)
  let arrivals[index] = earliest
  let index = index + 1
end
let arrival_main = (arrivals[0] lt arrivals[1])*arrivals[0] + (arrivals[0] ge arrivals[1])*arrivals[1]
let arrival_boundary = arrivals[2]
let arrival_pair = arrivals[3]

* CLOCK CURRENT
* 2-bit mode from ck fall 12 until the second 3-bit stretch, so the clock figure has ck_hi stopped
meas tran t_quiet when v(ck)=$&half fall=12 > /dev/null
let t_loud = restart - 0.5n
meas tran clock_vdd avg i(vddclock) from=$&t_quiet to=$&t_loud > /dev/null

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
meas tran g1_before find v(g_hightaps) at=9.9n > /dev/null
meas tran g2_before find v(g2_hightaps) at=9.9n > /dev/null
let t_cleared = restart - 0.5n
meas tran g_after max v(g_high) from=12n to=$&t_cleared > /dev/null
meas tran gd_after max v(gd_high) from=12n to=$&t_cleared > /dev/null
meas tran g1_after max v(g_hightaps) from=12n to=$&t_cleared > /dev/null
meas tran g2_after max v(g2_hightaps) from=12n to=$&t_cleared > /dev/null
meas tran gd_pair_after max v(gd_hightaps) from=12n to=$&t_cleared > /dev/null
let clear_main = (g_before gt high) & (g_after lt low) & (gd_after lt low)
let clear_pair = (g1_before gt high) & (g2_before gt high) & (g1_after lt low) & (g2_after lt low) & (gd_pair_after lt low)
let clr_ok = clear_main & clear_pair

* MASK FLOPS
* Through ck_hi edges 2 to 6, mask_next_hi must hold the mask that the edge captured and
* mask_hi the one before it; both stay low under clr_hi; at the first edge after the clear
* mask_hi and the gated main lane's g are still low, and both follow at the second.
let mask_ok = 1
let k = 2
while k lt 7
  let t_hi = -1
  let t_before = -1
  meas tran t_hi when v(ck_hi)=$&half rise=$&k > /dev/null
  let k_before = k - 1
  meas tran t_before when v(ck_hi)=$&half rise=$&k_before > /dev/null
  let bad = bad + (t_hi lt 0) + (t_before lt 0)
  let at_edge = t_hi - 50p
  let at_before = t_before - 50p
  let settled = t_hi + 0.6*period
  meas tran mask_now find v(mask) at=$&at_edge > /dev/null
  meas tran mask_then find v(mask) at=$&at_before > /dev/null
  meas tran next_out find v(mask_next_hi) at=$&settled > /dev/null
  meas tran mask_out find v(mask_hi) at=$&settled > /dev/null
  let mask_ok = mask_ok & ((next_out gt half) eq (mask_now gt half)) & ((mask_out gt half) eq (mask_then gt half))
  let k = k + 1
end
meas tran next_cleared max v(mask_next_hi) from=12n to=$&t_cleared > /dev/null
meas tran mask_cleared max v(mask_hi) from=12n to=$&t_cleared > /dev/null
let mask_ok = mask_ok & (next_cleared lt tenth) & (mask_cleared lt tenth)
let t_restart = -1
let t_second = -1
meas tran t_restart when v(ck_hi)=$&half rise=1 td=$&restart > /dev/null
let t_next = t_restart + 0.5*period
meas tran t_second when v(ck_hi)=$&half rise=1 td=$&t_next > /dev/null
let bad = bad + (t_restart lt 0) + (t_second lt 0)
let first_settled = t_second - 50p
let second_settled = t_second + 0.6*period
meas tran next_first find v(mask_next_hi) at=$&first_settled > /dev/null
meas tran mask_first find v(mask_hi) at=$&first_settled > /dev/null
meas tran g_first find v(g_high) at=$&first_settled > /dev/null
meas tran mask_second find v(mask_hi) at=$&second_settled > /dev/null
meas tran g_second find v(g_high) at=$&second_settled > /dev/null
let mask_ok = mask_ok & (next_first gt half) & (mask_first lt tenth) & (g_first lt low)
let mask_ok = mask_ok & (mask_second gt half) & (g_second gt high)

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
print ck_to_g_mid_ps ck_to_g_large_ps ck_to_g_taps_ps g_rise_mid_ps g_rise_large_ps g_rise_taps_ps
print g_fall_mid_ps g_fall_large_ps g_fall_taps_ps
print charge_mid_fc charge_rise_mid_fc charge_fall_mid_fc charge_hold_mid_fc charge_swing_mid_fc
print charge_large_fc charge_rise_large_fc charge_fall_large_fc charge_hold_large_fc charge_swing_large_fc
print charge_taps_fc charge_rise_taps_fc charge_fall_taps_fc charge_hold_taps_fc charge_swing_taps_fc
print lane_vdd_mid_ua lane_vdd_large_ua lane_vdd_taps_ua lane_vreg_mid_ua lane_vreg_large_ua lane_vreg_taps_ua
print ck_pin_mid_ff ck_pin_large_ff ck_pin_taps_ff
print ck_duty_pct ck_edge_ps ck_enc_skew_ps enc_output_ps clr_ok mask_ok clock_vdd_ua

* SETUP AND HOLD
* Bisection on the probe lane's data edge around ck rise 2. The setup cases move the edge to
* the new level before the clock, the hold cases move it away from the old level after the
* clock. The hold cases move the line's probes at the same time, each on its own bounds, which
* sit earlier because their d comes through more stages. Each probe is read at its first flop's
* output 50 ps before the next edge, where the next flop samples it: a flop whose precharge node
* was left half discharged resolves slowly, and an earlier reading can pass a capture that the
* next flop takes wrong. Loop state lives in the const plot because every run opens a new plot.
meas tran t_edge when v(ck)=$&half rise=2 > /dev/null
setplot const
let half = tran2.half
let mid = tran2.mid
let edge_time = tran2.t_edge
let misses = tran2.bad
let setup = -1
let hold = -1
let line_hold = -1
let pair_hold = -1
let t_line = 0
let t_pair = 0
let case = 0
while case lt 4
  let level = case % 2
  let passing = edge_time - 0.25n
  let failing = edge_time + 0.1n
  if case ge 2
    let passing = edge_time + 0.25n
    let failing = edge_time - 0.1n
  end
  let line_passing = edge_time + 0.1n
  let line_failing = edge_time - 0.4n
  let pair_passing = line_passing
  let pair_failing = line_failing
  let want = level
  if case ge 2
    let want = 1 - level
  end
  let found = -1
  let line_found = -1
  let pair_found = -1
  let step = 0
  while step lt 7
    let t_try = (passing + failing)/2
    alterparam tprobe = $&t_try
    alterparam dprobe = $&level
    if case ge 2
      let t_line = (line_passing + line_failing)/2
      let t_pair = (pair_passing + pair_failing)/2
      alterparam tline = $&t_line
      alterparam dline = $&level
      alterparam tpair = $&t_pair
      alterparam dpair = $&level
    end
    reset
    tran 10p 3.7n
    let t_clock = -1
    let t_data = -1
    meas tran t_clock when v(ck)=$&half rise=2 > /dev/null
    meas tran t_data when v(d_probe)=$&half cross=1 > /dev/null
    let misses = misses + (t_clock lt 0) + (t_data lt 0)
    let t_check = t_clock + period - 50p
    meas tran f0_end find v(xprobe.next) at=$&t_check > /dev/null
    if (f0_end gt half) eq want
      let passing = t_try
      let found = t_clock - t_data
    else
      let failing = t_try
    end
    if case ge 2
      let t_line_data = -1
      let t_pair_data = -1
      meas tran t_line_data when v(d_line)=$&half cross=1 > /dev/null
      meas tran t_pair_data when v(xpair.d_b)=$&half cross=1 > /dev/null
      let misses = misses + (t_line_data lt 0) + (t_pair_data lt 0)
      meas tran line_end find v(xline.next) at=$&t_check > /dev/null
      meas tran pair_end find v(xpair.tap1_on) at=$&t_check > /dev/null
      if (line_end gt half) eq want
        let line_passing = t_line
        let line_found = t_line_data - t_clock
      else
        let line_failing = t_line
      end
      * tap1_on is high while T1 holds the main group off
      if (pair_end lt half) eq want
        let pair_passing = t_pair
        let pair_found = t_pair_data - t_clock
      else
        let pair_failing = t_pair
      end
    end
    let step = step + 1
  end
  let misses = misses + (found eq -1)
  if case lt 2
    let setup = (found gt setup)*found + (found le setup)*setup
  else
    let hold = (-found gt hold)*(-found) + (-found le hold)*hold
    let misses = misses + (line_found eq -1) + (pair_found eq -1)
    let line_hold = (line_found gt line_hold)*line_found + (line_found le line_hold)*line_hold
    let pair_hold = (pair_found gt pair_hold)*pair_found + (pair_found le pair_hold)*pair_hold
  end
  let case = case + 1
end

* DELAY LINE HOLD MARGINS
* Earliest arrival less the receiving flop's hold time. T2 is the same flop as T1 and is held
* to T1's hold time.
let line_margin_main_ps = (tran2.arrival_main - line_hold)*1e12
let line_margin_boundary_ps = (tran2.arrival_boundary - pair_hold)*1e12
let line_margin_pair_ps = (tran2.arrival_pair - pair_hold)*1e12
let line_hold_margin_ps = line_margin_main_ps
let line_hold_margin_ps = (line_margin_boundary_ps lt line_hold_margin_ps)*line_margin_boundary_ps + (line_margin_boundary_ps ge line_hold_margin_ps)*line_hold_margin_ps
let line_hold_margin_ps = (line_margin_pair_ps lt line_hold_margin_ps)*line_margin_pair_ps + (line_margin_pair_ps ge line_hold_margin_ps)*line_hold_margin_ps
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let encoder_hold_margin_ps = tran2.enc_output_ps - hold_ps
let measure_failures = misses
print setup_ps hold_ps encoder_hold_margin_ps line_margin_main_ps line_margin_boundary_ps line_margin_pair_ps
print line_hold_margin_ps measure_failures
.endc
.end
