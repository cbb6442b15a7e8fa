package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. benches tone.tcl]

set cases [file join [file dirname [info script]] .. cases]
set pi [expr {acos(-1)}]

# SYNTHETIC SIGNALS
proc sampled {frequency periods step expression} {
    set times {}
    set values {}
    set n [expr {int(round($periods/$frequency/$step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i*$step}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

# AMPLITUDE AND PHASE
test component-amplitude {a 0.1 V tone reads 0.1 V, not twice or half} -body {
    lassign [sampled 20e6 4 100e-12 {0.9 + 0.1*cos(2*$::pi*20e6*$t + 0.5)}] t v
    lassign [tone::component $t $v 20e6] amplitude phase
    list [expr {abs($amplitude - 0.1) < 1e-4}] [expr {abs($phase - 0.5*180/$::pi) < 0.05}]
} -result {1 1}

# LAG SIGN
test lag-output-behind {an output 90 degrees behind reads +90} -body {
    lassign [sampled 20e6 4 100e-12 {sin(2*$::pi*20e6*$t)}] t input
    lassign [sampled 20e6 4 100e-12 {sin(2*$::pi*20e6*$t - $::pi/2)}] t output
    format %.2f [tone::lag $t $input $output 20e6]
} -result 90.00

test lag-output-ahead {an output 80 degrees ahead reads -80, the other order} -body {
    lassign [sampled 20e6 4 100e-12 {sin(2*$::pi*20e6*$t)}] t input
    lassign [sampled 20e6 4 100e-12 {sin(2*$::pi*20e6*$t + 80*$::pi/180)}] t output
    format %.2f [tone::lag $t $input $output 20e6]
} -result -80.00

test lag-wraps {a lag of 100 degrees is not read as -260} -body {
    lassign [sampled 20e6 4 100e-12 {cos(2*$::pi*20e6*$t + 3.0)}] t input
    lassign [sampled 20e6 4 100e-12 {cos(2*$::pi*20e6*$t + 3.0 - 100*$::pi/180)}] t output
    format %.2f [tone::lag $t $input $output 20e6]
} -result 100.00

# DISTORTION
test thd-known {harmonics of 1% and 0.5% give -39.03 dBc} -body {
    lassign [sampled 5e6 2 200e-12 {0.05*sin(2*$::pi*5e6*$t) + 0.0005*sin(4*$::pi*5e6*$t) + 0.00025*cos(6*$::pi*5e6*$t)}] t v
    format %.2f [tone::thd_db $t $v 5e6]
} -result -39.03

test thd-scale {the fundamental's scale does not change the figure} -body {
    lassign [sampled 5e6 2 200e-12 {2*(0.05*sin(2*$::pi*5e6*$t) + 0.0005*sin(4*$::pi*5e6*$t))}] t v
    format %.2f [tone::thd_db $t $v 5e6]
} -result -40.00

test thd-no-signal {a flat line has no fundamental and fails} -body {
    lassign [sampled 5e6 2 200e-12 {0.9}] t v
    tone::thd_db $t $v 5e6
} -returnCodes error -match glob -result {no fundamental*}

# EDGES AND SAMPLES
test edges-rising-only {falling crossings are not taken as rising} -body {
    set t {0 1 2 3 4 5 6}
    set clock {0 1.8 1.8 0 0 1.8 0}
    tone::rising_edges $t $clock 0.9
} -result {0.5 4.5}

test at-interpolates {a value between samples is interpolated} -body {
    tone::at {0 1 2} {0 10 30} 1.5
} -result 20.0

test at-outside {a time outside the samples fails} -body {
    tone::at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside*}

test window-short {a window with too few samples fails} -body {
    tone::window {0 1 2 3} {0 0 0 0} 0 3
} -returnCodes error -match glob -result {*holds 4 samples}

# FILES
test read-missing {a missing file fails} -body {
    tone::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-garbled {a field that is not a number fails} -body {
    tone::read_columns [file join $cases garbled_columns.txt]
} -returnCodes error -match glob -result {*is not a number}

test read-short-row {a short row fails} -body {
    tone::read_columns [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-columns {columns come back under the header's names} -body {
    set file [makeFile " time v(out)\n 0 0.9\n 1e-10 0.91\n" columns.txt]
    dict get [tone::read_columns $file] v(out)
} -result {0.9 0.91}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
