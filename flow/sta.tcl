# Routed timing at one corner, named by SEQ_LIB, SEQ_RESULTS and SEQ_CORNER

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_RESULTS)/6_final.odb
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
read_spef $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sanity
if { [llength [all_clocks]] != 1 } {
  error "expected one clock, found [llength [all_clocks]]"
}
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_clock_skew

# Worst slacks
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no $name paths were timed ($value)"
  }
}
puts "corner $::env(SEQ_CORNER) setup_slack_ns = [format %.4f [expr {$setup * 1e9}]]"
puts "corner $::env(SEQ_CORNER) hold_slack_ns = [format %.4f [expr {$hold * 1e9}]]"
