source [file join [file dirname [info script]] tone.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
}

# LAG AT EACH AMPLITUDE
# The last four periods of each transient, for the filter with the vcr and the one with a resistor
foreach amplitude {10 30 100} {
    set columns [tone::read_columns [file join $folder swing_${amplitude}mv]]
    set times [dict get $columns time]
    set stop [lindex $times end]
    lassign [tone::window $times [dict get $columns v(vin2)] [expr {$stop - 200e-9}] $stop] t input
    foreach {name node} {vcr v(out) linear v(out_linear)} {
        lassign [tone::window $times [dict get $columns $node] [expr {$stop - 200e-9}] $stop] t output
        set lag($name,$amplitude) [tone::lag $t $input $output 20e6]
        puts [format "lag_%s_%dmv_deg = %.3f" $name $amplitude $lag($name,$amplitude)]
    }
}

# GROWTH OF THE LAG
# About 1.2 degrees is 1% of f0 near Q = 1
foreach name {vcr linear} {
    puts [format "lag_%s_shift_deg = %.3f" $name [expr {$lag($name,100) - $lag($name,10)}]]
}
