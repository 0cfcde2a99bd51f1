# Timing of the routed ocarina_ctrl against the committed constraints, read by ocarina.measure.flow
set report_path $::env(REPORTS_DIR)/6_ocarina_checks.rpt
set paths_path $::env(REPORTS_DIR)/6_ocarina_paths.rpt

# Committed SDC with the clocks propagated, then the extracted parasitics again, because ports
# loaded after the SPEF was read are timed wrongly until it is read once more
set ::clock_tree_built 1
read_sdc $::env(OCARINA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constraint coverage
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
        -no_input_delay -no_output_delay -generated_clocks > $report_path.setup] } {
  error "ocarina_ctrl: check_setup is not clean, see $report_path.setup"
}

# Loop cut
# The timer cuts the loop sel, act, act_dly, gate_n itself. A cut at sel's input to act's gate
# or at the latch gate is harmless, because neither arc ever sets an edge, but a cut on the delay
# chain or the latch enable would leave real paths untimed.
set act_gate [get_full_name [get_cells -of_objects \
  [get_pins -of_objects [get_nets act] -filter "direction == output"]]]
set loop_cuts {}
foreach edge [sta::disabled_edges_sorted] {
  if { [string match "*loop*" [sta::edge_disable_reason_verbose $edge]] } {
    set from_pin [[$edge from] pin]
    set inst [get_full_name [$from_pin instance]]
    set arc "$inst [get_name [$from_pin port]] [get_name [[[$edge to] pin] port]]"
    if { $inst ne $act_gate && $inst ne "latch_gate" } {
      error "ocarina_ctrl: the timer cut a loop at $arc"
    }
    lappend loop_cuts $arc
  }
}

# Worst slack at each corner
set report [open $report_path w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $corner $min_max]
    if { abs($slack) > 1e-6 } {
      error "ocarina_ctrl: no constrained $check path at $corner"
    }
    puts $report [format "%s_slack_ns %s = %.4f" $check $corner [expr { $slack * 1e9 }]]
  }
}
puts $report "constraints = clean"
foreach arc $loop_cuts {
  puts $report "loop_cut = $arc"
}
close $report

# Worst paths for reading
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $paths_path
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $paths_path
}
