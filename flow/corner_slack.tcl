# ==============================================================================
# corner_slack.tcl    worst slack of each path group at one corner
# ==============================================================================

# The flow's own session holds both corners, and there one path can take its
# launch and its capture clock delays from different corners (a slow launch
# against the fast corner's clock tree). Each corner is therefore timed in a
# session of its own, with only its Liberty loaded.
foreach library $::env(SLACK_LIBS) {
    read_liberty $library
}
read_db  $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
if {$::env(SLACK_SPEF) ne ""} {
    read_spef $::env(SLACK_SPEF)
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

set report $::env(SLACK_REPORT)
foreach {check path_delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "$::env(SLACK_CORNER) $check"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $path_delay -format slack_only -digits 3 >> $report
}
