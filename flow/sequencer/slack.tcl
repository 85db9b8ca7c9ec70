read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RCX_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)
file delete $::env(SLACK_SPEF)
report_parasitic_annotation -report_unannotated

# loops
# The timer cuts every loop through the clock hold latch and the shell's
# latches at an arc of its own choosing. Stop unless each cut lies in a latch
# or in a gate that drives only latches, so that the clock path and the
# register paths stay whole. u_awake_n drives only the release latch's set
# gate, so it is counted with that latch.
set latch {u_core.u_hold u_core.u_hold_n u_core.u_hold_set u_core.u_hold_clear u_core.u_hold_force
  u_dormant_set u_dormant_n u_dormant u_release_set u_core_rst_n u_core_reset u_awake_n}
sta::with_output_to_variable edges { report_disabled_edges }
puts $edges
foreach line [split $edges "\n"] {
  lassign $line instance from to
  if {[string first loop $line] < 0 || $instance in $latch} continue
  set output [sta::find_pin "$instance/$to"]
  set net [get_nets -of_objects $output]
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    if {[get_name [get_cells -of_objects $pin]] ni $latch} {
      error "loop cut at $instance $from $to reaches [get_full_name $pin] outside the latches"
    }
  }
}

set registers [llength [all_registers -edge_triggered]]
set clocked [llength [all_registers -edge_triggered -clock clk]]
if {$registers < 3 || $clocked != $registers} {
  error "$clocked of $registers registers are clocked by clk"
}

report_checks -path_delay min_max -format full_clock_expanded -group_path_count 5
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
