namespace eval crossings {
    variable config signoff/crossings/lowbiq.toml
    variable limits signoff/lowbiq.limits.toml
    variable rows_benches {whole startup span loop}
    variable block_benches {vdiba_op swing comparator tune_dac}

    # FIGURES SHOWN
    variable columns {
        vdiba_op   {source_v m5_gate_v buffer_ua ota_ua gm_us ota_offset_mv z_minus_diode_mv}
        swing      {lag_vcr_10mv_deg lag_vcr_100mv_deg lag_vcr_shift_deg lag_linear_shift_deg}
        comparator {decision_ps aperture_ps kick_residue_mv offset_mv kick_residue_next_edge_mv supply_ua_firing}
        tune_dac   {monotonic vbot_v vdac_code0_v vdac_code63_v g_step_min_pct g_step_max_pct settle_ns}
        span       {f0_code_min_mhz f0_code_max_mhz step_pct}
        loop       {pm_deg unity_mhz}
        startup    {settle_us final_deviation_mv}
        whole      {code_found f0_mhz q thd_db noise_uv cal_time_us lp_phase_deg cal_err vc_decision_mv cal_shift_pct notch_db decision_mean_mv power_mw}
    }

    # WHAT EACH BLOCK MUST DO
    # A range rule holds a figure within the least and greatest of the five corners. Below and equal
    # compare it with a bound, over with another figure, and supply with the corner's vdd.
    variable rules {
        vdiba_op {
            {range source_v}
            {range m5_gate_v}
        }
        swing {
            {range lag_vcr_shift_deg}
        }
        comparator {
            {below decision_ps 6250}
            {range aperture_ps}
            {range kick_residue_mv}
        }
        tune_dac {
            {equal monotonic 1}
            {over vdac_code0_v vbot_v}
            {supply vdac_code63_v 0.001}
            {below settle_ns 100}
        }
    }
}

# CONFIGURATION
# Reads the [[corner]] and [[spec]] tables of a configuration and of the files it includes, in that order.
proc crossings::read_config {path} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set corners {}
    set specs {}
    set table {}
    set kind {}
    foreach line [concat $lines [list {[[end]]}]] {
        set line [string trim [regsub {\s#.*$|^#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> next]} {
            if {$kind eq "corner"} {
                lappend corners $table
            } elseif {$kind eq "spec"} {
                lappend specs $table
            }
            set kind $next
            set table {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [regsub -all {[",]} $items { }]
        }
        if {$kind eq "" && $key eq "include"} {
            lassign [read_config $value] included_corners included_specs
            set corners [concat $included_corners $corners]
            set specs [concat $included_specs $specs]
        }
        dict set table $key $value
    }
    return [list $corners $specs]
}

# FIGURES OF ONE RUN
# Every "name = number" line of the deck's log and of its post script's log; the last one counts.
# A run that left no log gives no figures.
proc crossings::figures {folder bench corner} {
    set run [file join $folder $bench $corner spec $bench $corner]
    set figures {}
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {![file exists $path]} {
            continue
        }
        set file [open $path r]
        foreach line [split [read $file] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $file
    }
    if {$bench eq "swing"} {
        foreach load {vcr linear} {
            if {[dict exists $figures lag_${load}_100mv_deg] && [dict exists $figures lag_${load}_10mv_deg]} {
                dict set figures lag_${load}_shift_deg [format %.3f \
                    [expr {[dict get $figures lag_${load}_100mv_deg] - [dict get $figures lag_${load}_10mv_deg]}]]
            }
        }
    }
    return $figures
}

# ROWS OF ONE RUN, AS SIGNOFF JUDGED THEM
# values.csv names the rows and table.md gives their limits and status, in the same order. The two must
# agree in count and value, or the run folder is not what it seems.
proc crossings::rows {folder bench corner} {
    set spec [file join $folder $bench $corner spec]
    if {![file exists [file join $spec values.csv]] || ![file exists [file join $spec table.md]]} {
        return {}
    }
    set file [open [file join $spec values.csv] r]
    set values [lrange [split [string trim [read $file]] \n] 1 end]
    close $file
    set file [open [file join $spec table.md] r]
    set table [lrange [split [string trim [read $file]] \n] 2 end]
    close $file
    if {[llength $values] != [llength $table]} {
        error "$spec: values.csv holds [llength $values] rows and table.md [llength $table]"
    }
    set rows {}
    foreach value_line $values table_line $table {
        set fields [split $value_line ,]
        if {[llength $fields] != 5} {
            error "$spec: values.csv line '$value_line' has [llength $fields] fields, not 5"
        }
        lassign $fields name where value
        set cells [lmap cell [lrange [split $table_line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$spec: table.md line '$table_line' has [llength $cells] cells, not 8"
        }
        lassign $cells about limit worst unit table_where least greatest status
        if {$where ne $corner || $table_where ne $corner} {
            error "$spec: row $name is from $where and $table_where, not $corner"
        }
        if {![string is double -strict $value] || ![string is double -strict $worst]
            || abs($value - $worst) > 1e-3 * abs($value) + 1e-9} {
            error "$spec: row $name reads $value in values.csv and $worst in table.md"
        }
        set verdict [expr {[string match "met*" $status] ? "met" : "missed"}]
        lappend rows [dict create name $name value $value limit $limit unit $unit \
            verdict $verdict stretch [string match "*(stretch)*" $status]]
    }
    return $rows
}

# BLOCK JUDGEMENT
# Returns the broken rules of one run as phrases, none when the block does what it must.
proc crossings::judge {rules figures reference vdd} {
    set broken {}
    foreach rule $rules {
        lassign $rule kind name bound
        if {![dict exists $figures $name]} {
            lappend broken "no $name"
            continue
        }
        set value [dict get $figures $name]
        switch -- $kind {
            range {
                lassign [dict get $reference $name] least greatest
                if {$value < $least} {
                    lappend broken "$name [number $value] below the corners' [number $least]"
                } elseif {$value > $greatest} {
                    lappend broken "$name [number $value] above the corners' [number $greatest]"
                }
            }
            below {
                if {!($value < $bound)} {
                    lappend broken "$name [number $value] not below $bound"
                }
            }
            equal {
                if {$value != $bound} {
                    lappend broken "$name [number $value] not $bound"
                }
            }
            over {
                if {![dict exists $figures $bound]} {
                    lappend broken "no $bound"
                } elseif {!($value > [dict get $figures $bound])} {
                    lappend broken "$name [number $value] not above $bound [number [dict get $figures $bound]]"
                }
            }
            supply {
                if {abs($value - $vdd) > $bound} {
                    lappend broken "$name [number $value] not at vdd $vdd"
                }
            }
            default {
                error "unknown rule $kind"
            }
        }
    }
    return $broken
}

# Least and greatest of each range figure over the corners; a corner without the figure is an error,
# because the range would then be narrower than the corners print.
proc crossings::reference {rules runs} {
    set reference {}
    foreach rule $rules {
        lassign $rule kind name
        if {$kind ne "range"} {
            continue
        }
        set values {}
        dict for {corner figures} $runs {
            if {![dict exists $figures $name]} {
                error "corner $corner printed no $name, so its range is unknown"
            }
            lappend values [dict get $figures $name]
        }
        dict set reference $name [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $reference
}

# RESTRUCTUREDTEXT
proc crossings::list_table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [concat [list $header] $lines] {
        set first 1
        foreach cell $line {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc crossings::literal {names} {
    return [lmap name $names {string cat ``$name``}]
}

proc crossings::number {value} {
    return [expr {abs($value) >= 1000 ? [format %.0f $value] : [format %.4g $value]}]
}

proc crossings::cell {figures name} {
    return [expr {[dict exists $figures $name] ? [number [dict get $figures $name]] : "none"}]
}

proc crossings::command {bench corner} {
    variable config
    set samples [expr {$bench eq "whole" ? " --samples 0" : ""}]
    return "signoff sim $config $bench --corner $corner --out build/crossings/$bench/$corner$samples"
}

# PAGE
proc crossings::page {folder} {
    variable config
    variable limits
    variable columns
    variable rules
    variable rows_benches
    variable block_benches

    lassign [read_config $config] all_corners specs
    lassign [read_config $limits] locked_corners
    set corner_names [lmap corner $locked_corners {dict get $corner name}]
    set crossings {}
    foreach corner $all_corners {
        if {[dict get $corner name] ni $corner_names} {
            lappend crossings $corner
        }
    }
    set crossing_names [lmap corner $crossings {dict get $corner name}]
    foreach corner $all_corners {
        set vdd([dict get $corner name]) [dict get $corner vdd]
    }
    set tt_only {}
    foreach spec $specs {
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {[dict exists $spec corners] && $bench in $rows_benches} {
            lappend tt_only [dict get $spec name]
        }
    }
    set misses {}
    set absent 0

    append page "Range crossings\n===============\n\n"
    append page "This page is generated by ``doc/crossings.tcl`` from the runs of ``make crossings``. Rerun\n"
    append page "``make crossings`` rather than editing it.\n\n"
    append page "LOWBIQ's five corners move the MOS and passive corners together: slow transistors with high R and C\n"
    append page "at 1.71 V, fast transistors with low R and C at 1.89 V, each at -40 C and 85 C. The specification's\n"
    append page "ranges allow more than that. The supply runs from 1.71 to 1.89 V and the temperature from -40 to 85 C\n"
    append page "whatever the process, and the kit's MOS and passive corners are independent. We therefore run every\n"
    append page "bench once at the crossings that the corners leave out:\n\n"
    append page "- slow and cold at 1.89 V, where the slow corners use 1.71 V,\n"
    append page "- fast and hot at 1.71 V, where the fast corners use 1.89 V,\n"
    append page "- slow transistors with low R and C, and fast transistors with high R and C, at both temperature\n"
    append page "  ends, so that the passives move against the transistors.\n\n"
    append page "Slow transistors with low R and C at -40 C and 1.71 V is already a corner of ``signoff/lowbiq.toml``,\n"
    append page "because it loads the VDIBA most during calibration. It is run here as well.\n\n"
    append page [list_table {Crossing Process {Supply (V)} {Temperature (C)} {R and C}} [lmap corner $crossings {
        list ``[dict get $corner name]`` [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res]
    }]]
    append page "\nThe crossings are corners of ``$config``, which includes ``signoff/lowbiq.toml``. CI runs\n"
    append page "``signoff run`` on ``signoff/*.toml`` alone, so it never sees them.\n\n"

    append page "Running\n-------\n\n"
    append page "``make crossings`` runs each bench at one corner per call, three calls at a time, and then writes\n"
    append page "this page (``make crossings-table`` writes it again from the runs). Each run is\n\n"
    append page "::\n\n    signoff sim $config BENCH --corner CORNER --out build/crossings/BENCH/CORNER\n\n"
    append page "with ``--samples 0`` for ``whole``, so that the mismatch row is left out. One corner per call lets\n"
    append page "signoff's own ``spec/table.md`` judge each row at that crossing alone.\n"
    set elapsed [file join $folder elapsed_s]
    if {[file exists $elapsed]} {
        set file [open $elapsed r]
        set seconds [string trim [read $file]]
        close $file
        append page [format "The simulations of the last ``make crossings`` took %d min %02d s of wall time, three at a time.\n" \
            [expr {$seconds / 60}] [expr {$seconds % 60}]]
    }
    append page "\n"

    # BLOCK BENCHES
    append page "Block benches\n-------------\n\n"
    append page "The block benches have no rows of the specification. They run at the five corners as well, and a\n"
    append page "block meets its crossing when it still does what the filter needs of it:\n\n"
    append page "- VDIBA (``vdiba_op``): the input pair's lower source ``source_v`` and M5's gate ``m5_gate_v`` stay within the range\n"
    append page "  that the five corners print, whose low ends are the edges the design review accepted at ss_cold.\n"
    append page "- VDIBA at the calibration swing (``swing``): the lag's growth from 10 to 100 mV with the vcr,\n"
    append page "  ``lag_vcr_shift_deg``, stays within the corners' range. About 1.2 degrees is 1% of f0.\n"
    append page "- Comparator: it decides within 6250 ps, before the controller reads it on the next falling clock\n"
    append page "  edge, and its clk-to-aperture delay and kickback residue stay within the corners' range.\n"
    append page "- Tune DAC: its taps are monotonic, code 0 sits above the bottom replica and code 63 at vdd, and a\n"
    append page "  code settles within 100 ns, the eight clock cycles that the controller allows.\n\n"
    foreach bench $block_benches {
        set runs {}
        foreach name $corner_names {
            dict set runs $name [figures $folder $bench $name]
        }
        set reference [reference [dict get $rules $bench] $runs]
        set lines {}
        foreach name [concat $corner_names $crossing_names] {
            set figures [figures $folder $bench $name]
            if {[dict size $figures] == 0} {
                set result "missed, no run"
                incr absent
            } else {
                set broken [judge [dict get $rules $bench] $figures $reference $vdd($name)]
                set result [expr {[llength $broken] ? "missed, [join $broken {, }]" : "met"}]
            }
            if {$result ne "met"} {
                lappend misses [list $bench $name $result]
            }
            set label [expr {$name in $corner_names ? "$name (corner)" : "``$name``"}]
            lappend lines [concat [list $label] [lmap column [dict get $columns $bench] {cell $figures $column}] [list $result]]
        }
        append page "$bench\n[string repeat ~ [string length $bench]]\n\n"
        append page "``[command $bench CORNER]``\n\n"
        append page [list_table [concat Corner [literal [dict get $columns $bench]] Result] $lines]
        append page "\n"
    }

    # ROW BENCHES
    append page "Row benches\n-----------\n\n"
    append page "Each row is judged at the crossing by ``signoff sim`` itself, and the result below is its\n"
    append page "``spec/table.md``. Stretch rows gate nothing and are listed apart. The rows\n"
    append page "[join [literal $tt_only] { and }] hold at tt alone, so their figures are printed but not judged here.\n\n"
    foreach bench $rows_benches {
        set limit_line [list Limit]
        set lines {}
        set limit_text {}
        set limit_rank {}
        foreach name $crossing_names {
            set figures [figures $folder $bench $name]
            set judged [rows $folder $bench $name]
            set missed {}
            set stretch_missed {}
            foreach row $judged {
                set row_name [dict get $row name]
                # a figure shows the limit of its row at every corner, else its stretch row, else its tt row
                set rank [expr {$row_name in $tt_only ? 1 : [dict get $row stretch] ? 2 : 3}]
                set note [lindex {{} { (tt alone)} { (stretch)} {}} $rank]
                foreach spec $specs {
                    if {[dict get $spec name] eq $row_name} {
                        set figure [lindex [split [dict get $spec figure] .] 1]
                        if {![dict exists $limit_rank $figure] || [dict get $limit_rank $figure] < $rank} {
                            dict set limit_rank $figure $rank
                            dict set limit_text $figure "[dict get $row limit]$note"
                        }
                    }
                }
                if {$row_name in $tt_only} {
                    continue
                }
                if {[dict get $row verdict] eq "missed"} {
                    if {[dict get $row stretch]} {
                        lappend stretch_missed $row_name
                    } else {
                        lappend missed $row_name
                    }
                }
            }
            if {[llength $judged] == 0} {
                set result "missed, no run"
                incr absent
            } elseif {[llength $missed]} {
                set result "missed [join $missed {, }]"
            } else {
                set result met
            }
            if {[llength $stretch_missed]} {
                append result ", stretch missed [join $stretch_missed {, }]"
            }
            if {![string match met* $result]} {
                lappend misses [list $bench $name $result]
            }
            lappend lines [concat [list ``$name``] [lmap column [dict get $columns $bench] {cell $figures $column}] [list $result]]
        }
        foreach column [dict get $columns $bench] {
            lappend limit_line [expr {[dict exists $limit_text $column] ? [dict get $limit_text $column] : ""}]
        }
        lappend limit_line ""
        append page "$bench\n[string repeat ~ [string length $bench]]\n\n"
        append page "``[command $bench CROSSING]``\n\n"
        append page [list_table [concat Crossing [literal [dict get $columns $bench]] Result] [concat [list $limit_line] $lines]]
        append page "\n"
    }

    # MISSES
    append page "Misses\n------\n\n"
    if {[llength $misses] == 0} {
        append page "Every block did what it must and every row was met at every crossing.\n"
    } else {
        append page [list_table {Bench Corner Result} [lmap miss $misses {
            lassign $miss bench name result
            list $bench ``$name`` $result
        }]]
    }
    return [list $page $absent]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/crossings.tcl RUN_FOLDER"
        exit 2
    }
    lassign [crossings::page [lindex $argv 0]] page absent
    puts -nonewline $page
    if {$absent} {
        puts stderr "$absent runs printed nothing"
        exit 1
    }
}
