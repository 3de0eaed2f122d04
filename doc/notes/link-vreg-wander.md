# Link: vreg wanders with the data and closes the 3-bit eye

In link_3b at tt_27C_1v20 (schematic) vreg wandered by 10.6 mV over the scored record (16-symbol average), 1.4% of the rail against the 0.1% of the plan, and the smallest 3-bit eye came out at 17.5 mV with no symbol errors. In link_2b the wander was 5.3 mV and the eye 34.9 mV.
A unit's gate charge depends on its drain voltage: from 0 to vreg it takes 0.91 fC with the drain on vss but 0.79 to 0.82 fC with the drain at the pad's 0.4 to 1.15 V. The dummy groups sit with drain and source on vss, so a symbol that charges a dummy draws about 13% more than one that raises the group itself, and the rail's load follows the pattern. The predriver's own gate coupling, drawn on a rise and returned on the next fall, adds to it.
Every 1% of vreg moves a unit's current by about 3 to 4%, so the deep 3-bit levels move by several millivolts.

Attempts on the 3-bit eye, each a link_3b run at tt_27C_1v20 on the schematic:
- 1: dummy units equal to the group units (w = 0.6 um). Wander 10.6 mV, eye 17.5 mV, no errors. This is the design as it stands.
- 2: dummy units narrowed to w = 0.52 um to match the group's charge at the pad's voltage. The lanes' average draw fell from 405 to 395 uA, but the wander grew to 11.5 mV, the eye fell to 13.9 mV and one symbol was wrong; link_2b gave 34.3 mV against 34.9 mV. The dummy's charge is therefore not the main cause, and the change was dropped.

What is left is the predriver's own charge: its final stage draws 88 fC on a rise of g and 58 fC on a fall, 74 fC on a dummy pulse, so the rail carries an offset that follows the number of groups that are on, which the servo corrects only over about 100 ns. A larger vreg capacitor, a final stage sized per lane, or a predriver whose final stage sees the same edges whatever the data are the next candidates.

Fix: the lanes' own coupling was cancelled in each lane (M25) and the gd lines given the same wire load as the g lines, which leaves about 1 fC a lane (doc/notes/rail-data-dependent-charge.md). The rest is the units' Miller charge, which the rail now absorbs: 168 pF on vreg and a loop of four times the OTA current bring the per-symbol averages to 2.1 mV (link_2b) and 2.8 mV (link_3b) at tt, and the 3-bit eye to 36.7 mV (extracted array, run outside CI).

Eye and rail of each step, link_3b at tt_27C_1v20, each run once outside CI:

| design | 3-bit eye (mV) | vreg per-symbol averages, peak to peak (mV) | in-symbol ripple (mV) |
|---|---|---|---|
| first circuit (42 pF, lanes sized for the largest group) | 17.2 | 19.5 | 33.2 |
| 168 pF and the faster servo, first circuit's lanes and taps, schematic array | 30.1 | 3.9 to 5.0 (read from the waveform) | |
| as above with the re-solved taps and the extracted array | 36.0 | 4.13 | 8.91 |
| as above with the lanes in size classes and the clock gate latch | 36.7 | 2.82 | 7.50 |

The .ci/run of 2026-12-21 on the last design gave 36.0 to 38.1 mV and 2.7 to 3.0 mV over the four corners.
