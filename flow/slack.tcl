# =============================================================================
# slack.tcl                 Routed slack at one corner
# =============================================================================
# Each corner is timed in a session of its own, as sign-off does.
foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_db      $::env(FLOW_RESULTS)/6_final.odb
read_sdc     $::env(FLOW_RESULTS)/6_final.sdc
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
