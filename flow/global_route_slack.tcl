# ---------------------------------------------------------------------------
# global_route_slack.tcl    corner slack after global routing's repairs
# ---------------------------------------------------------------------------

# Runs at the end of the global routing step, on its own parasitic estimate.
source [file join [file dirname [info script]] corner_slack.tcl]
write_corner_slack 5_1_grt
