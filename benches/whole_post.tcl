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
if {[llength $decisions] % 6 != 0} {
    error "[llength $decisions] decision edges found, not whole trials of six"
}

# The first pair of a trial fires as the bridge opens or as the bootstrap plates return, before the
# filter runs with the bootstrap, so only the last two pairs are taken. Each pair's D1 and D2 edges lie
# half a period apart and cancel the tone.
set settled [lrange $decisions end-3 end]

proc decision_mean_mv {calibration edges upper lower} {
    set times [dict get $calibration time]
    set sum 0.0
    foreach edge $edges {
        set sum [expr {$sum + [tone::at $times [dict get $calibration $upper] $edge] - [tone::at $times [dict get $calibration $lower] $edge]}]
    }
    return [expr {1e3*$sum/[llength $edges]}]
}
puts [format "decision_mean_mv = %.3f" [decision_mean_mv $calibration $settled v(out) v(vcm)]]
puts "decision_edges = [llength $decisions]"

# The controller leaves each trial's first pair out of its vote, since it fires as the plates return.
# Its mean beside decision_mean_mv shows how far that moves out at the last trial.
puts [format "first_pair_mean_mv = %.3f" [decision_mean_mv $calibration [lrange $decisions end-5 end-4] v(out) v(vcm)]]

# VC AGAINST THE DAC AT THE DECISION EDGES
# Charge left on the bootstrap capacitors when the bridge opens moves vc off the trial code's voltage.
puts [format "vc_decision_mv = %.3f" [decision_mean_mv $calibration $settled v(xdut.xcore.vc) v(xdut.vdac)]]

# WORST TRIAL
# The first trial follows the DAC's largest step, from the acquisition code.
set worst 0.0
set worst_trial 0
for {set trial 0} {$trial < [llength $decisions]/6} {incr trial} {
    set pairs [lrange $decisions [expr {6*$trial + 2}] [expr {6*$trial + 5}]]
    set value [decision_mean_mv $calibration $pairs v(xdut.xcore.vc) v(xdut.vdac)]
    if {abs($value) > abs($worst)} {
        set worst $value
        set worst_trial $trial
    }
}
puts [format "vc_decision_worst_mv = %.3f" $worst]
puts "vc_decision_worst_trial = $worst_trial"

# LOW-PASS THD AT 5 MHZ
# The last two periods of the 50 mV tone
set distortion [tone::read_columns [file join $folder whole_distortion.txt]]
set stop [lindex [dict get $distortion time] end]
lassign [tone::window [dict get $distortion time] [dict get $distortion v(out)] [expr {$stop - 400e-9}] $stop] t output
puts [format "thd_db = %.2f" [tone::thd_db $t $output 5e6]]
