# One corner's Liberty in each session, so that the clock latency and the
# port budgets of the constraints come from that corner alone.
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_spef $::env(REPORT_SPEF)

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# timing
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -group_path_count 5 -digits 4
