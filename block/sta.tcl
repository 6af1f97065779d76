# Run by python -m ondrip.blocktiming, which sets every ONDRIP_ variable.

# DESIGN
source [file join [file dirname [info script]] design.tcl]

# CLOCK PULSE LIMITS
# OpenSTA reads no required width from the min_pulse_width tables of our cells, so each CLK pin
# gets the width of its cell's table at the pin's own slew as a pin constraint.
source $::env(ONDRIP_PULSE)
proc interpolate {index values x} {
  set last [expr {[llength $index] - 1}]
  for {set i 0} {$i < $last - 1 && $x > [lindex $index [expr {$i + 1}]]} {incr i} {}
  set x0 [lindex $index $i]
  set x1 [lindex $index [expr {$i + 1}]]
  set y0 [lindex $values $i]
  set y1 [lindex $values [expr {$i + 1}]]
  return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
set stream [open $out/pulse_limits.txt w]
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {![dict exists $pulse_tables $ref]} {
    continue
  }
  lassign [dict get $pulse_tables $ref] pin index high low
  set pin [get_pins [get_full_name $inst]/$pin]
  # an ideal clock reaches every pin at the clock's own transition
  if {$::env(ONDRIP_CLOCKS) eq "propagated"} {
    set slew [get_property $pin slew_max]
  } else {
    set slew $::env(ONDRIP_CLOCK_SLEW)
  }
  set high_width [interpolate $index $high $slew]
  set low_width [interpolate $index $low $slew]
  set_min_pulse_width -high $high_width $pin
  set_min_pulse_width -low $low_width $pin
  puts $stream [format "limit %s %s %.4f %.4f %.4f" [get_full_name $pin] $ref $slew $high_width $low_width]
}
puts $stream end
close $stream

# CHECKS
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 > $out/hold.rpt
report_checks -path_delay max -fields {slew cap} -digits 4 > $out/setup_path.rpt
report_checks -path_delay min -fields {slew cap} -digits 4 > $out/hold_path.rpt
report_check_types -min_pulse_width -verbose -digits 4 > $out/pulse.rpt
report_parasitic_annotation -report_unannotated > $out/parasitics.rpt

# CLOCK NETWORK
# Walk from each clock source through buffers and inverters, and list every net, cell and sink.
set stream [open $out/clock.txt w]
foreach clock [all_clocks] {
  # a port source has no net of its own in OpenSTA, so its net is found by name
  set todo {}
  foreach source [get_property $clock sources] {
    set net [get_nets -quiet [get_full_name $source]]
    if {![llength $net]} {
      error "clock source [get_full_name $source] has no net of the same name"
    }
    lappend todo $net
  }
  set seen {}
  while {[llength $todo]} {
    set net [lindex $todo 0]
    set todo [lrange $todo 1 end]
    set name [get_full_name $net]
    if {[lsearch -exact $seen $name] >= 0} {
      continue
    }
    lappend seen $name
    puts $stream "net $name"
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
      set inst [get_cells -of_objects $pin]
      set cell [get_lib_cells -of_objects $inst]
      if {[get_property $cell is_buffer] || [get_property $cell is_inverter]} {
        set kind [expr {[get_property $cell is_buffer] ? "buffer" : "inverter"}]
        puts $stream "cell [get_full_name $inst] [get_property $inst ref_name] $kind"
        foreach output [get_pins -quiet -of_objects $inst -filter "direction == output"] {
          set next [get_nets -quiet -of_objects $output]
          # an unloaded dummy inverter has no output net, which OpenSTA returns as NULL
          if {[llength $next] && $next ne "NULL"} {
            lappend todo $next
          }
        }
      } else {
        puts $stream "sink [get_full_name $pin] [get_property $inst ref_name]"
      }
    }
  }
}
puts $stream end
close $stream
