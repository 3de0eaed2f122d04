# Replica servo

The servo sets vreg, the predriver rail and gate-high level of every unit, so that the three replica units inside unit_array carry 150 uA (50 uA each) at about 0.7 V on their drain. A PMOS mirror copies the bench current ibias (10 uA) 19 times, and a switch in its drain feeds the 190 uA into the top of an rppd bridge. Ra (three parallel strings of two 1.25 kOhm units) feeds the replica on rep, and Rb (two parallel strings of five units) feeds the external resistor on rext. A folded-cascode OTA holds rep equal to rext, so the replica sits at rext x Ra/Rb = rext x 4/15, 4.67 kOhm with the nominal 17.5 kOhm. The Rb arm carries 40 uA, set by rext at 0.7 V. The OTA drives the gate of a PMOS pass device whose drain is vreg. vreg carries 168 pF of cap_cmim and a 20 uA rppd bleeder.

Both cells are schematics, xschem/servo_ota.sch and xschem/servo_pass.sch. They share one extra line, clamp.

| cell | ports, in order |
|---|---|
| servo_ota | ibias enable rep rext gate clamp vdd vss |
| servo_pass | gate enable clamp vreg vdd vss |

The bench sinks ibias from the ibias pin, which is the gate and drain of the reference PMOS. ibias is the level reference, because the units run near saturation and the balanced bridge copies ibias x 19 x Rb/(Ra+Rb) into the replica.

## Sizes

| part | device | size | note |
|---|---|---|---|
| bridge mirror | MPbr | 20u/2u, m=19 | 190 uA |
| bridge switch | MPbs | 100u/0.13u, 10 fingers | 10 mV at 185 uA, ss_0C_1v08 |
| Ra, Rb | rppd | 2u x 9.4u units, 3 x 2 and 2 x 5 | Ra/Rb = 4/15 |
| input pair | M1, M2 | 20u/2u | weak inversion at 4.3 uA |
| tail, folding sources | MNt, MPf1, MPf2 | m=4 of the unit cells | 8 uA and 12 uA |
| folded mirror | Mn1, Mn2 | 2u/2u, m=4, cascoded | |
| Rz, Cc | rppd, cap_cmim | 0.5u x 105u, 52u x 52u | 54 kOhm, 4.1 pF |
| overshoot pair | MPoa, MPob | 8u/0.5u, 1 uA tail | trips at about 20 mV |
| pass device | Mpass | 20u/0.13u, 4 fingers | 0.56 mA at 150 mV dropout, ss_85C_1v08 |
| decoupling | Cv | 20 x 75u x 75u, 112500 um2 | 168 pF |
| bleeder | Rbl | rppd 0.5u x 72u | 20 uA at tt |

A first bridge switch of 40u dropped 25 mV at ss_0C_1v08, out of a mirror headroom of 0.26 V, and cost the replica 0.3% of its current. At 100u the drop is 10 mV. A wider switch loads the bridge top with its junctions and cost about 1.4 degrees of full-load margin at ff_0C_1v32 at 160u.

## Operating point

Figures are from `signoff sim signoff/clomod.toml servo_loop --corner C` (schematic, replica from the extracted unit_array, pad pulled up to vterm through 61.25 Ohm, all gates low), at idle.

| corner | vreg (V) | bridge top (V) | OTA input margin (mV) | servo supply (uA) | bridge (uA) |
|---|---|---|---|---|---|
| tt_27C_1v20 | 0.756 | 0.808 | 284 | 258 | 188.6 |
| ss_85C_1v08 | 0.823 | 0.819 | 256 | 254 | 185.7 |
| ss_0C_1v08 | 0.825 | 0.816 | 244 | 253 | 185.1 |
| ff_0C_1v32 | 0.692 | 0.797 | 315 | 261 | 190.8 |

vreg stays below the 0.93 V limit at ss_85C_1v08. The bridge top stays where it was with six units, because the Ra drop (150 uA x 833 Ohm) and the Rb drop (40 uA x 3.125 kOhm) are both still 125 mV. The mirror delivers 2.3 to 2.6% less than 19 x ibias at 1.08 V, where its drain has 0.26 V against the reference's 0.5 V. The input pair needs 0.23 to 0.30 V of Vgs, and the margin is the tail transistor's Vds less its vdss.

## Loop

The loop is vreg to the replica, the bridge, the OTA, the gate and back through the pass device. Small-signal values at tt_27C_1v20, idle, from the servo_loop operating point:

| quantity | value |
|---|---|
| replica, three units | gm 0.75 mS, gds 0.045 mS |
| d(rep - rext)/dvreg | about 1.55, that is (Ra + Rb) gm / (1 + gds (Rb + rext)) |
| OTA pair | gm 101 uS per side |
| pass device at 20.6 uA | gm 0.42 mS, gds 20.5 uS |
| Rz, Cc | 54 kOhm, 4.1 pF |

Halving the replica halves its gm and its gds, so the bridge's gain falls by only 18% against the six-unit bridge (1.9), and the OTA's pair and currents were left as they were.

The poles, written with gds, are:
- vreg: (gds_pass + 1/R_bleed + G_load)/C_vreg. At idle (20.5 + 27) uS / 168 pF gives 0.045 MHz. At full load the 1.8 kOhm load adds 0.56 mS and the pole moves to about 0.6 MHz.
- OTA output: Cc against the cascoded output resistance, a few kHz. This integrator gives the loop its DC gain.
- zero: Rz Cc at 0.73 MHz.
- pass gate: Rz against the pass device's input capacitance, 41 to 51 MHz.

Above the zero the loop gain is A gm_pass / (2 pi f C_vreg), where A is the gain from vreg to the pass gate. The closed-loop output impedance of vreg is flat at 1/(A gm_pass) between the zero and the crossover, which is also 1/(2 pi fc C_vreg). At idle gm_pass comes from the bleeder alone, so a smaller bleeder lowers the idle crossover towards the zero. Cc was raised from 2.8 to 4.1 pF to move the zero from 1.0 to 0.73 MHz and keep the idle margin with the 20 uA bleeder. Above the zero Cc is a short, so the full-load crossover and the gate pole stay where they were.

Full load is a 1.8 kOhm resistor on vreg, 0.42 mA at 0.756 V, which stands for the lanes' average draw in 3-bit mode (lane_load_ua of link_3b on the first circuit, 405 uA at tt).

| corner | fc idle (MHz) | fc full (MHz) | PM idle (deg) | PM full (deg) | gate pole / fc |
|---|---|---|---|---|---|
| tt_27C_1v20 | 2.59 | 17.6 | 66.7 | 57.7 | 2.6 |
| ss_85C_1v08 | 1.64 | 9.3 | 64.0 | 73.2 | 4.5 |
| ss_0C_1v08 | 2.74 | 15.4 | 68.8 | 62.0 | 2.7 |
| ff_0C_1v32 | 3.19 | 22.1 | 66.5 | 53.1 | 2.3 |

The loop is broken at the pass gate with Middlebrook's double injection (a series voltage and a shunt current, two AC runs), so the OTA side sees the pass gate's loading. The gate pole is read from the gate node impedance with vreg shorted for AC, at the high -45 degree crossing. The gate pole ratio is taken against the higher of the two crossovers.

Every figure of the loop is taken with 300 fF on rext, counting the bond pad, the ESD and the resistor's wiring, and the datasheet states that value as the limit. The bridge's error is rep less rext, and each of them moves several times more than vreg, so a pole at rext raises the loop gain near the full-load crossover. More capacitance lowers the margin, which falls below 45 degrees with 1 pF at 0 C and 1.32 V.

The phase margin holds the 45 degree bar by 8.1 degrees at the worst case (ff_0C_1v32, full load), and the idle margin is at least 64 degrees at the four corners. The idle crossover now sits at 1.6 to 3.2 MHz, below the 3 to 5 MHz target except at ff_0C_1v32, because the smaller bleeder gives the pass device less gm at idle. The full-load crossover is 12 to 22% lower than with six units, which leaves the gate pole 2.3 to 4.5 times above it.

## Bleeder

The bleeder is the pass device's only load at idle, so it sets the idle gm of the pass device and with it the idle crossover against the Rz Cc zero. We chose it from sweeps of servo_loop and servo_start at the four corners and at the crossing ff_85C_1v08 (scratch runs on the final netlists with Rbl's length and Cc changed, schematic). The idle margin is lowest at ff_85C_1v08, where the bcs resistors and capacitors move the zero up and the hot pass device has its least gm, and among the four corners at ss_85C_1v08.

| bleeder at tt (uA) | Cc (pF) | PM idle, worst corner (deg) | settle_us, worst corner | PM idle, ff_85C_1v08 (deg) | settle_us, ff_85C_1v08 |
|---|---|---|---|---|---|
| 50.8 | 2.8 | 66.6 | 0.565 | 61.6 | 0.596 |
| 25.5 | 2.8 | 60.1 | 0.647 | 52.6 | 0.756 |
| 20.6 | 2.8 | 57.6 | 0.680 | 49.7 | 0.811 |
| 15.3 | 2.8 | 53.8 | 0.734 | 45.9 | 0.960 |
| 12.4 | 2.8 | 51.0 | 0.776 | 43.6 | 1.066 |
| 25.5 | 4.1 | 66.1 | 0.725 | 59.6 | 0.528 |
| 20.6 | 4.1 | 64.0 | 0.770 | 56.9 | 0.573 |
| 15.3 | 4.1 | 60.8 | 0.834 | 53.0 | 1.008 |
| 12.4 | 4.1 | 58.2 | 0.885 | 50.5 | 1.156 |

With 2.8 pF the crossing's idle margin reaches the 45 degree bar near 15 uA. With 4.1 pF the margin holds to 12 uA, and the start from 0 V at ff_85C_1v08 then binds: 1.008 us at 15 uA. We took 20 uA with 4.1 pF, which keeps every idle margin, at the corners and at the crossings, above the worst full-load margin (48.4 degrees at ss_0C_1v32) and settles within 0.77 us. Settling from 0 V grows as the bleeder falls, because the overshoot detector releases 12 to 19 mV above the final value, outside the 1% band, and the bleeder alone discharges the rest while the integrator on Cc unwinds.

## Output impedance

servo_loop injects an AC current into vreg with the loop closed and prints the peak of |Zout| from 1 MHz to 100 MHz for each load (zout_peak_idle_ohm, zout_peak_full_ohm) and the worse of the two (zout_peak_ohm). The target is 300 Ohm.

| corner | idle (Ohm) | full load (Ohm) | vreg at full load (V) | pass gate at full load (V) |
|---|---|---|---|---|
| tt_27C_1v20 | 380 | 56 | 0.755 | 0.524 |
| ss_85C_1v08 | 556 | 83 | 0.821 | 0.310 |
| ss_0C_1v08 | 315 | 54 | 0.824 | 0.284 |
| ff_0C_1v32 | 346 | 57 | 0.692 | 0.728 |

The idle peak now misses the 300 Ohm target at every corner, because the idle gm of the pass device fell with the bleeder (189 to 280 Ohm with 50 uA). A running link never sits at idle, since the lanes draw 0.3 to 0.4 mA from vreg, and the full-load column is within 9 Ohm of the six-unit servo's (48 to 76 Ohm). The gate level at full load is the pass device's headroom. At ss_85C_1v08 it still sits 0.11 V above the 0.2 V that the pass device was sized for.

## Start-up and enable

While enable is low, the bridge switch (MPbs, gate on enb) opens the bridge, the OTA's own bias line (vbo) is pulled to vdd, servo_pass pulls the gate to vdd and discharges vreg, and the detector node is pulled up, so clamp is high. The reference diode and the mirror's gate stay biased, so the bridge comes up as soon as the switch closes: rext reaches 0.6 V 3 ns after enable at ss_0C_1v08 (scratch run of servo_start, schematic). Switching the mirror's gate instead would leave 10 uA to recharge about 8 pF of gate, which took 0.15 to 0.2 us in an earlier revision (doc/notes/servo-bias-restart.md). Cc is charged to the Vsg of a 1:60 replica of the pass device (MPwd, 0.33u/0.13u), so at enable the pass device restarts near 60 uA instead of off.

servo_start holds enable low for a whole transient and prints vdd's whole current averaged over its second half (idle_disabled_ua). The figures below are from `signoff sim signoff/clomod.toml servo_start --corner C` (schematic). Of the 11.1 uA, 10 uA are the bench's ibias, which flows through the reference diode, and about 1 uA feeds MPwd, which holds Cc's charge. With the bridge left on, the same bench gave 121.7 uA at tt_27C_1v20 (commit 201f758), because the mirror then drove 58 uA through Rb into rext, and rext at 1.0 V held the clamp detector's Md on against its disable pull-up (53 uA). A system that idles between frames can stop ibias too, which leaves leakage.

| corner | idle_disabled_ua |
|---|---|
| tt_27C_1v20 | 11.11 |
| ss_85C_1v08 | 11.10 |
| ss_0C_1v08 | 11.08 |
| ff_0C_1v32 | 11.16 |

A window on the folded current handles large errors. When the pair is well out of balance, the excess of the quarter copy beyond 2.2 uA or below 1.4 uA is multiplied by three and drives the integrator node x. Inside the window the OTA is linear and the boost adds nothing to the small-signal loop.

The clamp detector (Md, 2u/4u) trips when rext falls below 0.40 to 0.50 V over corners. It then pulls the gate up, discharges vreg through a weak NMOS (Mdc, about 0.2 mA) and lets the far plate of Cc float, so the integrator keeps its state across the clamp. This covers enable with vreg near vdd, where the replica is in triode and both OTA inputs sit below the pair's range.

A start from 0 V overshoots by 6 to 8% (about 60 mV), because the pass device charges 168 pF at up to 1.4 mA. At the top of the overshoot the replica is strong enough to pull the bridge top down to about 0.62 V, so both OTA inputs sit near 0.5 V, where the OTA's tail has no headroom and its slew window hardly reacts. With the pass device off, only the bleeder then brings vreg back, so a 25 uA bleeder took 1.16 us to settle at ss_85C_1v08 (doc/notes/servo-bleeder-overshoot.md). A small PMOS pair on rep and rext (MPoa, MPob, with a 7:5 mirror load) therefore raises clamp whenever rext sits about 20 mV above rep (19 to 29 mV over the four corners and over common modes of 0.45 to 0.75 V, in a DC sweep of the pair alone in a scratch deck). That only switches Mdc on, because the gate pull-up and the floating Cc belong to the rext clamp. The pair's threshold is a current ratio, so it holds at any common mode, and at 1.08 V with the inputs at 0.7 V it starves and reads "no overshoot". At the two worst of the 30 mismatch seeds (15 and 17) rep - rext sits at -3.1 and -5.0 mV, at least 25 mV from the trip point, and clamp stays low.

Figures from `signoff sim signoff/clomod.toml servo_start --corner C` (schematic), idle. settle_us is the worse of the two times from enable (50%) until vreg stays within 1% of its final value.

| corner | from 0 V (us) | from vdd (us) | settle_us |
|---|---|---|---|
| tt_27C_1v20 | 0.509 | 0.449 | 0.509 |
| ss_85C_1v08 | 0.770 | 0.484 | 0.770 |
| ss_0C_1v08 | 0.657 | 0.409 | 0.657 |
| ff_0C_1v32 | 0.382 | 0.427 | 0.427 |

With the six-unit servo and the 50 uA bleeder the same bench gave 0.47 to 0.54 us. The start from vdd is now faster (0.41 to 0.48 us), since the overshoot detector keeps Mdc on after the rext clamp has released. The start from 0 V is slower at the slow corners, because the integrator on the larger Cc unwinds more slowly and the bleeder is smaller.

## Crossings

`signoff sim benches/crossings.toml servo_loop servo_start levels --corner ss_0C_1v32,ff_85C_1v08,ss_27C_1v20_rcfast,ff_27C_1v20_rcslow --samples 0 -j 2` on this design (schematic, extracted array):

| corner | PM idle (deg) | PM full (deg) | settle_us | zout_peak_idle_ohm | step_error_2b_pct | step_error_3b_pct |
|---|---|---|---|---|---|---|
| ss_0C_1v32 | 70.3 | 48.4 | 0.501 | 263 | 2.98 | 3.80 |
| ff_85C_1v08 | 56.9 | 70.4 | 0.573 | 707 | 2.65 | 2.81 |
| ss_27C_1v20_rcfast | 63.9 | 65.3 | 0.551 | 426 | 2.90 | 3.30 |
| ff_27C_1v20_rcslow | 68.4 | 50.1 | 0.519 | 352 | 2.78 | 3.08 |

## Power

Supply power of the servo at idle at tt_27C_1v20, printed by servo_loop from its operating point (bridge_mw, ota_mw, bleeder_mw, servo_mw; schematic). The bridge line is the mirror's output (Ra and Rb arms), the bleeder line is the pass device's idle current, and the OTA line is the rest of vdd's current: ibias, the OTA and its bias, the slew boost, the clamp and overshoot detectors. Before is `signoff sim signoff/clomod.toml servo_loop --corner tt_27C_1v20 --samples 0` on the netlists of commit 201f758 (six units, 50 uA bleeder), after is the same command on this design.

| line | before (mW) | after (mW) |
|---|---|---|
| bridge (mirror, Ra and Rb arms) | 0.405 | 0.226 |
| OTA, its bias and ibias | 0.057 | 0.058 |
| bleeder | 0.061 | 0.025 |
| servo total | 0.523 | 0.309 |

At the other corners the servo draws 0.274 mW (ss_85C_1v08), 0.273 mW (ss_0C_1v08) and 0.344 mW (ff_0C_1v32). The overshoot detector adds about 1 uA to the OTA line.

## Replica count

Three units at the same 50 uA keep vreg and every level where they were, and cut the bridge from 340 to 190 uA. Four units would have needed 240 uA (0.29 mW). The Rb arm keeps its 40 uA, because rext and the 0.7 V on it are fixed, so the bridge does not fall in proportion to the count. The replica's mismatch grows by the square root of 2 against six units. The levels bench at tt_27C_1v20 moved vreg by +0.2 mV against the six-unit servo (0.7557 V against 0.7555 V), and the worst step error over the four corners stays at 4.84% (2-bit, ss_0C_1v08).

The three units sit in the centre column of the array. An odd count cannot be centred on an even number of rows, so the replica's centroid sits half a row (1.6 um) below the array's centre, within the half unit that the groups' own centroids allow (doc/unit_array.md).

## Mismatch and offset

The mismatch rows were run on this design with `signoff sim signoff/clomod.toml levels --corner tt_27C_1v20 --samples 30` (extracted array, schematics of the servo, the kit's mismatch libraries, seed equal to the sample number).

| figure | worst of 30, three units | seed | sigma | worst of 30, six units (commit 201f758) |
|---|---|---|---|---|
| step error, 2-bit (%) | 11.18 | 15 | 2.30 | 8.50 |
| step error, 3-bit (%) | 10.68 | 17 | 2.22 | 7.69 |
| vreg (V) | 0.742 to 0.773 | | 0.0070 | 0.749 to 0.763 (sigma 0.0041) |
| replica current (uA) | 147.3 to 150.6 | | 0.78 | 296.1 to 301.5 (sigma 1.49) |

Both rows hold at 15%. A three-unit candidate with the 50 uA bleeder and without the overshoot detector gave 10.38% and 9.63% on the same command. The extra devices change which draw each device gets for a seed, so the two runs are different samples of the same spread.

The OTA's offset was taken on the six-unit design from the same 30 seeds. A scratch deck held the servo_loop circuit at idle, read its operating point with the kit's mismatch libraries at tt_27C_1v20 (seeds 1 to 30, one ngspice run per seed, schematic netlists), and recorded v(rep) - v(rext). With the integrator's DC gain that difference is the OTA's input offset, whatever the replica and bridge draw. The mean was -2.0 mV and sigma 1.44 mV. The OTA's pair and mirrors have not changed since. A 1 mV source in series with the rext input of the OTA (scratch run of the levels deck at tt_27C_1v20, schematic, six units) lowered vreg by 0.61 mV and the replica current by 0.14%, and widened the 3-bit span by 0.28%, so sigma of the offset is worth about 0.4% of a step. The same run with the 40u/2u pair of the first circuit gives 1.22 mV, but in a candidate with the eight-unit bridge that pair cost 14 degrees of full-load phase margin at ff_0C_1v32 (see doc/notes/servo-pair-common-mode.md).

## Open items

- The idle output impedance peaks at 315 to 556 Ohm against the 300 Ohm target, and at 707 Ohm at ff_85C_1v08.
- The idle crossover is 1.6 to 2.7 MHz at tt_27C_1v20, ss_85C_1v08 and ss_0C_1v08, below the 3 to 5 MHz target.
- The gate pole is 2.3 to 2.7 times the full-load crossover at tt_27C_1v20, ss_0C_1v08 and ff_0C_1v32, against 3.
- Sigma of the OTA offset is 1.44 mV, against 1 mV, and was measured on the six-unit design.
- The mirror's drain voltages are not equalized (R9). The reference has its Vsg, about 0.5 V, across it and the bridge output 0.26 to 0.52 V.
- The start-up bench runs at idle. Start-up under load was run only as a scratch variant of it, on the six-unit design.
