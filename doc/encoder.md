# Encoder

The encoder (rtl/encoder.sv) is the only logic in clomod. It registers each symbol with the mode it was sent in and decodes the registered symbol combinationally into the main thermometer. Beside main it brings out the mode of that symbol (mask) and a registered clock gate for lanes 5 to 9 (mode_q). It runs from ck_enc, which the clock buffer takes from its first stage so that it leads ck (doc/lane.md).

The de-emphasis taps are no longer the encoder's. Each tap lane captures the state of its neighbour in the lanes' delay line at the same edge of ck (tap1 from the main lane of its group, tap2 from tap1), so the history that took 13 registers here lives in flops the lanes already have. The encoder keeps six registers.

## Ports

| port | dir | function |
|---|---|---|
| clk | in | encoder clock, ck_enc from the clock buffer |
| rst_n | in | asynchronous reset, low clears every register |
| mode | in | 1 for 3 bits a symbol, 0 for 2 bits; registered with the data, which is decoded in that mode |
| data[2:0] | in | Gray-coded symbol; data[2] is ignored in 2-bit mode |
| main[9:0] | out | main group enables, a thermometer of the registered symbol |
| mask | out | mode of the symbol on main (1 for 3-bit), for the tap lanes of groups 5 to 9 |
| mode_q | out | clock gate of lanes 5 to 9, to the clock buffer's mode input |

main[4] belongs to the empty group 4 and is left unconnected in the transmitter. Reset gives main, mask and mode_q all 0.

## Registers

All six registers are sg13g2_dfrbpq_1 in the routed design, clocked by clk and cleared by rst_n.

| register | bits | holds | drives |
|---|---|---|---|
| current | 3 | the symbol on main, with data[2] forced to 0 in 2-bit mode | main, through the decode |
| three_bit | 1 | the mode of current | main's decode, mask |
| previous_three_bit | 1 | the mode of the symbol before it | mode_q's register |
| lanes_high | 1 | mode, three_bit or previous_three_bit | mode_q |

## Decode

main counts groups up from g0. Level 3 of 2-bit mode includes group 4, as the level table counts it, although group 4 holds no units and has no lanes.

| level | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| groups on, 2-bit | none | g0 | g0 to g2 | g0 to g4 | | | | |
| groups on, 3-bit | none | g0 to g1 | g0 to g3 | g0 to g5 | g0 to g6 | g0 to g7 | g0 to g8 | g0 to g9 |

mode_q rises with the outputs of the first 3-bit symbol and stays high while main carries the last 3-bit symbol and the two after it. A main lane holds two flops between the encoder and its group, so lanes 5 to 9 must take two more symbols before their clock stops, and their flops then hold 2-bit symbols (off) when the static clear acts.

## Taps in the lanes

The lanes switch the taps from what they have captured. For the symbol on the pad at step n:

- tap1[k] = mask(n) AND NOT main[k](n-1) and tap2[k] = mask(n) AND NOT main[k](n-2) for groups 5 to 9;
- the same with mask = 1 for groups 0 to 3, which both modes use;
- no tap for group 4.

main(n-1) is the word actually sent, in whichever mode it was sent, so the mode history is kept by construction. After reset the lanes hold main = 0, since a cleared lane reads as off. This rule is the reference tap decode of tb/encoder_reference.sv. The model's level table takes its words from it (doc/model.md), and so does every check of the lanes' g.

A symbol taken by the encoder at an edge of ck_enc reaches the main lanes' first flop at the next edge of ck and drives its group from the edge after. Its taps follow one and two symbols later.

## Testbench

The encoder_sim bench runs rtl/encoder.sv in Icarus beside tb/encoder_reference.sv, which shares no code with the RTL, and compares main, mask and mode_q with the reference once a symbol and 1 ps after each reset edge. The records hold random and PRBS traffic in both modes, random mode changes, deep and shallow 3-bit symbols ahead of 2-bit mode, resets at random points of the traffic and a power-up with no reset (doc/notes/encoder-bench-checks.md).

The taps left the encoder's words, so the old count of tap words checked in the other mode no longer means anything. It is replaced by mode_change_checks, the words checked in the first and the second symbol after a mode change, where mask and the tail of mode_q are decided.

Results of `signoff sim signoff/clomod.toml encoder_sim --corner tt_27C_1v20 --samples 0` (RTL in Icarus, no corner applies):

| figure | value | row |
|---|---|---|
| checks (words compared) | 320749 | encoder_checks, at least 300000 |
| failures | 0 | encoder_bench, at most 0 |
| unknown_outputs | 0 | encoder_reset, at most 0 |
| mode_change_checks | 30951 | encoder_mode_change, at least 25000 |
| resets_in_traffic | 97 | encoder_traffic_resets, at least 40 |
| level transitions sent, 2-bit / 3-bit | 16 / 64 | encoder_transitions_2b, encoder_transitions_3b |
| mode changes to 3-bit / to 2-bit | 2859 / 2812 | |

The planted fault tests/faults/mode_q_short_tail.patch leaves previous_three_bit out of mode_q's register, so mode_q falls a symbol early after the last 3-bit symbol. Applied to a copy of the tree, encoder_sim reported 2349 failures, all on mode_q, so encoder_bench fails.

encoder_far (`benches/encoder_sim.py far`) drives the transmitter model from a second encoder, whose clock lags the lane clock by 150 ps, and decodes the model's far end back to the levels sent. `signoff sim signoff/clomod.toml encoder_far --corner tt_27C_1v20 --samples 0` scored 400 symbols in each mode (2-bit at 800 MS/s, 3-bit at 333 MS/s) with no error, and the model's eyes there were 31.27 and 38.62 mV, as before the delay line moved.

## Timing constraints

flow/encoder.sdc constrains the encoder at 800 MHz (1.25 ns). The outputs are timed against a virtual clock that stands for ck at the lanes' flops. The lead of ck_enc over ck is source latency on that clock, so paths from the inputs and between the encoder's own registers do not see it. main is captured by the main lanes' first flops and mask by the clock buffer's mask flops at the same edge of ck, so both take the lane figures. The lane figures come from the lane bench on the schematics (`signoff sim signoff/clomod.toml lane --corner tt_27C_1v20,ss_85C_1v08,ss_0C_1v08,ff_0C_1v32 --samples 0 -j 2`, the run recorded in doc/lane.md). Each is moved outward by 5 ps and rounded out to 5 ps.

| SDC figure (ns) | slow Liberty | fast Liberty | lane bench (ps) |
|---|---|---|---|
| lane setup, output delay max | 0.160 | 0.050 | 152.2 at ss_0C_1v08, 41.5 at ff_0C_1v32 |
| lane hold, output delay min (negated) | 0.065 | 0.040 | 59.4 at ss_85C_1v08, 30.7 at ff_0C_1v32 |
| ck_enc against ck, largest (setup) | -0.220 | -0.095 | -227.5 at ss_0C_1v08, -100.7 at ff_0C_1v32 |
| ck_enc against ck, smallest (hold) | -0.235 | -0.110 | -228.1 at ss_85C_1v08, -100.7 at ff_0C_1v32 |

The slow Liberty (1.08 V, 125 C) takes the worse of ss_85C_1v08 and ss_0C_1v08, and the fast one (1.32 V, -40 C) takes ff_0C_1v32. The lead follows the gate delay, so one figure for both corners would pair the fast corner's small lead with the slow cells in setup. The encoder_flow bench therefore times each Liberty alone with its own figures. The flow holds both corners in one session, and there its setup checks take the slow figures and its hold checks the fast ones.

Rows of signoff/clomod.toml hold the lane's figures inside these numbers at every corner (lane_setup_slow, lane_setup_fast, lane_hold_slow, lane_hold_fast and the three lane_encoder_clock rows), so a slower lane or a different clock buffer fails there first.

The other constraints are:
- mode_q has an output delay of 0.40 ns, since the clock gate's latch closes on the clock buffer's second stage, up to about 0.25 ns ahead of ck. This is an estimate, not a bench figure.
- data, mode and rst_n arrive from the system's logic on clk, 0.10 to 0.50 ns after its edge, through a sg13g2_buf_2.
- Each output carries 10 fF (a lane's d input and its wire), and clk is driven through a sg13g2_buf_4.
- 10 ps of clock uncertainty, and a 0.25 ns estimate of tree insertion that only holds until the tree is built.
- The 5% derate (set_timing_derate -early 0.95 -late 1.05) is in flow/derate.tcl, which the flow sources before each step that times and the bench sources after reading the SDC. OpenSTA's write_sdc drops it, so it cannot live in the SDC alone (doc/notes/encoder-flow-derate.md).

## Flow

`make flow` runs flow/run.sh, which calls the stock ORFS flow at $FLOW_HOME on the ihp-sg13g2 platform with flow/config.mk, from synthesis to the final report, on one thread. It takes about a minute of CPU. The flow's `make lvs` is not used. `make all` builds it too.

| setting | value |
|---|---|
| synthesis | Yosys with the slang front end |
| corners | CORNERS = slow fast, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| repair margins | SETUP_SLACK_MARGIN 0.02 ns, HOLD_SLACK_MARGIN 0.03 ns |
| floorplan | a die of 94.5 by 94.5 um with the platform's 17.5 um margin, PLACE_DENSITY 0.6 (doc/notes/encoder-flow-core-size.md) |
| clock tree | one sg13g2_buf_2 for the six registers: TritonCTS (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um, CTS_BUF_LIST sg13g2_buf_2), then flow/clock_root.tcl merges its leaves into the root before the hold repair |
| tracks | 0.48 um across and 0.42 um up on Metal1 to Metal5 (flow/tracks.tcl) |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap |
| ports | no port buffers (DONT_BUFFER_PORTS) |
| cells left out | sg13g2_dfrbpq_2 and sg13g2_dlygate4sd3_1, besides the platform's list (doc/notes/encoder-flow-hold-cell.md) |

run.sh copies 6_final.odb, 6_final.v, 6_final.spef (OpenRCX with the platform's rules), 6_final.sdc, the detailed router's report and its log into build/flow as encoder_*.

## Results

The encoder_flow bench (`signoff sim signoff/clomod.toml encoder_flow --corner tt_27C_1v20 --samples 0`; the figures below are from its run in the .ci/run of 2026-12-22 on commit bf49dd2) reads the routed design that make built and fails if it is older than the RTL, the SDC or the flow's settings. For each Liberty alone it runs OpenROAD on flow/timing.tcl with 6_final.odb, the SPEF of the flow's extraction, the SDC and the derate. The same SPEF serves both corners, since the platform's rules hold one RC corner. It prints the worst path's slack per corner, the derate measured as the ratio of the worst paths' cell delays with and without it, the router's violations, the cells and area of the routed design, and when the outputs change. Any missing report or line that it cannot read fails it.

| figure (routed layout, extracted, 5% derate) | slow Liberty | fast Liberty |
|---|---|---|
| setup slack (ns) | 0.2397 | 0.5834 |
| hold slack (ns) | 0.0833 | 0.0315 |
| period_ns | 1.25 | |
| derate_pct | 5.00 | |
| route_violations | 0 | |
| cells (fillers left out) | 30 | |
| cell area (um2) | 519 | |
| output_settling (ns), latest main or mask after ck | 0.769 | 0.317 |
| output_latest_slow_ns, latest output after clk | 0.989 (main[5]) | |
| output_earliest_fast_ns, earliest output after clk | | 0.191 (mode_q) |

At the slow corner the worst setup path runs from the mask register through the OR into mode_q's register, and the worst hold path from the data[2] input to current[2], 0.083 ns. At the fast corner the worst hold path is the output mode_q, straight from its register, against the lane's hold time with ck_enc leading by up to 0.110 ns.

The link benches change the encoder's outputs at the routed encoder's own times. benches/encoder_flow.py has output_window(build), which runs OpenROAD on flow/timing.tcl at both Liberty files for the routed design in the folder build and returns {"latest_slow_ns", "earliest_fast_ns"}, the latest of main, mask and mode_q after clk at the encoder's port at the slow Liberty and the earliest at the fast one, both derated. It exits with a message when the design is missing or stale or a report cannot be read.

The enables settle 0.769 ns after ck at the slow corner, after ck falls at 0.625 ns. With the delay line the lanes' dummies decide from captured states only, so a late enable no longer costs a dummy pulse. Before the taps moved the figure was 0.963 ns (doc/notes/encoder-flow-dummy-pulse.md).

## Power

`make flow` also writes build/flow/encoder_routed.sp, the subcircuit encoder_routed of the routed design on the kit's cells (sg13g2_stdcell.spice), with one grounded capacitor per net holding that net's extracted wire capacitance (109 fF in all, 7.8 fF on the clock nets). It holds every cell but the fillers, which its header lists, and keeps the pins of encoder_gates in this order:

    clk rst_n mode data_2 data_1 data_0 main_9 main_8 ... main_0 mask mode_q vdd vss

We ran a copy of the deck of encoder_deck() in benches/link.py with the new pins, each output loaded with 5 fF, at tt_27C_1v20 in 2-bit mode at 800 MS/s with PRBS-7 data, outside signoff. The current is the mean over cycles 4 to 24 at 1.2 V.

| netlist | registers | current (mA) | power (mW) |
|---|---|---|---|
| routed, taps in the encoder | 13 | 0.519 | 0.623 |
| routed, taps in the lanes, root and two leaf buffers | 6 | 0.226 | 0.272 |
| routed, taps in the lanes, one clock buffer | 6 | 0.190 | 0.228 |

The last row is the design that the flow builds. TritonCTS puts a level of leaves below its root whatever the sink count, and the root and its two leaves drew 73 uA of the 226 uA, against 38 uA for the one buffer (doc/notes/power-encoder-clock-port.md). The root stays on the clk port, so the clock buffer's ck_enc stage sees the same load. In the whole-circuit runs ck_enc carries that root's input, the port's 3.7 fF of wire and a 27 fF estimate of the wire from the clock buffer, and the encoder's own run pays the root's switching.

The budget gives the encoder 0.22 mW on the kit's cells and 0.10 mW for its tree, hold buffers and wires, 0.32 mW in all, and finding K4 estimated 0.24 mW for the encoder with the delay line. The routed encoder sits under the sum of its budget lines. The history's flops are now the lanes', whose power is in doc/lane.md.

## Open

- The lane bench checks hold on transistors with a stand-in for the encoder's shortest path (enc_output_ps, encoder_hold_margin_ps), not with the routed encoder itself.
- mode_q's output delay of 0.40 ns is an estimate of the clock gate's latch, not a bench figure.
