# clomod datasheet

clomod is a multi-level load-modulation transmitter for the tip of an intravascular ultrasound catheter, on IHP SG13G2 sg13_lv devices at 1.2 V. It sends 1.6 Gb/s over one AWG 42 micro-coax, as 2 bits a symbol at 800 MS/s or 3 bits a symbol at 333 MS/s. The system end terminates the line in 50 ohm to a fixed 1.2 V (vterm). The probe never drives the line. It sinks current through groups of unit NMOS, sized so that the far-end steps are equal (50 mV in 2-bit mode, 70 mV in 3-bit mode), and a fixed two-tap post-cursor de-emphasis opens the eye that the cable's skin effect would close. A replica of three units is servoed to an external resistor, and its rail (vreg) is the gate-high level of every unit.

Every figure below names the run that made it and says where it comes from:
- **extracted**: the schematics of the lanes, the servo and the clock buffer with the drawn unit array extracted (capacitance only, merged to one device per group);
- **schematic**: schematics only;
- **model**: the real-number model (model/transmitter_model.sv) with its parameters from block runs at the same corner (doc/model.md).

Unless another run is named, figures come from `signoff run signoff/clomod.toml` in the .ci/run of 2026-12-21 on a clean clone of commit 0c1c4e1, called the CI run below.

## Ports

| pin | direction | function |
|---|---|---|
| data[2:0] | in | Gray-coded symbol, taken on the rising edge of ck_enc; data[2] is ignored in 2-bit mode |
| mode | in | 1 for 3 bits a symbol at 333 MS/s, 0 for 2 bits at 800 MS/s; acts from the next symbol |
| rst_n | in | asynchronous reset of the encoder, low turns every group off |
| clk | in | symbol clock, 800 MHz in 2-bit mode and 333 MHz in 3-bit mode |
| enable | in | servo enable, high to run; raise it only once vdd is within its operating range |
| ibias | in | level reference, 10 uA sunk from the pin |
| rext | analog | external 17.5 kohm 1% resistor to vss, with at most 300 fF on the pin |
| pad | analog | line output, to the micro-coax through the bond pad and the kit's ESD diodes |
| vdd, vss | supply | probe supply and ground |

Inside the IP the encoder's main thermometer drives nine main lanes, since group 4 has no units. Each main lane retimes its enable in two flops, and the tap pair beside it takes the main lane's state into its own two flops on the same clock edge, so the de-emphasis taps come from the lanes' own delay line (doc/lane.md). The encoder's mask gates the taps of groups 5 to 9 in 2-bit symbols. The clock buffer gives the lanes ck, gates the clock of lanes 5 to 9 in 2-bit mode, takes the mask into two flops of its own, and gives the encoder ck_enc from its first stage, so that ck_enc leads ck (doc/encoder.md). From data to pad the latency is three symbols: the encoder's register and the main lane's two flops.

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| vdd | 1.08 V | 1.20 V | 1.32 V |
| temperature | 0 C | 27 C | 85 C |
| vterm, far-end termination | | 1.20 V into 50 ohm | |
| ibias, sunk from the pin | | 10 uA | |
| rext | 17.33 kohm | 17.5 kohm | 17.68 kohm |
| capacitance on rext (bond pad, ESD and the resistor's wiring) | | | 300 fF |

The servo's phase margin is judged with 300 fF on rext, counting the bond pad, the ESD and the resistor's wiring. More capacitance lowers the margin, which falls below 45 degrees with 1 pF at 0 C and 1.32 V.

Sign-off covers tt_27C_1v20, ss_85C_1v08, ss_0C_1v08 and ff_0C_1v32, with rext at its tolerance edge against the corner. The crossings that those corners leave out are recorded in doc/crossings.md. The steps follow ibias at about 0.7% for every 1% in 2-bit mode and 0.45% in 3-bit mode (`make ibias`, doc/crossings.md), so ibias must be held to a few percent.

## The line it was judged on

The cable is a ladder of 300 sections (netlist/awg42.sp) for 1.5 m of AWG 42 micro-coax, with skin-effect pairs that follow the square root of frequency. Figures from the cable bench (schematic, passive):

| figure | value |
|---|---|
| DC resistance | 11.25 ohm |
| loss at 167 MHz, the 3-bit Nyquist frequency | 3.28 dB |
| loss at 400 MHz, the 2-bit Nyquist frequency | 4.67 dB |
| loss at 3.5 GHz | 14.99 dB |
| delay | 8.39 ns |
| Q of the inductors at 3.5 GHz | 56 |

A continuous square-root-of-frequency line fitted to the same DC resistance and 15 dB at 3.5 GHz loses somewhat more at both Nyquist frequencies, so every eye below belongs to this ladder.

## Levels

The taps of groups 0 to 3 follow the weights main 1.30, tap1 0.22 and tap2 0.08 of a step. Groups 5 to 9 serve 3-bit mode alone and carry lighter taps, since a tap sinks what a unit sinks at the present level (doc/notes/model-long-pattern-3b.md).

Far-end DC levels of both modes from the levels bench (extracted array, servo schematic, DC with the ladder and 50 ohm to vterm). A steady symbol carries its standing tap current, so the levels sit below vterm while every step stays nominal.

| level | 2-bit data | 3-bit data | 2-bit tt (V) | 2-bit ss_85C (V) | 2-bit ss_0C (V) | 2-bit ff (V) | 3-bit tt (V) | 3-bit ss_85C (V) | 3-bit ss_0C (V) | 3-bit ff (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 00 | 000 | 1.1528 | 1.1538 | 1.1541 | 1.1521 | 1.0696 | 1.0720 | 1.0728 | 1.0677 |
| 1 | 01 | 001 | 1.1041 | 1.1059 | 1.1065 | 1.1027 | 0.9974 | 1.0009 | 1.0020 | 0.9947 |
| 2 | 11 | 011 | 1.0539 | 1.0565 | 1.0574 | 1.0518 | 0.9257 | 0.9301 | 0.9315 | 0.9223 |
| 3 | 10 | 010 | 1.0025 | 1.0059 | 1.0070 | 0.9998 | 0.8550 | 0.8601 | 0.8617 | 0.8510 |
| 4 |  | 110 |  |  |  |  | 0.7835 | 0.7893 | 0.7908 | 0.7791 |
| 5 |  | 111 |  |  |  |  | 0.7124 | 0.7187 | 0.7198 | 0.7076 |
| 6 |  | 101 |  |  |  |  | 0.6410 | 0.6478 | 0.6480 | 0.6360 |
| 7 |  | 100 |  |  |  |  | 0.5700 | 0.5776 | 0.5757 | 0.5649 |

![far-end DC levels](plots/levels.png)

| figure | 2-bit | 3-bit | run |
|---|---|---|---|
| worst step error over the four corners | 2.86 to 4.84% | 1.59 to 4.36% | levels, extracted |
| worst step error over 30 mismatch seeds at tt | 11.18% | 10.68% | levels, extracted, seeds 1 to 30 |
| steps of the drawn array alone, replica held at its on-resistance | 3.04 to 3.79% (worst of both modes) | | array bench, signoff/unit_array.toml, extracted |

There is no trim. The row of the specification is 15%.

## Eyes

The eye is the smallest opening between adjacent levels at the far end, at one sampling phase for all sub-eyes, with thresholds midway between the level means (clomod/eye.py). PRBS-7 runs are one whole period of 127 symbols after the servo has settled.

| eye (mV) | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 | limit | source |
|---|---|---|---|---|---|---|
| PRBS-7, 2-bit, 800 MS/s | 32.69 | 32.48 | 32.14 | 32.24 | 15 | transistors, extracted |
| PRBS-7, 2-bit | 33.29 | 32.45 | 32.18 | 33.56 | | model |
| PRBS-15, 2-bit | 26.59 | 26.23 | 25.11 | 26.20 | 15 | model |
| worst pattern, 2-bit | 16.52 | 16.79 | 16.26 | 16.83 | 15 | model |
| PRBS-7, 3-bit, 333 MS/s | 42.67 | 42.44 | 43.39 | 40.19 | 25 | transistors, extracted |
| PRBS-7, 3-bit | 43.50 | 43.37 | 42.92 | 43.89 | | model |
| PRBS-15, 3-bit | 33.70 | 33.57 | 33.61 | 32.90 | 25 | model |
| worst pattern, 3-bit | 20.21 | 19.89 | 20.04 | 20.48 | 25, not met | model |
| PRBS-15, 3-bit, 533 MS/s | 24.22 | 25.50 | 24.76 | 23.44 | 15 (stretch) | model |
| worst pattern, 3-bit, 533 MS/s | 6.08 | 6.00 | 5.54 | 6.21 | | model |

The transistor rows come from link_2b and link_3b, and the model rows from the model bench, both in the .ci/run of 2026-12-22 on commit bf49dd2. Inside each link bench the model runs again from its own block runs, and its PRBS-7 eye lies within 0.09 to 4.09% of the transistors' (2-bit) and 1.07 to 9.23% (3-bit), against the 15% of the specification's row. The stretch figure printed by link_3b (model_eye_533_mv) is 23.7 to 24.7 mV over the corners.

The PRBS-7 transistor runs give no symbol error at any corner in either mode. PRBS-7's runs of equal symbols are short, so the long-pattern eyes of the model are what a receiver sees. The PRBS-15 eyes hold in both modes, and so does the 2-bit worst pattern. The 3-bit worst pattern is short of 25 mV at every corner, and that is open (signoff/pending). The worst pattern is a local worst found by search in the model, not a proven bound (doc/model.md).

![far-end eye, 2-bit mode](plots/eye_2b_tt.png)

![far-end eye, 3-bit mode](plots/eye_3b_tt.png)

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the far end's random noise is an estimate from .noise at DC operating points of a steady symbol (benches/noise.sp, extracted array, servo closed), integrated from 10 kHz to 2 GHz.

| corner | array off (uV rms) | deepest 2-bit level (uV rms) | deepest 3-bit level (uV rms) |
|---|---|---|---|
| tt_27C_1v20 | 28.5 | 144 | 268 |
| ss_85C_1v08 | 31.1 | 139 | 258 |
| ss_0C_1v08 | 27.2 | 135 | 263 |
| ff_0C_1v32 | 27.2 | 148 | 274 |

Noise bench (benches/noise.sp), run outside CI on the design of the CI run with `signoff sim signoff/clomod.toml noise --corner tt_27C_1v20,ss_85C_1v08,ss_0C_1v08,ff_0C_1v32 --samples 0`, extracted array. signoff runs no bench without a row, so CI does not run it.

With the array off only the termination and the line remain. At the deepest levels the servo and the units add their noise. The worst figure, 0.27 mV rms, is about 60 times below half of the smallest PRBS-7 eye, so random noise alone gives no measurable error rate at these eyes.

## Servo

The servo holds the replica's on-resistance to rext x 4/15 through vreg (doc/servo.md). Raise enable only once vdd is within its operating range, and vreg settles within 1 us of that edge. If enable is tied to vdd through a fast power-up, the rail takes longer than 1 us to settle. Figures from the servo_loop bench (schematic servo, extracted array, loop broken at the pass gate by double injection) and the servo_start bench (transient from enable, vreg starting at 0 V and at vdd):

| figure | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 | row |
|---|---|---|---|---|---|
| phase margin, idle / full load (deg) | 66.7 / 57.7 | 64.0 / 73.2 | 68.8 / 62.0 | 66.5 / 53.1 | at least 45 |
| unity-gain frequency, idle / full load (MHz) | 2.6 / 17.6 | 1.6 / 9.3 | 2.7 / 15.4 | 3.2 / 22.1 | |
| peak output impedance of vreg, idle / full load (ohm) | 380 / 56 | 556 / 83 | 315 / 54 | 346 / 57 | |
| OTA input margin (mV) | 284 | 256 | 244 | 315 | |
| settling to 1% from 0 V / from vdd (us) | 0.51 / 0.45 | 0.77 / 0.48 | 0.66 / 0.41 | 0.38 / 0.43 | at most 1 |
| supply current with enable low (uA) | 11.1 | 11.1 | 11.1 | 11.2 | |
| vreg (V, levels) | 0.756 | 0.823 | 0.825 | 0.692 | |

![servo loop gain and phase](plots/servo_loop.png)

![servo start-up](plots/servo_start.png)

In the running link the rail's per-symbol averages stay within 3 mV peak to peak (a project row), and its ripple within a symbol is printed beside them (link_2b and link_3b, extracted, in the .ci/run of 2026-12-22 on commit bf49dd2):

| figure (mV) | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 |
|---|---|---|---|---|
| per-symbol averages, peak to peak, 2-bit (row: at most 3) | 1.60 | 1.82 | 1.61 | 1.33 |
| per-symbol averages, peak to peak, 3-bit (row: at most 3) | 2.20 | 2.07 | 2.51 | 2.40 |
| ripple within a symbol, 2-bit | 1.53 | 1.29 | 1.26 | 1.69 |
| ripple within a symbol, 3-bit | 5.94 | 5.29 | 5.37 | 6.59 |

## Power

Probe supply power in 2-bit mode at 800 MS/s at tt_27C_1v20, line current excluded. The whole-circuit figure comes from link_2b (extracted), with ck_enc carrying the encoder's clock port and a 27 fF estimate of its wire, and the encoder's from a second run in the same bench of the routed encoder on the kit's cells with its clock tree of one buffer and extracted wire capacitance. The link_2b figures are from the .ci/run of 2026-12-22 on commit bf49dd2.

| line | mW | measured by |
|---|---|---|
| replica bridge (mirror, Ra and Rb arms) | 0.226 | servo_loop, bridge_mw |
| OTA, its bias and ibias | 0.058 | servo_loop, ota_mw |
| bleeder | 0.025 | servo_loop, bleeder_mw |
| lanes on vdd (4 main lanes and 4 tap pairs of groups 0 to 3) | 0.420 | lane bench outside CI, lane_vdd_mid_ua and lane_vdd_taps_ua (doc/lane.md) |
| vreg charge of units, gate lines, final stages and dummies | 0.356 | rail bench outside CI, 370.3 fC a symbol (doc/lane.md) |
| clock buffer with its loads | 0.287 | lane bench outside CI, clock_vdd_ua |
| core in all (whole circuit) | 1.343 | link_2b, core_power_mw |
| encoder, routed, with its clock tree and wires | 0.228 | link_2b, encoder_power_mw |
| supply power | 1.572 | link_2b, supply_power_mw |

The lines of the core come from the block benches, run on the same netlists, and add up to a little more than its whole-circuit figure, since the lane bench's loads are its own. At the other corners link_2b gives 1.31 mW (ss_85C_1v08), 1.31 mW (ss_0C_1v08) and 1.86 mW (ff_0C_1v32). The specification's row is 1.6 mW at typical, and it is met. With enable low the servo draws 11.1 uA. doc/power.md has the lines before and after the delay line.

## Encoder timing

The encoder goes through the kit's stock OpenROAD flow (flow/, `make flow`) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its output delays come from the lane bench's setup, hold and ck_enc lead at the worst corner (doc/encoder.md). Figures from the encoder_flow bench (routed layout, OpenRCX extraction) in the .ci/run of 2026-12-22 on commit bf49dd2:

| figure | slow Liberty | fast Liberty | row |
|---|---|---|---|
| period | 1.25 ns | 1.25 ns | at most 1.25 ns |
| derate | 5% | 5% | at least 5% |
| worst setup slack | 0.240 ns | 0.583 ns | at least 0 |
| worst hold slack | 0.083 ns | 0.032 ns | at least 0 |
| latest enable after ck | 0.769 ns | 0.317 ns | |
| latest output after clk, earliest output after clk | 0.989 ns | 0.191 ns (mode_q) | |
| route violations | 0 | | 0 |
| cells without fillers, cell area | 30, 519 um² | | |

The encoder's own bench (encoder_sim, RTL in Icarus) compared 320,749 output words (main, mask and mode_q) with a reference decode written apart from the RTL, over random and PRBS data in both modes, with 30,951 words in the two symbols after a mode change and 97 resets in traffic, with no failure and no unknown output after reset. The taps are the lanes' now, and the tap bench (taps) checks every gate line of the top netlist against the reference tap decode: no mismatch in 80 words with 19 mode switches at tt_27C_1v20 and ff_0C_1v32. Through the model at tt (encoder_far), 800 symbols were decoded back at the far end without error.

The lanes read the enables only at their capturing edge, so an enable may settle after ck falls. The link benches drive the lanes from the encoder's RTL with the enables and mode_q each at the routed encoder's own figure for the corner: its latest output at the slow Liberty at ss_85C_1v08, ss_0C_1v08 and tt_27C_1v20, its earliest at the fast Liberty at ff_0C_1v32.

## Area

| block | area |
|---|---|
| unit array, drawn (layout/unit_array.tcl) | 252.3 um by 132.4 um, 33,405 um² |
| vreg decoupling, cap_cmim (schematic) | 112,500 um² of capacitor, 168 pF |
| encoder, routed | 519 um² of cells in a 94.5 um square die |

Only the array is drawn. DRC is clean and LVS matches (signoff/unit_array.toml).

![unit array layout](plots/unit_array_layout.png)

## Open items

signoff/pending lists every item that is not met, with its reason. In short:
- The model's worst-pattern eye in 3-bit mode is 19.9 to 20.5 mV against 25 mV, after three recorded attempts. The taps' strength falls with the level, because every unit on the pad sees the same drain voltage.
- The link runs' CPU time depends on the machine: 573 to 729 s in the .ci/run of 2026-12-22 on commit bf49dd2, but up to 1444 s, over the 1200 s of the plan, in an earlier .ci/run of the same commit.
- The lane bench reads its hold time early at the slow corners, so the lane_hold_slow row is passed on an optimistic figure (doc/notes/lane-hold-reading.md).
- The first 2-bit symbol after a switch from 3-bit mode lies 12 to 37 mV under its level at the far end, because the standing current of the 3-bit taps of groups 5 to 9 leaves with no tap to cancel its tail (doc/notes/link-mode-switch.md). The symbols after it are right.
- Design targets below the specification's rows: the OTA's offset, the servo's crossover, the rail's output impedance at idle, the mismatch budget lines, the lanes' power lines, and the drawn array's wiring loads.
