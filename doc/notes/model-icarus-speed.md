# Model: convolution cost in Icarus

## Seen
A direct convolution of every output point with the whole step response (100 ns) ran at about
0.2 million interpolated multiply-adds a second in Icarus 13. A PRBS-15 record in 2-bit mode
(32767 symbols, 32 points a symbol, 80 symbols of history) would have taken over 8 minutes.

## Cause
Icarus interprets every statement, at roughly 2 to 4 us each here, whatever the arithmetic.

## Fix
The kernels are resampled once on the symbol grid, so no interpolation is left in the loop.
Only the symbols whose response still moves fast (up to 1.5 ns after its 50% point) are summed at
every output point; the rest of the tail up to 32 ns is summed at points 400 ps apart at most,
and the far tail at the ends of each symbol, linear in between. Against the exact kernel of the
tt_27C_1v20 block runs the linear steps cost at most 0.016 V/A at 800, 533 and 333 MS/s, which is
0.2 mV for the deepest 3-bit swing. Records use 16 points a symbol,
which gave the same PRBS-15 eye to 0.01 mV as 32 and 8 points. A PRBS-15 record now takes 30 to
50 s of CPU in 2-bit mode.
