# ==============================================================================
# report.tcl  Setup and hold slack of the routed block
# ==============================================================================

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------
# The committed constraints are read rather than the flow's rewritten copy.
# The SPEF follows them, since a load set after it is timed wrongly.
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Slack tables
# ------------------------------------------------------------------------------
set summary $::env(REPORTS_DIR)/7_slack.rpt
set paths   $::env(REPORTS_DIR)/7_paths.rpt
file delete -force $summary $paths

proc title {file text} {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    title $summary "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $summary
    title $paths "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $paths
  }
}

# ------------------------------------------------------------------------------
# Electrical limits and constraint coverage
# ------------------------------------------------------------------------------
title $paths "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
title $paths "check_setup"
check_setup -verbose >> $paths
