# Unit array sizing

The array pulls the pad down through groups of one unit NMOS (sg13_lv_nmos, w=0.6u l=0.2u, ng=1). Every group is one instance with m equal to its unit count, so that it draws the mismatch of the group as a whole. Each group has a dummy of the same count with drain and source on vss, and the three replica units are separate instances on their own Kelvin source line. The array is drawn (see Layout below), and every bench simulates its extraction.

The servo holds each replica unit at 50 uA with 0.7 V on its drain. The array units see the same gate voltage but a different drain voltage at every level, so they do not sink 50 uA each. At the 2-bit levels the pad sits near 1 V and a unit sinks about 52 uA. At the deepest 3-bit level the pad sits near 0.36 V, a unit sinks about 43 uA, and the output conductance of the units already on takes back over a third of every unit added. The counts were therefore solved against the levels bench at tt_27C_1v20 rather than scaled from the level table.

## Unit counts

| group | main | tap1 | tap2 | dummies | set by |
|---|---|---|---|---|---|
| g0 | 23 | 4 | 1 | 23, 4, 1 | 2-bit step 1 |
| g1 | 13 | 2 | 1 | 13, 2, 1 | 3-bit step 1 with g0 |
| g2 | 12 | 2 | 1 | 12, 2, 1 | 2-bit step 2 with g1 |
| g3 | 26 | 4 | 2 | 26, 4, 2 | 3-bit step 2 with g2 |
| g4 | 0 | 0 | 0 | none | empty (see below) |
| g5 | 36 | 5 | 1 | 36, 5, 1 | 3-bit step 3 |
| g6 | 38 | 5 | 1 | 38, 5, 1 | 3-bit step 4 |
| g7 | 40 | 5 | 1 | 40, 5, 1 | 3-bit step 5 |
| g8 | 43 | 5 | 1 | 43, 5, 1 | 3-bit step 6 |
| g9 | 48 | 5 | 2 | 48, 5, 2 | 3-bit step 7 |

The array holds 327 active units, 327 dummy units and the replica units, in 56 group instances and 54 gate-line wire capacitors. Group 4 has no units, no ports and no lane. The edge ring of layout dummies is not in the schematic.

The taps of g5 to g9 serve 3-bit mode alone and are lighter than the design weights (tap_strength_pct 69.8 at tt_27C_1v20, levels bench, extracted array). A tap sinks what a main unit sinks at the present level, so weights sized at one pad voltage were 20% too strong at 3-bit level 0 and 40% too weak at level 7, and the PRBS-15 and worst-pattern eyes of 3-bit mode were set by the outer sub-eyes. With 5 tap1 and 1 to 2 tap2 units and the main counts solved again, the model's 3-bit PRBS-15 eye rose from 19.83 to 33.37 mV and its worst-pattern eye from 8.00 to 20.99 mV at ff_0C_1v32, with no 2-bit eye lower (doc/notes/model-long-pattern-3b.md). The levels, step errors and mismatch figures below come from runs of the levels and array benches on the present counts with the three-unit replica (extracted array), named where they appear. The sizing passes and the weights table describe how the counts were first solved, before groups 5 to 9 were made lighter.

We sized the groups in four passes:
- The ten steps were solved for real unit counts, with every group's tap1 and tap2 held at 0.22/1.30 and 0.08/1.30 of its main count and the unit current taken from the bench at each level. The deep 3-bit groups came out at up to 1.6 times their nominal count.
- Groups g0 to g5 form one chain, since 2-bit mode switches g0, g1+g2 and g3+g4 as steps and 3-bit mode switches g0+g1, g2+g3 and g4+g5. The exact solution asked for -0.8 units in g4, so g4 was left empty and its shortfall was shared by the five other steps of the chain.
- Tap counts were rounded per step and not per group, because the encoder only ever switches whole steps. The main counts were then rounded so that each step's net count (main less both taps) is within half a unit of its target, and a search of one unit either way picked the smallest worst step error.
- The taps of g5 to g9 had grown with their main groups, but a tap conducts only while its group is off, at a shallower level where each unit sinks more. With the taps of g6 to g9 switched on at 3-bit level 3 the far end fell 107.5 mV against the 84 mV of the design weights (tap_strength_pct 128). Each of these tap groups was therefore sized for its design share (tap1 15.4 mV and tap2 5.6 mV at the far end) at the mean unit current over the levels where it conducts, taken from the bench, and the main groups g5 to g9 were solved again for nominal DC steps. tap_strength_pct is now 101.9 at tt_27C_1v20. Groups g0 to g3 serve both modes and kept their taps.

The weights of each step after rounding are below, against 1.30, 0.22 and 0.08. The tap2 weight cannot get closer with whole units, because a 2-bit step holds only 1.5 units of tap2.

| step | groups | main | tap1 | tap2 |
|---|---|---|---|---|
| 2-bit 1 | g0 | 1.28 | 0.22 | 0.06 |
| 2-bit 2 | g1, g2 | 1.32 | 0.21 | 0.11 |
| 2-bit 3 | g3, g4 | 1.30 | 0.20 | 0.10 |
| 3-bit 1 | g0, g1 | 1.29 | 0.21 | 0.07 |
| 3-bit 2 | g2, g3 | 1.31 | 0.21 | 0.10 |
| 3-bit 3 | g4, g5 | 1.29 | 0.23 | 0.06 |
| 3-bit 4 to 7 | g6 to g9 | 1.30 to 1.31 | 0.21 to 0.23 | 0.08 to 0.09 |

## Levels at tt

Far-end DC levels with the taps at their steady state, printed by benches/levels.sp (`signoff sim signoff/clomod.toml levels --corner tt_27C_1v20 --samples 0`) on the extracted array and the schematics of servo_ota and servo_pass. The servo settled at vreg = 0.7557 V with 149.4 uA in the three replica units.

| level | 2-bit (V) | 3-bit (V) |
|---|---|---|
| 0 | 1.1528 | 1.0696 |
| 1 | 1.1041 | 0.9974 |
| 2 | 1.0539 | 0.9257 |
| 3 | 1.0025 | 0.8550 |
| 4 | | 0.7835 |
| 5 | | 0.7124 |
| 6 | | 0.6410 |
| 7 | | 0.5700 |

The 2-bit levels sit within 3 mV of the level table. The 3-bit levels sit 52 to 65 mV above it, because the lighter taps of groups 5 to 9 carry less standing current than the table assumed. The steps, which are what the specification holds, are unaffected.

## Step errors

The worst step error of each mode at each corner. The servo columns come from `signoff sim signoff/clomod.toml levels --corner C --samples 0` on the three-unit servo (extracted array, schematics of the servo). The ideal-rail columns come from the array bench (benches/array.sp, `signoff run signoff/unit_array.toml` on the same design), which sets vreg by a search so that the replica sinks exactly 50 uA a unit at 0.7 V, with no servo. The difference between the two is the servo's residue over corners.

| corner | 2-bit, servo (%) | 3-bit, servo (%) | vreg (V) | replica (uA) | 2-bit, ideal rail (%) | 3-bit, ideal rail (%) |
|---|---|---|---|---|---|---|
| tt_27C_1v20 | 2.86 | 3.14 | 0.756 | 149.4 | 2.82 | 3.10 |
| ss_85C_1v08 | 4.26 | 1.59 | 0.823 | 147.0 | 2.82 | 3.04 |
| ss_0C_1v08 | 4.84 | 3.26 | 0.825 | 146.4 | 3.01 | 3.79 |
| ff_0C_1v32 | 4.06 | 4.36 | 0.692 | 151.2 | 2.87 | 3.17 |

The tt error is the rounding, and it is set by 2-bit step 3 (g3 alone), which carries 20 net units against a target of 19.5. At the slow corners the bridge's mirror has less headroom at 1.08 V, so the replica sinks 2.4% less and the servo adds up to 1.8 points (doc/servo.md). The six-unit servo gave 2.75 to 4.85% and 1.54 to 4.24% on the same bench.

### Mismatch

The mismatch figures of the first circuit below come from 30 runs at tt_27C_1v20 of the deck that signoff writes for a sample (the kit's mismatch libraries, seed = sample number, seeds 1 to 30). They were run directly with ngspice, two at a time, because signoff starts eight at once. The two lower rows used the ideal-rail revision with the cable ladder, the lowest with the rail source fixed at its nominal value.

| run | worst 2-bit (%) | worst 3-bit (%) | sigma of a 2-bit step (%) | sigma of a 3-bit step (%) |
|---|---|---|---|---|
| servo (the deck as it stands) | 9.61 (seed 27) | 6.41 | 2.6 to 3.0 | 1.7 to 2.5 |
| ideal rail, replica held at 400 uA | 8.82 | 5.33 | 2.2 to 2.4 | 1.2 to 2.2 |
| rail fixed at 0.7556 V, units alone | 6.65 | 4.78 | 1.8 | 1.2 to 1.6 |

The ideal-rail row was also run once through `signoff sim --samples 30` (with the 11.25 ohm resistor for the cable), which gave 8.83% and 5.32%.

On the design as it stands (lighter groups 5 to 9, three-unit replica, extracted array) `signoff sim signoff/clomod.toml levels --corner tt_27C_1v20 --samples 30` gave 11.18% (2-bit) and 10.68% (3-bit) as the worst of the 30 seeds (rows step_2b_mismatch and step_3b_mismatch). With the six-unit replica the .ci/run of 2026-12-21 on commit 0c1c4e1 gave 8.50% and 7.69% (doc/servo.md).

## Budget

Against the level step budget, at tt:

| line | budget | measured | source |
|---|---|---|---|
| rounding | 4% | 2.9% (2-bit), 1.6% (3-bit) | servo, tt |
| unit mismatch, 3 sigma | 3% | 5.4% (2-bit), 4.9% (3-bit) | units alone |
| replica mismatch, 3 sigma | 3% | about 6.7% with three units (4.1% measured with eight) | ideal rail against units alone, scaled by the square root of the count |
| OTA, mirror and Ra/Rb, 3 sigma | 2% | about 5% | servo against ideal rail |
| servo residue over corners | 2% | 1.5 points (2-bit, ss_0C_1v08) | servo against ideal rail |

The two mismatch lines of the array are not met. A 2-bit step is only 18 to 20 net units, so the step sees the unit's 5.9% sigma through about 23 main units, and the replica's eight units gave 2.1% sigma of current (40 seeds at a fixed gate voltage), so three give about 3.4%. Reaching 3% would need about three times the gate area per step, which would triple the predriver's gate charge, so the unit was kept at w=0.6u l=0.2u. The row itself holds. The worst of the 30 seeds is 11.18% with the servo, and the worst corner is 4.8% without mismatch.

## Layout

The array is drawn by layout/unit_array.tcl, which Magic runs in batch from `make layout`. The script holds every unit count in one table at its top, places the kit's generated sg13_lv_nmos (w=0.6u l=0.2u) once per tile, and writes build/layout/unit_array.gds together with Magic's flat extraction of it. The plot below is drawn from that GDS by layout/plot.py.

![unit_array layout](plots/unit_array_layout.png)

### Floorplan

The tiles are 3.9 um by 3.2 um, in 57 columns and 16 rows (14 rows of units inside a ring of dummy units). Each tile holds one unit, its own substrate tie, a vss line in Metal1 and a pad line in Metal2 along the row, and up to three gate lanes in Metal3 along the column, 0.8 um apart.

- Every group is split over the two halves, and the right half is the left half turned about the centre, so each group's centroid sits at the middle of the array within half a unit. An odd unit goes to the left and right half in turn.
- The halves are filled column by column from the centre outwards, in lane order (g0 to g9, main, tap1 and tap2), each group followed by its charge dummy. A column closes when it is full or when a fourth gate line would be needed.
- A group and its own dummy switch in antiphase, so their lines never take neighbouring lanes or neighbouring channel lines.
- The three replica units sit in the centre column, in rows 6 to 8 of the 16, with their gates on vreg and their own drain (rep) and Kelvin source (rep_source) lines in Metal3, which run to the top edge. An odd count cannot be centred on the 14 unit rows, so the replica's centroid sits half a row (1.6 um) below the array's centre, within the half unit that the groups' own centroids allow.
- Empty tiles and the ring hold units with gate, drain and source on vss. The layout holds 912 units: 327 in the groups, 327 in the charge dummies, 3 in the replica and 255 on vss.

The gate lines leave the columns upwards into a channel above the array, where each of the 54 groups has one line, in Metal4 and Metal5 by turns at 0.8 um pitch. The drain bus and the source bus are stacks on both sides of the array, joined below it by straps. Every fourth column carries a strap from the row lines down to the drain strap, and two columns on another to the source strap, so a row line carries current over two columns at most (four beside the replica's column).

| item | value |
|---|---|
| outline | 252.3 um by 132.4 um, 33,405 um² (unit_array.area_um2) |
| drain bus | Metal3, Metal4, Metal5 and TopMetal1 stacked, 6 um wide on each side; TopMetal1 strap 16 um by 275 um; 16 Metal4 straps 0.9 um wide |
| source bus | Metal1 to TopMetal2 stacked, 6 um wide on each side; Metal2 and TopMetal2 strap 16 um by 291 um; 16 Metal5 straps 2.5 um wide |
| row lines | pad in Metal2, 0.6 um; vss in Metal1, 0.9 um |
| gate lines | 10 to 671 um (column lanes and channel line together) |
| ports | on metal in the top cell: gate lines at the left end of their channel line, vreg, rep and rep_source at the top edge, pad on the TopMetal1 strap and vss on the TopMetal2 strap |

### Drain bus

The figures below were worked by hand on the earlier outline, 275.7 um wide, from the kit's LEF (Metal2 to Metal5 0.103 ohm/sq and 2 mA/um, Metal1 0.135 ohm/sq and 1 mA/um, TopMetal1 0.021 ohm/sq and 15 mA/um, 0.4 mA per via cut) on the drawn dimensions. The present outline is 23 um narrower, so the straps are shorter and the figures slightly pessimistic.

- A side stack is 0.013 ohm/sq, so 0.11 ohm over its 51 um. The TopMetal1 strap adds 0.18 ohm from the pad port at its centre to either stack. The worst path from the port to the far end of one side is therefore 0.29 ohm, and the two sides in parallel give 0.14 ohm, within the 0.5 ohm budget. The Metal4 straps only lower it further.
- At 16 mA each side carries about 8 mA, against 90 mA for its TopMetal1 alone. A row holds at most 26 active units (1.6 mA at 50 uA a unit), which its pad line (1.2 mA) shares between its two ends and the straps of its columns. A Metal4 strap serves four columns, about 23 active units or 1.2 mA, against 1.8 mA. Each row end has 14 Via2 cuts (5.6 mA).
- On the source side the Metal5 straps (2.9 ohm each over 71 um) lift the sources of the top row by about 1.7 mV at full current. Because each group is split top and bottom, the linear part of that drop cancels within the group.

The extraction holds capacitance only, so no bench sees these resistances.

### Wiring capacitance

Summed per net from the merged extraction written by `make layout` on the three-unit replica (build/layout/unit_array_merged.spice, extracted layout, counting a capacitor between two nets on both, the whole array counting each once). With six replica units vreg, rep and rep_source carried 16.0, 17.1 and 12.1 fF. The wire estimates that the schematic carried before the array was drawn are given beside them.

| net | drawn (fF) | schematic estimate (fF) |
|---|---|---|
| pad | 822 | 40 |
| main0, main5, main9 | 18.0, 44.8, 65.6 | 8.4, 11.0, 13.8 |
| tap1_9, tap2_0 | 38.2, 8.5 | 6.5, 5.2 |
| dmain9 (largest line) | 92.3 | 13.8 |
| dtap2_0 (smallest line) | 2.3 | 5.2 |
| vreg, rep, rep_source | 12.6, 13.1, 9.7 | none, 5, none |
| whole array | 1680 | |

Most of a gate line's load is its Metal3 lanes, which run beside the other lanes of the column up to the channel, and most of the pad's is its row lines. Both are several times the estimates, and the lanes' charge from vreg and the pad's load on the line should be judged again in the whole circuit.

### DRC, LVS and extraction

`signoff run signoff/unit_array.toml` gave the results below.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (main and maximal rule sets), density and antenna rules not run |
| lvs | 57 devices and 59 ports match, and the units on vss are dropped as shorted dummies |
| pex | the merged extraction holds all of Magic's wiring capacitance (unit_array.wiring_fF) |
| fault | tests/faults/replica_extra_unit.patch (a fourth replica unit) is caught by lvs |

LVS compares the layout with the netlisted schematic (build/xschem/unit_array.spice), which has carried no wire estimates since the array was drawn.

A flat extraction gives one device per unit (912). layout/merge.py turns it into one device with m equal to the count for each group's parallel units (same gate, drain and source nets), leaves out the units on vss and keeps every capacitor. The replica's units stay three devices, as in the schematic, so that each keeps its own mismatch draw. The result, build/layout/unit_array_merged.spice, has 57 devices and its capacitors, and it is what signoff simulates (`extracted`). Magic books a net's whole junction area on one of its devices, so each merged device takes the junction area that most of its units carry (0.204 um² and 1.88 um for a unit's drain).

### Steps on the extracted array

benches/array.sp drives the array alone through kit inverters on vreg into the ladder and 50 ohm to vterm, with the dummy gates low. vreg is set by a bisection that makes the replica sink 50 uA a unit (150 uA for its three units) with 0.7 V on its drain. From `signoff run signoff/unit_array.toml`, merged extraction of the layout:

| corner | vreg (V) | 2-bit step error (%) | 3-bit step error (%) | array_steps (%) |
|---|---|---|---|---|
| tt_27C_1v20 | 0.7556 | 2.82 | 3.10 | 3.10 |
| ss_85C_1v08 | 0.8264 | 2.82 | 3.04 | 3.04 |
| ss_0C_1v08 | 0.8293 | 3.01 | 3.79 | 3.79 |
| ff_0C_1v32 | 0.6898 | 2.87 | 3.17 | 3.17 |

The row holds at most 15%. vreg is the same as with six units to 0.1 mV, because the units run at the same current density. The replica count appears twice, in the script's table and in the bench's target current, because the bench cannot read the layout.
