package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set post [file join $root benches whole_post.tcl]
set pi [expr {acos(-1)}]

# SYNTHETIC RUN FOLDER
# out lags vin2 by the given angle and carries a fixed offset; the comparator is enabled on every edge
# from edge 8 to 15, then alone on the edges at 90 and 270 degrees; it changes between edges, as the
# controller's falling-edge register does. vc sits vc_offset above vdac and carries 20 mV of the signal.
proc write_run {folder lag offset ac {vc_offset 0.0}} {
    set pi $::pi
    file mkdir $folder
    set file [open [file join $folder whole_calibration.txt] w]
    puts $file " time v(vin2) v(out) v(vcm) v(clk) v(cmp_en) v(xdut.xcore.vc) v(xdut.vdac)"
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i*50e-12}]
        set phase [expr {2*$pi*20e6*$t}]
        set edge [expr {int(round($t/12.5e-9))}]
        set clock [expr {fmod($t, 12.5e-9) < 6.25e-9 ? 1.8 : 0.0}]
        set enabled [expr {($edge >= 8 && $edge < 16) || ($edge >= 20 && $edge % 2 == 1) ? 1.8 : 0.0}]
        puts $file [format "%.6e %.9f %.9f %.9f %.3f %.3f %.9f %.9f" $t [expr {0.9 + 0.1*sin($phase)}] \
            [expr {0.9 + $offset + 0.1*sin($phase - $lag*$pi/180)}] 0.9 $clock $enabled \
            [expr {1.5 + $vc_offset + 0.02*sin($phase - $lag*$pi/180)}] 1.5]
    }
    close $file
    set file [open [file join $folder whole_distortion.txt] w]
    puts $file " time v(out)"
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i*100e-12}]
        set phase [expr {2*$pi*5e6*$t}]
        puts $file [format "%.6e %.9f" $t [expr {0.9 + 0.05*sin($phase) + 0.0005*sin(2*$phase)}]]
    }
    close $file
    set file [open [file join $folder whole_ac.txt] w]
    puts $file $ac
    close $file
}

# SYNTHETIC RUN WITH THE TRIAL SCHEDULE
# Three trials of 20 edges from edge 17. The bridge opens at step 8, the plates return at step 9 and the
# comparator fires alone at the even steps from 8 to 18. While the plates are parked, vc carries none of
# the tone and out lags by lag_parked. With them back, vc carries 40 mV of the tone and out lags by 95
# degrees. vc sits above vdac by one offset a trial.
proc write_trials {folder offset vc_offsets lag_parked} {
    set pi $::pi
    file mkdir $folder
    set file [open [file join $folder whole_calibration.txt] w]
    puts $file " time v(vin2) v(out) v(vcm) v(clk) v(cmp_en) v(xdut.xcore.vc) v(xdut.vdac)"
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i*50e-12}]
        set phase [expr {2*$pi*20e6*$t}]
        set edge [expr {int(round($t/12.5e-9))}]
        set last_edge [expr {int(floor($t/12.5e-9 + 1e-6))}]
        set clock [expr {fmod($t, 12.5e-9) < 6.25e-9 ? 1.8 : 0.0}]
        set step [expr {($edge - 17) % 20}]
        set trial_edge [expr {$edge >= 17 && $edge < 77}]
        set enabled [expr {($edge >= 8 && $edge < 16) || ($trial_edge && $step >= 8 && $step % 2 == 0) ? 1.8 : 0.0}]
        set returned [expr {$last_edge >= 77 || ($last_edge >= 17 && ($last_edge - 17) % 20 >= 9)}]
        set trial [expr {min(max(($last_edge - 17)/20, 0), 2)}]
        set lag [expr {$returned ? 95.0 : $lag_parked}]
        set tone [expr {$returned ? 0.04*sin($phase) : 0.0}]
        puts $file [format "%.6e %.9f %.9f %.9f %.3f %.3f %.9f %.9f" $t [expr {0.9 + 0.1*sin($phase)}] \
            [expr {0.9 + $offset + 0.1*sin($phase - $lag*$pi/180)}] 0.9 $clock $enabled \
            [expr {1.5 + [lindex $vc_offsets $trial] + $tone}] 1.5]
    }
    close $file
    set file [open [file join $folder whole_distortion.txt] w]
    puts $file " time v(out)"
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i*100e-12}]
        puts $file [format "%.6e %.9f" $t [expr {0.9 + 0.05*sin(2*$pi*5e6*$t)}]]
    }
    close $file
    set file [open [file join $folder whole_ac.txt] w]
    puts $file "93.0 1.0"
    close $file
}

proc figures {folder} {
    set figures {}
    foreach line [split [exec tclsh $::post $folder] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set folder [makeDirectory run_lag95]
write_run $folder 95 0.003 "93.0 1.0"
set known [figures $folder]

# FIGURES OF A KNOWN RUN
test lag {a 95 degree lag reads 95, not -95 or 265} -body {
    expr {abs([dict get $known lp_phase_deg] - 95) < 0.1}
} -result 1

test shift {2 degrees over 1 degree per percent reads +2%} -body {
    expr {abs([dict get $known cal_shift_pct] - 2.0) < 0.1}
} -result 1

test decision-mean {a 3 mV offset reads 3 mV at the decision edges, where the fundamental cancels} -body {
    expr {abs([dict get $known decision_mean_mv] - 3.0) < 0.1}
} -result 1

test decision-edges-isolated {the acquisition edges, fired back to back, are not counted} -body {
    dict get $known decision_edges
} -result 30

test vc-decision {vc 4 mV above the DAC reads +4 mV, with the bootstrap's signal cancelled} -body {
    set folder [makeDirectory run_vc_high]
    write_run $folder 95 0.003 "93.0 1.0" 0.004
    expr {abs([dict get [figures $folder] vc_decision_mv] - 4.0) < 0.1}
} -result 1

test vc-decision-sign {vc 1.5 mV below the DAC reads -1.5 mV} -body {
    set folder [makeDirectory run_vc_low]
    write_run $folder 85 -0.002 "85.0 1.0" -0.0015
    expr {abs([dict get [figures $folder] vc_decision_mv] + 1.5) < 0.1}
} -result 1

# FIRST PAIR OF A TRIAL
# The first pair straddles the plates' return, so a mean over all six edges reads vc 6.7 mV low and out
# 4.2 mV low here.
set folder [makeDirectory run_trials]
write_trials $folder 0.002 {0.0015 0.0015 0.0015} 110
set trials [figures $folder]

test trial-edges {three trials of six decisions are found} -body {
    dict get $trials decision_edges
} -result 18

test vc-decision-first-pair {vc 1.5 mV above the DAC reads +1.5 mV when the first pair has no bootstrap tone} -body {
    expr {abs([dict get $trials vc_decision_mv] - 1.5) < 0.1}
} -result 1

test decision-mean-first-pair {out 2 mV above vcm reads +2 mV when the first pair lags 110 degrees} -body {
    expr {abs([dict get $trials decision_mean_mv] - 2.0) < 0.1}
} -result 1

test first-pair-mean {the first pair, one edge at 110 and one at 95 degrees of lag, reads its own mean} -body {
    set expected [expr {2.0 + 50.0*(cos(110*$pi/180) - cos(95*$pi/180))}]
    expr {abs([dict get $trials first_pair_mean_mv] - $expected) < 0.1}
} -result 1

test vc-decision-first-pair-sign {vc 2.5 mV below the DAC reads -2.5 mV with the other first-pair lag} -body {
    set folder [makeDirectory run_trials_low]
    write_trials $folder -0.001 {-0.0025 -0.0025 -0.0025} 80
    set figures [figures $folder]
    list [expr {abs([dict get $figures vc_decision_mv] + 2.5) < 0.1}] [expr {abs([dict get $figures decision_mean_mv] + 1.0) < 0.1}]
} -result {1 1}

# WORST TRIAL
test vc-worst-first {a first trial 4 mV off, then 1 and -2.5 mV, reads 4 mV in trial 0} -body {
    set folder [makeDirectory run_worst_first]
    write_trials $folder 0.002 {0.004 0.001 -0.0025} 110
    set figures [figures $folder]
    list [expr {abs([dict get $figures vc_decision_worst_mv] - 4.0) < 0.1}] [dict get $figures vc_decision_worst_trial]
} -result {1 0}

test vc-worst-last {trials -2.5, 1 and -4 mV off read -4 mV in trial 2, and the last trial alone reads -4 mV} -body {
    set folder [makeDirectory run_worst_last]
    write_trials $folder 0.002 {-0.0025 0.001 -0.004} 110
    set figures [figures $folder]
    list [expr {abs([dict get $figures vc_decision_worst_mv] + 4.0) < 0.1}] [dict get $figures vc_decision_worst_trial] \
        [expr {abs([dict get $figures vc_decision_mv] + 4.0) < 0.1}]
} -result {1 2 1}

test thd {a 1% second harmonic reads -40 dBc} -body {
    expr {abs([dict get $known thd_db] + 40) < 0.05}
} -result 1

test offset-sign {a negative offset reads negative} -body {
    set folder [makeDirectory run_negative]
    write_run $folder 85 -0.002 "85.0 1.0"
    set figures [figures $folder]
    list [expr {abs([dict get $figures decision_mean_mv] + 2.0) < 0.1}] [expr {abs([dict get $figures lp_phase_deg] - 85) < 0.1}]
} -result {1 1}

# BROKEN RUNS
test missing-folder {a run that wrote nothing fails} -body {
    exec tclsh $post [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {*no such file*}

test missing-vc {a run that did not write vc fails} -body {
    set folder [makeDirectory run_no_vc]
    write_run $folder 95 0.003 "93.0 1.0"
    set file [open [file join $folder whole_calibration.txt] r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set file [open [file join $folder whole_calibration.txt] w]
    foreach line $lines {
        puts $file [join [lrange [regexp -all -inline {\S+} $line] 0 end-2] " "]
    }
    close $file
    exec tclsh $post $folder
} -returnCodes error -match glob -result {*v(xdut.xcore.vc)*}

test partial-trial {decision edges that are not whole trials of six fail} -body {
    set folder [makeDirectory run_partial_trial]
    write_run $folder 95 0.003 "93.0 1.0"
    set file [open [file join $folder whole_calibration.txt] r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set file [open [file join $folder whole_calibration.txt] w]
    puts $file [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        # the comparator stops after 25 decisions
        if {[lindex $fields 0] > 0.88e-6} {
            lset fields 5 0.000
        }
        puts $file [join $fields " "]
    }
    close $file
    exec tclsh $post $folder
} -returnCodes error -match glob -result {*not whole trials of six*}

test garbled-ac {a garbled AC line fails} -body {
    set folder [makeDirectory run_garbled]
    write_run $folder 95 0.003 "93.0"
    exec tclsh $post $folder
} -returnCodes error -match glob -result {*not a lag and a slope*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
