# Link: the registered mode still cleared the last 3-bit symbol

link_2b now starts from the flops of lanes 5 to 9 preset to a 1 and sends four of the deepest 3-bit symbols before its 2-bit record. The first run (tt_27C_1v20, schematic lanes and servo of the first circuit, array extracted) gave the first three deep symbols at 0.505 to 0.512 V at the far end and the last one at 0.836 V, a mode-switch error.

The encoder's registered mode changes with the encoder's outputs, but the lanes capture those outputs one clock later. When the mode fell, clr_hi cleared lanes 5 to 9 while they still held the last 3-bit symbol, the case that finding G2 describes one stage earlier.

The encoder now brings out mode_q as the mode of the current or the previous symbol (one more flop), so the gate of lanes 5 to 9 stays open for one symbol after the last 3-bit symbol. Those lanes then capture the first 2-bit symbol, whose groups 5 to 9 are off, before their static clear acts.

The same run showed the first circuit's servo in a slow oscillation after the deep symbols, 45 ns a period and about 70 mV at first, still 50 mV at the end of the record, so vreg never settled and the run scored 25 errors. Its lane-load operating point had also been taken over the deep symbols (673 uA against about 400 uA). The load is now averaged after them.

## The shallow burst and the first 2-bit symbol after it
link_2b now also sends two shallow 3-bit symbols (level 2, groups 5 to 9 off) at symbols 10 and 11, between 2-bit symbols, so that its switches back to 2-bit mode follow a symbol with groups 5 to 9 on and one with them off. The first runs sliced the four 2-bit symbols after the shallow burst at the record's thresholds (lanes of the delay line, three-unit servo, extracted array). At tt_27C_1v20 the first of them lay 12 mV under its level's mean and decoded right; at ss_0C_1v08 it lay 37 mV under it (1.020 V against 1.058 V for level 2) and decoded one level low. The three after it decoded right at both corners.

The taps of groups 5 to 9 are off in that symbol, as the tap bench shows, so this is not the fault of finding K3. In 3-bit mode the taps of groups 5 to 9 carry a standing current while their groups are off, and the second shallow symbol lay 43 mV under the lowest 2-bit level for that reason. When 2-bit mode masks those taps, the standing current leaves with no tap of its own to cancel its tail on the cable, so the first 2-bit symbol settles late.

We slice the second to fourth 2-bit symbols after the burst and print the first (after_switch_0_v). A tap line of complements would leave the taps of groups 5 to 9 on until the lanes are cleared, two symbols after the switch, and the second symbol still shows that. The first 2-bit symbol after a switch from 3-bit mode is therefore not guaranteed at the slow corners, which the datasheet states.
