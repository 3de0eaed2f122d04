# clomod

clomod is a multi-level load-modulation transmitter IP in IHP SG13G2 (sg13_lv devices, 1.2 V) for the
receive ASIC at the tip of an intravascular ultrasound catheter. It sends 1.6 Gb/s over one AWG 42
micro-coax, as 2 bits a symbol at 800 MS/s, or 3 bits a symbol at 333 MS/s. The system end terminates
the line in 50 ohm to 1.2 V. The probe never drives the line: it sinks current through groups of unit
NMOS, sized so that the far-end steps are equal (50 mV in 2-bit mode, 70 mV in 3-bit mode) although
their conductances are not. A replica of three units is servoed to an external 1% resistor, and its
rail (vreg) is the gate-high level of every unit, so the levels follow the replica over process,
supply and temperature. A fixed two-tap post-cursor de-emphasis, built from scaled copies of the
groups, opens the eye that the cable's skin effect would close. Its delay line is the lanes' own
retiming flops: each tap pair captures the state of its main lane's flop at the same clock edge,
and every lane's charge dummy decides from captured states only. The only logic, an encoder in
SystemVerilog, is taken through the kit's stock OpenROAD flow. A real-number SystemVerilog model of
the transmitter and line, with its parameters from block runs at each corner, gives the PRBS-15 and
worst-pattern eyes that whole-circuit runs cannot reach.

```
 data[2:0] mode rst_n                                                    far end
      |                                                                  vterm 1.2 V
 +----v----+ main[9:0] +--------------+ g, gd x9  +---------------+ pad   |
 | encoder |---------->| main lanes x9|---------->| unit_array    |--+--[ AWG 42 ladder ]--[50 ohm]
 |  (SV)   |           |  two flops   |           | main, tap1,   |  |  kit ESD diodes, bond pad
 +----^----+           +------+-------+           | tap2 groups,  |
      |    mask, mode_q       | q (main state)    | dummies,      |
      |        |       +------v-------+ g1,g2,gd  | replica       |
      |        |       | tap pairs x9 |---------->|               |
      |        |       +--^----^------+           +--^--------+---+
      |  ck_enc|          |    | mask_hi          | vreg   | rep, rep_source (Kelvin)
      +--------+-[clock_buffer]<-- clk    +-------+--------v--+
                         ck, ck_hi, clr_hi|       |            |
 enable --------------+  +----------+  gate  +----+------------+--+
                      +->|servo_pass|<-------| servo_ota          |<-- ibias (10 uA, sunk)
                         | cap_cmim |<-clamp-| rppd bridge        |<-- rext (17.5 kohm, 1%)
                         +----------+        +--------------------+
```

## Results

All figures come from `signoff run` of signoff/clomod.toml and signoff/unit_array.toml in `.ci/run` on a
clean clone of commit bf49dd2 on 2026-12-22, with an empty HOME, which took 25 minutes on 8 cores (46 minutes in an earlier .ci/run of the same commit, where the link runs took up to 1444 s of CPU, link_2b at tt_27C_1v20 with the same 92,579 Newton iterations). The whole-circuit runs simulate the
schematics of the lanes, the servo and the clock buffer with the extracted layout of the unit array
(capacitance only, merged to one device per group). Figures marked model come from the real-number
model with its parameters from block runs at the same corner. Rows that are not met are listed, with
their reasons, in signoff/pending. The datasheet (doc/datasheet.md) gives the full tables.

| figure | limit | result | corners | bench |
|---|---|---|---|---|
| symbol errors, PRBS-7, 2-bit, 800 MS/s, 127 symbols | 0 | 0 | all four | link_2b |
| symbol errors, PRBS-7, 3-bit, 333 MS/s, 127 symbols | 0 | 0 | all four | link_3b |
| smallest adjacent-level eye, 2-bit | at least 15 mV | 32.1 to 32.7 mV | all four | link_2b |
| smallest adjacent-level eye, 3-bit | at least 25 mV | 40.2 to 43.4 mV | all four | link_3b |
| model against transistors, smallest PRBS-7 eye, 2-bit / 3-bit | at most 15% | 0.09 to 4.1% / 1.1 to 9.2% | all four | link_2b, link_3b |
| PRBS-15 eye, 2-bit / 3-bit (model, project rows) | at least 15 / 25 mV | 25.1 to 26.6 mV / 32.9 to 33.7 mV | all four | model |
| worst-pattern eye, 2-bit / 3-bit (model, project rows) | at least 15 / 25 mV | 16.3 to 16.8 mV / 19.9 to 20.5 mV, 3-bit not met | all four | model |
| 3-bit eye at 533 MS/s, PRBS-15 (model, stretch) | at least 15 mV | 23.7 to 24.7 mV | all four | link_3b |
| worst level step error, 2-bit / 3-bit | at most 15% | 2.9 to 4.8% / 1.6 to 4.4% | all four | levels |
| worst step error over 30 mismatch seeds, 2-bit / 3-bit | at most 15% | 11.2% / 10.7% | tt_27C_1v20 | levels |
| steps of the drawn array alone, replica held at its on-resistance | at most 15% | 3.0 to 3.8% | all four | array (unit_array.toml) |
| DRC, LVS of the drawn array | clean, match | no violation, 57 devices and 59 ports match | | unit_array.toml |
| servo phase margin, worst of idle and full load | at least 45 deg | 53.1 to 64.0 deg | all four | servo_loop |
| vreg settling to 1% from enable, from 0 V and from vdd | at most 1 us | 0.43 to 0.77 us | all four | servo_start |
| supply power, 2-bit, routed encoder included, line current excluded | at most 1.6 mW | 1.572 mW | tt_27C_1v20 | link_2b |
| vreg per-symbol averages, peak to peak, 2-bit / 3-bit (project rows) | at most 3 mV | 1.33 to 1.82 mV / 2.07 to 2.51 mV | all four | link_2b, link_3b |
| every gate line against the reference tap decode, random traffic with 10 and 9 mode switches (project rows) | no mismatch | 0 of 2160 over 80 words | tt_27C_1v20, ff_0C_1v32 | taps |
| the link's encoder delay beyond the routed latest output, or under the routed earliest at ff_0C_1v32 (project rows) | at least 0 | 33.7 to 108.7 ps | all four | link_2b, link_3b |
| encoder at 800 MHz, 5% derate, slow / fast Liberty: setup and hold slack | no negative slack | 0.240 and 0.083 ns / 0.583 and 0.032 ns, no route violation | | encoder_flow |
| encoder bench: words checked, failures, unknown outputs after reset | 0 failures, 0 unknown | 320,749 words, 0, 0 | | encoder_sim |
| ladder DC resistance / loss at 3.5 GHz | 11.25 ohm / 15 dB | 11.25 ohm / 14.99 dB | all four | cable |
| devices simulated in one link run / CPU of one scored run | 1200 s at the slow corner | 1095 transistors, 5235 devices / 661 to 729 s (2-bit), 573 to 663 s (3-bit); 1095 to 1444 s in the earlier run, open (signoff/pending) | all four | link_2b, link_3b |

The eye figures of the link runs hold to about 0.2 mV, the levels to 1.5 mV and the rail figures to
0.05 mV against runs at the tighter tolerances used before (doc/notes/link-cpu.md).

The far-end eye of link_2b at tt_27C_1v20 in that run, with the sampling phase (red) and the
mid-level thresholds (dashed):

![far-end eye, 2-bit mode, tt_27C_1v20, extracted array](doc/plots/eye_2b_tt.png)

The drawn unit array (layout/unit_array.tcl), 252.3 um by 132.4 um:

![unit array layout](doc/plots/unit_array_layout.png)

## Set-up and use

The tools are those of the machine: ngspice 45, xschem, Magic, netgen, KLayout, Icarus Verilog,
Yosys with read_slang, OpenROAD with the stock ORFS flow (`FLOW_HOME`, default `/opt/orfs/flow`),
Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). The project also needs
`signoff`, the sign-off command installed on the machine. The Python packages (numpy, matplotlib,
pytest) are installed by the make targets. On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | the main job: builds everything (netlists, the drawn array and its extraction, the encoder through the flow), runs the model at tt_27C_1v20 from that corner's block runs (PRBS-7, PRBS-15 and worst-pattern eyes in both modes and at 533 MS/s) beside a short transistor run of the 2-bit link (40 scored symbols after the servo has settled, without the mode hazard), prints both and draws the transistor eye in build/demo/eye_2b_tt.png. On a fresh clone of the circuit before the delay line it took 20 minutes of wall time and 25 minutes of CPU on this machine, most of it the transistor run. With the delay line the transistor run alone took 545 s of CPU (0 errors, a 35.2 mV eye over its 40 symbols), run by its signoff sim outside a fresh clone |
| `make test` | passes the tests of the eye measurement, the model, the encoder bench, the PRBS source, the waveform reader, the rail figures, the netlist conversion, the flow's figures and the plots |

The full runs:

| command | what it does |
|---|---|
| `signoff run signoff/clomod.toml` | signs the design off at every corner, with the full link runs (about 35 minutes of CPU each); its last line is the verdict |
| `signoff run signoff/unit_array.toml` | DRC, LVS and the steps of the drawn array alone |
| `make model` | the model bench at the four corners |
| `make flow` | the encoder through the ORFS flow (also part of `make all`) |
| `make layout` | draws the array with Magic, extracts and merges it, and redraws doc/plots/unit_array_layout.png |
| `make plots` | the datasheet's plots in doc/plots from the block benches at the four corners and the link runs of the last `signoff run` |
| `make crossings`, `make ibias`, `make rail` | runs outside CI: the crossings of the specification's ranges and the steps against ibias (doc/crossings.md), and the vreg charge of the whole circuit by symbol (doc/lane.md) |
| `make taps` | recomputes the de-emphasis weights from the ladder's step response (doc/taps.md) |

Only a run of `signoff` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in signoff/pending with its reason, which `.ci/run` prints.

## Contents

| path | contents |
|---|---|
| xschem/ | leaf cells: unit_array, predriver and predriver_mid (main lanes), predriver_taps (tap pairs), servo_ota, servo_pass, clock_buffer |
| layout/ | the Magic script that draws the unit array, the merge of its extraction, its plot |
| netlist/clomod.sp | the top level: nine main lanes and nine tap pairs (the delay line), array, servo, clock buffer, pad with ESD diodes |
| netlist/awg42.sp | the cable, a 300-section skin-effect ladder (outside the IP) |
| rtl/encoder.sv | the encoder; tb/link_source.sv and tb/tap_source.sv hold it with the link's PRBS-7 source and the tap bench's random traffic for d_cosim, tb/encoder_bench.sv is its self-checking bench |
| flow/ | the encoder's ORFS configuration, SDC and run script |
| model/ | the real-number model of the transmitter and line, and its PRBS bench |
| benches/ | ngspice decks, the link and rail benches, and the configurations of the runs outside CI |
| clomod/ | eye measurement, the model's block runs and records, rail figures, device count, PRBS-7, pulse-response tap calculation, netlist conversion, plots |
| signoff/ | the locked limits, the sign-off configurations and the list of open items |
| doc/ | the datasheet, design records, the design review and notes on design failures |
