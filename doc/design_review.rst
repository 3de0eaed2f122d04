Design review
=============

Before any design work the plan was read against the specification and worked through with hand
arithmetic on the kit's model cards, its mismatch cards and its Liberty, and a frequency-domain
model of the cable. Nothing was simulated in that round. A second round, also by reading, added
cases S1 to S4. Each case below names the failing case, its severity, the fix (or the reason for
none), the test or run that covers it and where it stands now. Figures in the status column name
the bench that made them. They come from the schematics with the extracted array, or from the model where the status says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - With ideal current steps through a skin-law ladder, PRBS-7 gives an 11 to 14 mV eye in
       2-bit mode and a closed eye in 3-bit mode at the typical corner.
     - blocker
     - Physical skin law in the ladder, printed at both Nyquist frequencies. Fixed two-tap
       post-cursor de-emphasis (main 1.30, tap1 0.22, tap2 0.08) on tap groups that are scaled
       copies of the main groups.
     - cable bench rows; ``make taps`` (doc/taps.md); eye and PRBS rows
     - Met in both modes: eye 33.4 to 34.6 mV (2-bit) and 42.7 to 45.2 mV (3-bit) with no errors at the four corners (link_2b, link_3b, the .ci/run of 2026-12-21 on commit 0c1c4e1). Ladder: 11.25 ohm, 15.0 dB at 3.5 GHz, 4.7 dB at 400 MHz, 3.3 dB at 167 MHz (cable). The long-pattern eyes are in F4.
   * - R2
     - The pass PMOS is common source, so the vreg pole is set by gds and the bleeder, not by gm.
       With the OTA dominant the margin is 10 to 28 degrees.
     - major
     - vreg is the dominant pole, the pass gate is driven from a low impedance, and the poles are
       written with gds (doc/servo.md).
     - servo_phase_margin at every corner, idle and full load
     - Met: 51.8 to 74.7 degrees over idle and full load at the four corners, 48.3 degrees at the worst crossing (servo_loop, doc/servo.md, doc/crossings.md). The idle crossover is 3.2 to 6.5 MHz against the 3 to 5 MHz target.
   * - R3
     - Lanes draw a data-dependent charge from vreg, which wanders by up to 10 mV in 3-bit mode and
       droops when data starts.
     - blocker
     - Every lane charges either its group or a dummy group of the same unit count in the array
       (gd), so the charge per symbol does not depend on the data. The link benches start from an
       operating point that carries the lanes' average current, and score only once vreg has
       settled to 0.1%.
     - link benches print preroll_ns and vreg_excursion_pct; lane bench prints the charge spread
     - Charge per symbol made independent of the lanes' data (lane bench, 0.6 to 3.6 fC a lane by state) and the rail's impedance cut to 167 to 280 ohm (servo_loop). What remains is the units' Miller charge as the pad moves, 9.7 to 12.7 fC a symbol in 3-bit mode (rail bench, doc/notes/rail-data-dependent-charge.md). The rail figures of the link are in the link rows below.
   * - R4
     - Enabled with vreg near vdd, the replica sits in triode, the OTA inputs fall below the pair's
       range and vreg can stay at vdd.
     - blocker
     - A clamp on the rext node pulls the pass gate up and discharges vreg. It shares a clamp line
       between servo_ota and servo_pass, which is a port added to the plan.
     - servo_start from 0 V and from vdd at every corner
     - Met with 168 pF on vreg: 0.28 to 0.54 us from 0 V and from vdd at the four corners, 0.77 us at the worst crossing (servo_start).
   * - R5
     - One replica unit's mismatch scales every step, 14 to 20% at the worst of 30 seeds.
     - blocker
     - Eight replica units as separate instances, OTA sigma of Vos at most 1 mV, separate budget
       lines.
     - step_2b_mismatch, step_3b_mismatch (30 seeds)
     - The rows are met: worst of 30 seeds 8.50% (2-bit) and 7.69% (3-bit) with the six-unit replica (levels, the .ci/run of 2026-12-21 on commit 0c1c4e1). The OTA's offset was simulated over the same seeds: sigma 1.44 mV against 1 mV, about 0.4% of a step.
   * - R6
     - An NMOS pair of minimum length needs more common mode at ss_0C_1v08 than the replica
       drain gives.
     - major
     - Input pair of L at least 0.5 um; the margin is printed.
     - servo_loop prints ota_input_margin_mv at every corner
     - Met: 306 mV at ss_0C_1v08, up to 377 mV elsewhere (servo_loop).
   * - R7
     - The link's supply power leaves out the encoder, which draws nothing in d_cosim.
     - major
     - link_2b adds a second run of the synthesized encoder on the kit's cells, driven by the
       same PRBS-7 words; the lanes of groups unused in 2-bit mode have their clocks gated.
     - supply_power row
     - Built on the routed encoder: link_2b's second run simulates the encoder after the ORFS flow, with its clock tree, hold buffers and extracted wire capacitance, 0.62 mW at tt. The row is open at 2.20 mW against 1.6 mW (link_2b, the .ci/run of 2026-12-21 on commit 0c1c4e1).
   * - R8
     - A shared source return lifts the replica's source with the code; the DC bench hides it.
     - major
     - The replica has its own Kelvin source line; the array's shared return is 0.1 ohm in
       netlist/clomod.sp.
     - link_3b level means against the levels bench
     - Built. link_3b prints its level means, but they carry the de-emphasis of random neighbours while the DC levels carry a steady symbol's taps, so the two are not yet compared like for like.
   * - R9
     - With the units near saturation the levels follow ibias and the mirror ratio, not rext.
     - minor
     - ibias is the level reference, held exact by the benches.
     - levels over corners; a sensitivity run to plus and minus 5% of ibias
     - ibias is held exact in every bench. With ibias at plus and minus 5% the worst step error is 6.1% (2-bit) and 4.5% (3-bit) at tt (``make ibias``, doc/crossings.md).
   * - R10
     - Whole-circuit runs with the kit's PSP model cost one to two hours each.
     - major
     - Under 900 devices, a damped ladder, bench-computed initial conditions, reltol 1e-3 in the
       link runs; every link bench prints its CPU seconds.
     - cpu_s of link_2b and link_3b
     - Open: the scored runs take 1254 to 2507 s over the corners (link_2b, link_3b, the .ci/run of 2026-12-21 on commit 0c1c4e1), against 900 s, with 902 transistors and the merged extraction of the array. doc/notes/link-cpu.md.
   * - S1
     - Switching from 3-bit to 2-bit mode stops the clocks of lanes 5 to 9 before the encoder's
       zeros reach them, and at power-up in 2-bit mode those flops never see a clock.
     - blocker
     - The clock buffer drives a static clear (clr_hi) into lanes 5 to 9 whenever their clock is
       gated, so their gates are held low without a clock edge.
     - lane bench prints clr_ok; a mode-switch link run is not built yet
     - Fixed in the circuit and in the whole circuit. link_2b starts from lanes 5 to 9 preset to a 1 and passes through four of the deepest 3-bit symbols, which it scores (mode_switch_errors). The clock buffer latches mode_q on its clock, and the encoder holds mode_q one symbol after the last 3-bit symbol (doc/notes/link-mode-switch.md).
   * - S2
     - The encoder's setup budget leaves out the lane flop's setup time and the skew between the
       lane clock and the encoder's clock, which no bench measured.
     - major
     - The lane bench measures lane setup, hold and the clock skew at each corner; the encoder's
       SDC and the link benches' bridge delays are to take them from there.
     - lane bench (setup_ps, hold_ps, ck_enc_skew_ps); encoder flow not built yet
     - Used. The encoder's SDC takes the lanes' setup, hold and ck_enc lead at the worst corner (flow/encoder.sdc, doc/encoder.md), and seven project rows on the lane bench hold the lane's figures inside the SDC's numbers at every corner. The routed encoder meets setup and hold at the slow and fast Liberty with a 5% derate (encoder_flow: 0.018 ns and 0.090 ns of worst slack).
   * - S3
     - A record short enough for the CPU cap does not hold every level transition, so an eye can
       pass while a missing transition would close it.
     - major
     - The link benches score one whole PRBS-7 period (127 symbols) in each mode, held by the
       project rows scored_2b and scored_3b.
     - scored_2b, scored_3b
     - Fixed: 127 symbols are scored in both modes at every corner (rows scored_2b and scored_3b).
   * - S4
     - The power row leaves out the encoder's clock tree, hold buffers and routed wires, and the
       servo's budget line leaves out the replica's own current.
     - major
     - The power figure is to be taken on the routed encoder once the flow exists; the servo's
       budget line is corrected here to the bridge (0.53 mW) plus its bias.
     - supply_power row
     - Built: link_2b takes the encoder's power from the routed netlist (R7).

Review of the first circuit
---------------------------

The first circuit was read again as a review reads it, its short benches were rerun at the four
corners, and link_3b was run with vreg forced and at two tolerances (F1 to F8). A reader new to the
plan then checked the revised plan by hand (G1 to G5), and a second one the rail's revision alone
(V1 to V5). G1 was confirmed by simulation. Figures in the status column name their bench and come
from the schematics of the servo, lanes and clock buffer with the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - 3-bit eye 17.2 to 20.5 mV with no errors; vreg carried a 35 to 40 mV sawtooth and a
       data-dependent wander, and forcing vreg gave 30.6 mV.
     - blocker
     - Lanes sized per group with a coupling compensator, gd lines matched, tap groups resized
       (G1), 168 pF on vreg and a loop of four times the OTA current.
     - eye_3b; vreg_symbol_ptp_mv and vreg_ripple_mv of the link benches
     - Met: 3-bit eye 42.7 to 45.2 mV with no errors at the four corners, vreg's per-symbol averages 2.1 to 2.5 mV in 3-bit mode and 1.5 to 2.1 mV in 2-bit mode, held by the project rows rail_symbol_2b and rail_symbol_3b (link_2b, link_3b, the .ci/run of 2026-12-21 on commit 0c1c4e1, extracted array).
   * - F2
     - Supply power 2.75 mW at tt in 2-bit mode against 1.6 mW.
     - blocker
     - Lanes per group, the empty group's lanes removed, a six-unit replica, smaller clock pins.
     - supply_power; power table in doc/lane.md and doc/servo.md
     - Open: 2.20 mW at tt with the routed encoder (link_2b, the .ci/run of 2026-12-21 on commit 0c1c4e1). Four attempts in doc/notes/power-attempts.md; the encoder's 13 registers and its clock tree alone take 0.43 mW.
   * - F3
     - Each link run cost 1951 to 2892 s of CPU and CI took 58 minutes.
     - major
     - A merged extraction of the array, a shorter pre-roll once the servo is stiff.
     - cpu_s and devices printed by every link run; CI time in the README
     - Still over the plan's 15 minutes: 1254 to 2284 s (link_2b) and 1756 to 2507 s (link_3b) over the corners with 902 transistors, in the .ci/run of 2026-12-21 on commit 0c1c4e1, which took 60 minutes on 8 cores. The model and its block runs take a second thread beside each link run.
   * - F4
     - PRBS-7's short runs overstate the eye a receiver sees.
     - major
     - PRBS-15 and worst-pattern eyes from the model.
     - model bench
     - Built: the model bench prints PRBS-7, PRBS-15 and worst-pattern eyes in both modes and at 533 MS/s at every corner, held by project rows at the eye limits. The 2-bit long-pattern eyes hold. In 3-bit mode the first counts gave 19.8 to 23.7 mV (PRBS-15) and 8.0 to 9.4 mV (worst pattern), and lighter taps and main groups for groups 5 to 9 raised them to 33.4 to 35.5 mV (PRBS-15) and 20.6 to 21.4 mV (worst pattern), model bench in the .ci/run of 2026-12-21 on commit 0c1c4e1 (doc/notes/model-long-pattern-3b.md). The worst pattern stays open against 25 mV (signoff/pending).
   * - F5
     - The mode switch and a preset 2-bit start were checked only in the lane bench.
     - major
     - link_2b's pre-roll starts from preset lanes and passes through deep 3-bit symbols.
     - function_2b_typical, prbs_2b (mode_switch_errors in symbol_errors)
     - Built. The first run found the last 3-bit symbol cleared early (doc/notes/link-mode-switch.md), now fixed.
   * - F6
     - The ladder loses less at the Nyquist frequencies than a continuous skin-law line.
     - minor
     - The ladder's losses are stated beside every eye.
     - cable bench rows
     - Stated in the README (4.7 dB at 400 MHz, 3.3 dB at 167 MHz).
   * - F7
     - The link decks run at reltol 1e-3, and the eye's accuracy there was not shown.
     - minor
     - Keep 1e-3 where it costs the eye, and check it again at the slow corner.
     - a record of the two runs
     - Open: not rerun at 1e-4 on this design.
   * - F8
     - The README's main job costs about 45 minutes of CPU.
     - minor
     - A first command that runs in minutes, from the model.
     - README
     - Built: `make demo` runs the model at tt beside a 2-bit transistor run of 40 scored symbols. On a fresh clone it took 20 minutes of wall time, most of it the transistor run, so it is shorter than the full job but not a few minutes.
   * - G1
     - Tap groups copied from the grown main groups were 28% stronger than designed where they
       conduct.
     - major
     - Tap groups of g5 to g9 sized for their design current at the mean unit current where they
       conduct, main groups solved again.
     - levels (tap_strength_pct), eye_3b
     - Understood and partly mended: the taps conduct at the present pad voltage, so their strength falls with the level (tap1 0.26 at level 0 to 0.13 at level 7 at tt, model state table), which no count can change. The model carries every state's current and output conductance, so it follows this. Groups 5 to 9 now carry lighter taps (doc/notes/model-long-pattern-3b.md).
   * - G2
     - The clock buffer took the raw mode pin and cleared lanes 5 to 9 before the last 3-bit
       symbols left them.
     - minor
     - The clock buffer takes the encoder's mode_q, held one symbol after the last 3-bit symbol
       and latched on the clock.
     - link_2b (mode_switch_errors)
     - Fixed: the deep symbols are scored in link_2b.
   * - G3
     - Bridge and encoder floors, and the empty group's lanes, put the power over 1.6 mW.
     - major
     - Six replica units (bridge 0.405 mW), group 4's lanes removed, mismatch rows rerun.
     - supply_power; step_2b_mismatch, step_3b_mismatch
     - Bridge at 0.405 mW at tt (servo_loop); the mismatch rows hold (R5). The power row: see F2.
   * - G4
     - The encoder's slow-corner path may miss the lanes' setup by the ck_enc lag.
     - major
     - Take ck_enc ahead of ck if the routed encoder misses setup.
     - encoder_flow
     - Fixed: the routed encoder missed setup at the slow Liberty by 0.37 ns with ck_enc after ck, so ck_enc now comes from the clock buffer's first stage and leads ck by 101 to 228 ps (lane). Setup slack 0.018 ns at the slow Liberty, hold slack 0.090 ns at the fast one (encoder_flow). The enables then settle 0.963 ns after ck at the slow corner, after ck falls, which the lanes' dummy pulse stage does not expect; that is open (signoff/pending, dummy_pulse_timing).
   * - G5
     - A flat extraction of the array would double the link's devices and CPU.
     - major
     - The extraction is merged to one device per group (layout/merge.py) and signoff simulates
       it; LVS runs on the drawn layout.
     - devices printed by the link benches
     - Built: 60 array devices and their wiring capacitors in the simulated netlist; the link prints 904 transistors at tt.
   * - V1
     - The ripple within a symbol is the edge charge over the capacitance and no loop can answer
       it.
     - major
     - Budget only the per-symbol averages (3 mV) and print the ripple.
     - vreg_symbol_ptp_mv, vreg_ripple_mv in the link benches
     - Built: both are printed by link_2b and link_3b.
   * - V2
     - A local loop fast enough to refill vreg within a symbol costs more than the power row.
     - blocker
     - No local loop: the lanes' charge was made independent of the data first, and the single
       loop got four times the OTA current (0.044 mW more).
     - supply_power; rail bench
     - Done as fixed: peak output impedance 167 to 280 ohm at the four corners (servo_loop).
   * - V3
     - A flipped voltage follower cannot reach vreg at ff_0C_1v32.
     - major
     - No local loop; the pass gate is driven as before.
     - levels, servo_loop
     - vreg is reached at every corner and crossing, 0.682 to 0.829 V (levels).
   * - V4
     - A local loop would leave the outer loop a DC gain near 1.
     - major
     - No local loop, so the integrator keeps its DC gain.
     - servo_loop
     - Does not arise.
   * - V5
     - Scoring from a 0.1% settling band lets the data decide the start.
     - minor
     - The start-up is judged against the range of the last PRBS-7 period's own wander, and the
       pre-roll is printed.
     - preroll_ns of the link benches
     - Built: the pre-roll is 85 to 112 ns in link_2b, which recovers from its deep 3-bit symbols, and 43 to 53 ns in link_3b, within 120 ns allowed (the .ci/run of 2026-12-21 on commit 0c1c4e1).

Review of the signed-off circuit and of its revision
----------------------------------------------------

The circuit of commit 201f758 was rebuilt from a clean clone, its netlists were read and the link
waveforms at ss_85C_1v08 were plotted, with one diagnostic run for each finding (H1 to H4). The
revised plan (the delay line in the lanes, the power levers, a programmable de-emphasis) was then
read with hand arithmetic (K1 to K5). The plan was changed in one place: the plan had each dummy
decide after the edge from its own flop and its neighbour's, which moves the dummy's charge half a
symbol after its group's and leaves tap2 needing one more flop for its history. The main lanes
instead retime the encoder's output in a first flop and drive g from a second, so every dummy
still predicts the next edge, in the ck-low half, from captured states, and rises on the same
edge as its group would.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - H1
     - The lanes' dummy pulse read d while ck was low, and the routed encoder's latest enable
       settled 0.963 ns after ck at the slow Liberty, after ck falls. The link's encoder changed
       its outputs a fixed 500 ps after ck_enc and hid it: at 1180 ps link_2b at ss_85C_1v08 gave
       vreg_symbol_ptp_mv 4.51 against 3 and settled 34 ns later (doc/notes/link-routed-encoder-timing.md).
     - major
     - A lane decides only from what it has captured: two flops in each main lane, the tap pairs
       fed from the main lane's second flop. The link benches take the routed encoder's output
       window from the flow at every corner, separately for the enables and for mode_q.
     - rail_symbol_2b and rail_symbol_3b at every corner; encoder_window_2b and encoder_window_3b
     - Done: rail_symbol_2b 1.35 to 1.82 mV and rail_symbol_3b 1.98 to 2.39 mV at the four corners with the routed timing; the link used 7.5 to 91.2 ps beyond the routed latest output (or under the earliest at ff_0C_1v32); 0 symbol errors (link_2b, link_3b, the .ci/run of 2026-12-21 on commit 545a73f).
   * - H2
     - supply_power was 2.20 mW at tt against 1.6 mW. The encoder's 13 registers and their tree
       took 0.43 of its 0.62 mW, the dummies about four fifths of the vreg line, the bridge 0.405 mW.
     - major
     - The delay line in the lanes (six encoder registers), one shared dummy for tap1 and tap2 of a
       group, a three-unit replica, a 20 uA bleeder (doc/power.md).
     - supply_power
     - Met: 1.575 mW at tt_27C_1v20 (link_2b, same run), the routed encoder 0.272 mW of it; 0.125 mW over the 1.45 mW design target.
   * - H3
     - With enable low the bridge's mirror kept its 340 uA.
     - minor
     - A switch in the mirror's drain opens the bridge while enable is low; the OTA's bias was
       already off.
     - servo_start prints idle_disabled_ua
     - Done: 11.1 uA at the four corners, and vreg still settles from enable in 0.38 to 0.77 us
       (servo_start, schematic servo).
   * - H4
     - doc/notes/encoder-flow-dummy-pulse.md gave the link's encoder 250 ps where the bench used 500 ps.
     - minor
     - The note is brought up to the bench and to the fix of H1.
     - reading
     - Done.
   * - K1
     - With the taps of a programmable setting changed and main kept, every step shrinks by the sum
       of the change.
     - major
     - Each setting keeps main less the sum of its taps at one step.
     - levels at each setting
     - Open: belongs to the programmable de-emphasis, not built yet.
   * - K2
     - The servo's full load grows with the rate and the taps of a programmable setting.
     - major
     - The pass device, its driver and the bleeder sized for the heaviest setting offered.
     - servo_loop and servo_start at that load
     - Open: belongs to the programmable de-emphasis, not built yet.
   * - K3
     - A line of complements would switch the taps of groups 5 to 9 on in the first 2-bit symbol
       after a shallow 3-bit one, and a miswired tap lane would cost only a few mV of the 3-bit eye.
     - major
     - The line carries main states and each tap of groups 5 to 9 is gated by the encoder's mask,
       captured with it. A bench on the top netlist's lanes compares every gate line with the
       reference tap decode; link_2b passes a second, shallow 3-bit burst and slices the 2-bit
       symbols after it.
     - taps (tap_gates, tap_words, tap_switches_shallow, tap_switches_3b, the planted
       tap_neighbour_slip); link_2b's mode_switch_errors
     - Done: 0 of 2160 gate lines wrong over 80 words with 10 switches to 3-bit mode and 9 to 2-bit mode, 6 of them after a shallow 3-bit symbol, at tt_27C_1v20 and ff_0C_1v32; the planted miswire gives 8 wrong gate lines (taps, same run). link_2b: mode_switch_errors 0 at the four corners; the first 2-bit symbol after the shallow burst lies 12 to 37 mV under its level and is only printed (doc/notes/link-mode-switch.md).
   * - K4
     - With the delay line alone the power table lands at 1.71 to 1.83 mW.
     - major
     - The levers beyond it, each measured: the shared tap dummy, three replica units, a smaller
       bleeder (doc/power.md).
     - supply_power
     - Met as H2. Every line is measured in doc/power.md.
   * - K5
     - CI took 60 minutes on 8 cores, and each link run 1470 to 2670 s, with no room for another mode.
     - blocker
     - Measured where a run's time goes (doc/notes/link-cpu.md); reltol 2e-3 and chgtol 1e-13,
       a 50 ps step in 3-bit mode, a shorter 3-bit pre-roll.
     - cpu_s of every run; the CI time in the README
     - Partly met: link_3b 910 to 1147 s and link_2b 1168 s at ss_85C_1v08, but 1310 s at ss_0C_1v08 and 1331 s at tt_27C_1v20 (open in signoff/pending); CI took 56 minutes on 8 cores and about 19,000 s of CPU (the .ci/run of 2026-12-21 on commit 545a73f), against 60 minutes and 24,900 s before, with a fifth more transistors.
   * - N1
     - supply_power left out ck_enc's load (about 34 fF): 1.615 mW against 1.6.
     - minor
     - ck_enc loaded in the link runs; the encoder's clock tree cut to one buffer.
     - supply_power
     - Met: 1.572 mW (link_2b, tt_27C_1v20, extracted array, the .ci/run of 2026-12-22 on commit bf49dd2).
   * - N2
     - The datasheet gave no limit on rext's capacitance and no order for vdd and enable.
     - minor
     - At most 300 fF on rext; enable raised once vdd is in range.
     - reading
     - Done in the datasheet and doc/servo.md.
