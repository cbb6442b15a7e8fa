source [file join [file dirname [info script]] tone.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
}

# LOW-PASS LAG AT 20 MHZ AFTER CALIBRATION
# The last four periods of the calibration sine, once cal_done has risen
set calibration [tone::read_columns [file join $folder whole_calibration.txt]]
set times [dict get $calibration time]
set stop [lindex $times end]
lassign [tone::window $times [dict get $calibration v(vin2)] [expr {$stop - 200e-9}] $stop] t input
lassign [tone::window $times [dict get $calibration v(out)] [expr {$stop - 200e-9}] $stop] t output
set lag [tone::lag $t $input $output 20e6]
puts [format "lp_phase_deg = %.3f" $lag]

# LARGE AGAINST SMALL SIGNAL
# The AC lag and its change over 1% of frequency were written by the deck
set file [open [file join $folder whole_ac.txt] r]
set fields [regexp -all -inline {\S+} [read $file]]
close $file
if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
    error "whole_ac.txt holds '$fields', not a lag and a slope"
}
lassign $fields lag_ac slope
puts [format "cal_shift_pct = %.3f" [expr {($lag - $lag_ac)/$slope}]]

# OUT AT THE DECISION EDGES
# Decision edges fire alone, with the comparator idle on the edges either side; the last trial has six
set supply [tcl::mathfunc::max {*}[dict get $calibration v(clk)]]
set edges [tone::rising_edges $times [dict get $calibration v(clk)] [expr {$supply/2}]]
set enabled {}
foreach edge $edges {
    lappend enabled [expr {[tone::at $times [dict get $calibration v(cmp_en)] $edge] > $supply/2}]
}
set decisions {}
for {set i 1} {$i < [llength $edges] - 1} {incr i} {
    if {[lindex $enabled $i] && ![lindex $enabled [expr {$i - 1}]] && ![lindex $enabled [expr {$i + 1}]]} {
        lappend decisions [lindex $edges $i]
    }
}
if {[llength $decisions] < 6} {
    error "[llength $decisions] decision edges found, fewer than one trial"
}
proc decision_mean_mv {calibration decisions upper lower} {
    set times [dict get $calibration time]
    set sum 0.0
    foreach edge [lrange $decisions end-5 end] {
        set sum [expr {$sum + [tone::at $times [dict get $calibration $upper] $edge] - [tone::at $times [dict get $calibration $lower] $edge]}]
    }
    return [expr {1e3*$sum/6}]
}
puts [format "decision_mean_mv = %.3f" [decision_mean_mv $calibration $decisions v(out) v(vcm)]]
puts "decision_edges = [llength $decisions]"

# VC AGAINST THE DAC AT THE DECISION EDGES
# Charge left on the bootstrap capacitors when the bridge opens moves vc off the trial code's voltage.
# Edges half a period apart cancel the signal that the bootstrap adds.
puts [format "vc_decision_mv = %.3f" [decision_mean_mv $calibration $decisions v(xdut.xcore.vc) v(xdut.vdac)]]

# LOW-PASS THD AT 5 MHZ
# The last two periods of the 50 mV tone
set distortion [tone::read_columns [file join $folder whole_distortion.txt]]
set stop [lindex [dict get $distortion time] end]
lassign [tone::window [dict get $distortion time] [dict get $distortion v(out)] [expr {$stop - 400e-9}] $stop] t output
puts [format "thd_db = %.2f" [tone::thd_db $t $output 5e6]]
