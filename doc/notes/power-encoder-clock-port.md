# Power: ck_enc's load left out of supply_power

supply_power is link_2b's core supply plus the routed encoder's own run. Neither paid for what the clock buffer's ck_enc stage drives on the chip. In the whole-circuit run ck_enc drove only the d_cosim input bridge, and the encoder's run clocks the routed encoder from a bench driver on the bench supply. The lane bench did carry the load (27 fF of wire and the tree's sg13g2_buf_2 root), but its figure fed only the clock buffer's line of the power table. The CI run of commit 545a73f gave 1.575 mW.

## The miss

benches/link.py now puts the 27 fF wire estimate on ck_enc, with the routed encoder's clk port read from build/flow/encoder_routed.sp: the port's extracted wire (3.9 fF) and its root buffer, whose own switching the encoder's run already pays. link_2b at tt_27C_1v20 (`signoff sim signoff/clomod.toml link_2b --corner tt_27C_1v20`, commit a99c268, extracted array, outside CI):

| figure | before | ck_enc loaded |
|---|---|---|
| core_power_mw | 1.303 | 1.343 |
| encoder_power_mw | 0.272 | 0.272 |
| supply_power_mw | 1.575 | 1.615 |
| eye_mv | 32.6 (CI) | 32.61 |
| vreg_symbol_ptp_mv | 1.61 (CI) | 1.60 |

The 40 uW is about 34 fF switched at 800 MHz, the load itself.

## Cause in the encoder's tree

The routed encoder's supply was split by cell kind in a copy of encoder_deck()'s deck (tt_27C_1v20, 2-bit PRBS-7, mean from 5 to 30 ns, outside signoff):

| cells | current (uA) |
|---|---|
| clock tree, root and two leaf sg13g2_buf_2 | 73.0 |
| six sg13g2_dfrbpq_1 | 108.0 |
| hold cells | 11.1 |
| logic and the mask buffer | 34.3 |

TritonCTS builds one level of leaves below its root whatever the sink count. Trial runs of clock_tree_synthesis on the placed design with clustering on and off, levels 0 and a 200 um cluster diameter all gave three buffers. So ck_enc drove a root that drove two leaves that drove three flops each, where one sg13g2_buf_2 can drive all six (Liberty fanout limit 8).

## Fix

flow/clock_root.tcl runs after CTS (POST_CTS_TCL). It moves the leaves' sinks onto the root's net, removes the leaves and their nets, and then runs the hold repair that SKIP_CTS_REPAIR_TIMING left out, so the repair sees the tree as built. The root stays on the clk port, so ck_enc's load and the lane bench's ck_enc lead are unchanged.

| figure (routed, encoder_flow) | three buffers | one buffer |
|---|---|---|
| cells without fillers | 33 | 30 |
| hold cells | 4 | 3 |
| clock nets, wire with the clk port | 13.4 fF | 7.8 fF |
| setup slack, slow Liberty (ns) | 0.219 | 0.240 |
| hold slack, slow / fast Liberty (ns) | 0.048 / 0.066 | 0.083 / 0.032 |
| latest output after clk, slow (ns) | 1.081 | 0.989 |
| earliest output after clk, fast (ns) | 0.226 | 0.191 |

The tree now draws 37.9 uA in the same split deck. The fast hold slack is the mode_q output against the lanes' hold time, which the repair holds above its 0.03 ns margin. The lane bench's stand-in for the encoder's shortest path now has one buffer, and gives encoder_hold_margin_ps of 101 ps at ff_0C_1v32 (153 ps with two).

link_2b at tt_27C_1v20 with ck_enc loaded and the tree of one buffer (commit 2d52ad6, outside CI): core 1.343 mW, encoder 0.228 mW, supply_power 1.572 mW, eye 32.69 mV, vreg_symbol_ptp_mv 1.60, no symbol errors.

The change costs no CPU that the runs can show. link_2b at tt_27C_1v20 on commit a65f1d2, run beside the new one on the same machine, took 93,398 Newton iterations at 23,621 accepted time points, against 92,579 and 23,487 with ck_enc loaded and the tree of one buffer (the .ci/run of 2026-12-22 on commit bf49dd2); link_3b at ff_0C_1v32 took 81,001 against 83,049 in the same runs. Its supply_power was 1.5751 mW, as in the CI run of commit 545a73f.
