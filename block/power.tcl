# Run by python -m ondrip.blockpower, which sets every ONDRIP_ variable.

# DESIGN
source [file join [file dirname [info script]] design.tcl]
set cells $::env(ONDRIP_CELLS)

# RAIL ACTIVITY
# Exactly one rail of a pair rises and falls in every cycle, so each rail makes one transition
# a cycle on average and is high a quarter of the time. Propagated activity would treat the
# two rails as independent signals, so every pin and port of every rail net is set.
set rail_pins {}
set rail_ports {}
set rail_nets {}
foreach inst [get_cells *] {
  if {[lsearch -exact $cells [get_property $inst ref_name]] < 0} {
    continue
  }
  foreach pin [get_pins -of_objects $inst] {
    if {[llength [get_property $pin clocks]]} {
      continue
    }
    set net [get_nets -quiet -of_objects $pin]
    if {![llength $net] || $net eq "NULL"} {
      error "[get_full_name $pin] is not connected"
    }
    set name [get_full_name $net]
    if {[lsearch -exact $rail_nets $name] >= 0} {
      continue
    }
    lappend rail_nets $name
    foreach other [get_pins -of_objects $net] {
      lappend rail_pins $other
    }
    set port [get_ports -quiet $name]
    if {[llength $port] && [get_property $port direction] eq "input"} {
      lappend rail_ports $port
    }
  }
}
set_power_activity -pins $rail_pins -activity 1 -duty 0.25
if {[llength $rail_ports]} {
  set_power_activity -input_ports $rail_ports -activity 1 -duty 0.25
}

# REPORTS
set stream [open $out/design.txt w]
puts $stream "period [get_property [lindex [all_clocks] 0] period]"
puts $stream "clocks [llength [all_clocks]]"
puts $stream "rail_nets [llength $rail_nets]"
foreach inst [get_cells *] {
  if {[lsearch -exact $cells [get_property $inst ref_name]] < 0} {
    continue
  }
  # an ideal clock reaches every pin at the clock's own transition, as the power run reads it
  if {$::env(ONDRIP_CLOCKS) eq "propagated"} {
    set clock [get_pins [get_full_name $inst]/CLK]
    set slews [list [get_property $clock slew_max_rise] [get_property $clock slew_max_fall]]
  } else {
    set slews [list $::env(ONDRIP_CLOCK_SLEW) $::env(ONDRIP_CLOCK_SLEW)]
  }
  puts $stream [format "instance %s %s %.6f %.6f" [get_full_name $inst] [get_property $inst ref_name] {*}$slews]
}
# pins that may stay unannotated: the clock network, which carries its own activity, and
# output ports, whose activity is their driver's
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    puts $stream "clock_pin [get_full_name $source]"
  }
}
foreach inst [get_cells *] {
  set clocked 0
  foreach pin [get_pins -of_objects $inst] {
    if {[llength [get_property $pin clocks]]} {
      set clocked 1
    }
  }
  if {!$clocked} {
    continue
  }
  set project [expr {[lsearch -exact $cells [get_property $inst ref_name]] >= 0}]
  foreach pin [get_pins -of_objects $inst] {
    if {!$project || [llength [get_property $pin clocks]]} {
      puts $stream "clock_pin [get_full_name $pin]"
    }
  }
}
foreach port [all_outputs] {
  puts $stream "output_port [get_full_name $port]"
}
puts $stream end
close $stream
report_activity_annotation -report_unannotated > $out/activity.rpt
report_power -digits 6 > $out/power.rpt
report_power -instances [get_cells *] -digits 6 > $out/instances.rpt
