# Link: the registered mode still cleared the last 3-bit symbol

link_2b now starts from the flops of lanes 5 to 9 preset to a 1 and sends four of the deepest 3-bit symbols before its 2-bit record. The first run (tt_27C_1v20, schematic lanes and servo of the first circuit, array extracted) gave the first three deep symbols at 0.505 to 0.512 V at the far end and the last one at 0.836 V, a mode-switch error.

The encoder's registered mode changes with the encoder's outputs, but the lanes capture those outputs one clock later. When the mode fell, clr_hi cleared lanes 5 to 9 while they still held the last 3-bit symbol, the case that finding G2 describes one stage earlier.

The encoder now brings out mode_q as the mode of the current or the previous symbol (one more flop), so the gate of lanes 5 to 9 stays open for one symbol after the last 3-bit symbol. Those lanes then capture the first 2-bit symbol, whose groups 5 to 9 are off, before their static clear acts.

The same run showed the first circuit's servo in a slow oscillation after the deep symbols, 45 ns a period and about 70 mV at first, still 50 mV at the end of the record, so vreg never settled and the run scored 25 errors. Its lane-load operating point had also been taken over the deep symbols (673 uA against about 400 uA). The load is now averaged after them.
