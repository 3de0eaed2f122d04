# clomod datasheet

clomod is a multi-level load-modulation transmitter for the tip of an intravascular ultrasound catheter, on IHP SG13G2 sg13_lv devices at 1.2 V. It sends 1.6 Gb/s over one AWG 42 micro-coax, as 2 bits a symbol at 800 MS/s or 3 bits a symbol at 333 MS/s. The system end terminates the line in 50 ohm to a fixed 1.2 V (vterm). The probe never drives the line. It sinks current through groups of unit NMOS, sized so that the far-end steps are equal (50 mV in 2-bit mode, 70 mV in 3-bit mode), and a fixed two-tap post-cursor de-emphasis (main 1.30, tap1 0.22, tap2 0.08 of a step) opens the eye that the cable's skin effect would close. A replica of six units is servoed to an external resistor, and its rail (vreg) is the gate-high level of every unit.

Every figure below names the run that made it and says where it comes from:
- **extracted**: the schematics of the lanes, the servo and the clock buffer with the drawn unit array extracted (capacitance only, merged to one device per group);
- **schematic**: schematics only;
- **model**: the real-number model (model/transmitter_model.sv) with its parameters from block runs at the same corner (doc/model.md).

Unless another run is named, figures come from `signoff run signoff/clomod.toml` in the CI run listed in the README (RUN_CI).

## Ports

| pin | direction | function |
|---|---|---|
| data[2:0] | in | Gray-coded symbol, taken on the rising edge of ck_enc; data[2] is ignored in 2-bit mode |
| mode | in | 1 for 3 bits a symbol at 333 MS/s, 0 for 2 bits at 800 MS/s; acts from the next symbol |
| rst_n | in | asynchronous reset of the encoder, low turns every group off |
| clk | in | symbol clock, 800 MHz in 2-bit mode and 333 MHz in 3-bit mode |
| enable | in | servo enable, high to run |
| ibias | in | level reference, 10 uA sunk from the pin |
| rext | analog | external 17.5 kohm 1% resistor to vss |
| pad | analog | line output, to the micro-coax through the bond pad and the kit's ESD diodes |
| vdd, vss | supply | probe supply and ground |

Inside the IP the encoder's outputs (main, tap1 and tap2 for groups 0 to 9 and mode_q) drive 27 lanes, since group 4 has no units. The clock buffer gives the lanes ck, gates the clock of lanes 5 to 9 in 2-bit mode, and gives the encoder ck_enc from its first stage, so that ck_enc leads ck (doc/encoder.md).

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| vdd | 1.08 V | 1.20 V | 1.32 V |
| temperature | 0 C | 27 C | 85 C |
| vterm, far-end termination | | 1.20 V into 50 ohm | |
| ibias | 9.5 uA | 10 uA | 10.5 uA |
| rext | 17.3 kohm | 17.5 kohm | 17.7 kohm |

Sign-off covers tt_27C_1v20, ss_85C_1v08, ss_0C_1v08 and ff_0C_1v32, with rext at its tolerance edge against the corner. The crossings that those corners leave out are recorded in doc/crossings.md. The steps follow ibias at about 0.7% for every 1% in 2-bit mode and 0.45% in 3-bit mode (`make ibias`, doc/crossings.md), so ibias must be held to a few percent.

## The line it was judged on

The cable is a ladder of 300 sections (netlist/awg42.sp) for 1.5 m of AWG 42 micro-coax, with skin-effect pairs that follow the square root of frequency. Figures from the cable bench (schematic, passive):

| figure | value |
|---|---|
| DC resistance | CABLE_RDC ohm |
| loss at 167 MHz, the 3-bit Nyquist frequency | CABLE_167 dB |
| loss at 400 MHz, the 2-bit Nyquist frequency | CABLE_400 dB |
| loss at 3.5 GHz | CABLE_3G5 dB |
| delay | CABLE_DELAY ns |
| Q of the inductors at 3.5 GHz | CABLE_Q |

A continuous square-root-of-frequency line fitted to the same DC resistance and 15 dB at 3.5 GHz loses somewhat more at both Nyquist frequencies, so every eye below belongs to this ladder.

## Levels

Far-end DC levels of both modes from the levels bench (extracted array, servo schematic, DC with the ladder and 50 ohm to vterm). A steady symbol carries its standing tap current, so the levels sit below vterm while every step stays nominal.

LEVEL_TABLE

![far-end DC levels](plots/levels.png)

| figure | 2-bit | 3-bit | run |
|---|---|---|---|
| worst step error over the four corners | STEP_2B | STEP_3B | levels, extracted |
| worst step error over 30 mismatch seeds at tt | MISMATCH_2B | MISMATCH_3B | levels, extracted, seeds 1 to 30 |
| steps of the drawn array alone, replica held at its on-resistance | ARRAY_STEPS | | array bench, signoff/unit_array.toml, extracted |

There is no trim. The row of the specification is 15%.

## Eyes

The eye is the smallest opening between adjacent levels at the far end, at one sampling phase for all sub-eyes, with thresholds midway between the level means (clomod/eye.py). PRBS-7 runs are one whole period of 127 symbols after the servo has settled.

| eye (mV) | tt_27C_1v20 | ss_85C_1v08 | ss_0C_1v08 | ff_0C_1v32 | limit | source |
|---|---|---|---|---|---|---|
EYE_TABLE

The PRBS-7 transistor runs give no symbol error at any corner in either mode. PRBS-7's runs of equal symbols are short, so the long-pattern eyes of the model are what a receiver sees. In 3-bit mode they are short of 25 mV at every corner, and that is open (signoff/pending). The worst pattern is a local worst found by search in the model, not a proven bound (doc/model.md).

![far-end eye, 2-bit mode](plots/eye_2b_tt.png)

![far-end eye, 3-bit mode](plots/eye_3b_tt.png)

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the far end's random noise is an estimate from .noise at DC operating points of a steady symbol (benches/noise.sp, extracted array, servo closed), integrated from 10 kHz to 2 GHz.

NOISE_TABLE

With the array off only the termination and the line remain. At the deepest levels the servo and the units add their noise, which is still more than 60 times below half of the smallest eye.

## Servo

The servo holds the replica's on-resistance to rext x 2/15 through vreg (doc/servo.md). Figures from the servo_loop bench (schematic servo, extracted array, loop broken at the pass gate by double injection) and the servo_start bench (transient from enable, vreg starting at 0 V and at vdd):

SERVO_TABLE

![servo loop gain and phase](plots/servo_loop.png)

![servo start-up](plots/servo_start.png)

In the running link the rail's per-symbol averages stay within 3 mV peak to peak (a project row), and its ripple within a symbol is printed beside them:

RAIL_TABLE

## Power

Probe supply power in 2-bit mode at 800 MS/s at tt_27C_1v20, line current excluded. The whole-circuit figure comes from link_2b (extracted), and the encoder's from a second run in the same bench of the routed encoder on the kit's cells with its clock tree and extracted wire capacitance.

POWER_TABLE

The specification's row is 1.6 mW, and it is not met (signoff/pending). The lines are measured as doc/lane.md, doc/servo.md and doc/encoder.md describe.

## Encoder timing

The encoder goes through the kit's stock OpenROAD flow (flow/, `make flow`) at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its output delays come from the lane bench's setup, hold and ck_enc lead at the worst corner (doc/encoder.md). Figures from the encoder_flow bench (routed layout, OpenRCX extraction):

ENCODER_TABLE

At the slow corner the enables settle 0.963 ns after ck rises, after ck falls at 0.625 ns, where the lanes' dummy pulse stage reads them. The lanes capture the right data, but a dummy then pulses once too often in some symbols. The link benches drive the lanes from the encoder's RTL with a fixed 300 ps output delay, so they do not show this. It is open (signoff/pending).

## Area

| block | area |
|---|---|
| unit array, drawn (layout/unit_array.tcl) | 275.7 um by 132.4 um, 36,503 um² |
| vreg decoupling, cap_cmim (schematic) | 112,500 um² of capacitor, 168 pF |
| encoder, routed | 1435 um² of cells in a 99.3 um square die |

Only the array is drawn. DRC is clean and LVS matches (signoff/unit_array.toml).

![unit array layout](plots/unit_array_layout.png)

## Open items

OPEN_ITEMS
