# Model: the state table as a DC sweep

## Seen
benches/levels.sp steps its codes with alter and then op. Run by hand at tt_27C_1v20, its 15
ops took 41 s of CPU, 2.7 s each: every op started from zero and needed gmin stepping, with or
without a nodeset on vreg. Stepped that way, the 576 encoder states would cost 26 minutes a
corner.

## Cause
An op does not start from the previous solution, and the closed servo does not converge from
zero by plain Newton iteration. With vreg held by a source the op took 0.1 s, but then the
servo's own rail would have been replaced by a bench value.

## Fix
benches/model_levels.sp sweeps a state index with .dc, and behavioural sources turn the index
into the gate inputs of the bench inverters. Each point starts from the previous one, so the
576 states took 23 s with the servo closed at tt_27C_1v20, and the deck with both sweeps (the
second one for the output conductance) takes about 46 s. clomod/model.py checks every applied
gate input against the words that rtl/encoder.sv makes for that state.
