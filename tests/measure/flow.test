package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. benches flow.tcl]]

# SYNTHETIC REPORTS
proc report {name setup_slow hold_slow setup_fast hold_fast power} {
    makeFile [join [list \
        "setup_slack_slow_ns = $setup_slow" "hold_slack_slow_ns = $hold_slow" \
        "setup_slack_fast_ns = $setup_fast" "hold_slack_fast_ns = $hold_fast" \
        "power_uw = $power"] \n] $name
}

proc metrics {name violations} {
    makeFile "{\n\t\"detailedroute__route__drc_errors__iter:0\": 132,\n\t\"detailedroute__route__drc_errors\": $violations\n}" $name
}

proc figures {args} {
    set figures {}
    foreach line [split [exec tclsh $::script {*}$args] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# WORST OF THE TWO CORNERS
test worst-slow {setup worse at slow and hold worse at fast read the slow setup and the fast hold} -body {
    set known [figures [report slow_worse.txt 1.5480 0.2099 2.2512 0.1092 227.968] [metrics route_0.json 0]]
    list [dict get $known setup_slack_ns] [dict get $known hold_slack_ns] [dict get $known route_violations]
} -result {1.5480 0.1092 0}

test worst-fast {setup worse at fast and hold worse at slow read the fast setup and the slow hold} -body {
    set known [figures [report fast_worse.txt 2.2512 0.1092 1.5480 0.2099 227.968] [metrics route_0.json 0]]
    list [dict get $known setup_slack_ns] [dict get $known hold_slack_ns]
} -result {1.5480 0.1092}

test negative {a negative hold slack stays negative} -body {
    dict get [figures [report negative.txt 1.0 0.05 2.0 -0.0300 200.0] [metrics route_0.json 0]] hold_slack_ns
} -result -0.0300

test current {180 uW at 1.8 V reads 100 uA} -body {
    dict get [figures [report power.txt 1.0 0.1 2.0 0.2 180.0] [metrics route_0.json 0]] current_ua
} -result 100.000

test violations {the router's final count is read, not its first iteration's} -body {
    dict get [figures [report plain.txt 1.0 0.1 2.0 0.2 180.0] [metrics route_7.json 7]] route_violations
} -result 7

# REPORTS THAT MUST FAIL
test missing-section {a report without the fast hold slack fails} -body {
    set text [join [lsearch -all -inline -not [split [tcltest::viewFile [report full.txt 1.0 0.1 2.0 0.2 180.0]] \n] hold_slack_fast*] \n]
    exec tclsh $script [makeFile $text no_fast_hold.txt] [metrics route_0.json 0]
} -returnCodes error -match glob -result {*0 lines of hold_slack_fast_ns*}

test unconstrained {a slack of 1e30 from an unconstrained design fails} -body {
    exec tclsh $script [report infinite.txt 1e+30 0.1 2.0 0.2 180.0] [metrics route_0.json 0]
} -returnCodes error -match glob -result {*beyond a period*}

test garbled-slack {a slack that is not a number fails} -body {
    exec tclsh $script [report garbled.txt 1.0 nan? 2.0 0.2 180.0] [metrics route_0.json 0]
} -returnCodes error -match glob -result {*not a number*}

test missing-metrics {a missing router metrics file fails} -body {
    exec tclsh $script [report plain.txt 1.0 0.1 2.0 0.2 180.0] [file join [temporaryDirectory] none.json]
} -returnCodes error -match glob -result {*no such file*}

test metrics-without-count {router metrics without the final count fail} -body {
    exec tclsh $script [report plain.txt 1.0 0.1 2.0 0.2 180.0] [makeFile "{\"detailedroute__route__drc_errors__iter:0\": 0}" partial.json]
} -returnCodes error -match glob -result {*no violation count*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
