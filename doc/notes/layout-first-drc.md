# unit_array layout: first DRC run

The first GDS from layout/unit_array.tcl failed the kit's KLayout deck (`signoff run signoff/unit_array.toml --only drc,lvs`) on four rules:

| rule | count | cause | fix |
|---|---|---|---|
| Act.d (Activ area 0.122 um²) | 1090 | the substrate tie in each tile was 0.3 um square | tie diffusion 0.5 um square |
| pSD.k (pSD area 0.25 um²) | 1090 | the same ties | as above |
| M1.a (Metal1 width 0.16 um) | 636 | the Metal1 tying a filler unit's gate to its source met the gate contact in a 0.055 um neck | the tie runs to the top of the gate contact |
| M4.d (Metal4 area 0.144 um²) | 6 | the channel line of a group in one column only was 0.3 um long | every channel line is at least 1 um long |

The next run had no violation.
