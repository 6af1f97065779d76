# Every net on a signal pin of an ONDRIP cell other than its clock is a rail, and the resizer must
# leave it and its ports as the netlist wrote them. The cells are not set dont_touch, because
# global_connect then skips them and leaves their supply pins open.
set ondrip_cells $::env(ONDRIP_CELLS)
set rail_count 0
set cell_count 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $ondrip_cells [[$inst getMaster] getName]] < 0} {
    continue
  }
  incr cell_count
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [[$iterm getMTerm] getSigType] in {POWER GROUND CLOCK}} {
      continue
    }
    if {![$net isDoNotTouch]} {
      $net setDoNotTouch 1
      incr rail_count
    }
  }
}
if {$cell_count == 0 || $rail_count == 0} {
  error "dont_touch_rails: found $cell_count ONDRIP cells and $rail_count rail nets"
}
puts "dont_touch_rails: $rail_count rail nets on $cell_count cells set dont_touch"
