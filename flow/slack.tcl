# Worst setup and hold slack of the routed block at one Liberty corner
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "slack: $name names no file"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# derates as sign-off sets them, on cells and nets alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
