# Encoder flow: enables that settle after ck falls at the slow corner

The lanes' dummy pulse stage reads d while ck is low, so an enable should settle before ck falls, half a symbol after the lanes' capturing edge. A later enable is still captured correctly at the next rising edge, but the dummy then pulses once more than it should, which puts a data-dependent charge on vreg (doc/lane.md).

The encoder_flow bench prints the latest enable after the lanes' clock edge (output_settling, routed layout with extraction, 5% derate). With ck_enc leading ck, it is 0.963 ns at the slow Liberty and 0.403 ns at the fast one, against 0.625 ns. At the slow corner the enables settle 0.34 ns after ck falls. The path is the tree (0.30 ns), clock-to-output, a buffer on three_bit's fanout and two decode gates.

More lead does not mend it. At the slow corner the enables arrive between 0.74 and 1.18 ns after clk (early and late derate), so a lead of 0.56 to 0.68 ns would place them between the lane's hold time and the fall of ck. The whole clock buffer, from ckin to ck, takes only 0.47 ns there, so ck_enc cannot lead ck by that much unless ck is delayed further. A lead that grows with gate delay as the clock buffer's does (0.44 of it at ff_0C_1v32) would also leave under 15 ps of hold slack at the fast corner, where the earliest enable arrives 0.31 ns after clk. The link benches did not show the effect, since the encoder there ran in Icarus with every output a fixed 500 ps after ck_enc.

## Fix
The lanes now decide from what they have captured. Each main lane retimes its enable in a first flop and drives g from a second, and its dummy reads the two flops in the ck-low half, so d is read only by the first flop's capturing edge. The tap pairs read the main lane's second flop. A late enable is therefore harmless as long as it meets the first flop's setup time. With the encoder's taps gone, the latest enable settles 0.861 ns after ck at the slow Liberty (doc/encoder.md). The link benches now drive the lanes at the routed encoder's own output window for each corner (doc/notes/link-routed-encoder-timing.md).
