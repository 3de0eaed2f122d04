# Encoder bench: the decode hides unknown flops at power-up

At power-up, before any reset edge, the encoder bench (encoder_sim, RTL in Icarus) reads these words from rtl/encoder.sv:

| word | value |
|---|---|
| main | 0000011111 |
| tap1, tap2 | xxxxx00000 |
| mode_q | x |

Every flop is unknown there, which is expected of flops with an asynchronous reset and no initial value, and is no fault: the system asserts rst_n before it sends data, and the bench does the same. Without a reset, every word reads as known after two clocks of known inputs (power_up_symbols_to_known), although the oldest symbol of the history is still unknown then, for the reason below.

The main word is the surprise. The groups function selects with `if (three_bit)` and `case (level)`, and in simulation an unknown condition takes the else branch and the default item, so unknown flops decode as level 3 of 2-bit mode. In silicon the same flops hold random values. An `$isunknown` test therefore cannot see a flop of current or three_bit that reset misses, and the taps hide part of theirs the same way.

The reset test does not rely on `$isunknown` alone for this reason. During reset the bench compares the values with the reference (main all off, taps on g0 to g4). With the reset of current and three_bit removed in a scratch copy of the RTL, the bench reported main at 0000011111 against 0000000000 as failures from the first check after reset was asserted, and tap1 and tap2 as unknown outputs.

The decode would show unknowns if it selected the mode with a conditional operator and listed every level, leaving the default item to give 'x. That is a change to rtl/encoder.sv and has not been made.
