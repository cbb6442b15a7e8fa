package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. .. benches logic.tcl]]

# SYNTHETIC LOGS
# A cases log of 25 cases with the given number of misses, as the bench prints it
proc cases_log {name misses {notice ""}} {
    set lines {}
    for {set i 0} {$i < 25} {incr i} {
        lappend lines [expr {$i < $misses ? "FAIL case $i: code 0 (allowed 31.00 to 33.00)" : "PASS case $i: code 32"}]
    }
    lappend lines "failures = $misses" "[expr {25 - $misses}] passed, $misses failed"
    if {$notice ne ""} {
        lappend lines $notice
    }
    return [makeFile [join $lines \n] $name]
}

proc reset_log {name unknown} {
    set verdict [expr {$unknown == 0 ? "PASS" : "FAIL"}]
    return [makeFile "$verdict reset: $unknown unknown output bits in 491 checks of 11 outputs\nunknown_outputs = $unknown" $name]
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

# SUMS OVER BOTH SIMULATORS
test sum {2 misses in Icarus and 1 in Verilator read 3} -body {
    set known [figures [cases_log icarus_2.log 2] [cases_log verilator_1.log 1 "- tb.sv:368: Verilog \$finish"] [reset_log reset_0.log 0]]
    dict get $known failures
} -result 3

test sum-other-order {1 miss in Icarus and 2 in Verilator read 3, and each simulator its own} -body {
    set known [figures [cases_log icarus_1.log 1] [cases_log verilator_2.log 2] [reset_log reset_0.log 0]]
    list [dict get $known failures] [dict get $known failures_icarus] [dict get $known failures_verilator]
} -result {3 1 2}

test unknown {4 unknown output bits read 4} -body {
    dict get [figures [cases_log icarus_0.log 0] [cases_log verilator_0.log 0] [reset_log reset_4.log 4]] unknown_outputs
} -result 4

# LOGS THAT MUST FAIL
test unfinished {a cases log cut before its tally fails} -body {
    set lines [lrange [split [string trim [tcltest::viewFile [cases_log full.log 0]]] \n] 0 end-1]
    exec tclsh $script [makeFile [join $lines \n] cut.log] [cases_log verilator_0.log 0] [reset_log reset_0.log 0]
} -returnCodes error -match glob -result {*did not finish*}

test missing-log {a missing Verilator log fails} -body {
    exec tclsh $script [cases_log icarus_0.log 0] [file join [temporaryDirectory] none.log] [reset_log reset_0.log 0]
} -returnCodes error -match glob -result {*no such file*}

test tally-mismatch {a failures line that disagrees with the tally fails} -body {
    set text [string map {"failures = 1" "failures = 0"} [tcltest::viewFile [cases_log one.log 1]]]
    exec tclsh $script [makeFile $text mismatch.log] [cases_log verilator_0.log 0] [reset_log reset_0.log 0]
} -returnCodes error -match glob -result {*does not match the tally*}

test dropped-cases {a bench that ran fewer cases fails} -body {
    set lines [split [tcltest::viewFile [cases_log full.log 0]] \n]
    set lines [lreplace $lines 0 0]
    set lines [lreplace $lines end end "24 passed, 0 failed"]
    exec tclsh $script [makeFile [join $lines \n] short.log] [cases_log verilator_0.log 0] [reset_log reset_0.log 0]
} -returnCodes error -match glob -result {*24 cases ran*}

test garbled-reset {a reset log without its count fails} -body {
    exec tclsh $script [cases_log icarus_0.log 0] [cases_log verilator_0.log 0] [makeFile "PASS reset: 0 unknown output bits\nunknown_outputs = none" garbled.log]
} -returnCodes error -match glob -result {*no single unknown_outputs line*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
