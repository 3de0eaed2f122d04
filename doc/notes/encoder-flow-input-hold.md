# Encoder flow: hold buffers on the inputs from the spread of the ck_enc lag

In the first SDC the lag of ck_enc behind ck was source latency on the encoder's clock, 0.080 ns early and 0.225 ns late, with the outputs against a virtual lane clock. The flow (`make flow`, report 6_finish.rpt) then showed a hold miss of 0.17 ns at the slow corner on the path from the mode input to the three_bit register, and inserted sg13g2_dlygate4sd3_1 cells of 0.59 ns (slow) on data[1] and data[0], which left those inputs 0.02 ns of setup slack.

OpenSTA launches an input with the early source latency and captures it with the late one, and it removes no pessimism from source latency, so the whole spread of the lag (0.145 ns) was charged to every input and register path. The lag is a corner figure, not a variation between two flops on one clock.

The lag is now entered, negated, as source latency of the virtual lane clock, and the encoder's own clock has none. Paths from the inputs and between the encoder's registers no longer see the lag, while the outputs' setup and hold checks are unchanged.
