# Lanes and clock: power above the targets

At tt_27C_1v20 in 2-bit mode (schematic), the lanes on vdd, their vreg charge and the clock buffer take 1.05 mW against 0.65 mW for the three lines.

Attempts, each run with benches/lane.sp at tt_27C_1v20 unless named:
- Size classes with the gd driver an exact copy of the g driver: a tap lane drew 32.2 uA from vdd and a mid lane 46.8 uA, 0.53 mW for the 12 lanes. The pulse node, which swings the gd driver's gate in three symbols out of four, was the largest part.
- gd driver at half size in the tap and mid classes, with M26 on gd to make up its charge: 24.9 and 34.3 uA, 0.40 mW. The charge balance held within 1.5 fC a lane at every corner, and the spread and avg16 of rail_2b and rail_3b at tt moved by less than 1.5 fC.
- Clock buffer output stages scaled to the smaller clock pins (9 um PMOS on ck from 16 um): clock_vdd_ua fell from 357 to 232 uA, 0.28 mW. The slow corners paid for it in ck_enc lag (213 ps at ss_0C_1v08).
- vreg charge: 380 fC a symbol in rail_2b at tt, 0.37 mW at vdd, against about 690 fC estimated for the first circuit.

Two lines have floors in their loads, not in the lanes. The 12 gate lines (10 fF each plus 5 to 9 fF in the array) take about 0.14 mW of vreg charge, and the clock's loads (50 fF wire, 30 fF encoder, 12 clock pins) about 0.16 mW, so the vreg and clock targets cannot be met with these wire estimates.
