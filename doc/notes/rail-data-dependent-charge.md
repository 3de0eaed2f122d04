# Rail: charge on vreg that follows the data

In the first circuit the lane bench showed one charge per symbol whatever the data, but in the whole circuit vreg's per-symbol average moved 19.5 mV peak to peak in 3-bit mode (link_3b, tt_27C_1v20, schematic). benches/rail.py measures the cause directly: it holds vreg with a bench source, integrates that source's current from one falling ck edge to the next over 60 PRBS-7 symbols, and fits the window charge on the units and lanes that rise and fall and on the units held on times the fall of the pad. All runs below are at tt_27C_1v20 on the schematics. The budget is about 8 fC a symbol on 42 pF and 30 fC on 150 pF, which compares with the peak-to-peak of the 16-symbol average (avg16).

| run | mode | mean (fC) | spread, rms (fC) | peak-to-peak (fC) | avg16 peak-to-peak (fC) | per lane rising (fC) | per lane falling (fC) | per unit rising (fC) | per unit held, per V of pad fall (fC) |
|---|---|---|---|---|---|---|---|---|---|
| 0: first circuit | 3-bit | 1069.7 | 164.6 | 685.0 | 58.5 | 27.3 | -16.4 | 0.103 | 0.256 |
| 1: size classes, M25, gd line estimates | 3-bit | 1108.6 | 24.1 | 110.1 | 11.6 | 1.19 | -0.46 | 0.165 | 0.285 |
| 1 | 2-bit | 382.3 | 3.03 | 10.8 | 1.28 | 1.83 | -0.59 | -0.088 | 0.27 |
| 2: as 1, with the gd driver at half size and M26 in the tap and mid classes | 3-bit | 1110.4 | 25.5 | 114.3 | 11.6 | 0.94 | -0.75 | 0.202 | 0.228 |
| 2 | 2-bit | 380.3 | 3.86 | 14.8 | 1.62 | 1.03 | -0.71 | 0.041 | 0.30 |

Run 0 was the first circuit's predriver, clock buffer and netlist, checked out for the run, with the rail bench unchanged.

What we found:
- In the first circuit every lane drew about 27 fC more in a symbol where g rose and 16 fC less in one where it fell. About 15 fC of that is the gate charge of the 24 um final PMOS, drawn when g rises and returned only when g falls. The other 7.6 fC is the gate line: the netlist carried a 10 fF wire estimate on every g line and none on the gd lines, so the dummy took less than its group in every lane.
- A second fit of the same windows, made by hand with the lanes split by class and the rising units' own Miller charge as a separate term, puts the same numbers on all three classes (rising 23 to 28 fC a lane, falling -13.5 to -16 fC), so the cause sits in the lane, not in the group.
- M25 cancels the first part and the gd line estimate the second. Runs 1 and 2 leave about 1 fC a lane.
- What is left in 3-bit mode is the Miller charge of the units that are on. When the pad falls by 1 V, every unit held on draws about 0.23 to 0.30 fC from vreg through its final stage in the bench's fit, and 0.43 to 0.45 fC in the split fit, which also gives the rising units 0.36 to 0.41 fC a volt on top. In 3-bit mode the pad moves over 0.31 to 1.09 V, so with up to 386 units on this is a level-dependent charge of roughly 100 fC between the extreme levels. It belongs to the array (the gate-drain charge of the units) and no lane device can take it back, because the lane only sees its own g.
- The dummies draw slightly more per unit than their groups at the 2-bit pad voltage (-0.09 fC a rising unit in 2-bit mode in run 1). M26 of run 2, sized for the lane bench's balance, turns it to +0.04 fC. Either is a tenth of the Miller term.

Run 2 is the design as it stands. It changed the lanes' vdd current, not the balance: its spread and avg16 stay within 1.5 fC of run 1's. Its avg16 meets 30 fC on 150 pF in both modes. On 42 pF it meets 8 fC in 2-bit mode and misses it in 3-bit mode (11.6 fC). A level-dependent charge moves vreg by the charge over the capacitance at once, so the 3-bit figure is set by the Miller term and the rail capacitance, not by the lanes.
