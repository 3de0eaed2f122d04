# One clock buffer for the encoder's six registers. TritonCTS always builds at least one level
# below the root, and its two leaf buffers drew about as much as the clock buffer's ck_enc stage
# spends on the wire to the encoder. The root (sg13g2_buf_2, fanout limit 8) takes their sinks,
# and the hold repair that SKIP_CTS_REPAIR_TIMING left out runs on the tree as it stands.

# LEAVES INTO THE ROOT
set block [ord::get_db_block]
set root [$block findInst clkbuf_0_clk]
if {$root == "NULL"} {
  error "clock_root: no root buffer clkbuf_0_clk"
}
set root_net [[$root findITerm X] getNet]
set leaves {}
foreach inst [$block getInsts] {
  if {[string match clkbuf_* [$inst getName]] && $inst != $root} {
    lappend leaves $inst
  }
}
foreach leaf $leaves {
  set leaf_net [[$leaf findITerm X] getNet]
  foreach iterm [$leaf_net getITerms] {
    if {[$iterm getInst] != $leaf} {
      $iterm disconnect
      $iterm connect $root_net
    }
  }
  odb::dbInst_destroy $leaf
  odb::dbNet_destroy $leaf_net
}
puts "clock_root: [llength $leaves] leaf buffers merged into [$root getName]"

# PLACEMENT AND TIMING
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
