package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root doc crossings.tcl]
source $script

# SYNTHETIC REPORTS
# A report as signoff writes it, with spec items given as name, status and text
proc report {name verdict items} {
    set entries [lmap item $items {
        lassign $item row status text
        format {{"name": "%s", "status": "%s", "text": "%s"}} $row $status $text
    }]
    set figures [lmap item $items {format {"spec.%s": {"value": 1.0}} [lindex $item 0]}]
    return [makeFile [format {{"version": "1", "name": "lowbiq-crossings", "verdict": "%s", "checks": {"spec": {"status": "fail", "items": [%s], "figures": {%s}}}}} \
        $verdict [join $entries ", "] [join $figures ", "]] $name]
}

set mixed {
    {f0 pass "20.51 MHz (at least 19, at most 21) at ss_low_rc_cold; 11 values from 19.6 to 20.51"}
    {cal_shift fail "3.1 % (at least -2, at most 2) at ss_low_rc_cold; 11 values from -0.6 to 3.1"}
    {corners pass "tt, ss_cold and 9 more"}
    {notch pending "17.4 dB (at least 30) at ff_hot"}
}

# ROWS
test rows-order {rows come in signoff's order, the corner list is left out, and statuses are kept} -body {
    crossings::rows [crossings::read_report [report mixed.json PARTIAL $mixed]]
} -result [lmap k {0 1 3} {list {*}[lindex $mixed $k]}]

test page-misses {a missed row is listed under the misses and a met one is not, whichever comes first} -body {
    set forward [crossings::page [crossings::read_report [report forward.json PARTIAL $mixed]] 838]
    set backward [crossings::page [crossings::read_report [report backward.json PARTIAL [lreverse $mixed]]] 838]
    lmap page [list $forward $backward] {
        set misses [string range $page [string first "Misses\n------" $page] end]
        list [string match "*``cal_shift``\n     - missed*" $misses] [string match "*``notch``\n     - pending*" $misses] \
            [string match "*``f0``*" $misses]
    }
} -result {{1 1 0} {1 1 0}}

test page-time {the wall time reads in minutes and seconds} -body {
    string match "*took 13 min 58 s of wall time*" [crossings::page [crossings::read_report [report time.json PARTIAL $mixed]] 838]
} -result 1

test page-clean {a run with every row met says so} -body {
    set page [crossings::page [crossings::read_report [report clean.json PARTIAL [lrange $mixed 0 0]]] ""]
    string match "*Every row was met at every corner and crossing.*" $page
} -result 1

test page-stretch {a figure without an item is a stretch row and is listed with its worst figure, not as a miss} -body {
    set path [makeFile {{"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "f0", "status": "pass", "text": "20 MHz"}], "figures": {"spec.f0": {"value": 20.0}, "spec.notch": {"value": 17.3649}}}}}} stretch.json]
    set page [crossings::page [crossings::read_report $path] ""]
    list [string match "*- ``notch``, 17.36\n*" $page] [string match "*Every row was met*" $page]
} -result {1 1}

test page-stretch-garbled {a stretch figure without a value fails} -body {
    set path [makeFile {{"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "f0", "status": "pass", "text": "20 MHz"}], "figures": {"spec.notch": {"recorded": false}}}}}} nostretch.json]
    crossings::page [crossings::read_report $path] ""
} -returnCodes error -result {figure spec.notch has no value}

test page-no-figures {a spec check without its figures fails rather than dropping the stretch rows} -body {
    set path [makeFile {{"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "f0", "status": "pass", "text": "20 MHz"}]}}}} nofigures.json]
    crossings::page [crossings::read_report $path] ""
} -returnCodes error -result {the spec check holds no figures}

# INPUTS THAT MUST FAIL
test report-missing {no report is an error, not an empty page} -body {
    crossings::read_report [file join [temporaryDirectory] none.json]
} -returnCodes error -match glob -result {no report at *}

test report-garbled {a report that is not JSON fails} -body {
    crossings::read_report [makeFile {{"verdict": "PARTIAL", "checks": } name} garbled.json]
} -returnCodes error -match glob -result {*is not JSON*}

test report-no-spec {a report whose spec check did not run fails} -body {
    crossings::read_report [makeFile {{"verdict": "PARTIAL", "checks": {"lock": {"status": "pass", "items": []}}}} nospec.json]
} -returnCodes error -match glob -result {*no spec check with items*}

test report-item {a row without its status fails} -body {
    crossings::rows [crossings::read_report [makeFile {{"verdict": "PARTIAL", "checks": {"spec": {"items": [{"name": "f0", "text": "20 MHz"}]}}}} nostatus.json]]
} -returnCodes error -match glob -result {*has no status*}

test report-empty {a spec check with no rows fails} -body {
    crossings::rows [crossings::read_report [report empty.json PARTIAL {{corners pass "tt"}}]]
} -returnCodes error -result {the spec check holds no rows}

test elapsed-garbled {an elapsed-time file that holds no whole seconds fails the script} -body {
    exec tclsh $script [report elapsed.json PARTIAL $mixed] [makeFile "13 min" elapsed_s]
} -returnCodes error -match glob -result {*not whole seconds*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
