# Lane bench: hold time read too early at the slow corners

The lane bench reads the probe lane's g 3 ns into each search run, about 0.57 ns after the capturing edge at ss_85C_1v08, and records 61.7 ps (ss_85C_1v08) and 64.6 ps (ss_0C_1v08) of hold time on the lanes of the delay line, inside the 65 ps of the lane_hold_slow row. With two flops in each main lane, reading what the second flop captured from the first gave about 85 ps for the same flop at both slow corners (scratch runs on the lane bench's circuit, schematic).

When d rises shortly after the edge, the flop's precharge node is left half discharged (0.55 to 0.6 V at ss_0C_1v08), and the stored node then drifts for several hundred picoseconds before the output moves. A reading 0.57 ns after the edge sees the old level and passes a capture that the next stage takes wrong. At ff_0C_1v32 the flop resolves quickly and the reading is right.

No encoder path comes near it, since the lane bench's stand-in of the encoder's shortest path leaves 373 to 378 ps beyond the recorded hold time at the slow corners (encoder_hold_margin_ps), but the lane_hold_slow row is passed on an optimistic figure, so it stays open in signoff/pending.

A fix was tried on the lanes outside the signed-off netlists: the bench reads each probe's first flop output 50 ps before the next edge, where the next flop samples it, and the flops of the main lanes and the clock buffer's mask flops get a stronger evaluate path (the clocked NMOS of the precharge stage at 1.8 um from 0.4, the NMOS under it at 1.0 um from 0.6, the clocked PMOS of the input stage at 0.6 um from 0.4). A search at ss_0C_1v08 then gave 54.7 ps of hold time and 134 ps of setup time, for about 2.4 fF more clock load a flop. It has not been through the link runs or a sign-off yet.
