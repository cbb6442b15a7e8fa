set ::model_procedures_only 1
source [file join [file dirname [info script]] model.tcl]

# Every record is written, a failure with its reason in place of the figures.
proc record {name script} {
    global results_channel
    if {[catch {uplevel 1 $script} message]} {
        puts $results_channel "$name failed: [string map [list \n { }] $message]"
    } else {
        foreach {figure value} $message {
            puts $results_channel "$name $figure = $value"
        }
    }
    flush $results_channel
}

# One figure from a log that may print other things, which must appear exactly once
proc figure_of {path name} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set file [open $path r]
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [read $file]]
    close $file
    if {[llength $found] != 2 || ![model::finite [lindex $found 1]]} {
        error "$path does not print $name once as a number"
    }
    lindex $found 1
}

# A model card with some of its values replaced, each of which it must hold
proc card_with {text changes} {
    foreach {name value} $changes {
        set pattern "(?m)^\\+ $name=\\S+$"
        if {[regsub -all $pattern $text "+ $name=$value" text] != 1} {
            error "the card does not hold $name once"
        }
    }
    return $text
}

# The last two periods of 5 MHz in a wrdata file of v(out)
proc last_periods {path} {
    set columns [tone::read_columns $path]
    set stop [lindex [dict get $columns time] end]
    tone::window [dict get $columns time] [dict get $columns v(out)] [expr {$stop - 400e-9}] $stop
}

# The second and third harmonics in dB below the fundamental
proc harmonics_db {times values} {
    set fundamental [lindex [tone::component $times $values 5e6] 0]
    if {$fundamental <= 0} {
        error "no fundamental at 5 MHz"
    }
    set pairs {}
    foreach k {2 3} {
        set amplitude [lindex [tone::component $times $values [expr {$k*5e6}]] 0]
        if {$amplitude <= 0} {
            error "no harmonic $k"
        }
        lappend pairs hd${k}_50mv_db [format %.2f [expr {20*log10($amplitude/$fundamental)}]]
    }
    return $pairs
}

proc supply_of {header} {
    set file [open $header r]
    set text [read $file]
    close $file
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![model::finite $vdd]} {
        error "$header gives no vdd"
    }
    return $vdd
}

# Sourced by the tests, the script stops at its procedures.
if {[info exists ::records_procedures_only]} {
    return
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh benches/model_records.tcl CORNER RUN_FOLDER RESULTS"
    exit 2
}
lassign $argv corner run_folder results
set folder [file normalize [file join $run_folder records]]
file mkdir $folder
set results_channel [open $results w]

# CHARACTERISATION AND COMPARATOR RUNS
set characterised [file normalize [file join $run_folder model spec model $corner]]
set card [file join $characterised lowbiq_model.card]
set header [file join $characterised header.spice]
set comparator_log [file normalize [file join $run_folder comparator spec comparator $corner run.log]]
set cosim [file join $root build cosim lowbiq_cal_cosim.so]

record characterisation {
    foreach path [list $card $header] {
        if {![file exists $path]} {
            error "$path is missing, the model bench did not finish"
        }
    }
    list f0_error_pct [figure_of [file join $characterised command.log] f0_error_pct]
}

# F0 AGAINST CODE
set f0_by_code {}
record sweep {
    set vdd [supply_of $header]
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [code_lines $code $vdd $f0_lines]
    }
    set figures [run model_sweep [template model_sweep.sp [list @HEADER@ $header @CARD@ $card @OSDI@ $osdi \
        @CODES@ [join $lines \n]]]]
    set pairs {}
    for {set code 0} {$code < 64} {incr code} {
        set f0 [model::figure $figures f0_code${code}_mhz]
        lappend f0_by_code $f0
        lappend pairs f0_code${code}_mhz $f0
    }
    set pairs
}

# DISTORTION AGAINST AMPLITUDE
# At the code whose f0 the model puts nearest 20 MHz, over the last two periods of 5 MHz
source [file join $root benches tone.tcl]
set bits {}
record distortion {
    if {[llength $f0_by_code] != 64} {
        error "no f0 against code to choose the code from"
    }
    set code 0
    for {set k 1} {$k < 64} {incr k} {
        if {abs([lindex $f0_by_code $k] - 20.0) < abs([lindex $f0_by_code $code] - 20.0)} {
            set code $k
        }
    }
    set vdd [supply_of $header]
    set bits {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend bits @BIT$bit@ [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    set amplitudes {0.01 0.02 0.05 0.1 0.15 0.2}
    run model_thd [template model_thd.sp [concat [list @HEADER@ $header @CARD@ $card @OSDI@ $osdi \
        @AMPLITUDES@ $amplitudes] $bits]]
    set pairs [list code $code]
    foreach amplitude $amplitudes {
        set millivolts [expr {int(round($amplitude*1000))}]
        lassign [last_periods [file join $folder model_thd_$amplitude.txt]] t samples
        lappend pairs thd_${millivolts}mv_db [format %.2f [tone::thd_db $t $samples 5e6]]
        if {$millivolts == 50} {
            lappend pairs {*}[harmonics_db $t $samples]
        }
    }
    set pairs
}

# DISTORTION WITH EACH TERM REMOVED
# At the same code and 50 mV, on copies of the card. The bootstrap as a fixed fraction is the gate feed
# without its corner, as the model had it before the high-pass.
set removals {
    ota {ota_k2 0 ota_k3 0}
    buffer_square_laws {buffer_overdrive 1000 follower_overdrive 1000}
    buffer_cross {buffer_cross 0}
    follower_gate_charge {follower_gate_charge 0}
    vcr_expansion {vcr_k1 0 vcr_k3 0}
    vcr_body {vcr_body 0}
    bootstrap_corner {bootstrap_tau 1}
}
record terms {
    if {![dict exists $bits @BIT0@]} {
        error "the model's distortion chose no code"
    }
    set file [open $card r]
    set text [read $file]
    close $file
    set pairs {}
    foreach {term changes} $removals {
        set copy [file join $folder lowbiq_model_without_$term.card]
        set file [open $copy w]
        puts -nonewline $file [card_with $text $changes]
        close $file
        run model_thd_without_$term [template model_thd.sp [concat [list @HEADER@ $header @CARD@ $copy \
            @OSDI@ $osdi @AMPLITUDES@ 0.05] $bits]]
        lassign [last_periods [file join $folder model_thd_0.05.txt]] t samples
        lappend pairs without_${term}_thd_50mv_db [format %.2f [tone::thd_db $t $samples 5e6]]
    }
    set pairs
}

# DISTORTION OF THE TRANSISTORS AT THE SAME CODE
# The extracted core and the DAC at the code of the model's distortion, with the whole bench's 50 mV tone
record transistors {
    if {![dict exists $bits @BIT0@]} {
        error "the model's distortion chose no code"
    }
    run model_thd_transistors [template model_thd_transistors.sp [concat [list @HEADER@ $header \
        @NETLIST@ [file join $characterised cells.spice] @CELLS@ $kit_cells @ROOT@ $root] $bits]]
    lassign [last_periods [file join $folder model_thd_transistors.txt]] t samples
    concat [list thd_50mv_db [format %.2f [tone::thd_db $t $samples 5e6]]] [harmonics_db $t $samples]
}

# CALIBRATION FROM THE FOUR TONE PHASES
# The comparator model takes its offset and clk-to-aperture time from the comparator's bench at the corner.
foreach phase {0 1 2 3} {
    record calibration_phase$phase {
        if {![file exists $cosim]} {
            error "$cosim is missing, make cosim builds it"
        }
        set aperture [figure_of $comparator_log aperture_ps]
        set offset [figure_of $comparator_log offset_mv]
        set figures [run model_calibration_$phase [template model_calibration.sp [list @HEADER@ $header \
            @CARD@ $card @OSDI@ $osdi @COSIM@ $cosim @PHASE@ $phase @APERTURE@ ${aperture}p @OFFSET@ [expr {$offset/1000.0}]]]]
        set code [expr {int([model::figure $figures code_found])}]
        if {[llength $f0_by_code] != 64} {
            error "no f0 against code to read the calibrated code's f0 from"
        }
        list code_found $code cal_err [model::figure $figures cal_err] cal_time_us [model::figure $figures cal_time_us] \
            f0_mhz [lindex $f0_by_code $code] aperture_ps $aperture offset_mv $offset
    }
}
close $results_channel
