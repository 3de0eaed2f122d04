# Transmitter model

The real-number model (model/transmitter_model.sv) stands for the whole transmitter from the
lane clock to the far end. It takes the encoder's main thermometer and mask into a delay line
that follows the lanes, looks up the pad current of the state that the lanes drive, shapes every
change of that current with the lanes' edges, and convolves the changes with the ladder's far-end
step response. All of its numbers come from three block runs of the transistors at the corner in
question (clomod/model.py), written to one parameter file, so one compiled image serves every
corner. It runs in Icarus (iverilog -g2012) behind the real encoder (rtl/encoder.sv) and gives
the long-pattern eyes that a whole-circuit run cannot reach: PRBS-15 and the worst pattern.

## Delay line

The model holds the lanes' flops as they are built. At each rising edge of clk:

- the first flop of every main lane takes the encoder's main, and the second takes the first,
  whose state then drives the group;
- the tap lanes take the second flop's state, tap1 one symbol after it and tap2 two;
- the mask takes the encoder's mask through two flops of its own, so it stays with its symbol.

A tap switches on while the state that it holds was off: tap1[k] = mask AND NOT main[k] one
symbol back and tap2[k] the same two symbols back, for groups 5 to 9, and with the mask taken
as 1 for groups 0 to 3. Group 4 has no lanes, and its tap bits are 0. Every flop starts off, as
a cleared lane does. A symbol that the encoder takes at an edge therefore flows in the pad from
the second lane clock edge after it, one symbol later than when the encoder made the taps.

## Equations

Symbol n is the state that the lanes drive from the n-th rising edge of clk: the levels of the
current, previous and earlier symbol, as the words main, tap1 and tap2. The DC table gives the
state's pad current Is(n) at its own DC pad voltage and its output conductance g(n) there.

The pad does not sit at its DC voltage during a record. The line looks like about 50 ohm for the
first nanosecond after a step and 61.25 ohm at DC, so the pad stays above its DC voltage for a
while after each increase of current, and the deep 3-bit states, whose units are near triode,
sink more than Is. The model corrects each symbol's current by the pad's distance from its DC
voltage, averaged over the symbol:

- pad response per ampere z(t) from the step run, z_final its final value;
- w(m) = mean of z over the m-th symbol after a change, less z_final;
- gamma(n) = g(n) / (1 - g(n) z_final);
- d(n) = gamma(n) (w(0) (Is(n) - Is(n-1) - d(n-1)) + sum over m > 0 of dI(n-m) w(m)) / (1 - gamma(n) w(0));
- I(n) = Is(n) + d(n) and dI(n) = I(n) - I(n-1).

Each change ramps linearly over r = t(10-90%) / 0.8, centred td after the clock edge, with the
rise figures when dI(n) > 0 (more current sunk) and the fall figures otherwise. With s(t) the
far-end step response per ampere and S(t) its integral from 0, the shaped response is

    k(t) = (S(t - td + r/2) - S(t - td - r/2)) / r

and the far end is

    far(t) = vterm + sum over n of dI(n) k(t - t(n)).

Changes older than the 100 ns table contribute s_final I(n) together. To keep Icarus fast, k is
sampled once on the symbol grid: the symbols up to 1.5 ns past the response's 50% point at every
output point, the rest up to 32 ns at points at most 400 ps apart, and the far tail at the ends of
each symbol, linear in between (within 0.016 V/A of the exact k at tt_27C_1v20). The far end
holds vterm until the second clock edge, which sets the period, and the period must then hold to
1 ps.

## Interface

| port | direction | type | function |
|---|---|---|---|
| clk | input | logic | lane clock; the delay line takes main and mask at its rising edge |
| main | input | logic [9:0] | encoder's main thermometer |
| mask | input | logic | encoder's mask, the mode of the symbol on main (1 for 3-bit) |
| far | output | real | far-end voltage, V, updated at the output points |

| plusarg | function |
|---|---|
| +model=FILE | parameter file, read at time 0 (required) |
| +far=FILE | writes every output point as time (ps) and far (V) |
| +points=N | output points per symbol, 2 to 64, 16 by default |

The model stops with $fatal on a main or mask with an X or Z bit, on a state of the delay line
that has no entry in the table, on a missing or garbled parameter file and on a change of the clock period.

## Parameter file

Plain text, one entry after another, ended by `end`. clomod.model.Parameters writes and reads it.

| entry | contents |
|---|---|
| corner NAME | the corner of the block runs |
| vterm V | far-end termination voltage |
| rise S, fall S | 10-90% time of the pad current |
| rise_delay S, fall_delay S | its 50% point after the rising edge of the lane clock |
| step DT COUNT | COUNT lines of far-end and pad voltage per ampere, DT apart, for a pad current step at 0 |
| states COUNT | COUNT lines: bits, levels of the current, previous and earlier symbol, main, tap1, tap2 (hex), pad current (A), output conductance (S) |

States are written in ascending order of {main, tap1, tap2}. The all-off word is a state of
either mode and appears twice with one current.

## Block runs

clomod.model.block_runs(folder, corner) runs three decks at the corner, each a fragment in
benches/ that it completes with the corner's header and cells, and exits non-zero when a run or a
measure fails.

- **model_levels** (DC): the levels bench's circuit with the closed servo, the drawn array,
  the bus and return resistances of netlist/clomod.sp, the ESD diodes, the ladder and 50 ohm to
  vterm. A DC sweep of a state index steps the gate inputs through the 64 states of 2-bit mode
  and the 512 of 3-bit mode, and a second sweep with the far end 50 mV higher gives each state's
  output conductance. The words of each state come from the reference tap decode of
  tb/encoder_reference.sv in Icarus (model/encoder_states.sv), which gives the words that the lanes
  drive, and every gate input that the deck applied is checked against them. They are the words
  that the encoder gave when it made the taps, but for group 4's tap bits, which are now 0.
- **model_edges** (transient): one lane of each class (predriver_mid on main group 3, predriver
  on main group 9, predriver_tap on tap1 of group 9) on the drawn array, vreg held at the servo's
  value from model_levels and the pad held at 0.9 V. Each lane turns its group on for one symbol.
  The three pulses are found in the pad current, in that order, at the clock edges where they
  start (printed as edge_slot_mid, edge_slot_large and edge_slot_tap), so the run does not depend
  on how many flops a lane holds ahead of its group. Each edge is timed from the clock edge where
  its group switches. The model takes the mean of the three classes.
- **model_step** (transient): netlist/awg42.sp with the drawn array on the pad, all gates low,
  the ESD diodes and bond pad, 50 ohm to vterm, and a 2 mA step of pad current on 4 mA, read per
  ampere at the far end and at the pad for 100 ns.

Block-run figures (model bench, drawn and extracted array; edges in ps):

| corner | vreg (V) | rise | fall | rise delay | fall delay | tap lane rise / fall | step 50% (ns) | s_final (V/A) | z_final (V/A) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 0.7553 | 92 | 45 | 405 | 331 | 87 / 42 | 8.61 | -50.005 | -61.27 |
| ss_85C_1v08 | 0.8225 | 185 | 73 | 563 | 537 | 341 / 70 | 8.61 | -50.005 | -61.27 |
| ss_0C_1v08 | 0.8251 | 179 | 59 | 584 | 535 | 323 / 54 | 8.61 | -50.005 | -61.27 |
| ff_0C_1v32 | 0.6918 | 86 | 32 | 315 | 222 | 82 / 29 | 8.61 | -50.005 | -61.27 |

The tap lanes set the mean rise at the slow corners: their current rises quickly to about 85%
and creeps up for another 300 ps, while the main lanes rise in 105 to 109 ps. The clock and the
dummy's gate couple into the pad just ahead of a small group's edge, so the 10% and 90% points
are taken on either side of the edge's own 50% point.

## Eyes

clomod.model.eye scores one whole pattern period with clomod/eye.py once the line's tail has
settled (the symbols of the 100 ns table), and clomod.model.worst_eye gives the worst-pattern eye.
Each symbol's DC current depends on three levels, so the worst sequence for each level is found
exactly by dynamic programming over the last three levels with the DC currents and the shaped
steps. The conductance couples symbols far apart, which no such search over a few levels can
follow, so those sequences are then run through the model's full equations and changed one
symbol at a time, steepest first, for as long as a change makes them worse. The eye is the
smallest sub-eye at the best phase; phases are refined best first until no other can win. The
refinement lowered the 3-bit eye at ss_85C_1v08 from 10.04 to 9.41 mV and left the 2-bit eyes
unchanged, so it finds a local worst, not a proven one.

Eyes in mV, every one from the model (model bench in the .ci/run of 2026-12-21 on commit 0c1c4e1,
drawn and extracted array, with the lighter groups 5 to 9 of doc/notes/model-long-pattern-3b.md).
PRBS-7 scores one period, PRBS-15 one period of 32767 symbols; 533 MS/s is a symbol of 1.875 ns.
No record had a symbol error.

| corner | PRBS-7 2-bit | PRBS-15 2-bit | worst 2-bit | PRBS-7 3-bit | PRBS-15 3-bit | worst 3-bit | PRBS-15 3-bit 533 MS/s | worst 3-bit 533 MS/s |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v20 | 33.77 | 26.53 | 16.98 | 44.13 | 34.58 | 21.07 | 25.51 | 6.47 |
| ss_85C_1v08 | 32.81 | 26.68 | 17.64 | 43.76 | 34.90 | 21.41 | 26.99 | 6.72 |
| ss_0C_1v08 | 32.43 | 26.60 | 17.20 | 43.76 | 35.47 | 20.57 | 26.25 | 6.33 |
| ff_0C_1v32 | 33.90 | 26.93 | 17.03 | 44.25 | 33.37 | 20.99 | 24.78 | 6.55 |

The specification's eye limits are 15 mV in 2-bit mode and 25 mV in 3-bit mode. The PRBS-15 eyes
meet them in both modes at every corner, and so does the 2-bit worst pattern. The 3-bit worst
pattern is 20.6 to 21.4 mV and stays open (signoff/pending). At 533 MS/s the PRBS-15 eye is 24.8 to
27.0 mV against the stretch target of 15 mV, and the worst pattern leaves 6.3 to 6.7 mV. With the
earlier counts the 3-bit PRBS-15 eye was 19.8 to 23.7 mV and the worst pattern 8.0 to 9.4 mV.

### The delay line against the encoder's taps

The model first took tap1 and tap2 from the encoder, which made them from 13 registers. With the
delay line in the model, each symbol flows in the pad one lane clock later and the states keep
their levels, so the eyes must not move. `signoff sim signoff/clomod.toml model --corner
tt_27C_1v20 --samples 0` on the tree before and after the change, with the same lanes (model,
drawn and extracted array), gave in mV:

| run | PRBS-7 2-bit | PRBS-15 2-bit | worst 2-bit | PRBS-7 3-bit | PRBS-15 3-bit | worst 3-bit | PRBS-15 3-bit 533 MS/s | worst 3-bit 533 MS/s |
|---|---|---|---|---|---|---|---|---|
| taps from the encoder | 33.77 | 26.53 | 16.98 | 44.13 | 34.58 | 21.07 | 25.51 | 6.47 |
| taps from the delay line | 33.77 | 26.53 | 16.98 | 44.13 | 34.58 | 21.07 | 25.51 | 6.47 |

The level means and phases of both runs agree to the printed digit as well.

### Against the transistors

PRBS-7 eyes of the model against link_2b and link_3b in the same CI run (transistors, extracted
array, one whole PRBS-7 period). Each link bench runs its own block runs and model record, and
prints error = |model / transistors - 1|:

| corner | 2-bit model | 2-bit transistors | error | 3-bit model | 3-bit transistors | error |
|---|---|---|---|---|---|---|
| tt_27C_1v20 | 33.77 | 33.36 | 1.24% | 44.13 | 43.27 | 1.99% |
| ss_85C_1v08 | 32.81 | 34.31 | 4.37% | 43.76 | 45.20 | 3.19% |
| ss_0C_1v08 | 32.43 | 34.55 | 6.13% | 43.76 | 44.19 | 0.97% |
| ff_0C_1v32 | 33.90 | 33.65 | 0.73% | 44.25 | 42.65 | 3.76% |

With the earlier counts (model bench against the CI run before them) the errors were 0.5 to 7.0%
(2-bit) and 0.4 to 4.6% (3-bit).

With the earlier counts the level means at the PRBS-7 eye's phase agreed within 4.7 mV in 2-bit mode and 3.4 mV in 3-bit
mode (both at ss_85C_1v08, where the model's 2-bit levels 2 and 3 sit 4.2 and 4.7 mV above the
transistors'). Without the output conductance the model's 3-bit eye at tt_27C_1v20 was 28.0 mV,
24% low (doc/notes/model-output-conductance.md).

### Planted fault

tests/faults/main_count_slip.patch gives main group 3 the count of its neighbour, group 2 (12
units for 26), in the schematic and in the layout's count table. In the .ci/run of 2026-12-21 on
commit 0c1c4e1, signoff applied it to a copy, rebuilt the netlists and the extracted array, and
the model bench gave a PRBS-15 2-bit eye of 3.16 mV at tt_27C_1v20, 3.25 mV at ss_85C_1v08, 3.19
mV at ss_0C_1v08 and 3.10 mV at ff_0C_1v32, against 26.53 to 26.93 mV without it (model, drawn and
extracted array), so model_prbs15_2b fails at every corner. With the delay line in the model,
`signoff sim signoff/clomod.toml model --corner tt_27C_1v20 --samples 0` on a patched copy gave
3.16 mV again at tt_27C_1v20.

## Not modelled

- vreg's ripple within a symbol and its data-dependent wander: the DC table is taken with the
  servo's settled rail, and the edges with vreg held at that value;
- noise of any kind, and clock jitter;
- the shape of the conductance correction within a symbol: the model corrects the symbol's mean
  current, while the transistors sink more just after a step and less later in the symbol;
- separate edges per lane class: every group switches with the mean of the three classes;
- the pad's capacitance as it moves with the gates and the pad voltage: the step run has every
  gate low and the pad between 0.83 and 0.96 V;
- mismatch: the block runs take the corner only;
- a clock whose period changes, and a mode change within a record: the delay line follows one,
  but the table holds the states of one mode at a time.

## Running it

| call | returns |
|---|---|
| model.block_runs(folder, corner) | Parameters, with model.txt written in folder |
| model.record(parameters, folder, bits, period, pattern, symbols) | time (s), far end (V), levels sent from the first symbol after reset, through rtl/encoder.sv and the delay line |
| model.eye(parameters, folder, bits, period, pattern) | clomod.eye.Eye of one whole period of "prbs7" or "prbs15" |
| model.worst_eye(parameters, bits, period) | worst-pattern eye, V |

The model bench (benches/model.py) runs the block runs and every record at one corner through
signoff, in 166 to 193 s of CPU; `make model` runs it at the four corners, two at a time. The
block runs alone take 46 to 70 s, and a PRBS-15 record 30 to 50 s.
