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

test garbled-ac {a garbled AC line fails} -body {
    set folder [makeDirectory run_garbled]
    write_run $folder 95 0.003 "93.0"
    exec tclsh $post $folder
} -returnCodes error -match glob -result {*not a lag and a slope*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
