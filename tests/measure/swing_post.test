package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. benches swing_post.tcl]]
set pi [expr {acos(-1)}]

# SYNTHETIC RECORDS
# One record an amplitude, as the swing deck writes them, with out lagging vin2 by the given degrees
proc record {folder amplitude vcr_lag linear_lag} {
    set file [open [file join $folder swing_${amplitude}mv] w]
    puts $file "time v(vin2) v(out) v(out_linear)"
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i*0.1e-9}]
        set phase [expr {2*$::pi*20e6*$t}]
        puts $file [format "%.6e %.6f %.6f %.6f" $t [expr {0.9 + 1e-3*$amplitude*sin($phase)}] \
            [expr {0.9 + 1e-3*$amplitude*sin($phase - $vcr_lag*$::pi/180)}] \
            [expr {0.9 + 1e-3*$amplitude*sin($phase - $linear_lag*$::pi/180)}]]
    }
    close $file
}

proc figures {folder} {
    set figures {}
    foreach line [split [exec tclsh $::script $folder] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# GROWTH OF THE LAG
test shift-sign {a lag that grows from 89 to 92.5 degrees reads +3.5, and one that shrinks reads negative} -body {
    set folder [makeDirectory grows]
    record $folder 10 89 90
    record $folder 30 90 90
    record $folder 100 92.5 88
    set figures [figures $folder]
    list [dict get $figures lag_vcr_shift_deg] [dict get $figures lag_linear_shift_deg]
} -result {3.500 -2.000}

test shift-missing {a missing record fails the script} -body {
    set folder [makeDirectory missing]
    record $folder 10 89 90
    record $folder 100 92.5 88
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*swing_30mv*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
