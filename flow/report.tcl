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

# power
# The clock toggles twice in each 50 ns period. start, comp and cal change a
# few times in a conversion of 40 to 553 clocks, so every input is given 0.01
# toggles per clock. The count register makes about two toggles per clock
# across its nine bits, so 0.1 toggles per clock on every register output is
# a margin above the mean. Other nets follow by propagation.
set_power_activity -input -activity 0.01 -duty 0.5
set register_outputs [get_pins -of_objects [all_registers] -filter "direction == output"]
set_power_activity -pins $register_outputs -activity 0.1 -duty 0.5
report_power -digits 6
