# Encoder

The encoder (rtl/encoder.sv) is the only logic in clomod. It registers each symbol with the mode it was sent in, keeps the two symbols before it, and decodes the registered symbols combinationally into the main thermometer and the two de-emphasis taps. There is one register stage: the lanes capture the decoded enables on the next rising edge of ck. It runs from ck_enc, which the clock buffer takes from its first stage so that it leads ck (doc/lane.md).

## Ports

| port | dir | function |
|---|---|---|
| clk | in | encoder clock, ck_enc from the clock buffer |
| rst_n | in | asynchronous reset, low clears every register (all groups off) |
| mode | in | 1 for 3 bits a symbol, 0 for 2 bits; taken with the data, acts on the next symbol |
| data[2:0] | in | Gray-coded symbol; data[2] is ignored in 2-bit mode |
| main[9:0] | out | main group enables, a thermometer of the current symbol |
| tap1[9:0] | out | tap1 enables, the complement of the previous symbol's groups, within the current mode's groups |
| tap2[9:0] | out | tap2 enables, the same for the symbol before that |
| mode_q | out | high while the current or the previous symbol is a 3-bit one, to the clock buffer's mode input |

main[4], tap1[4] and tap2[4] belong to the empty group 4 and are left unconnected in the transmitter.

## Registers

All 13 registers are sg13g2_dfrbpq_1 in the routed design, clocked by clk and cleared by rst_n.

| register | bits | holds |
|---|---|---|
| current | 3 | the symbol being decoded, with data[2] forced to 0 in 2-bit mode |
| previous | 3 | the symbol before it |
| earlier | 3 | the symbol before that |
| three_bit | 1 | the mode of current |
| previous_three_bit | 1 | the mode of previous |
| earlier_three_bit | 1 | the mode of earlier |
| lanes_high | 1 | mode or three_bit, driven out as mode_q |

## Timing constraints

flow/encoder.sdc constrains the encoder at 800 MHz (1.25 ns). The outputs are timed against a virtual clock that stands for ck at the lanes' flops. The lead of ck_enc over ck is source latency on that clock, so paths from the inputs and between the encoder's own registers do not see it. The lane figures come from the lane bench on the schematics (`signoff sim signoff/clomod.toml lane --corner tt_27C_1v20,ss_85C_1v08,ss_0C_1v08,ff_0C_1v32 --samples 0 -j 2`, the run recorded in doc/lane.md). Each is moved outward by 5 ps and rounded out to 5 ps.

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

`make flow` runs flow/run.sh, which calls the stock ORFS flow at $FLOW_HOME on the ihp-sg13g2 platform with flow/config.mk, from synthesis to the final report, on one thread. It takes about two minutes, and two runs gave the same 6_final.odb byte for byte. The flow's `make lvs` is not used. `make all` builds it too.

| setting | value |
|---|---|
| synthesis | Yosys with the slang front end |
| corners | CORNERS = slow fast, sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C |
| repair margins | SETUP_SLACK_MARGIN 0.02 ns, HOLD_SLACK_MARGIN 0.03 ns |
| floorplan | CORE_UTILIZATION 30%, PLACE_DENSITY 0.6, a die of 99.3 by 99.3 um with the platform's 17.5 um margin for the rings |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um, CTS_BUF_LIST sg13g2_buf_2 |
| tracks | 0.48 um across and 0.42 um up on Metal1 to Metal5 (flow/tracks.tcl) |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) |
| fill | sg13g2_fill_1 and sg13g2_fill_2, no decap |
| ports | no port buffers (DONT_BUFFER_PORTS) |
| cells left out | sg13g2_dfrbpq_2, besides the platform's list |

run.sh copies 6_final.odb, 6_final.v, 6_final.spef (OpenRCX with the platform's rules), 6_final.sdc, the detailed router's report and its log into build/flow as encoder_*.

## Results

The encoder_flow bench (`signoff sim signoff/clomod.toml encoder_flow --corner tt_27C_1v20`) reads the routed design that make built and fails if it is older than the RTL, the SDC or the flow's settings. For each Liberty alone it runs OpenROAD on 6_final.odb with the SPEF of the flow's extraction, the SDC and the derate. The same SPEF serves both corners, since the platform's rules hold one RC corner. It prints the worst path's slack per corner, the derate measured as the ratio of the worst paths' cell delays with and without it, the router's violations, and the cells and area of the routed design. Any missing report or line that it cannot read fails it. It reads the routed design rather than running the flow because link_2b needs the same routed netlist, and both must judge one layout.

| figure (routed layout, extracted) | slow Liberty | fast Liberty |
|---|---|---|
| setup slack (ns) | 0.0177 | 0.4454 |
| hold slack (ns) | 0.2178 | 0.0896 |
| period_ns | 1.25 | |
| derate_pct | 5.00 | |
| route_violations | 0 | |
| cells (fillers left out) | 88 | |
| cell area (um2) | 1435 | |
| output_settling (ns), latest enable after ck | 0.963 | 0.403 |

At the slow corner the worst setup path runs from the mode input, 0.50 ns after the clock, into the register behind mode_q, and the worst output path (three_bit through the decode to tap1[5]) has 0.117 ns. At the fast corner the worst hold path is the output mode_q, straight from its register, against the lane's hold time with ck_enc leading by up to 0.110 ns. Before ck_enc was moved ahead of ck, setup missed by 0.368 ns at the slow corner (doc/notes/encoder-flow-setup.md).

The lanes' dummy pulse stage reads d while ck is low, so the enables should also settle before ck falls, 0.625 ns after its rising edge. They do at the fast corner and do not at the slow one, where they settle at 0.963 ns. The lanes still capture the right data, but a dummy pulses once too often in some symbols. No row holds this figure, and the note doc/notes/encoder-flow-dummy-pulse.md explains why more lead cannot mend it.

## Power

`make flow` also writes build/flow/encoder_routed.sp, the subcircuit encoder_routed of the routed design on the kit's cells (sg13g2_stdcell.spice), with one grounded capacitor per net holding that net's extracted wire capacitance (298 fF in all, 22 fF on the clock nets). It holds every cell but the fillers, which its header lists, and keeps the pins of encoder_gates, and link_2b's power run uses it.

We ran the deck of encoder_deck() in benches/link.py with each netlist at tt_27C_1v20, in 2-bit mode at 800 MS/s with PRBS-7 data, outside signoff. The current is the mean over cycles 4 to 24 at 1.2 V.

| netlist | current (mA) | power (mW) |
|---|---|---|
| synthesized (encoder_gates, no wires, clock pins driven by the bench) | 0.319 | 0.383 |
| routed (encoder_routed, extracted wire capacitance) | 0.519 | 0.623 |

The budget gives the encoder 0.22 mW on the kit's cells and 0.10 mW for its tree, hold buffers and wires, 0.32 mW in all. The routed encoder draws 0.30 mW more. Its 13 registers take 0.30 mW and its clock tree 0.13 mW (doc/notes/encoder-flow-power.md), so the miss lies in the number of clocked registers, which the RTL sets, more than in the flow.

## Open

- The enables settle after ck falls at the slow corner (output_settling above). The link benches drive the lanes from the RTL in d_cosim, whose outputs follow ck_enc by a fixed 500 ps, so they do not show it.
- The lane bench checks hold on transistors with a stand-in for the encoder's shortest path (enc_output_ps, encoder_hold_margin_ps, 153.4 ps at ff_0C_1v32), not with the routed encoder itself.
- The routed encoder draws 0.30 mW more than its budget lines.
