# ---------------------------------------------------------------------------
# final_slack.tcl    corner slack of the routed and extracted logic
# ---------------------------------------------------------------------------

# Runs inside the final report step, after the SPEF is read.
source [file join [file dirname [info script]] corner_slack.tcl]
write_corner_slack 6
