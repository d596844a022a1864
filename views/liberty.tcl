# Sequencer timing model at one corner

set corner $::env(VIEW_CORNER)
set results $::env(VIEW_RESULTS)

# Load the routed design as the flow's final report does
read_liberty $::env(VIEW_KIT_LIBERTY)
read_verilog $results/6_final.v
link_design pt_sequencer
read_sdc $::env(VIEW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check that the design is constrained
foreach {name min_max} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  if {$slack > 1e20} {
    error "no constrained $name path at the $corner corner"
  }
  puts "liberty: $corner worst $name slack [format %.3f $slack] ns under the flow's constraint"
}

# Print the clock checks that the model leaves out
with_output_to_variable period { report_clock_min_period }
puts "liberty: $corner [string trim $period] inside the sequencer"
with_output_to_variable widths { report_check_types -min_pulse_width }
set width_checks 0
foreach line [split $widths \n] {
  if {[regexp {^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)} $line -> pin level required actual]} {
    puts "liberty: $corner pulse width at $pin ($level) needs $required ns, has $actual ns"
    incr width_checks
  }
}
if {$width_checks == 0} {
  error "no pulse width check at the $corner corner"
}

# Write the model
write_timing_model -library_name polethrow_$corner -cell_name polethrow $::env(VIEW_OUTPUT)
puts "liberty: $corner OpenSTA model written to $::env(VIEW_OUTPUT)"
