# Encoder bench: the reference decode and what it checks

The encoder bench (encoder_sim) runs rtl/encoder.sv in Icarus beside tb/encoder_reference.sv and compares the three output words (main, mask, mode_q) with the reference once a symbol, in the low phase of the clock. The words are also compared 1 ps after each reset edge, because rst_n acts asynchronously. benches/encoder_sim.py compiles both into the run folder and fails on a compile error, a non-zero exit of vvp, a missing summary line or zero checks.

The reference shares no code with the RTL. It holds the level table of the architecture as arrays and keeps a queue of the symbols sent, newest first, each with the mode it was sent in:

| word | expected |
|---|---|
| main | groups on for the newest symbol, counted up from g0 |
| mask | 1 when the newest symbol was sent in 3-bit mode |
| mode_q | 1 when the newest symbol or one of the two before it was sent in 3-bit mode |
| tap1, tap2 (not an encoder output) | the tap groups of the newest symbol's mode, less the groups on for the symbol one or two back, in the mode that symbol was sent in |

The groups on are 0, 1, 3 and 5 for the 2-bit levels and 0, 2, 4, 6, 7, 8, 9 and 10 for the 3-bit levels. Level 3 of 2-bit mode therefore includes group 4, as the level table counts it, although group 4 holds no units and has no lane (doc/notes/unit_array-group4.md). The tap groups are g0 to g3 in 2-bit mode and g0 to g3 with g5 to g9 in 3-bit mode, as the lanes switch them. The bench does not compare the taps, which the encoder no longer makes. The model's level table takes its words from them (doc/model.md).

Reset fills the queue with level 0 in 2-bit mode, so main, mask and mode_q are 0 and both taps have g0 to g3 on, the standing tap current of a steady level 0. A symbol sent with its mode or one of its used data bits unknown stays unknown in the queue until it drops out, and a word that depends on it is not compared (excused_words). Every other word that is unknown counts in unknown_outputs, and every known word that differs counts in failures.

## Records

The clock runs at 1.25 ns in both modes. Inputs change on the falling edge.

| record | symbols | what it holds |
|---|---|---|
| power-up | until every word is known, then 4 | rst_n high from time 0 and inputs unknown, then 2-bit symbols with no reset |
| reset | 17 | reset asserted with mode and data unknown, held with only mode or only data unknown, released with both unknown |
| 2-bit, data[2] unknown | 256 | data[2] is ignored in 2-bit mode, so every word must be known |
| random | 4000 in each mode | fixed seed, data[2] random in 2-bit mode |
| PRBS-7 | 254 in each mode | x^7 + x^6 + 1, seed all ones, two or three bits a symbol as clomod/prbs.py sends them |
| PRBS-15 | 32767 in each mode | x^15 + x^14 + 1, seed all ones |
| mode changes | 24000 random, 8000 PRBS-7 | the mode flips at random symbols (one in 6 and one in 5), the PRBS-7 source giving 2 or 3 bits a symbol as tb/link_source.sv does |
| deep 3-bit, then 2-bit | 8 rounds of 6 to 12 | four of the deepest 3-bit symbols before 2-bit symbols, as in link_2b's pre-roll |
| shallow 3-bit, then 2-bit | 8 rounds of 3 to 10 | 3-bit levels 0 and 1 before and after 2-bit symbols |

Resets are asserted at random points of the random, PRBS-15 and mode-change records (a quarter of them with the inputs unknown while held), and released in a low phase. The first PRBS-7 period of each mode is written out with `+levels=FILE`, and tests/test_encoder_sim.py compares it with clomod.prbs.

## Results

`signoff sim signoff/clomod.toml encoder_sim --corner tt_27C_1v20 --samples 0`, RTL in Icarus (no corner applies):

| figure | value |
|---|---|
| cycles | 106719 |
| checks (words compared) | 320749 |
| failures | 0 |
| unknown_outputs | 0 |
| excused_words | 2 |
| resets_in_traffic | 97 |
| mode changes to 3-bit / to 2-bit | 2859 / 2812 |
| mode_change_checks (words in the first and second symbol after a mode change) | 30951 |
| level transitions sent, 2-bit / 3-bit | 16 of 16 / 64 of 64 |

The project rows encoder_checks, encoder_mode_change, encoder_traffic_resets, encoder_transitions_2b and encoder_transitions_3b hold floors under these counts, so a bench that stops sending or comparing fails. With three words a symbol in place of four, the mode-change records were made longer (24000 and 8000 symbols, from 8000 and 4000) to keep the checks above the floor of encoder_checks.

## Far end through the model

A second bench, encoder_far (`benches/encoder_sim.py far`), drives the transmitter model (model/transmitter_model.sv) from a second encoder. The encoder runs on a clock 150 ps after the lane clock, and the model's delay line takes its words at the lane clock, as the main lanes' first flops do, so a symbol reaches the model's pad current two lane clocks after the encoder takes it. It makes its own block runs at the corner through clomod.model, because benches share no results, and then sends in each mode a lead of random symbols as long as the line's settling, one PRBS-7 period and 273 more random symbols. clomod.eye samples the far end once a symbol at the phase with the widest smallest sub-eye, slices at thresholds midway between the level means there, and compares the decisions with the levels sent, taken from the Gray tables of clomod.prbs rather than from the RTL. The 2-bit record runs at 1.25 ns a symbol and the 3-bit record at 3 ns.

It needs the model and clomod/model.py, and it fails where they are missing. `signoff sim signoff/clomod.toml encoder_far --corner tt_27C_1v20 --samples 0` gave:

| figure | 2-bit, 800 MS/s | 3-bit, 333 MS/s |
|---|---|---|
| symbols scored | 400 | 400 |
| symbols decoded wrong | 0 | 0 |
| smallest eye (model) | 31.27 mV | 38.62 mV |

The same run on the tree before the taps moved into the lanes gave the same figures. The eyes are the model's, from its block runs on the schematic lanes and the extracted array, and are printed only to show that the record is open. The link benches and the model's own bench hold the eye rows.

## Planted fault

The planted fault tests/faults/mode_q_short_tail.patch leaves previous_three_bit out of mode_q's register, so mode_q falls in the second symbol after the last 3-bit one. Applied to a copy of the tree, encoder_sim reported 2349 failures, all on mode_q, and no other word failed. The first is in the 2-bit record with data[2] unknown, two symbols after the last 3-bit symbol of the reset record.
