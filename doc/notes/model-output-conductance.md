# Model: the 3-bit eye without the array's output conductance

## Seen
The first model took each state's pad current from the DC table and held it for the whole
symbol. Its block runs and records, run by hand at tt_27C_1v20 with the cells of a signoff run
of the levels bench, gave PRBS-7 eyes of 33.2 mV in 2-bit mode and 28.0 mV in 3-bit mode
(model), against 33.65 and 36.77 mV from link_2b and link_3b in the last CI run (transistors,
extracted array). The 2-bit eye agreed within 1.2%, the 3-bit eye was 24% low, and every 3-bit
level mean sat 1 to 6 mV above the transistors'.

## Cause
The deep 3-bit groups work at a pad of 0.4 to 0.7 V, where their units are near triode. A second
sweep of the DC table with the far end raised by 50 mV gave an output resistance of 5.8 kohm at
2-bit level 0, 1.2 kohm at 2-bit level 3 and 150 ohm at 3-bit level 7 (tt). The line looks like
about 50 ohm for the first nanosecond and 61.25 ohm at DC, so after each step the pad sits above
its DC voltage and a deep state sinks several percent more current than its DC value, which
cancels part of the cable's slow tail. A Python run of the same currents with the pad voltage fed
back through each state's conductance gave 38.6 mV in 3-bit mode and 33.9 mV in 2-bit mode.

## Fix
Each state carries its output conductance from the second sweep, and the ladder's step run also
records the pad voltage. For every symbol the model adds the conductance times the pad's
distance from its DC voltage, averaged over the symbol (doc/model.md gives the equation). The
PRBS-7 eyes are now 33.48 mV (2-bit) and 36.92 mV (3-bit), within 0.5% of the transistors in
either mode (model bench, tt_27C_1v20), and within 7.0% at the four corners.
