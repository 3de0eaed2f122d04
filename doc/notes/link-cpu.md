# Link: a whole-circuit run costs twice the plan's CPU

The first link runs took 1787 s (link_2b, 231 ns) and 1908 s (link_3b, 486 ns) of CPU at tt_27C_1v20, against the 15 minutes of the plan.
At reltol = 1e-4 a 16 ns stretch of link_2b cost 14 s/ns. Most of the load time is the 740 PSP instances of the lanes and clock, evaluated at about 140 time points a nanosecond. The 300-section ladder adds about 30%, and 150 sections would add almost nothing but would lose about 25% of the skin loss at the Nyquist frequencies.
The link decks now run at reltol = 1e-3 (about 6 to 7 s/ns in 2-bit mode, 4 s/ns in 3-bit mode) and start from an operating point that carries the lanes' average load, so the servo settles in about 20 to 30 ns rather than hundreds.
Scoring 127 symbols after a start-up allowance of 100 ns (2-bit) and 180 ns (3-bit) makes records of 291 ns and 626 ns, and the scored runs took 1951 to 2883 s (link_2b) and 2295 to 2892 s (link_3b) over the four corners in the .ci/run of 2026-12-20. Splitting it into segments that run side by side, each led in by enough earlier symbols to fill the cable's memory (about 40 ns), is the next step.

With the drawn array, a 50 ns slice of link_2b at tt_27C_1v20 (the link deck with stop at 50 ns, the lanes' average load in the operating point, run by hand with the kit's .spiceinit, both at once beside a CI run) took 410 s of CPU with the array's schematic and 304 s with its merged extraction. Both netlists hold 904 transistors; the extraction adds 462 wiring capacitors, which slow the array's nodes and let the solver take longer steps. A flat extraction would have added about 950 unit transistors. The whole scored runs at tt took 1740 s (link_2b, 100 ns pre-roll) and 2372 s (link_3b, 180 ns pre-roll), so both pre-rolls are now 120 ns, which the servo's 45 to 80 ns of settling leaves room for.

## Where the time goes, and the tolerances now used
ngspice's own statistics (`rusage all`, now printed by every link run: timepoints_accepted, timepoints_rejected, newton_iterations, load_s, factor_s, solve_s) show where a run's CPU goes. An 80 ns stretch of link_3b at ss_85C_1v08 on the circuit of commit 201f758 (the link deck with stop at 80 ns, run by hand with the kit's .spiceinit beside other runs) took 19,107 Newton iterations at 5116 accepted and 668 rejected time points, and 80% of its time was device evaluation (load), 11% the matrix factor and 4% the solves. About 3.3 iterations a point, at one point every 15 ps, so the 20 ps largest step set most of the steps, and trtol = 20 changed nothing. The rejected points were charge errors: chgtol = 1e-13 cut them from 668 to 94.

| stretch of 80 ns, link_3b, ss_85C_1v08 | iterations | accepted | rejected |
|---|---|---|---|
| reltol 1e-3, largest step 20 ps (as before) | 19,107 | 5116 | 668 |
| reltol 2e-3, chgtol 1e-13, 20 ps | 15,018 | 4452 | 30 |
| reltol 2e-3, chgtol 1e-13, 30 ps | 11,742 | 3253 | 70 |
| reltol 2e-3, chgtol 1e-13, 50 ps | 10,017 | 2491 | 190 |
| the default sparse solver named (.option sparse) | 19,107 | 5116 | 668 |

The figures of whole runs decide, because a larger step moves each edge by up to 20 ps. Whole runs at ss_85C_1v08 of the same circuit, run one at a time with signoff sim on a scratch copy of the bench:

| run | cpu_s | eye_mv | levels (V) | vreg_symbol_ptp_mv |
|---|---|---|---|---|
| link_2b, reltol 1e-3, 20 ps | 1120 | 34.05 | 1.1472 1.1017 1.0555 1.0112 | 1.83 |
| link_2b, reltol 2e-3, chgtol 1e-13, 20 ps | 883 | 34.15 | 1.1462 1.1016 1.0557 1.0116 | 1.84 |
| link_2b, the same at 30 ps | 740 | 33.40 | 1.1472 1.1021 1.0560 1.0112 | 1.84 |
| link_2b, the same at 50 ps | 680 | 31.13 | 1.1472 1.1030 1.0567 1.0108 | 1.85 |
| link_3b, reltol 1e-3, 20 ps | 1402 | 45.20 | 1.0743 to 0.5975 | 2.12 |
| link_3b, reltol 2e-3, chgtol 1e-13, 50 ps | 815 | 45.41 | 1.0747 to 0.5962 | 2.14 |

The link decks now run at reltol 2e-3 and chgtol 1e-13, with a largest step of 20 ps in 2-bit mode and 50 ps in 3-bit mode, where a symbol is 3 ns long. Against the earlier settings the eye moves by 0.2 mV or less, a level by 1.5 mV or less and the rail's per-symbol figure by 0.02 mV. In 2-bit mode 30 ps already costs 0.65 mV of eye, because the edges move by pattern. link_3b's pre-roll is 80 ns, since the servo settles there in 53 ns.
