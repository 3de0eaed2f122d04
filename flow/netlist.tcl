read_db $env(FLOW_BUILD)/encoder_6_final.odb
set out [open $env(FLOW_BUILD)/encoder_routed.cells w]
foreach bterm [[ord::get_db_block] getBTerms] {
  puts $out "port [$bterm getName] [[$bterm getNet] getName]"
}
# One line per instance with the net on each pin: - for an unconnected output, ? for an input.
foreach inst [[ord::get_db_block] getInsts] {
  set pins {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL"} {
      set name [$net getName]
    } elseif {[[$iterm getMTerm] getIoType] eq "OUTPUT"} {
      set name -
    } else {
      set name ?
    }
    lappend pins "[[$iterm getMTerm] getName]=$name"
  }
  puts $out "cell [$inst getName] [[$inst getMaster] getName] [join $pins]"
}
close $out
