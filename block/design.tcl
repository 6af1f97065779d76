# Read by block/sta.tcl and block/power.tcl, with the ONDRIP_ variables that their Python sets.

foreach lib $::env(ONDRIP_LIBS) {
  read_liberty $lib
}
read_verilog $::env(ONDRIP_NETLIST)
link_design $::env(ONDRIP_DESIGN)
if {$::env(ONDRIP_SPEF) ne ""} {
  read_spef $::env(ONDRIP_SPEF)
}
read_sdc $::env(ONDRIP_SDC)
if {$::env(ONDRIP_CLOCKS) eq "propagated"} {
  set_propagated_clock [all_clocks]
} else {
  set_clock_transition $::env(ONDRIP_CLOCK_SLEW) [all_clocks]
}
set out $::env(ONDRIP_OUT)
