# unit_array layout: LVS refuses the schematic's wire estimates

The first `signoff run signoff/unit_array.toml --only drc,lvs` on the drawn array failed LVS before any comparison: "the schematic holds ideal elements, which can't be drawn: CM0, CDM0, CM1, CDM1, CM2 and 51 more".

The netlisted schematic (build/xschem/unit_array.spice) still carries its wire estimates, one capacitor per gate line, CPAD on the pad and CREP on the replica drain. A drawn block replaces them with its extraction, but they stay in the schematic.

The estimates were removed from xschem/unit_array.sch, since the extraction now gives the drawn wires, and LVS compares the layout with build/xschem/unit_array.spice itself. It matched 62 devices and 59 ports.
