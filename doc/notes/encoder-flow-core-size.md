# Encoder flow: a core too narrow for the platform's power grid

With the taps moved into the lanes, the first `make flow` stopped in the floorplan's power grid step: PDN-0185, insufficient width (38.40 um) to add straps on TopMetal1 with a total strap width of 40 um and an offset of 13.6 um.

The floorplan was sized by CORE_UTILIZATION 30, and six registers with their decode take 459 um2 after synthesis, a third of what thirteen took. The core came out about 36 um wide. The platform's pdn.tcl places TopMetal1 and TopMetal2 straps 13.6 um into the core and needs 40 um beyond that, whatever the cells need. Trial floorplans at 20, 15 and 14% failed the same way, and 13% passed with a core of 59.0 by 56.7 um.

The core is now set by size in flow/config.mk (DIE_AREA 0 0 94.5 94.5, CORE_AREA 17.5 17.5 77.0 77.0), which snaps to 59.0 by 56.7 um, and the cells fill 16% of it. A utilization figure near the threshold would fail again after a small change to the RTL.
