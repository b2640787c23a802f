# Worst setup and hold slack of the routed sequencer at one corner

foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Paths for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}

# Every path group counts, so recovery and removal on rst_n are in the figures.
set report [open $::env(STA_REPORT) w]
puts $report "setup [worst_slack -max]"
puts $report "hold [worst_slack -min]"
close $report
