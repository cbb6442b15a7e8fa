namespace eval tone {}

# READ A WRDATA FILE
# Columns come back as lists keyed by the header's names. A missing file, a missing header, a short
# row or a field that is not a number is an error, so that a broken run never gives a figure.
proc tone::read_columns {path} {
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] < 2} {
        error "$path: no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: the first line is not a header"
        }
        set columns($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path: line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    return [array get columns]
}

# SAMPLES IN A WINDOW
proc tone::window {times values start stop} {
    set t {}
    set v {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend t $time
            lappend v $value
        }
    }
    if {[llength $t] < 16} {
        error "window $start to $stop holds [llength $t] samples"
    }
    return [list $t $v]
}

# ONE FOURIER COMPONENT
# Trapezoidal integration over the samples, which must span whole periods of the frequency.
# Returns the amplitude and the phase in degrees of a cos(2 pi f t + phase).
proc tone::component {times values frequency} {
    set pi [expr {acos(-1)}]
    set in_phase 0.0
    set quadrature 0.0
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span <= 0} {
        error "the samples span no time"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set w [expr {2*$pi*$frequency}]
        set in_phase [expr {$in_phase + 0.5*($t1 - $t0)*($v0*cos($w*$t0) + $v1*cos($w*$t1))}]
        set quadrature [expr {$quadrature + 0.5*($t1 - $t0)*($v0*sin($w*$t0) + $v1*sin($w*$t1))}]
    }
    set a [expr {2*$in_phase/$span}]
    set b [expr {2*$quadrature/$span}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)*180/$pi}]]
}

# PHASE LAG OF ONE SIGNAL BEHIND ANOTHER
# Wrapped into -180 to 180 degrees, positive when the output lags.
proc tone::lag {times input output frequency} {
    set phase_in [lindex [tone::component $times $input $frequency] 1]
    set phase_out [lindex [tone::component $times $output $frequency] 1]
    set lag [expr {$phase_in - $phase_out}]
    while {$lag > 180} {set lag [expr {$lag - 360}]}
    while {$lag <= -180} {set lag [expr {$lag + 360}]}
    return $lag
}

# TOTAL HARMONIC DISTORTION
# Harmonics 2 to the given order, in dB below the fundamental.
proc tone::thd_db {times values frequency {order 9}} {
    set fundamental [lindex [tone::component $times $values $frequency] 0]
    set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {$fundamental <= 1e-6*$largest} {
        error "no fundamental at $frequency Hz"
    }
    set power 0.0
    for {set k 2} {$k <= $order} {incr k} {
        set amplitude [lindex [tone::component $times $values [expr {$k*$frequency}]] 0]
        set power [expr {$power + $amplitude*$amplitude}]
    }
    if {$power <= 0} {
        error "no harmonic power"
    }
    return [expr {10*log10($power) - 20*log10($fundamental)}]
}

# RISING EDGES
# Times at which a clock crosses a threshold upwards, by linear interpolation.
proc tone::rising_edges {times clock threshold} {
    set edges {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set c0 [lindex $clock [expr {$i - 1}]]
        set c1 [lindex $clock $i]
        if {$c0 < $threshold && $c1 >= $threshold} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend edges [expr {$t0 + ($threshold - $c0)*($t1 - $t0)/($c1 - $c0)}]
        }
    }
    return $edges
}

# VALUE AT A TIME
proc tone::at {times values time} {
    set n [llength $times]
    set low 0
    set high [expr {$n - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the samples"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v0}
    return [expr {$v0 + ($time - $t0)*($v1 - $v0)/($t1 - $t0)}]
}
