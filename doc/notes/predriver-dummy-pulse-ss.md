# Predriver: dummy pulse too weak at the slow corner

The first size classes kept the dummy pulse stage small (M18 to M20 at 1.0 um in the mid class and 1.2 um in the large class). In benches/lane.sp at ss_85C_1v08 (schematic) the large lane drew 43.3 fC in a symbol without g edges against 98.0 fC in a symbol where g rose, and the mid lane 50.0 against 53.6 fC. The pull-up of the pulse node goes through two PMOS in series and must lift the gate of the gd driver within the half symbol in which ck is low, so gd was not fully discharged and took back less charge at the next ck edge.

The stack is now 1.6 um in the mid class and 2.4 um in the large class, with M22 at 0.6 and 0.8 um. At ss_85C_1v08 the symbols without g edges now draw 56.1 fC (mid) and 101.5 fC (large), within 2% of the mean. The large class only needs this at 333 MS/s, but the lane bench clocks it at 800 MS/s, so it is sized for that.
