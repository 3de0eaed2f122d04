# unit_array layout: pad and gate line capacitance

The first floorplan that passed DRC and LVS loaded the pad with 1362 fF of wiring and the longest gate line (main9) with 152 fF, against estimates of 40 fF and 13.8 fF in the schematic. Each figure here is the sum per net of Magic's extraction written by `make layout` (build/layout/unit_array_magic.spice), extracted layout.

On the pad the vss and pad row lines ran side by side in Metal2 0.25 um apart over the whole row, and the source strap in TopMetal2 lay over the drain strap in TopMetal1. On the gate lines most of the load was the Metal3 lanes of a column, which run side by side up to the channel, and the channel lines 0.25 um apart. A group's line also ran beside its own dummy's, which switches in antiphase, so that coupling counts twice in the charge drawn from vreg.

We changed the layout in steps:

| change | pad (fF) | largest gate line (fF) |
|---|---|---|
| first floorplan, 16 unit rows | 1362 | 152 (main9) |
| pad line 0.5 um from the vss line, straps apart, channel pitch 0.8 um | 936 | 129 (main9) |
| vss row lines in Metal1 | 720 | 122 (main9) |
| lanes and channel lines kept off their own dummies, channel in Metal4 and Metal5 by turns | 729 | 114 (main9) |
| 14 unit rows instead of 16 | 711 | 120 (dmain9) |
| row straps to the drain and source straps | 877 | 126 (dmain9) |
| gate lanes 0.8 um apart instead of 0.55 um (tiles 3.9 um wide) | 940 | 106 (dmain9) |

With 10 to 24 unit rows the sum over the gate lines ran from 1001 to 1232 fF; 14 rows gave 1026 fF with a moderate outline and row currents within the row lines' EM limits. The row straps cost about 170 fF on the pad, which we accepted, because without them a row's vss line (34 ohm across the array) would lift the sources in the middle of a row by about 6.6 mV at full current (hand estimate), against the replica's Kelvin source.

The wider lanes cut the group gate lines' sum from 1060 to 886 fF (the dummies' from 1199 to 984 fF) for 63 fF more on the pad and 13% more area, which we took because the lanes' charge from vreg is the scarcer budget.

The pad and the gate lines remain several times the schematic's estimates, which bears on the lanes' charge from vreg and on the line's load at the pad.
