# Predriver: dummy driver smaller than the g driver

The dummy pulse first drove gd through a final inverter half the size of the g driver (12 um against 24 um PMOS), since the dummy's edges need not be fast. In benches/lane.sp at tt_27C_1v20 the symbols in which g rose drew 87.8 fC from vreg and those with a dummy pulse drew 60.2 fC, a 30% spread. The drain junction and overlap charge of the final stage is a large part of the total (about 15 fC of 74 fC), so the two drivers must match, not only the two loads.

The gd driver is now an exact copy of the g driver (M23 and M24 against M16 and M17). The pulse stage was widened to drive it (2 um PMOS, 1 um NMOS).

The per-symbol figures still differ, because the g driver's gate-to-vreg coupling is drawn when g rises and returned when it falls, in a later symbol. The average of a rise and a fall symbol now matches a dummy symbol within 1%, and the running charge stays within one coupling charge (about 14 fC) of its mean.

The lanes are now in three size classes. In the tap and mid classes the gd driver is half size again, and a MOS capacitor on gd (M26) makes up the charge that it no longer takes, so the balance holds within 1.5 fC a lane at every corner (benches/lane.sp) while the dummy pulse costs less on vdd.
