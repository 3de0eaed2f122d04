# Tap pair: shared dummy pulse too slow at the slow corner

The tap pair's dummy pulse stage pulls its pulse node up through three PMOS in series (the clock device, then one device of each tap's branch). With all three at 0.9 um, gd fell 551 to 682 ps after ck fell at ss_85C_1v08, against a ck-low half of 625 ps, so gd was not fully discharged before the next rising edge recharged it. The symbols in which only the dummy pulsed drew 30.3 fC against 34 to 35 fC for the others, and the running charge swung 25 fC (scratch lane run, schematic, 12 units on each gate).

The branch devices are now 1.2 um and the clock device 1.6 um. gd falls 455 to 567 ps after ck falls at ss_85C_1v08, and the pair's charge swing in benches/lane.sp is within the figures of doc/lane.md. M61, the make-up capacitor on gd, went from 2.4 to 2.2 um at the same time, because the dummy's symbols then drew about 0.5 fC more than the others at tt_27C_1v20 and ff_0C_1v32.
