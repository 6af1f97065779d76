read_db $::env(RAILNETS_ODB)
set block [ord::get_db_block]
set out [open $::env(RAILNETS_OUT) w]

puts $out "railnets 1"
puts $out "design [$block getName]"

# SIGNAL NETS
set net_count 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set name [$net getName]
  puts $out "net $name [$net getSigType] [$net isDoNotTouch]"
  foreach bterm [$net getBTerms] {
    puts $out "port $name [$bterm getName]"
  }
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    puts $out "pin $name [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName]"
  }
  incr net_count
}

# INSTANCES
set inst_count 0
foreach inst [$block getInsts] {
  puts $out "inst [$inst getName] [[$inst getMaster] getName] [$inst isDoNotTouch]"
  incr inst_count
}

puts $out "end $net_count $inst_count"
close $out
