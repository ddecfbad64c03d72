foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

# PORT CHECK
# A port without a constrained path would drop out of the worst slack unseen.
set table {}
foreach {direction ports} [list from [all_inputs] to [all_outputs]] {
  foreach port $ports {
    set row [list [get_full_name $port]]
    foreach delay {max min} {
      set ends [find_timing_paths -$direction $port -path_delay $delay]
      if {[llength $ends] == 0} {
        error "no constrained $delay path $direction port [get_full_name $port]"
      }
      lappend row [format %.4f [get_property [lindex $ends 0] slack]]
    }
    lappend table $row
  }
}

# REPORT
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(LIBERTY)"
puts $report ""
puts $report [format "%-10s %10s %10s" port setup hold]
foreach row $table {
  puts $report [format "%-10s %10s %10s" {*}$row]
}
puts $report ""
close $report

report_checks -path_delay max -fields {slew cap input_pins} -digits 4 >> $::env(REPORT)
report_checks -path_delay min -fields {slew cap input_pins} -digits 4 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -violators >> $::env(REPORT)
report_worst_slack -max -digits 4 >> $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)

# ELECTRICAL RULES
set report [open $::env(REPORT) a]
puts $report "max slew violations [sta::max_slew_violation_count]"
puts $report "max capacitance violations [sta::max_capacitance_violation_count]"
close $report
