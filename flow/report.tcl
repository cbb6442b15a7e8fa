# CORNERS
define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# SLACK
set figures {}
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    lappend figures [format "%s_slack_%s_ns = %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}

# POWER
# After cal_done only the clock runs. The inputs are static and the registers hold.
set_power_activity -input -activity 0
report_power -corner typical
set power [sta::design_power [sta::find_scene typical]]
lappend figures [format "power_uw = %.3f" [expr {[lindex $power 3] * 1e6}]]

# FIGURES
# Written last, so that any step that fails leaves no file
set file [open $::env(REPORTS_DIR)/figures.txt w]
puts $file [join $figures \n]
close $file
