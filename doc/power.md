# Power

Supply power is judged by link_2b at tt_27C_1v20 in 2-bit mode at 800 MS/s: the whole circuit's vdd current over the scored PRBS-7 record, line current excluded because the line's current flows from vterm, plus a second run of the routed encoder on the kit's cells (its clock tree, hold buffers and extracted wire capacitance) with the same words. In the whole-circuit run ck_enc carries what it drives on the chip: a 27 fF estimate of the wire from the clock buffer, the encoder's clk port wire and the input of its clock buffer, whose own switching the encoder's run pays. The specification allows 1.6 mW and the design aims at 1.45 mW.

## Lines

Every line is paid at vdd and measured by its own bench at tt_27C_1v20. The servo's lines come from servo_loop at idle (schematic servo, extracted array), the lanes' and the clock buffer's from the lane bench (schematic lanes), the vreg charge from the rail bench (the whole circuit with vreg held by a source, schematic lanes and servo, extracted array) and the encoder's from link_2b's second run. The total is link_2b's own figure in the .ci/run of 2026-12-22 on commit bf49dd2, and the encoder's line comes from the same run; the other lines are from runs of the same netlists outside CI. The sum of the lines differs from it because the lane bench's loads are its own and because the servo's operating point follows the lanes' load.

| line | before, commit 201f758 (mW) | now (mW) | run |
|---|---|---|---|
| replica bridge (mirror, Ra and Rb arms) | 0.405 | 0.226 | servo_loop bridge_mw |
| OTA, its bias and ibias | 0.057 | 0.058 | servo_loop ota_mw |
| bleeder | 0.061 | 0.025 | servo_loop bleeder_mw |
| lanes on vdd (flops, buffers, dummy pulse) | 0.403 | 0.420 | lane: four main lanes of the mid class and four tap pairs |
| vreg charge (units, gate lines, final stages, dummies) | 0.365 | 0.356 | rail_2b: charge_per_symbol_fc at 800 MS/s |
| clock buffer with its ck and ck_enc loads | 0.274 | 0.287 | lane: clock_vdd_ua with ck_hi stopped |
| encoder: cells, registers, clock tree of one buffer, routed wires | 0.62 | 0.228 | link_2b encoder_power_mw |
| total | 2.20 | 1.572 | link_2b supply_power_mw |

With enable low the servo draws 11.1 uA (servo_start idle_disabled_ua, 0.013 mW): a switch in the mirror's drain opens the bridge, and the OTA's bias was already off. The lanes hold their last state with the clock stopped and draw only leakage then.

## What moved the total

- The encoder lost the taps' history. It keeps six registers instead of 13 (doc/encoder.md), and the routed design fell from 88 cells to 30.
- The encoder's clock tree is one buffer. TritonCTS had put two leaf buffers under its root for six registers, and they drew about as much as ck_enc's load costs the clock buffer (doc/notes/power-encoder-clock-port.md).
- The tap lanes of a group became one tap pair with one charge dummy, because tap1 and tap2 of a group never rise at the same edge. The pair's dummy costs one gate charge a symbol where two lanes cost two.
- The replica fell from six units to three at the same current density, with Ra and Rb rescaled, and the bleeder from 50 to 20 uA (doc/servo.md). The mismatch rows still hold, at 11.18% and 10.68% over 30 seeds.
- The delay line's own flops added cost on vdd: a second flop in each main lane and the clock buffer's two mask flops.

The attempts on the way, with their figures, are in doc/notes/power-attempts.md.
