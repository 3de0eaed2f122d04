# Encoder flow: setup at the slow corner with ck_enc after ck

The first routed encoder (`make flow`, then `signoff sim signoff/clomod.toml encoder_flow --corner tt_27C_1v20`) missed setup at the slow Liberty by 0.368 ns with the 5% derate, and met it at the fast one by 0.47 ns. ck_enc then came after ck through two inverters and lagged it by up to 213.1 ps (lane bench, ss_0C_1v08, schematic).

The worst path ran from the three_bit register to main[8]. At the slow Liberty (1.08 V, 125 C) the clock tree took 0.32 ns, clock-to-output 0.34 ns, a buffer on three_bit's fanout 0.13 ns, two decode gates 0.26 ns and the port buffer 0.17 ns, 1.23 ns in all after derate. Against it stood 1.25 ns less the 0.225 ns lag, the lane's 0.150 ns setup and 0.010 ns of uncertainty, 0.865 ns. This is finding G4 of the design review, a little worse than its estimate because the tree has two levels of buffers (13 registers and a fanout limit of 8).

The fix is in the clock buffer. ck_enc is now taken from its first stage through one inverter and leads ck by 100.7 to 228.1 ps (lane bench, four corners, schematic). The lead scales with gate delay, as the encoder's path does, so it is largest at the slow corners where setup binds and smallest at ff_0C_1v32 where hold binds. Because the lead at one corner is not the lead at the other, the SDC takes its lane figures for each Liberty corner separately (flow/encoder.sdc). The same flow then met setup by 0.025 ns at the slow corner and hold by 0.032 ns (an input path), with the outputs' hold at the fast corner met by 0.124 ns. After the power changes of doc/notes/encoder-flow-power.md it meets setup by 0.018 ns and hold by 0.090 ns, the latter on mode_q at the fast corner.
