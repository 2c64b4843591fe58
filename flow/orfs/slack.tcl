# =============================================================================
# slack.tcl  Worst slack of the routed rom_ctrl at one corner
# =============================================================================
# One corner a session, so that no latency mixes the slow and fast libraries.
# The project's own SDC is read, not the flow's rewritten copy.

read_liberty $::env(FLOW_LIBERTY)
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_spef    $::env(FLOW_RESULTS)/6_final.spef
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# A supply pin left open by the flow would still route and time cleanly.
set open_supplies 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach term [$inst getITerms] {
    if {[[$term getMTerm] getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
      incr open_supplies
    }
  }
}
if {$open_supplies > 0} {
  error "$open_supplies supply pins are not connected"
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
