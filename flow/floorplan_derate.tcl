# ----------------------------------------------------------------------------
# floorplan_derate.tcl  Derate in force on the floorplan
# ----------------------------------------------------------------------------
# Run through the flow's run target after the floorplan. Writes
# 2_derate.rpt, which the flow bench reads before it places and routes.

source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_floorplan.odb 2_floorplan.sdc
source [file join [file dirname [info script]] derate.tcl]

set report [open $::env(REPORTS_DIR)/2_derate.rpt w]
write_derate $report
close $report
exit
