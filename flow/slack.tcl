read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# 5% derate either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -violators

set corner $::env(CORNER)
foreach {kind delay} {setup max hold min} {
  set slack [worst_slack -$delay]
  if {abs($slack) > 1e6} {
    puts "no constrained $kind path at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $kind $corner $slack]
}
