package require tcltest
namespace import ::tcltest::*
set ::records_procedures_only 1
source [file join [file dirname [info script]] .. .. doc model_records.tcl]
source [file join [file dirname [info script]] .. .. benches model_records.tcl]

proc corner_folder {corner text} {
    set folder [makeDirectory records_[clock clicks]]
    file mkdir [file join $folder $corner]
    set file [open [file join $folder $corner results.txt] w]
    puts -nonewline $file $text
    close $file
    return $folder
}

# RESULTS
test load-figures {records and figures read back under their names} -body {
    set folder [corner_folder tt "sweep f0_code0_mhz = 11.11\ncalibration_phase2 code_found = 33\n"]
    lassign [records::load $folder tt] figures failures
    list [dict get $figures sweep.f0_code0_mhz] [dict get $figures calibration_phase2.code_found] $failures
} -result {11.11 33 {}}

test load-failure {a failed record is kept with its reason} -body {
    set folder [corner_folder ss_hot "distortion failed: ngspice model_thd failed\n"]
    lindex [records::load $folder ss_hot] 1
} -result {{ss_hot, distortion: ngspice model_thd failed}}

test load-garbled {a line that is neither a figure nor a failure is a failure} -body {
    set folder [corner_folder tt "sweep f0_code0_mhz 11.11\n"]
    lindex [records::load $folder tt] 1
} -result {{tt: unreadable line 'sweep f0_code0_mhz 11.11'}}

test load-missing {a corner without results failed as a whole} -body {
    lindex [records::load [makeDirectory records_empty] ff_cold] 1
} -result {{ff_cold: no results, the corner's run did not finish}}

test value-absent {a figure that is missing shows as failed, never as a number} -body {
    records::value [dict create sweep.f0_code1_mhz 11.34] sweep.f0_code2_mhz %.2f
} -result failed

# FIGURES FROM OTHER BENCHES' LOGS
test figure-of-log {a figure echoed once among a meas table is read} -body {
    figure_of [makeFile "q_end               =  1.8e+00\naperture_ps = 264.23\n" comparator_a.log] aperture_ps
} -result 264.23

test figure-of-twice {a figure echoed twice is not read as one} -body {
    figure_of [makeFile "offset_mv = 0.2\noffset_mv = 0.3\n" comparator_b.log] offset_mv
} -returnCodes error -match glob -result {*does not print offset_mv once as a number}

test figure-of-absent {a search that gave up prints no figure, which fails} -body {
    figure_of [makeFile "offset beyond the search range of 10 mV\n" comparator_c.log] offset_mv
} -returnCodes error -match glob -result {*does not print offset_mv once*}

test supply-of-header {the corner's supply comes from its header} -body {
    supply_of [makeFile "* ss_hot\n.temp 85\n.param vdd=1.71\n" header_a.spice]
} -result 1.71

test supply-of-missing {a header without vdd fails} -body {
    supply_of [makeFile "* tt\n.temp 27\n" header_b.spice]
} -returnCodes error -match glob -result {*gives no vdd}

# CARD COPIES
test card-with-known {named values are replaced and the others kept} -body {
    card_with ".model lowbiq_model lowbiq\n+ vcr_k1=0.79\n+ vcr_k3=0.58\n+ buffer_cross=0.0005\n" {vcr_k3 0 buffer_cross 0}
} -result ".model lowbiq_model lowbiq\n+ vcr_k1=0.79\n+ vcr_k3=0\n+ buffer_cross=0\n"

test card-with-missing {a value the card does not hold fails rather than leaving the term in} -body {
    card_with ".model lowbiq_model lowbiq\n+ vcr_k1=0.79\n" {vcr_mean 0}
} -returnCodes error -result {the card does not hold vcr_mean once}

test card-with-prefix {a name that is the start of another is not taken for it} -body {
    card_with ".model lowbiq_model lowbiq\n+ buffer_overdrive=0.2\n+ buffer_overdrive_high=0.3\n" {buffer_overdrive 1000}
} -result ".model lowbiq_model lowbiq\n+ buffer_overdrive=1000\n+ buffer_overdrive_high=0.3\n"

# HARMONICS
# Times printed to eight digits as wrdata prints them, so that the window holds whole periods
proc tone_file {name second third} {
    set lines [list "time v(out)"]
    for {set i 0} {$i <= 2800} {incr i} {
        set t [format %.8e [expr {$i*0.25e-9}]]
        set w [expr {2*acos(-1)*5e6*$t}]
        lappend lines "$t [expr {0.9 + 0.05*sin($w) + $second*cos(2*$w) + $third*sin(3*$w + 0.3)}]"
    }
    makeFile [join $lines \n] $name
}

test harmonics-known {0.5 mV and 0.05 mV on 50 mV read -40 and -60 dBc, in their own order} -body {
    lassign [last_periods [tone_file tone_a.txt 0.5e-3 0.05e-3]] t samples
    set first [harmonics_db $t $samples]
    lassign [last_periods [tone_file tone_b.txt 0.05e-3 0.5e-3]] t samples
    list $first [harmonics_db $t $samples]
} -result {{hd2_50mv_db -40.00 hd3_50mv_db -60.00} {hd2_50mv_db -60.00 hd3_50mv_db -40.00}}

test harmonics-window {the window is the last two periods of 5 MHz} -body {
    lassign [last_periods [tone_file tone_c.txt 0 0]] t samples
    list [format %.1f [expr {1e9*([lindex $t end] - [lindex $t 0])}]] [format %.1f [expr {1e9*[lindex $t 0]}]]
} -result {400.0 300.0}

test harmonics-garbled {a tone file with a broken row fails} -body {
    last_periods [makeFile "time v(out)\n0 0.9\n1e-9 0.91 0.2\n" tone_d.txt]
} -returnCodes error -match glob -result {*line 3 has 3 fields*}

test harmonics-silent {a flat output has no fundamental, which fails} -body {
    harmonics_db {0 1e-7 2e-7 3e-7 4e-7} {0 0 0 0 0}
} -returnCodes error -result {no fundamental at 5 MHz}

# PAGE
test page-counts-failures {the page lists each failure, and its script then exits with an error} -body {
    set folder [corner_folder tt "distortion failed: no f0 against code\n"]
    set script [file join [file dirname [info script]] .. .. doc model_records.tcl]
    set status [catch {exec tclsh $script $folder} text options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "*- tt, distortion: no f0 against code*" $text] \
        [string match "*- ss_cold: no results*" $text] [string match "*Code  tt*" $text]
} -result {1 1 1 1 1}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
