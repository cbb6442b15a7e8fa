package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root doc crossings.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# SYNTHETIC RUN FOLDERS
proc write_rows {folder bench corner values table} {
    set spec [file join $folder $bench $corner spec]
    write_file [file join $spec values.csv] "row,where,value,unit,netlist\n$values"
    write_file [file join $spec table.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n$table"
}

set runs [makeDirectory runs]

# CONFIGURATION
test config-include {an included file's corners and rows come first, a row keeps its corners} -body {
    set folder [makeDirectory config]
    write_file [file join $folder base.toml] "kind = \"models\"\n\[\[corner\]\]\nname = \"tt\" # typical\nvdd = 1.8\n\n\[\[spec\]\]\nname = \"power\"\nfigure = \"whole.power_mw\"\ncorners = \[\"tt\"\]\n"
    write_file [file join $folder top.toml] "include = \"[file join $folder base.toml]\"\n\n\[\[corner\]\]\nname = \"ss_hot\"\nvdd = 1.71\n"
    lassign [crossings::read_config [file join $folder top.toml]] corners specs
    list [lmap corner $corners {dict get $corner name}] [string trim [dict get [lindex $specs 0] corners]]
} -result {{tt ss_hot} tt}

# FIGURES
test figures-last {the last value of a name counts, and lines that are not a bare number are skipped} -body {
    write_file [file join $runs comparator tt spec comparator tt run.log] "offset_mv = 0.3\noffset_mv = 0.25\nlabel = high\nq_end = 1.8 at= 2e-08\n"
    write_file [file join $runs comparator tt spec comparator tt post.log] "aperture_ps = 270\n"
    set figures [crossings::figures $runs comparator tt]
    list [dict get $figures offset_mv] [dict get $figures aperture_ps] [dict exists $figures label] [dict exists $figures q_end]
} -result {0.25 270 0 0}

test figures-shift {swing's shift is the 100 mV lag less the 10 mV lag, not the reverse} -body {
    write_file [file join $runs swing tt spec swing tt post.log] "lag_vcr_10mv_deg = 88\nlag_vcr_100mv_deg = 95.5\n"
    dict get [crossings::figures $runs swing tt] lag_vcr_shift_deg
} -result 7.500

test figures-absent {a run that left no log gives no figures} -body {
    dict size [crossings::figures $runs comparator ff_hot]
} -result 0

# BLOCK JUDGEMENT
test reference-orders {the corners' range is the same whichever corner holds the greater value} -body {
    set rules {{range aperture_ps}}
    list [crossings::reference $rules {tt {aperture_ps 270} ss_cold {aperture_ps 376}}] \
        [crossings::reference $rules {tt {aperture_ps 376} ss_cold {aperture_ps 270}}]
} -result {{aperture_ps {270 376}} {aperture_ps {270 376}}}

test reference-missing {a corner without the figure fails rather than narrowing the range} -body {
    crossings::reference {{range aperture_ps}} {tt {aperture_ps 270} ss_cold {offset_mv 0.3}}
} -returnCodes error -match glob -result {*ss_cold printed no aperture_ps*}

test judge-range {a value is judged on both sides of the range} -body {
    set reference {aperture_ps {270 376}}
    lmap value {250 300 380} {
        llength [crossings::judge {{range aperture_ps}} [list aperture_ps $value] $reference 1.8]
    }
} -result {1 0 1}

test judge-over {code 0 must sit above the bottom replica, not below it} -body {
    list [crossings::judge {{over vdac_code0_v vbot_v}} {vdac_code0_v 1.41 vbot_v 1.39} {} 1.8] \
        [llength [crossings::judge {{over vdac_code0_v vbot_v}} {vdac_code0_v 1.39 vbot_v 1.41} {} 1.8]]
} -result {{} 1}

test judge-supply {code 63 at vdd is met, 40 mV under it is not} -body {
    list [crossings::judge {{supply vdac_code63_v 0.001}} {vdac_code63_v 1.8899} {} 1.89] \
        [llength [crossings::judge {{supply vdac_code63_v 0.001}} {vdac_code63_v 1.85} {} 1.89]]
} -result {{} 1}

test judge-missing {a figure that the run did not print is a miss} -body {
    crossings::judge {{below decision_ps 6250}} {offset_mv 0.3} {} 1.8
} -result {{no decision_ps}}

# ROWS
test rows-verdicts {met, missed and stretch rows read as signoff wrote them} -body {
    write_rows $runs whole ss_hot "f0,ss_hot,21.5163,MHz,schematic\nnotch,ss_hot,16.53,dB,schematic\nq,ss_hot,0.9,,schematic\n" \
        "| f0 after calibration | at least 19, at most 21 | 21.516 | MHz | ss_hot | 21.516 | 21.516 | missed on the schematic |\n| notch | at least 30 | 16.53 | dB | ss_hot | 16.53 | 16.53 | missed on the schematic (stretch) |\n| Q | at least 0.75 | 0.9 |  | ss_hot | 0.9 | 0.9 | met on the schematic |\n"
    lmap row [crossings::rows $runs whole ss_hot] {list [dict get $row name] [dict get $row verdict] [dict get $row stretch]}
} -result {{f0 missed 0} {notch missed 1} {q met 0}}

test rows-count {a table.md shorter than values.csv fails} -body {
    write_rows $runs whole ff_hot "f0,ff_hot,20.1,MHz,schematic\nq,ff_hot,0.9,,schematic\n" \
        "| f0 | at least 19 | 20.1 | MHz | ff_hot | 20.1 | 20.1 | met on the schematic |\n"
    crossings::rows $runs whole ff_hot
} -returnCodes error -match glob -result {*2 rows and table.md 1*}

test rows-value {rows whose values disagree fail, so a stale table is never read} -body {
    write_rows $runs whole tt "f0,tt,20.1,MHz,schematic\n" \
        "| f0 | at least 19 | 19.8 | MHz | tt | 19.8 | 19.8 | met on the schematic |\n"
    crossings::rows $runs whole tt
} -returnCodes error -match glob -result {*reads 20.1 in values.csv and 19.8*}

test rows-corner {a row from another corner fails} -body {
    write_rows $runs whole ss_cold "f0,tt,20.1,MHz,schematic\n" \
        "| f0 | at least 19 | 20.1 | MHz | tt | 20.1 | 20.1 | met on the schematic |\n"
    crossings::rows $runs whole ss_cold
} -returnCodes error -match glob -result {*not ss_cold*}

test rows-garbled {a values.csv line with missing fields fails} -body {
    write_rows $runs whole ff_cold "f0,ff_cold\n" \
        "| f0 | at least 19 | 20.1 | MHz | ff_cold | 20.1 | 20.1 | met on the schematic |\n"
    crossings::rows $runs whole ff_cold
} -returnCodes error -match glob -result {*has 2 fields, not 5*}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
