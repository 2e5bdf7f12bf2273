# Routed logic timing at one corner

read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_ODB)
read_spef $::env(LOGIC_SPEF)

# constraints with the built tree's latencies
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set reports $::env(LOGIC_REPORTS)
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
check_setup -verbose > $reports/check_setup.rpt

puts "timing: setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "timing: hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"

# DAC pin arrival from the fdiv port's rising edge, earliest and latest
foreach side {min max} {
  set arrivals {}
  foreach path_end [find_timing_paths -to [get_ports {dac[*]}] -path_delay $side -group_path_count 6 -endpoint_path_count 1] {
    lappend arrivals [get_property [lindex [get_property $path_end points] end] arrival]
  }
  if {[llength $arrivals] != 6} { error "timing: [llength $arrivals] DAC pin paths at $side, expected 6" }
  puts "timing: dac_arrival_$side = [tcl::mathfunc::$side {*}$arrivals]"
}
