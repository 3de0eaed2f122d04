# Model: 3-bit long-pattern eyes and the tap groups

## Seen
With the counts of doc/unit_array.md before this note (attempt 1 below), the model bench missed
model_prbs15_3b (19.83 to 23.74 mV) and model_worst_3b (8.00 to 9.41 mV) at every corner against
25 mV, while its PRBS-7 3-bit eye was 36.92 to 37.98 mV (model, extracted array).

## What sets the eye
We scored the model bench's own PRBS-15 records again with clomod/eye.py at the bench's phase.
The outer sub-eyes set the eye at every corner, and the middle ones keep 28 to 33 mV:

| corner | 0/1 | 1/2 | 2/3 | 3/4 | 4/5 | 5/6 | 6/7 |
|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 22.14 | 30.00 | 30.04 | 32.31 | 29.37 | 26.20 | 22.69 |
| ss_85C_1v08 | 22.92 | 30.31 | 30.45 | 33.03 | 30.35 | 27.06 | 23.50 |
| ss_0C_1v08 | 23.74 | 31.24 | 29.99 | 32.60 | 30.15 | 27.03 | 24.39 |
| ff_0C_1v32 | 19.83 | 27.99 | 29.51 | 31.83 | 28.43 | 25.88 | 22.26 |

PRBS-15 3-bit sub-eyes in mV, model bench, extracted array, attempt 1.

The same four sequences bound them at all four corners (levels sent, newest first):
- level 0 lowest after 0 1 0 6 7 5, a state (0,1,0) that carries almost the full standing tap
  current while the tail of the deep burst still pulls the far end down;
- level 1 highest after 1 7 7 0 4, the state (1,7,7) with no tap current at all right after two
  deep symbols, about 22 mV above the level's mean;
- level 6 lowest after 6 7 0 7 7 7, the tail of a long deep run;
- level 7 highest after 7 0 7 0 4 2, shallow symbols just before.

The worst-pattern search (clomod.model.worst_eye) gave 8.00 mV at ff_0C_1v32 from sub-eye 0/1, with
the other sub-eyes at 10.8 to 13.0 mV.

The state table of model.txt shows that the taps are level-dependent. We took each tap's weight as
the change of pad current that it makes, per level of the previous (or earlier) symbol, over 1.4 mA
(70 mV on 50 ohm):

| current level | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tap1, design 0.22 | 0.260 | 0.247 | 0.233 | 0.218 | 0.201 | 0.182 | 0.159 | 0.128 |
| tap2, design 0.08 | 0.090 | 0.086 | 0.081 | 0.076 | 0.071 | 0.064 | 0.057 | 0.047 |
| main step without taps, design 1.30 | 1.404 | 1.406 | 1.360 | 1.336 | 1.321 | 1.272 | 1.239 | |

Model bench, tt_27C_1v20, extracted array, attempt 1; the tap rows are for a previous (earlier)
symbol at level 0, the main row is the step to the next level with both taps off. ff_0C_1v32 agrees
within 0.005.

Every unit on the pad sees the same drain voltage, so a tap sinks what a main unit sinks at the
present level, not at the level it was sized for. The taps are about 20% too strong at the shallow
levels and 40% too weak at the deepest, and no count can change that slope. Against a linear fit of
all 512 states (1.416 mA a level), the state (7,0,0) sinks 59 mV less at the far end and (0,1,0) 20
mV more (tt_27C_1v20).

## The hypothesis against the model
We re-implemented the model's equations in Python (the conductance correction, the shaped steps
and the step response of the run folder) and sampled the far end on 64 phases. At attempt 1 it
reads 1.4 to 2.0 mV below the Icarus record (20.09 against 22.14 mV at tt_27C_1v20), so it serves
for comparisons, not for figures of record. Replacing the state currents only:

| state currents | conductance | PRBS-15 3b tt / ff (mV) | worst 3b tt / ff (mV) |
|---|---|---|---|
| table | table | 20.09 / 18.44 | 9.13 / 8.00 |
| table | none | 9.44 / 8.90 | -9.56 / -10.53 |
| linear fit, design weights | table | 30.30 / 30.15 | 15.34 / 14.67 |
| linear fit, design weights | none | 27.80 / 27.14 | 6.76 / 6.29 |

Linear currents at 1.4 mA a level, other weights, ff_0C_1v32 with the table's conductance:

| tap1 | tap2 | PRBS-15 3b (mV) | worst 3b (mV) |
|---|---|---|---|
| 0.22 | 0.08 | 29.56 | 14.39 |
| 0.20 | 0.04 | 38.44 | 23.42 |
| 0.16 | 0.06 | 34.21 | 19.74 |
| 0.16 | 0.04 | 38.82 | 24.33 |
| 0.12 | 0.04 | 40.37 | 28.97 |
| 0.12 | 0.02 | 32.93 | 19.70 |

The hypothesis holds for PRBS-15: the level-dependent currents cost about 10 mV, and linear currents
at the design weights give 30 mV. It does not hold for the worst pattern, which stays near 15 mV
even with linear currents at the design weights. The 3-bit mode wants lighter taps than 0.22 and
0.08, as the PRBS-7 grid of doc/taps.md already showed. Groups 5 to 9 serve 3-bit mode alone, so
their taps can be made lighter without touching 2-bit mode.

## Screening
Counts were screened with an estimate before any run. A unit's current was fitted as a
polynomial of the pad voltage to the 576 states of the model_levels sweep (2.6 uA rms on a
state's current at tt_27C_1v20), the pad voltage follows the table's 61.25 ohm line, and each
state's change of current and conductance was added to its table value. Main counts of groups 5
to 9 were solved again for nominal DC steps. Figures are from the Python model above at
tt_27C_1v20 / ff_0C_1v32 and are estimates, not simulations.

| main g5 to g9 | tap1 g5 to g9 | tap2 g5 to g9 | PRBS-15 3b (mV) | worst 3b (mV) |
|---|---|---|---|---|
| 38 40 43 46 52 | 6 6 6 6 6 | 2 2 2 2 3 | 23.7 / 22.8 | 11.7 / 10.4 |
| 37 39 41 44 50 | 5 5 5 5 5 | 2 2 2 2 3 | 28.4 / 28.2 | 13.7 / 13.9 |
| 36 38 40 43 48 | 4 4 4 4 4 | 2 2 2 2 3 | 30.6 / 30.7 | 12.0 / 12.7 |
| 37 39 41 44 50 | 6 6 6 6 6 | 1 1 1 1 2 | 29.7 / 29.0 | 16.0 / 15.4 |
| 36 38 40 43 48 | 5 5 5 5 5 | 1 1 1 1 2 | 33.3 / 32.9 | 20.8 / 20.7 |
| 35 36 38 41 46 | 4 4 4 4 4 | 1 1 1 1 2 | 35.7 / 36.1 | 19.4 / 19.7 |
| 36 38 40 43 47 | 5 5 5 5 5 | 1 1 1 1 1 | 33.1 / 32.6 | 21.1 / 20.8 |
| 35 36 38 41 45 | 4 4 4 4 4 | 1 1 1 1 1 | 35.4 / 35.8 | 20.4 / 21.0 |
| 33 35 37 39 44 | 3 3 3 3 3 | 1 1 1 1 1 | 31.7 / 32.2 | 17.9 / 18.5 |

From the fifth row, a search over one unit more or less in any tap group of groups 5 to 9 (main
counts solved again each time) found no move that raised the worst eye at both corners by more than
0.1 mV. The estimate's worst-pattern sub-eyes are then all within 21 to 26 mV, so one count cannot
lift them together.

## Attempts
Groups 0 to 3 keep 23 13 12 26 (main), 4 2 2 4 (tap1) and 1 1 1 2 (tap2) in every attempt. Eyes
from the model bench and steps from the levels bench (extracted array), run by
`signoff sim signoff/clomod.toml model levels --corner ... --samples 0 -j 2 --out build/cand_N`:

| attempt | main g5 to g9 | tap1 g5 to g9 | tap2 g5 to g9 | result |
|---|---|---|---|---|
| 1 | 39 41 44 47 53 | 7 7 7 7 7 | 2 2 2 2 3 | the counts before this note; figures of doc/model.md |
| 2 | 36 38 40 43 48 | 5 5 5 5 5 | 1 1 1 1 2 | kept |
| 3 | 35 36 38 41 45 | 4 4 4 4 4 | 1 1 1 1 1 | not kept, run at tt_27C_1v20 and ff_0C_1v32 only |

Eyes in mV and step errors in %:

| corner | attempt | PRBS-7 2b | PRBS-15 2b | worst 2b | PRBS-7 3b | PRBS-15 3b | worst 3b | step 2b | step 3b |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 1 | 33.48 | 26.50 | 16.76 | 36.92 | 22.14 | 9.13 | 2.75 | 1.61 |
| tt_27C_1v20 | 2 | 33.77 | 26.53 | 16.98 | 44.13 | 34.58 | 21.07 | 2.75 | 3.04 |
| ss_85C_1v08 | 1 | 32.67 | 26.58 | 16.91 | 37.98 | 22.92 | 9.41 | 4.30 | 2.49 |
| ss_85C_1v08 | 2 | 32.81 | 26.68 | 17.64 | 43.76 | 34.90 | 21.41 | 4.30 | 1.54 |
| ss_0C_1v08 | 1 | 32.24 | 26.27 | 16.57 | 37.50 | 23.74 | 8.84 | 4.85 | 2.59 |
| ss_0C_1v08 | 2 | 32.43 | 26.60 | 17.20 | 43.76 | 35.47 | 20.57 | 4.85 | 3.25 |
| ff_0C_1v32 | 1 | 33.57 | 26.24 | 16.98 | 37.60 | 19.83 | 8.00 | 3.93 | 1.88 |
| ff_0C_1v32 | 2 | 33.90 | 26.93 | 17.03 | 44.25 | 33.37 | 20.99 | 3.93 | 4.24 |
| tt_27C_1v20 | 3 | 33.83 | 26.54 | 17.12 | 47.46 | 35.53 | 20.49 | 2.75 | 3.91 |
| ff_0C_1v32 | 3 | 33.99 | 26.93 | 17.07 | 47.50 | 36.03 | 20.96 | 3.93 | 5.17 |

The step errors of attempt 1 are the levels rows of the CI run in doc/unit_array.md. Attempt 3
opened PRBS-15 further but left the worst pattern 0.6 mV lower at tt_27C_1v20 and the 3-bit steps
0.9 points worse at ff_0C_1v32, so attempt 2 was kept, as the estimate had ranked them (35.4 / 35.8
and 20.4 / 21.0 mV predicted for attempt 3).

Attempt 2 also raised the 3-bit eyes at 533 MS/s to 24.78 to 26.99 mV (PRBS-15) and 6.33 to 6.72 mV
(worst), against 13.62 to 19.37 and -10.24 to -4.55 mV. Its tap_strength_pct fell from 101.9 to 69.8
at tt_27C_1v20 (levels bench), as intended: the taps of groups 6 to 9 are now 70% of the design
weights at 3-bit level 3.

In attempt 2 the tap weights, taken over all seven steps as in the table above, are 0.21 (tap1) and
0.06 (tap2) at 3-bit level 0 and 0.11 and 0.035 at level 7 (model bench, tt_27C_1v20, extracted
array). The estimate predicted 33.3 / 32.9 mV (PRBS-15) and 20.8 / 20.7 mV (worst) at tt_27C_1v20 /
ff_0C_1v32, within 1.3 mV of the run. `signoff run signoff/unit_array.toml` passed on attempt 2:
DRC, LVS, extraction and the replica fault, 33,405 um², 1684 fF of wiring and array_steps 3.10,
3.04, 3.79 and 3.17% at tt_27C_1v20, ss_85C_1v08, ss_0C_1v08 and ff_0C_1v32 (array bench, extracted
array).

## Still missed
model_worst_3b stays near 21 mV at every corner. With only two taps and their weights set per group,
the remaining lever is the slope of the tap weight with the level, which comes from the units' drain
voltage and not from their count. Linear currents at 0.12 and 0.04 on every 3-bit step reach 29 mV
in the estimate, so a tap current that holds its value over the pad's swing (a cascoded tap unit, or
taps on their own regulated rail) would be the next step, outside the count tables.
