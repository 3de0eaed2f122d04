# LANE FIGURES
# benches/lane.sp on the schematics, signoff sim at the four corners with ck_enc taken from
# the first stage of the clock buffer. Each figure is moved outward by 5 ps and rounded out to
# 5 ps. The slow Liberty takes the worse of ss_85C_1v08 and ss_0C_1v08, the fast one ff_0C_1v32.
# A negative lag is a lead of ck_enc over ck.
#                    slow     fast     measured (ps)
#   lane setup       0.160    0.050    152.2 ss_0C_1v08, 41.5 ff_0C_1v32
#   lane hold        0.065    0.040     59.4 ss_85C_1v08, 30.7 ff_0C_1v32
#   ck_enc lag, max -0.220   -0.095   -227.5 ss_0C_1v08, -100.7 ff_0C_1v32
#   ck_enc lag, min -0.235   -0.110   -228.1 ss_85C_1v08, -100.7 ff_0C_1v32
set clk_period 1.25
set lane_figures {
  slow {setup 0.160 hold 0.065 lag_max -0.220 lag_min -0.235}
  fast {setup 0.050 hold 0.040 lag_max -0.095 lag_min -0.110}
}

# The bench times each Liberty alone and sets timing_corner. The flow's session holds both
# corners under one SDC, so there setup takes the slow figures and hold the fast ones, the
# corner where each check binds.
if {[info exists timing_corner]} {
  set setup_figures [dict get $lane_figures $timing_corner]
  set hold_figures [dict get $lane_figures $timing_corner]
} else {
  set setup_figures [dict get $lane_figures slow]
  set hold_figures [dict get $lane_figures fast]
}

# CLOCKS
# clk is ck_enc at the encoder's port, and lanes is ck at the lanes' flops.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name lanes -period $clk_period
set_clock_uncertainty 0.010 [all_clocks]

# The lag of ck_enc behind ck is entered, negated, as source latency of the lanes' clock: its
# earliest edge (setup) is set by the largest lag and its latest (hold) by the smallest. On
# clk the spread would be charged to every input and register path as well, because no
# pessimism is removed from source latency.
set_clock_latency -source -early [expr {-[dict get $setup_figures lag_max]}] [get_clocks lanes]
set_clock_latency -source -late [expr {-[dict get $hold_figures lag_min]}] [get_clocks lanes]

# Tree insertion before the tree is built; propagated clocks replace it after.
set_clock_latency 0.250 [get_clocks clk]

# OUTPUTS
# Enables and mode_q are captured by the lanes' flops on the rising edge of ck.
set outputs [get_ports {main[*] mask mode_q}]
set_output_delay -clock lanes -max [dict get $setup_figures setup] $outputs
set_output_delay -clock lanes -min [expr {-[dict get $hold_figures hold]}] $outputs
set_load 0.010 $outputs

# mode_q is caught by the clock gate's latch, which closes on the rising edge of the clock
# buffer's second stage, up to about 0.25 ns ahead of ck at the slow corners. 0.40 ns covers
# that and the latch's own setup; an estimate, since the lane bench does not measure it.
set_output_delay -clock lanes -max 0.400 [get_ports mode_q]

# INPUTS
# data, mode and rst_n come from the system's logic on the encoder's clock, at most
# 0.4 of a period after its edge and no sooner than a flop's fastest clock-to-output.
set inputs [get_ports {data[*] mode rst_n}]
set_input_delay -clock clk -max 0.500 $inputs
set_input_delay -clock clk -min 0.100 $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
