set case_count 25

proc read_log {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# CASES LOG
# The bench prints one PASS or FAIL line a case, then failures = N, then its tally as its last line.
# Verilator's own notice of $finish follows it, on a line that starts with a dash.
proc case_failures {text simulator} {
    set lines [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^- }]
    if {![regexp {^(\d+) passed, (\d+) failed$} [lindex $lines end] -> passed failed]} {
        error "$simulator: the bench did not finish, its last line is '[lindex $lines end]'"
    }
    set printed [regexp -all -line -inline {^failures = (\d+)$} $text]
    if {[llength $printed] != 2 || [lindex $printed 1] != $failed} {
        error "$simulator: failures line '[lindex $printed 0]' does not match the tally of $failed failed"
    }
    set results [regexp -all -line {^(PASS|FAIL) } $text]
    set misses [regexp -all -line {^FAIL } $text]
    if {$results != $passed + $failed || $misses != $failed} {
        error "$simulator: $results case lines with $misses misses, against a tally of $passed passed and $failed failed"
    }
    if {$passed + $failed != $::case_count} {
        error "$simulator: [expr {$passed + $failed}] cases ran, not $::case_count"
    }
    foreach line [regexp -all -line -inline {^FAIL .*$} $text] {
        puts "$simulator $line"
    }
    return $failed
}

# RESET LOG
proc unknown_outputs {text} {
    set printed [regexp -all -line -inline {^unknown_outputs = (\d+)$} $text]
    if {[llength $printed] != 2} {
        error "reset test: no single unknown_outputs line"
    }
    if {![regexp -line {^(PASS|FAIL) reset: (\d+) unknown output bits} $text -> verdict counted]
        || $counted != [lindex $printed 1]} {
        error "reset test: its summary does not match unknown_outputs"
    }
    return [lindex $printed 1]
}

proc simulate {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "[lindex $args 0] failed: $message"
    }
    return $log
}

# LOGS GIVEN, OR BUILD AND SIMULATE
if {[llength $argv] == 3} {
    lassign $argv icarus_log verilator_log reset_log
} elseif {[llength $argv] == 0} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
    file mkdir $folder
    if {[catch {exec make --no-print-directory logic-build > [file join $folder build.log] 2>@1}]} {
        puts stderr [read_log [file join $folder build.log]]
        exit 1
    }
    if {[catch {
        set icarus_log [simulate [file join $folder icarus.log] vvp -n build/logic/lowbiq_cal_tb.vvp]
        set verilator_log [simulate [file join $folder verilator.log] build/logic/verilator/Vlowbiq_cal_tb]
        set reset_log [simulate [file join $folder reset.log] vvp -n build/logic/lowbiq_cal_reset_tb.vvp]
    } message]} {
        puts stderr $message
        exit 1
    }
} else {
    puts stderr "usage: tclsh benches/logic.tcl ?ICARUS_LOG VERILATOR_LOG RESET_LOG?"
    exit 2
}

if {[catch {
    set icarus [case_failures [read_log $icarus_log] icarus]
    set verilator [case_failures [read_log $verilator_log] verilator]
    set unknown [unknown_outputs [read_log $reset_log]]
} message]} {
    puts stderr $message
    exit 1
}

puts "failures_icarus = $icarus"
puts "failures_verilator = $verilator"
puts "failures = [expr {$icarus + $verilator}]"
puts "unknown_outputs = $unknown"
