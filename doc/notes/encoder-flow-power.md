# Encoder flow: power of the routed encoder

The routed encoder draws about twice its budget. We ran the deck of encoder_deck() in benches/link.py (PRBS-7 in 2-bit mode at 800 MS/s, tt_27C_1v20, 24 clock cycles, mean current from cycle 4) outside signoff, once with the synthesized netlist and once with each routed one, with the cells' supplies split into groups to see where the current goes. The routed netlists carry each net's wire capacitance from the flow's extraction.

| netlist | clock tree | registers | port buffers | hold buffers | repair buffers | logic | total (mW) |
|---|---|---|---|---|---|---|---|
| synthesized (13 dfrbpq_1, clock from the bench driver) | | 0.287 | | | | 0.097 | 0.383 |
| routed, buf_4 tree, port buffers, flops free to upsize | 0.168 | 0.313 | 0.086 | 0.020 | 0.016 | 0.101 | 0.703 |
| routed, no port buffers, dfrbpq_2 not used | 0.168 | 0.301 | | 0.019 | 0.040 | 0.123 | 0.651 |
| routed, as the second with a buf_2 tree | 0.134 | 0.300 | | 0.019 | 0.041 | 0.129 | 0.623 |

The budget has 0.22 mW for the encoder on the kit's cells and 0.10 mW for its tree, hold buffers and wires. The registers alone are over the first line: 13 flops clocked at 800 MHz take 0.29 to 0.30 mW, which design review finding G3 estimated at 0.17 to 0.26 mW for ten. The tree's 0.13 mW is mostly the 13 clock pins and the buffers' own switching, since the clock nets hold only 22 fF of wire.

The last row is the design that the flow now builds. Removing the port buffers and the double-drive flop saved 0.05 mW, and the smaller tree buffers 0.03 mW, with setup slack at the slow corner falling from 25 to 18 ps. A tree of buf_1 kept 9 ps of slack in a trial flow run, too little for a figure that moves with the lane bench, and was not simulated. The rest needs fewer registers, which the RTL decides: the data[2] registers still toggle their clock in 2-bit mode, and the tap history could come from the lanes' own flops one symbol later.

With the tap history moved into the lanes, the routed encoder holds six registers, three clock buffers and four hold cells (33 cells, 117 fF of wire). The same deck with the new pins, each output loaded with 5 fF, gave 0.228 mA at tt_27C_1v20, 0.273 mW against 0.623 mW for the routed encoder with 13 registers in the same run.

The clock tree is now one buffer, and the routed encoder draws 0.228 mW (link_2b encoder_power_mw at tt_27C_1v20, routed encoder on the kit's cells, the .ci/run of 2026-12-22 on commit bf49dd2; doc/notes/power-encoder-clock-port.md).
