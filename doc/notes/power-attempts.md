# Power: 2-bit supply above 1.6 mW

supply_power is link_2b's core supply plus the synthesized encoder's, at tt_27C_1v20 in 2-bit mode at 800 MS/s, line current excluded.

| attempt | core (mW) | encoder (mW) | supply_power (mW) | run |
|---|---|---|---|---|
| 1: first circuit, 30 lanes sized for the largest group, eight-unit replica | 2.42 | 0.33 | 2.75 | CI of the first circuit |
| 2: six-unit replica and faster servo, lanes of the first circuit, array extracted | 2.14 | 0.34 | 2.48 | link_2b at tt, run outside CI |
| 3: as 2 with 27 lanes in three size classes, half-size gd drivers, a smaller clock buffer with its gate latch | 1.59 | 0.34 | 1.93 | link_2b at tt, run outside CI |

The lines of attempt 3 are in doc/lane.md and doc/servo.md: bridge 0.405 mW (at its floor for six units at 50 uA), OTA, bias and bleeder 0.118 mW, lanes on vdd 0.40 mW, vreg charge 0.37 mW, clock buffer 0.28 mW, encoder 0.34 mW. The lanes' vreg charge and the clock have floors in their wire loads (doc/notes/lane-power.md), and the drawn array's gate lines are longer than those estimates. What is left to take is about 0.33 mW plus the 0.15 mW that the routed encoder will add, larger than any single line but the bridge.

Attempt 4 judges the same row on the routed encoder, with its clock tree, hold buffers and extracted wire capacitance (link_2b's second run, doc/encoder.md), and with the lighter groups 5 to 9 of doc/notes/model-long-pattern-3b.md, which do not run in 2-bit mode:

| attempt | core (mW) | encoder (mW) | supply_power (mW) | run |
|---|---|---|---|---|
| 4: as 3, routed encoder, ck_enc from the clock buffer's first stage | 1.58 | 0.62 | 2.20 | link_2b at tt, the .ci/run of 2026-12-21 on commit 0c1c4e1 |

The routed encoder draws 0.62 mW against 0.38 mW synthesized. Its 13 registers take 0.30 mW and its clock tree 0.13 mW (doc/notes/encoder-flow-power.md), so the next lever is the number of clocked registers, for example the tap lanes taking their data from the main lanes' flops one symbol later, which the plan names as an option.

Attempts 5 to 7 move the taps' history into the lanes (findings H2 and K4) and take the levers of the power table, each judged by link_2b at tt_27C_1v20 with the routed encoder (doc/power.md):

| attempt | core (mW) | encoder (mW) | supply_power (mW) | run |
|---|---|---|---|---|
| 5: delay line in the lanes, six-register encoder, one dummy per tap pair; servo as in attempt 4 | 1.504 | about 0.27 | about 1.78 | link_2b at tt, run outside CI on a scratch copy of the lanes' first cut (the encoder figure from a hand run of the power deck) |
| 6: as 5 with a three-unit replica and a 20 uA bleeder | 1.291 | 0.272 | 1.562 | link_2b at tt, run outside CI on a scratch copy with the same lanes |
| 7: as 6 with the lanes as built (stronger tap-pair dummy stage, flop sizes for the hold time) | 1.303 | 0.272 | 1.575 | link_2b at tt, the .ci/run of 2026-12-21 on commit 545a73f |

Attempts 6 and 7 meet the row. The circuit as built stays 0.125 mW over the 1.45 mW design target.
