# Link: encoder outputs too close behind ck at the slow corner

## Seen
Once ck_enc was taken from the clock buffer's first stage, so that it leads ck by 101 to 228 ps, link_2b at ss_85C_1v08 gave 38 symbol errors and an eye of -119 mV in the CI run, with level means squeezed towards the middle (1.095, 1.076, 1.044 and 1.004 V against 1.147 to 1.011 V at tt). The deep 3-bit symbols of the pre-roll were right. At tt_27C_1v20 the same design gave no error and a 33.7 mV eye.

## Cause
The link benches run the encoder's RTL in d_cosim, whose outputs followed ck_enc by a fixed 250 ps and then 300 ps. With ck_enc 228 ps ahead of ck at the slow corner, the enables left the bridge and the bench's inverting drivers only about 70 ps after ck's edge at the clock buffer, against a lane hold time of 59 ps, while at tt they left 154 ps after it. The squeezed levels point to lanes that took some symbols one clock early. The waveforms of the lanes were not saved, so this is read from the far end alone.

## Fix
The d_cosim delay is now 500 ps, inside the routed encoder's own range from ck_enc at every corner (0.28 to 0.50 ns at the fast Liberty, up to 1.19 ns at the slow one, encoder_flow), so the enables change 270 to 400 ps after ck. The real encoder's fastest path is held against the lane's hold time by the encoder_flow bench and by encoder_hold_margin_ps of the lane bench.
