package require json

set period_ns 12.5
set supply_v 1.8

proc read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# FIGURES FROM THE REPORT AND THE ROUTER'S METRICS
proc report_figure {report name} {
    set found [regexp -all -line -inline "^$name = (\\S+)$" $report]
    if {[llength $found] != 2} {
        error "the timing and power report has [expr {[llength $found] / 2}] lines of $name, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name reads '$value', not a number"
    }
    return $value
}

proc flow_figures {report metrics} {
    set slack {}
    foreach check {setup hold} {
        foreach corner {slow fast} {
            set value [report_figure $report ${check}_slack_${corner}_ns]
            # An unconstrained design reports a slack of about 1e30
            if {abs($value) > $::period_ns} {
                error "$check slack at the $corner corner reads $value ns, beyond a period"
            }
            dict lappend slack $check $value
        }
    }
    set power [report_figure $report power_uw]
    if {$power <= 0} {
        error "power reads $power uW"
    }

    if {[catch {::json::json2dict $metrics} route]} {
        error "the router's metrics are not JSON: $route"
    }
    if {![dict exists $route detailedroute__route__drc_errors]} {
        error "the router's metrics hold no violation count"
    }
    set violations [dict get $route detailedroute__route__drc_errors]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "the router's violation count reads '$violations'"
    }

    return [dict create \
        setup_slack_ns [tcl::mathfunc::min {*}[dict get $slack setup]] \
        hold_slack_ns [tcl::mathfunc::min {*}[dict get $slack hold]] \
        route_violations $violations \
        power_uw $power \
        current_ua [format %.3f [expr {$power / $::supply_v}]]]
}

# REPORT AND METRICS GIVEN, OR RUN THE FLOW
set root [pwd]
if {[llength $argv] == 2} {
    lassign $argv report_path metrics_path
} elseif {[llength $argv] == 0} {
    foreach variable {FLOW_HOME PDK_ROOT} {
        if {![info exists env($variable)]} {
            puts stderr "$variable is not set"
            exit 1
        }
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) flow] : "build/flow"}]
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder

    # yosys-abc hangs with TERM unset or dumb, or with a long TMPDIR
    set env(TMPDIR) /tmp
    set env(TERM) xterm
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

    # The report runs through the flow's Makefile too, for its corners and folders. That target's exit
    # status is lost in a pipe, so the report's figures are read from the file it writes last.
    cd $folder
    set flow [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$folder \
        NUM_CORES=$cores]
    set status [catch {exec {*}$flow finish > make.log 2>@1}]
    if {!$status} {
        set status [catch {exec {*}$flow run RUN_SCRIPT=$root/flow/report.tcl > report.log 2>@1}]
    }
    cd $root
    if {$status} {
        puts stderr "the flow failed, see [file join $folder make.log] and report.log"
        exit 1
    }
    set report_path [file join $folder reports sky130hd lowbiq_cal base figures.txt]
    set metrics_path [file join $folder logs sky130hd lowbiq_cal base 5_2_route.json]
} else {
    puts stderr "usage: tclsh benches/flow.tcl ?REPORT METRICS?"
    exit 2
}

if {[catch {flow_figures [read_file $report_path] [read_file $metrics_path]} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %s" $name $value]
}
