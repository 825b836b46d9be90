# CHECK TABLES
# Long pin names stay on their row, so each violator reads as one line.
proc corner_check_table { corner check } {
  sta::redirect_string_begin
  report_check_types $check -violators -scenes $corner -digits 4 -no_line_splits
  set table [string trim [sta::redirect_string_end] "\n"]
  set count 0
  foreach line [split $table "\n"] {
    if { [string match "*(VIOLATED)" $line] } {
      incr count
    }
  }
  return [list $count $table]
}

# SLACK IN NS
proc corner_slack_ns { corner min_max } {
  set slack [sta::worst_slack -scene $corner $min_max]
  return [format "%.4f" [expr { $slack * [sta::unit_scale time] / 1e-9 }]]
}

# ONE SECTION PER CORNER
# Every corner's section is written, also when it holds no violation. The sections reach
# the report together once every figure is known, so a failed query adds nothing to it.
set sections ""
foreach corner $::env(CORNERS) {
  lassign [corner_check_table $corner -max_slew] slew_count slew_table
  lassign [corner_check_table $corner -max_capacitance] capacitance_count capacitance_table

  append sections "\n==========================================================================\n"
  append sections "corner $corner\n"
  append sections "--------------------------------------------------------------------------\n"
  append sections "worst setup slack [corner_slack_ns $corner -max] ns\n"
  append sections "worst hold slack [corner_slack_ns $corner -min] ns\n"
  append sections "max slew violation count $slew_count\n"
  append sections "max capacitance violation count $capacitance_count\n"
  foreach table [list $slew_table $capacitance_table] {
    if { $table ne "" } {
      append sections "\n$table\n"
    }
  }
}

set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts -nonewline $report $sections
close $report
