# Encoder flow: a hold violation that the repair left at the slow corner

In the first routed encoder with six registers, the flow's report (6_finish.rpt) and encoder_flow showed hold missed by 0.11 ns at the slow Liberty on the path from the mode input straight into the three_bit register. The repair step had logged RSZ-0064, unable to repair all hold checks within margin.

At the slow Liberty the clock tree inserts 0.27 ns, against the inputs' earliest arrival of 0.10 ns after clk, so every input needs about 0.14 ns of hold fix there, the margin included. The repair uses the delay cell with the most delay, sg13g2_dlygate4sd3_1 (0.54 ns at the slow Liberty). On mode that leaves the path through the OR of mode_q's register, which now has three inputs, without setup margin, so the repair gave up. The encoder with 13 registers had the same delay cell on mode and met setup through an OR of two by 0.018 ns.

sg13g2_dlygate4sd3_1 is now in DONT_USE_CELLS. The repair then takes sg13g2_dlygate4sd2_1 (about 0.26 ns at the slow Liberty) on data[2:0] and on the branch of mode into the registers other than mode_q's, and the flow closes with 0.219 ns of setup slack and 0.048 ns of hold slack at the slow corner (encoder_flow).
