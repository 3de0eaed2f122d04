# Crossings and ibias sensitivity

These runs sit outside CI. They cover the crossings of the specification's ranges that the four locked corners leave out, and the steps' sensitivity to the bench current that sets them. Every figure below is from the schematics of the servo, lanes and clock buffer with the extracted array, on the design as it stands in this tree.

## Crossings

`make crossings` runs each block's shortest bench once at four more corners, defined in benches/crossings.toml:

| corner | MOS | supply (V) | temperature (C) | resistors and capacitors | rext |
|---|---|---|---|---|---|
| ss_0C_1v32 | ss | 1.32 | 0 | wcs | +1% |
| ff_85C_1v08 | ff | 1.08 | 85 | bcs | -1% |
| ss_27C_1v20_rcfast | ss | 1.20 | 27 | bcs | -1% |
| ff_27C_1v20_rcslow | ff | 1.20 | 27 | wcs | +1% |

Slow and cold at low supply (ss_0C_1v08) is already a locked corner.

| figure | limit | ss_0C_1v32 | ff_85C_1v08 | ss_27C_1v20_rcfast | ff_27C_1v20_rcslow |
|---|---|---|---|---|---|
| step_error_2b_pct (levels) | at most 15 | 3.06 | 2.79 | 3.00 | 2.68 |
| step_error_3b_pct (levels) | at most 15 | 2.73 | 3.41 | 2.21 | 2.02 |
| vreg (V, levels) | | 0.829 | 0.682 | 0.827 | 0.686 |
| phase_margin_deg (servo_loop, worse load) | at least 45 | 48.3 | 64.8 | 67.1 | 49.6 |
| unity gain idle / full (MHz) | | 6.5 / 26.0 | 3.4 / 13.7 | 5.0 / 17.3 | 5.2 / 25.2 |
| zout_peak_ohm (servo_loop) | 300 (design) | 136 | 335 | 218 | 170 |
| settle_us (servo_start) | at most 1 | 0.41 | 0.67 | 0.42 | 0.77 |
| clr_ok (lane) | 1 | 1 | 1 | 1 | 1 |
| setup_ps / hold_ps (lane) | | 74.9 / 46.7 | 64.1 / 42.7 | 96.5 / 57.9 | 50.3 / 35.5 |
| ck_enc_skew_ps (lane, negative: ck_enc leads) | | -142.0 | -148.9 | -176.6 | -120.6 |
| encoder_hold_margin_ps (lane) | | 225.4 | 229.0 | 294.9 | 186.5 |
| g rise, worst class (ps, lane) | about 100 | 100.0 | 63.7 | 101.0 | 60.0 |

The lane rows come from a later run of the lane bench alone at the same crossings, after ck_enc was taken from the clock buffer's first stage so that it leads ck (`signoff sim benches/crossings.toml lane --corner ss_0C_1v32,ff_85C_1v08,ss_27C_1v20_rcfast,ff_27C_1v20_rcslow --samples 0 -j 2`). Their setup, hold and lead lie inside the encoder's SDC figures (doc/encoder.md). The other rows were run before that change, which does not touch the levels or the servo.

Every locked row holds at these crossings. Two design targets are missed:
- At ff_85C_1v08 at idle the peak of vreg's output impedance is 335 ohm against the 300 ohm target, because the pass device and the OTA have their least gm there. The same corner's phase margin is wide (64.8 degrees), so the loop has gain to spare at that corner only.
- The full-load phase margin falls to 48.3 degrees at ss_0C_1v32 and 49.6 degrees at ff_27C_1v20_rcslow. Both are fast-loop cases, with the gate pole only 1.6 times above the full-load crossover, as at ff_0C_1v32 (doc/servo.md). The row holds there, with little to spare.

## Steps against ibias

ibias is the level reference (finding R9). `make ibias` runs the levels bench at tt_27C_1v20 with ibias moved by plus and minus 5% (ibias_scale in benches/levels.sp).

| ibias | 10 uA | 9.5 uA | 10.5 uA |
|---|---|---|---|
| step_error_2b_pct | 2.75 | 6.01 | 6.11 |
| step_error_3b_pct | 1.61 | 4.49 | 4.04 |
| 2-bit span, level 0 to 3 (mV) | 150.2 | 145.1 | 155.3 |
| 3-bit span, level 0 to 7 (mV) | 489.8 | 478.7 | 499.8 |
| vreg (V) | 0.7555 | 0.7480 | 0.7626 |
| replica (uA) | 298.4 | 284.4 | 312.2 |

The steps follow ibias at about 0.7% for every 1% in 2-bit mode and 0.45% in 3-bit mode, because the units near saturation carry the replica's current ratio less than one to one. A 5% error in ibias takes the worst step error to about 6%, inside the 15% row but a large share of its budget, so the bench current must be held to a few percent.
