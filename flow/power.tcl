read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_ODB)
read_spef $::env(REPORT_SPEF)

set ::clock_tree_built 1
source $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# activity
# The dump holds every pin of every cell under the bench's instance of the
# design, so nothing is left to propagation from guessed inputs.
read_vcd -scope $::env(REPORT_SCOPE) $::env(REPORT_VCD)
report_activity_annotation

set registers [get_pins -of_objects [all_registers] -filter "direction == output"]
set annotated 0
foreach pin $registers {
  if {[lindex [get_property $pin activity] 2] == "vcd"} {
    incr annotated
  }
}
puts "register outputs annotated $annotated of [llength $registers]"

# power
report_power -digits 6
