# Link: a whole-circuit run costs twice the plan's CPU

The first link runs took 1787 s (link_2b, 231 ns) and 1908 s (link_3b, 486 ns) of CPU at tt_27C_1v20, against the 15 minutes of the plan.
At reltol = 1e-4 a 16 ns stretch of link_2b cost 14 s/ns. Most of the load time is the 740 PSP instances of the lanes and clock, evaluated at about 140 time points a nanosecond. The 300-section ladder adds about 30%, and 150 sections would add almost nothing but would lose about 25% of the skin loss at the Nyquist frequencies.
The link decks now run at reltol = 1e-3 (about 6 to 7 s/ns in 2-bit mode, 4 s/ns in 3-bit mode) and start from an operating point that carries the lanes' average load, so the servo settles in about 20 to 30 ns rather than hundreds.
Scoring 127 symbols after a start-up allowance of 100 ns (2-bit) and 180 ns (3-bit) makes records of 291 ns and 626 ns, and the scored runs took 1951 to 2883 s (link_2b) and 2295 to 2892 s (link_3b) over the four corners in the .ci/run of 2026-12-20. Splitting it into segments that run side by side, each led in by enough earlier symbols to fill the cable's memory (about 40 ns), is the next step.

With the drawn array, a 50 ns slice of link_2b at tt_27C_1v20 (the link deck with stop at 50 ns, the lanes' average load in the operating point, run by hand with the kit's .spiceinit, both at once beside a CI run) took 410 s of CPU with the array's schematic and 304 s with its merged extraction. Both netlists hold 904 transistors; the extraction adds 462 wiring capacitors, which slow the array's nodes and let the solver take longer steps. A flat extraction would have added about 950 unit transistors. The whole scored runs at tt took 1740 s (link_2b, 100 ns pre-roll) and 2372 s (link_3b, 180 ns pre-roll), so both pre-rolls are now 120 ns, which the servo's 45 to 80 ns of settling leaves room for.
