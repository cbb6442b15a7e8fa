package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# The readers and Eq. (6) import without matplotlib, so the system's python3 runs them.
proc python {script} {
    set program "import sys\nsys.path.insert(0, '[file join $::root doc]')\nimport datasheet_plots as plots\n$script"
    exec python3 -c $program 2>@1
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

set folder [makeDirectory datasheet]

# EQUATION (6)
test equation-lowpass-q {the low-pass gain at f0 is Q, here 0.8, not its inverse} -body {
    python {print(round(abs(plots.equation6("lowpass", 20e6, 20e6, 0.8)), 4))}
} -result 0.8

test equation-bandpass-sign {the band-pass is inverting, -1 at f0} -body {
    python {h = plots.equation6("bandpass", 20e6, 20e6, 0.8); print(round(h.real, 4), round(h.imag, 4))}
} -result {-1.0 0.0}

test equation-bandpass-width {the band-pass edges are f0/Q apart} -body {
    python {
import math
f0, q = 20e6, 0.8
low = f0*(math.sqrt(1 + 1/(4*q*q)) - 1/(2*q))
high = f0*(math.sqrt(1 + 1/(4*q*q)) + 1/(2*q))
print(round(abs(plots.equation6("bandpass", low, f0, q)), 4), round(abs(plots.equation6("bandpass", high, f0, q)), 4))
}
} -result {0.7071 0.7071}

test equation-highpass-lowpass-order {the high-pass passes above f0 and the low-pass below, not the reverse} -body {
    python {print(round(abs(plots.equation6("highpass", 2e9, 20e6, 1)), 3), round(abs(plots.equation6("lowpass", 2e9, 20e6, 1)), 6))}
} -result {1.0 0.0001}

test equation-allpass {the all-pass keeps unit gain and lags 180 degrees at f0} -body {
    python {
h = plots.equation6("allpass", 20e6, 20e6, 1)
print(round(abs(plots.equation6("allpass", 7e6, 20e6, 1)), 6), round(h.real, 4), abs(round(h.imag, 4)))
}
} -result {1.0 -1.0 0.0}

test equation-notch {the band-reject is zero at f0} -body {
    python {print(abs(plots.equation6("bandreject", 20e6, 20e6, 1)) < 1e-9)}
} -result True

# PHASE
test phase-continuous {a lag passing 180 degrees goes on to -190, not back to +170} -body {
    python {
import cmath, math
values = [cmath.exp(-1j*math.radians(angle)) for angle in (0, 90, 170, 190)]
print([round(p) for p in plots.continuous_phase_deg(values, 0)])
}
} -result {[0, -90, -170, -190]}

test phase-start {the curve is moved by whole turns to start where the measured phase starts} -body {
    python {print([round(p) for p in plots.continuous_phase_deg([1, 1j, -1], 360)])}
} -result {[360, 450, 540]}

# FIGURES
test figures-last {the last value of a name counts, meas lines with spaces count, other lines do not} -body {
    write_file [file join $folder run.log] "lp_q = 0.9\nlp_q = 1.1\nrelease_at          =  4.3e-08\nbp_peak_db = -1.4 at= 2e7\nlabel = high\n"
    python "f = plots.figures('[file join $folder run.log]'); print(f\['lp_q'\], f\['release_at'\], 'bp_peak_db' in f, 'label' in f)"
} -result {1.1 4.3e-08 False False}

test figures-missing-log {a run without a log fails} -body {
    python "plots.figures('[file join $folder absent.log]')"
} -returnCodes error -match glob -result {*no such log*}

test figures-missing-name {a figure the run did not print fails} -body {
    write_file [file join $folder run.log] "lp_q = 1.1\n"
    python "plots.figure(plots.figures('[file join $folder run.log]'), 'hp_q', 'run')"
} -returnCodes error -match glob -result {*no figure hp_q*}

test figures-not-finite {a figure printed as nan fails} -body {
    write_file [file join $folder run.log] "lp_q = nan\n"
    python "plots.figure(plots.figures('[file join $folder run.log]'), 'lp_q', 'run')"
} -returnCodes error -match glob -result {*no figure lp_q*}

# DATA FILES
test columns-read {columns are read under their names} -body {
    write_file [file join $folder lowpass.txt] " frequency gain_db phase_deg\n 1e5 -0.2 -0.3\n 2e5 -0.1 -0.6\n"
    python "t = plots.columns('[file join $folder lowpass.txt]', \['gain_db'\]); print(t\['frequency'\]\[1\], t\['phase_deg'\]\[1\])"
} -result {200000.0 -0.6}

test columns-short-row {a row with a missing field fails} -body {
    write_file [file join $folder short.txt] " frequency gain_db\n 1e5 -0.2\n 2e5\n"
    python "plots.columns('[file join $folder short.txt]')"
} -returnCodes error -match glob -result {*1 fields under 2 names*}

test columns-garbled {a field that is not a number fails} -body {
    write_file [file join $folder garbled.txt] " frequency gain_db\n 1e5 -0.2\n 2e5 x\n"
    python "plots.columns('[file join $folder garbled.txt]')"
} -returnCodes error -match glob -result {*not a number*}

test columns-missing-name {a column the plot needs and the file lacks fails} -body {
    write_file [file join $folder noise.txt] " frequency onoise\n 1e4 29\n 2e4 27\n"
    python "plots.columns('[file join $folder noise.txt]', \['density_nv'\])"
} -returnCodes error -match glob -result {*no column density_nv*}

# CODE SWEEP
proc sweep_text {codes} {
    set text ""
    foreach code $codes { append text "$code [expr {11e6*1.016**$code}]\n" }
    return $text
}

test sweep-read {all 64 codes in order are read with their f0} -body {
    set codes {}
    for {set code 0} {$code < 64} {incr code} { lappend codes $code }
    write_file [file join $folder codes.txt] [sweep_text $codes]
    python "codes, f0 = plots.code_sweep('[file join $folder codes.txt]'); print(len(codes), round(f0\[0\]/1e6, 2))"
} -result {64 11.0}

test sweep-missing-code {a sweep that stopped early fails} -body {
    set codes {}
    for {set code 0} {$code < 40} {incr code} { lappend codes $code }
    write_file [file join $folder codes.txt] [sweep_text $codes]
    python "plots.code_sweep('[file join $folder codes.txt]')"
} -returnCodes error -match glob -result {*not 0 to 63 in order*}

test sweep-swapped {two codes out of order fail} -body {
    set codes {1 0}
    for {set code 2} {$code < 64} {incr code} { lappend codes $code }
    write_file [file join $folder codes.txt] [sweep_text $codes]
    python "plots.code_sweep('[file join $folder codes.txt]')"
} -returnCodes error -match glob -result {*not 0 to 63 in order*}

cleanupTests
