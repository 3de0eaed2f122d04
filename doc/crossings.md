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
| step_error_2b_pct (levels) | at most 15 | 2.98 | 2.65 | 2.90 | 2.78 |
| step_error_3b_pct (levels) | at most 15 | 3.80 | 2.81 | 3.30 | 3.08 |
| vreg (V, levels) |  | 0.829 | 0.682 | 0.827 | 0.686 |
| phase_margin_deg (servo_loop, worse load) | at least 45 | 48.4 | 56.9 | 63.9 | 50.1 |
| unity gain idle / full (MHz) |  | 3.3 / 21.2 | 1.7 / 11.4 | 2.6 / 14.3 | 2.5 / 20.4 |
| zout_peak_ohm (servo_loop) | 300 (design) | 263 | 707 | 426 | 352 |
| settle_us (servo_start) | at most 1 | 0.50 | 0.57 | 0.55 | 0.52 |
| idle_disabled_ua (servo_start) |  | 11.1 | 11.6 | 11.1 | 11.2 |
| clr_ok / mask_ok (lane) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| setup_ps / hold_ps (lane) |  | 71.3 / 36.7 | 60.6 / 32.9 | 90.8 / 47.4 | 49.3 / 28.1 |
| line_hold_margin_ps (lane) | at least 0 | 77.9 | 81.5 | 101.0 | 62.6 |
| ck_enc_skew_ps (lane, negative: ck_enc leads) |  | -143.8 | -151.6 | -178.5 | -122.9 |
| encoder_hold_margin_ps (lane) |  | 229.6 | 226.0 | 287.1 | 181.6 |
| g rise, worst class (ps, lane) | about 100 | 100.5 | 64.6 | 101.2 | 60.5 |

The servo and levels rows come from `signoff sim benches/crossings.toml levels servo_loop servo_start` at the four crossings on the three-unit servo, and the lane rows from `signoff sim benches/crossings.toml lane` at the same crossings on the lanes of the delay line (commit 545a73f's netlists, schematic, outside CI).

Every locked row holds at these crossings. Two design targets are missed:
- At idle the peak of vreg's output impedance is 263 to 707 ohm against the 300 ohm target, worst at ff_85C_1v08, where the pass device and the OTA have their least gm and the 20 uA bleeder leaves the pass device little at idle. The rail rows of the link runs judge what it costs at the locked corners.
- The full-load phase margin falls to 48.4 degrees at ss_0C_1v32 and 50.1 degrees at ff_27C_1v20_rcslow, fast-loop cases with the gate pole close above the full-load crossover.

## Steps against ibias

ibias is the level reference (finding R9). `make ibias` runs the levels bench at tt_27C_1v20 with ibias moved by plus and minus 5% (ibias_scale in benches/levels.sp).

| ibias | 10 uA | 9.5 uA | 10.5 uA |
|---|---|---|---|
| step_error_2b_pct | 2.86 | 5.88 | 6.22 |
| step_error_3b_pct | 3.14 | 2.00 | 6.53 |
| 2-bit span, level 0 to 3 (mV) | 150.2 | 145.1 | 155.3 |
| 3-bit span, level 0 to 7 (mV) | 489.8 | 478.7 | 499.8 |
| vreg (V) | 0.7555 | 0.7480 | 0.7626 |
| replica (uA) | 298.4 | 284.4 | 312.2 |

The two step rows are from `make ibias` on the three-unit servo. The span, vreg and replica rows are from the six-unit design and were not rerun.

The steps follow ibias at about 0.7% for every 1% in 2-bit mode and 0.45% in 3-bit mode, because the units near saturation carry the replica's current ratio less than one to one. A 5% error in ibias takes the worst step error to about 6%, inside the 15% row but a large share of its budget, so the bench current must be held to a few percent.
