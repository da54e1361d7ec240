read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# DERATE
# The worst register-to-register path is timed with and without the derate, and
# the ratio of its arrivals is the derate that the slack above was taken with.
proc register_arrival {side} {
  set ends [find_timing_paths -path_delay $side -from [all_registers -clock_pins] \
              -to [all_registers -data_pins] -group_path_count 1]
  if {[llength $ends] == 0} { error "no register-to-register path for $side" }
  return [[lindex $ends 0] data_arrival_time]
}
set late [register_arrival max]
set early [register_arrival min]
unset_timing_derate
set late_bare [register_arrival max]
set early_bare [register_arrival min]
puts [format "late_derate_pct = %.4f" [expr {($late / $late_bare - 1) * 100}]]
puts [format "early_derate_pct = %.4f" [expr {(1 - $early / $early_bare) * 100}]]
puts "timing done"
