# Replica servo

The servo sets vreg, the predriver rail and gate-high level of every unit, so that the six replica units inside unit_array carry 300 uA (50 uA each) at about 0.7 V on their drain. A PMOS mirror copies the bench current ibias (10 uA) 34 times into the top of an rppd bridge. Ra (three 1.25 kOhm units in parallel) feeds the replica on rep, and Rb (two parallel strings of five units in series) feeds the external resistor on rext. A folded-cascode OTA holds rep equal to rext, so the replica sits at rext x Ra/Rb = rext x 2/15, 2.33 kOhm with the nominal 17.5 kOhm. The Rb arm carries 40 uA, set by rext at 0.7 V. The OTA drives the gate of a PMOS pass device whose drain is vreg. vreg carries 168 pF of cap_cmim and a 50 uA rppd bleeder.

Both cells are schematics, xschem/servo_ota.sch and xschem/servo_pass.sch. They share one extra line, clamp.

| cell | ports, in order |
|---|---|
| servo_ota | ibias enable rep rext gate clamp vdd vss |
| servo_pass | gate enable clamp vreg vdd vss |

The bench sinks ibias from the ibias pin, which is the gate and drain of the reference PMOS. ibias is the level reference, because the units run near saturation and the balanced bridge copies ibias x 34 x Rb/(Ra+Rb) into the replica.

## Sizes

| part | device | size | note |
|---|---|---|---|
| bridge mirror | MPbr | 20u/2u, m=34 | 340 uA |
| Ra, Rb | rppd | 2u x 9.4u units, 3 in parallel and 2 x 5 | Ra/Rb = 2/15 |
| input pair | M1, M2 | 20u/2u | weak inversion at 4.3 uA |
| tail, folding sources | MNt, MPf1, MPf2 | m=4 of the unit cells | 8 uA and 12 uA |
| folded mirror | Mn1, Mn2 | 2u/2u, m=4, cascoded | |
| Rz, Cc | rppd, cap_cmim | 0.5u x 105u, 43.6u x 43.6u | 54 kOhm, 2.8 pF |
| pass device | Mpass | 20u/0.13u, 4 fingers | 0.56 mA at 150 mV dropout, ss_85C_1v08 |
| decoupling | Cv | 20 x 75u x 75u, 112500 um2 | 168 pF |
| bleeder | Rbl | rppd 0.5u x 29u | 50 uA at tt |

The slew-boost window now compares quarter copies of the folded current with its 2.25 uA and 1.4 uA references, so the window sits at the same point of the folded current as before while its own branches stay at their old current.

## Operating point

Figures are from `signoff sim signoff/clomod.toml servo_loop --corner C` (schematic, replica from unit_array, pad pulled up to vterm through 61.25 Ohm, all gates low), at idle.

| corner | vreg (V) | bridge top (V) | OTA input margin (mV) | servo supply (uA) | bridge (uA) |
|---|---|---|---|---|---|
| tt_27C_1v20 | 0.756 | 0.809 | 285 | 436 | 338 |
| ss_85C_1v08 | 0.823 | 0.821 | 257 | 430 | 333 |
| ss_0C_1v08 | 0.825 | 0.818 | 246 | 429 | 332 |
| ff_0C_1v32 | 0.692 | 0.797 | 314 | 441 | 342 |

vreg stays below the 0.93 V limit at ss_85C_1v08. The bridge top sits 21 to 27 mV higher than with the eight-unit bridge, because Rb x 40 uA is now 125 mV. The input pair needs 0.23 to 0.30 V of Vgs, and the margin is the tail transistor's Vds less its vdss.

## Loop

The loop is vreg to the replica, the bridge, the OTA, the gate and back through the pass device. Small-signal values at tt_27C_1v20, idle, from the same operating point:

| quantity | value |
|---|---|
| replica, six units | gm 1.50 mS, gds 0.089 mS |
| bridge top, mirror output | gds 27 uS |
| d(rep - rext)/dvreg | about 1.9, that is (Ra + Rb) gm / (1 + gds (Rb + rext)) |
| OTA pair | gm 101 uS per side |
| pass device at 51 uA | gm 0.82 mS, gds 46 uS |
| Rz, Cc | 54 kOhm, 2.8 pF |

The poles, written with gds, are:
- vreg: (gds_pass + 1/R_bleed + G_load)/C_vreg. At idle (46 + 67) uS / 168 pF gives 0.11 MHz. At full load the 1.8 kOhm load adds 0.56 mS and the pole moves to about 0.6 MHz.
- OTA output: Cc against the cascoded output resistance, a few kHz. This integrator gives the loop its DC gain.
- zero: Rz Cc at 1.0 MHz.
- pass gate: Rz against the pass device's input capacitance, 41 to 51 MHz.

Above the zero the loop gain is A gm_pass / (2 pi f C_vreg), where A is the gain from vreg to the pass gate. The closed-loop output impedance of vreg is flat at 1/(A gm_pass) between the zero and the crossover, which is also 1/(2 pi fc C_vreg). Adding capacitance alone moves the crossover down and leaves that plateau where it was. We lowered it by raising A (four times the OTA current, a bridge with more gain) and gm_pass at idle (the 50 uA bleeder), and shortened the pass device to 0.13 um so that its gate pole stays above the faster crossover.

Full load is a 1.8 kOhm resistor on vreg, 0.42 mA at 0.756 V, which stands for the lanes' average draw in 3-bit mode. It is the 405 uA of lane_load_ua that link_3b measured at tt on the first circuit, the heaviest load measured so far. Lanes sized per group will draw less, which lowers the full-load crossover and raises its phase margin. With the 2.52 kOhm of the earlier record (0.30 mA) in place of 1.8 kOhm, the same deck gives 59.8 degrees at 23.9 MHz at ff_0C_1v32, 64.1 degrees at tt_27C_1v20 and 74.5 degrees at ss_85C_1v08, with 51 to 85 Ohm of peak |Zout| (scratch runs, schematic).

| corner | fc idle (MHz) | fc full (MHz) | PM idle (deg) | PM full (deg) | gate pole / fc |
|---|---|---|---|---|---|
| tt_27C_1v20 | 5.19 | 21.7 | 72.6 | 58.5 | 2.1 |
| ss_85C_1v08 | 3.18 | 10.6 | 69.1 | 74.7 | 3.9 |
| ss_0C_1v08 | 5.24 | 17.9 | 73.1 | 64.2 | 2.3 |
| ff_0C_1v32 | 6.53 | 28.4 | 73.4 | 51.8 | 1.8 |

The loop is broken at the pass gate with Middlebrook's double injection (a series voltage and a shunt current, two AC runs), so the OTA side sees the pass gate's loading. The gate pole is read from the gate node impedance with vreg shorted for AC, at the high -45 degree crossing. The gate pole ratio is taken against the higher of the two crossovers.

The phase margin holds the 45 degree bar by 6.8 degrees at the worst case (ff_0C_1v32, full load). The 3 to 5 MHz target at idle is met at ss_85C_1v08 only, with tt at 5.2 MHz, ss_0C_1v08 at 5.2 MHz and ff_0C_1v32 at 6.5 MHz. The weak-inversion gm of both the OTA and the pass device falls with temperature, so the idle crossover spreads by 2 to 1 over the corners, and the full-load crossover is three to four times the idle one. The gate pole is not three times above the full-load crossover at tt_27C_1v20, ss_0C_1v08 and ff_0C_1v32.

## Output impedance

servo_loop injects an AC current into vreg with the loop closed and prints the peak of |Zout| from 1 MHz to 100 MHz for each load (zout_peak_idle_ohm, zout_peak_full_ohm) and the worse of the two (zout_peak_ohm). The target is 300 Ohm.

| corner | idle (Ohm) | full load (Ohm) | vreg at full load (V) | pass gate at full load (V) |
|---|---|---|---|---|
| tt_27C_1v20 | 189 | 48 | 0.755 | 0.515 |
| ss_85C_1v08 | 280 | 76 | 0.821 | 0.299 |
| ss_0C_1v08 | 167 | 48 | 0.824 | 0.274 |
| ff_0C_1v32 | 168 | 48 | 0.692 | 0.719 |

The first circuit's netlists gave 1.5 kOhm at idle and 306 Ohm at full load at tt in the same deck (schematic). The peak sits near the idle crossover, so the worst case is ss_85C_1v08 at idle. The gate level at full load is the pass device's headroom. At ss_85C_1v08 it still sits 0.1 V above the 0.2 V that the pass device was sized for.

We kept a single loop rather than a pass stage with a local loop. A faster OTA reaches the impedance within the bias budget, keeps the integrator's DC gain, and leaves vreg reachable at every corner, since the pass gate is driven exactly as before.

## Start-up and enable

While enable is low, servo_pass pulls the gate to vdd and discharges vreg, and the OTA's own bias line (vbo) is pulled to vdd. The detector node is also pulled up, so clamp is high. Cc is then charged to the Vsg of a 1:60 replica of the pass device (MPwd, 0.33u/0.13u), so at enable the pass device restarts near 60 uA instead of off.

A window on the folded current handles large errors. When the pair is well out of balance, the excess of the quarter copy beyond 2.2 uA or below 1.4 uA is multiplied by three and drives the integrator node x. Inside the window the OTA is linear and the boost adds nothing to the small-signal loop.

The clamp detector (Md, 2u/4u) trips when rext falls below 0.40 to 0.50 V over corners. It then pulls the gate up, discharges vreg through a weak NMOS (about 0.2 mA) and lets the far plate of Cc float, so the integrator keeps its state across the clamp. This covers enable with vreg near vdd, where the replica is in triode and both OTA inputs sit below the pair's range.

Figures from `signoff sim signoff/clomod.toml servo_start --corner C` (schematic), idle. settle_us is the worse of the two times from enable (50%) until vreg stays within 1% of its final value.

| corner | from 0 V (us) | from vdd (us) | settle_us |
|---|---|---|---|
| tt_27C_1v20 | 0.354 | 0.540 | 0.540 |
| ss_85C_1v08 | 0.514 | 0.542 | 0.542 |
| ss_0C_1v08 | 0.475 | 0.460 | 0.475 |
| ff_0C_1v32 | 0.283 | 0.522 | 0.522 |

From vdd the slow part is the discharge of 168 pF through the bleeder and the clamp's NMOS (Mdc). With four times the capacitance Mdc was doubled to 0.6u/0.5u, which brought the settling from vdd down from 0.60 to 0.76 us to 0.46 to 0.54 us. vreg then undershoots by 10 to 12 mV after the clamp releases at tt_27C_1v20 and ff_0C_1v32, no more than with the narrower device (servo_start deck with a minimum measure added, schematic). From 0 V the loop now settles in 0.28 to 0.51 us, against 0.62 to 0.78 us in the first circuit. With the 1.8 kOhm full load on vreg the same deck settles in 0.33 to 0.49 us from 0 V and in 0.34 to 0.43 us from vdd at the four corners (scratch runs, schematic).

## Power

Supply power of the servo at idle, from the servo_loop operating point at each corner (schematic). The bridge line is the mirror output (Ra and Rb arms), the bleeder line is the pass device's idle current, and the OTA line is the rest of the servo's supply current (ibias, the OTA, its bias, the slew boost and the clamp detector).

| corner | bridge (mW) | OTA, bias, ibias (mW) | bleeder (mW) | servo total (mW) |
|---|---|---|---|---|
| tt_27C_1v20 | 0.405 | 0.057 | 0.061 | 0.523 |
| ss_85C_1v08 | 0.359 | 0.051 | 0.054 | 0.464 |
| ss_0C_1v08 | 0.358 | 0.051 | 0.055 | 0.463 |
| ff_0C_1v32 | 0.451 | 0.063 | 0.068 | 0.583 |

At tt the first circuit drew 0.53 mW in the bridge and 0.074 mW in the OTA, bias, bleeder and ibias (0.60 mW in all). The bridge now meets its 0.40 mW line within 1%. The faster loop costs 0.044 mW more at tt (20 uA more in the bleeder, 16 uA more in the OTA), inside its 0.05 mW line.

## Replica count

Six units at the same 50 uA keep vreg and every level where they were, and cut the bridge from 440 to 340 uA. Seven units would have left it at 0.47 mW. The replica's mismatch grows by the square root of 8/6, about 15%. The levels bench at tt_27C_1v20 (schematic) moved every level by at most 0.72 mV against the eight-unit bridge and vreg by -0.3 mV (0.7555 V against 0.7558 V). Over corners the worst step error rose from 4.47% to 4.85% (2-bit, ss_0C_1v08), because the mirror output now has about 25 mV less headroom at 1.08 V.

## Mismatch and offset

The mismatch rows were run once on this design with `signoff sim signoff/clomod.toml levels --corner tt_27C_1v20 --samples 30` (schematic, the kit's mismatch libraries, seed equal to the sample number).

| figure | worst of 30 | seed | sigma |
|---|---|---|---|
| step error, 2-bit (%) | 9.39 | 5 | 2.03 |
| step error, 3-bit (%) | 7.28 | 15 | 1.22 |
| vreg (V) | 0.748 to 0.767 | | 0.0051 |
| replica current (uA) | 296.1 to 301.5 | | 1.49 |

The eight-unit servo gave 9.61% (seed 27) and 6.41% on the same bench. The run came before Mdc was widened, which is off in every DC operating point and so does not enter these figures.

The OTA's offset was taken from the same 30 seeds. A scratch deck holds the servo_loop circuit at idle, reads its operating point with the kit's mismatch libraries at tt_27C_1v20 (seeds 1 to 30, one ngspice run per seed, schematic netlists), and records v(rep) - v(rext). With the integrator's DC gain that difference is the OTA's input offset, whatever the replica and bridge draw. The mean is -2.0 mV and sigma is 1.44 mV. The systematic part, -1.8 mV without mismatch, is already in every nominal level. A 1 mV source in series with the rext input of the OTA (scratch run of the levels deck at tt_27C_1v20, schematic) lowers vreg by 0.61 mV and the replica current by 0.14%, and widens the 3-bit span by 0.28%, so sigma of the offset is worth about 0.4% of a step. The same run with the 40u/2u pair of the first circuit gives 1.22 mV, but in a candidate with the eight-unit bridge that pair cost 14 degrees of full-load phase margin at ff_0C_1v32 (see doc/notes/servo-pair-common-mode.md).

## Open items

- The 3 to 5 MHz idle crossover target is missed at tt, ss_0C_1v08 and ff_0C_1v32 (up to 6.5 MHz), and the gate pole is 1.8 to 2.3 times the full-load crossover there, against 3.
- Sigma of the OTA offset is 1.44 mV, against 1 mV.
- The mirror's drain voltages are not equalized (R9). The reference has its Vsg, about 0.5 V, across it and the bridge output 0.26 to 0.52 V.
- The start-up bench runs at idle. Start-up under load was only run as a scratch variant of it.
- The extra crossings of the specification's ranges were not run for the servo.
