# Link: the encoder's outputs at the routed encoder's timing

## Seen
The link benches ran the encoder's RTL in d_cosim with every output 500 ps after ck_enc, inside the routed encoder's range but well short of its latest output at the slow Liberty. We reran link_2b at ss_85C_1v08 on the circuit of commit 201f758 with the d_cosim delay set to 1180 ps, the routed encoder's latest enable after clk (encoder_flow, slow Liberty, 5% derate), outside CI on a scratch copy of the bench with two more symbols in the record (`signoff sim signoff/clomod.toml link_2b --corner ss_85C_1v08`):

| figure | 500 ps (CI of commit 0c1c4e1) | 1180 ps |
|---|---|---|
| preroll_ns | 107 | 141 |
| vreg_symbol_ptp_mv | 1.99 | 4.51 (110 symbols, the 127 left after the later settling ran past the record) |
| eye_mv | 34.3 | 34.25 |
| record_errors | 0 | 0 |
| mode_switch_errors | 0 | 1 (deep_0_v = 0.999 V against 0.65 to 0.70 V for the other three) |
| cpu_s | | 1029 |

The rail row (3 mV) is lost, and vreg settles 34 ns later.

## Cause
Two causes, one in the circuit and one in the bench:
- The lanes' dummy pulse stage read d while ck was low. With the enables settling after ck falls (0.963 ns after ck against the fall at 0.625 ns), a lane whose g was about to rise first saw the old d, pulsed its dummy and then also raised g, so the charge per symbol followed the data.
- d_cosim moves its whole output word by one delay, so mode_q took the enables' latest figure too. It then reached the clock gate's latch after the latch had closed for the first 3-bit symbol, ck_hi missed that edge, and the first deep symbol went out without groups 5 to 9. The routed encoder's mode_q comes straight from a register and is held by its own output constraint in flow/encoder.sdc, so this part is the bench's.

## Fix
- The main lanes retime the encoder's output in a first flop and drive g from a second, so every dummy decides in the ck-low half from captured states (doc/lane.md), and no lane reads d between edges.
- The link benches read the routed encoder's output window from the flow (benches/encoder_flow.py) at every corner: the latest output at the slow Liberty at ss_85C_1v08, ss_0C_1v08 and tt_27C_1v20, the earliest at the fast Liberty at ff_0C_1v32. The enables and mode_q come from two d_cosim instances of the same source, each with its own figure, and rows encoder_window_2b and encoder_window_3b hold the delay measured in the run against the flow's figure.
