# ---------------------------------------------------------------------------
# final_slack.tcl    corner slack of the routed and extracted logic
# ---------------------------------------------------------------------------

# Runs inside the final report step, after the SPEF is read.
source [file join [file dirname [info script]] corner_slack.tcl]
write_corner_slack 6

# The stock report then saves pictures of the layout when OpenROAD has its
# GUI built in. Nothing reads them, and they cost about 9 CPU seconds, so
# the check is answered no.
proc ::ord::openroad_gui_compiled {} { return 0 }
