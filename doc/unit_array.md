# Unit array sizing

The array pulls the pad down through groups of one unit NMOS (sg13_lv_nmos, w=0.6u l=0.2u, ng=1). Every group is one instance with m equal to its unit count, so that it draws the mismatch of the group as a whole. Each group has a dummy of the same count with drain and source on vss, and the eight replica units are separate instances on their own Kelvin source line. Gate lines and the drain bus carry wire estimates at 5 fF per 100 um.

The servo holds each replica unit at 50 uA with 0.7 V on its drain. The array units see the same gate voltage but a different drain voltage at every level, so they do not sink 50 uA each. At the 2-bit levels the pad sits near 1 V and a unit sinks about 52 uA. At the deepest 3-bit level the pad sits near 0.36 V, a unit sinks about 43 uA, and the output conductance of the units already on takes back over a third of every unit added. The counts were therefore solved against the levels bench at tt_27C_1v20 rather than scaled from the level table.

## Unit counts

| group | main | tap1 | tap2 | dummies | set by |
|---|---|---|---|---|---|
| g0 | 23 | 4 | 1 | 23, 4, 1 | 2-bit step 1 |
| g1 | 13 | 2 | 1 | 13, 2, 1 | 3-bit step 1 with g0 |
| g2 | 12 | 2 | 1 | 12, 2, 1 | 2-bit step 2 with g1 |
| g3 | 26 | 4 | 2 | 26, 4, 2 | 3-bit step 2 with g2 |
| g4 | 0 | 0 | 0 | none | empty (see below) |
| g5 | 39 | 7 | 2 | 39, 7, 2 | 3-bit step 3 |
| g6 | 41 | 7 | 2 | 41, 7, 2 | 3-bit step 4 |
| g7 | 44 | 7 | 2 | 44, 7, 2 | 3-bit step 5 |
| g8 | 47 | 7 | 2 | 47, 7, 2 | 3-bit step 6 |
| g9 | 53 | 7 | 3 | 53, 7, 3 | 3-bit step 7 |

The array holds 361 active units, 361 dummy units and the replica units, in 56 group instances and 54 gate-line wire capacitors. Group 4 has no units, no ports and no lane. The edge ring of layout dummies is not in the schematic.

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

Far-end DC levels with the taps at their steady state, printed by benches/levels.sp (`signoff sim signoff/clomod.toml levels --corner tt_27C_1v20`) on the schematics of unit_array, servo_ota and servo_pass. The servo settled at vreg = 0.7558 V with 398.5 uA in the replica.

| level | 2-bit (V) | 3-bit (V) |
|---|---|---|
| 0 | 1.1528 | 1.0049 |
| 1 | 1.1040 | 0.9353 |
| 2 | 1.0538 | 0.8664 |
| 3 | 1.0024 | 0.7965 |
| 4 | | 0.7265 |
| 5 | | 0.6576 |
| 6 | | 0.5879 |
| 7 | | 0.5185 |

The 2-bit levels sit within 3 mV of the level table. The 3-bit levels sit 48 mV below it, because the larger deep groups bring proportionally larger taps and so more standing tap current. The steps, which are what the specification holds, are unaffected.

## Step errors

The worst step error of each mode, from the same bench on the same schematics at each corner. The servo column is the deck as it stands. The ideal-rail column comes from an earlier revision of the deck, in which a bench source set vreg so that the replica sank exactly 400 uA at 0.7 V and a plain 11.25 ohm resistor stood for the cable. The difference between the two columns is the servo's residue over corners.

| corner | 2-bit, servo (%) | 3-bit, servo (%) | vreg (V) | replica (uA) | 2-bit, ideal rail (%) | 3-bit, ideal rail (%) |
|---|---|---|---|---|---|---|
| tt_27C_1v20 | 2.90 | 1.57 | 0.756 | 398.5 | 2.83 | 1.62 |
| ss_85C_1v08 | 4.12 | 2.54 | 0.823 | 393.1 | 2.83 | 2.63 |
| ss_0C_1v08 | 4.47 | 2.58 | 0.826 | 392.0 | 3.02 | 2.13 |
| ff_0C_1v32 | 3.93 | 1.34 | 0.692 | 402.8 | 2.87 | 1.91 |

The tt error is the rounding, and it is set by 2-bit step 3 (g3 alone), which carries 20 net units against a target of 19.5.

### Mismatch

The mismatch figures come from 30 runs at tt_27C_1v20 of the deck that signoff writes for a sample (the kit's mismatch libraries, seed = sample number, seeds 1 to 30). They were run directly with ngspice, two at a time, because signoff starts eight at once. The two lower rows used the ideal-rail revision with the cable ladder, the lowest with the rail source fixed at its nominal value.

| run | worst 2-bit (%) | worst 3-bit (%) | sigma of a 2-bit step (%) | sigma of a 3-bit step (%) |
|---|---|---|---|---|
| servo (the deck as it stands) | 9.61 (seed 27) | 6.41 | 2.6 to 3.0 | 1.7 to 2.5 |
| ideal rail, replica held at 400 uA | 8.82 | 5.33 | 2.2 to 2.4 | 1.2 to 2.2 |
| rail fixed at 0.7556 V, units alone | 6.65 | 4.78 | 1.8 | 1.2 to 1.6 |

The ideal-rail row was also run once through `signoff sim --samples 30` (with the 11.25 ohm resistor for the cable), which gave 8.83% and 5.32%.

## Budget

Against the level step budget, at tt:

| line | budget | measured | source |
|---|---|---|---|
| rounding | 4% | 2.9% (2-bit), 1.6% (3-bit) | servo, tt |
| unit mismatch, 3 sigma | 3% | 5.4% (2-bit), 4.9% (3-bit) | units alone |
| replica mismatch, 3 sigma | 3% | about 4.1% | ideal rail against units alone |
| OTA, mirror and Ra/Rb, 3 sigma | 2% | about 5% | servo against ideal rail |
| servo residue over corners | 2% | 1.5 points (2-bit, ss_0C_1v08) | servo against ideal rail |

The two mismatch lines of the array are not met. A 2-bit step is only 18 to 20 net units, so the step sees the unit's 5.9% sigma through about 23 main units, and the replica's eight units give 2.1% sigma of current (40 seeds at a fixed gate voltage). Reaching 3% would need about three times the gate area per step, which would triple the predriver's gate charge, so the unit was kept at w=0.6u l=0.2u. The row itself holds: the worst of the 30 seeds is 9.6% with the servo, and the worst corner is 4.5% without mismatch.
