# libraries, layout and constraints
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# the figures are defined with this derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# one extraction of the routed layout serves both corners
read_spef $::env(FINAL_SPEF)

if { ![check_setup -verbose] } {
  error "the SDC leaves ports or paths unconstrained"
}

# worst slack at each corner
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path at the $corner corner"
    }
    puts [format "slack %s %s %.4f" $corner $check $slack]
  }
}

# windows of the clock plan
foreach corner {slow fast} {
  set path [lindex [find_timing_paths -to [get_ports {amp_a in_a hold dp dn}] -path_delay max -scenes $corner] 0]
  puts [format "window selects %s %.4f" $corner [get_property $path slack]]
  set path [lindex [find_timing_paths -from [get_ports {dhi dlo}] -path_delay min -scenes $corner] 0]
  puts [format "window comparators %s %.4f" $corner [get_property $path slack]]
}

# electrical limits
# the fanout count crashes this OpenROAD unless report_check_types has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "limit max_slew [sta::max_slew_violation_count]"
puts "limit max_capacitance [sta::max_capacitance_violation_count]"
puts "limit max_fanout [sta::max_fanout_violation_count]"

# antenna
puts "antenna nets [check_antennas]"
