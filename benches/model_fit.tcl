namespace eval model {}

# FIGURES FROM A LOG
# Lines "name = value ..." become a dict of lists, several lines under one name append in order.
# A log with none of them is an error, so that a simulation that stopped early gives no figure.
proc model::read_log {path} {
    if {![file exists $path]} {
        error "$path: no log"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (.*)$} [string trim $line] -> name values]} {
            continue
        }
        set numbers [regexp -all -inline {\S+} $values]
        foreach number $numbers {
            if {![finite $number]} {
                error "$path: $name reads '$values', not numbers"
            }
        }
        dict lappend figures $name $numbers
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures"
    }
    return $figures
}

# One value or one complex pair printed under a name, which must have been printed exactly once
proc model::figure {figures name {count 1}} {
    if {![dict exists $figures $name]} {
        error "$name was not printed"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$name was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {[llength $value] != $count} {
        error "$name holds [llength $value] numbers, not $count"
    }
    return [expr {$count == 1 ? [lindex $value 0] : $value}]
}

# COMPLEX ARITHMETIC
# A complex number is a list of its real and imaginary parts.
proc model::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br*$br + $bi*$bi)}]
    if {$d == 0} {
        error "division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}

proc model::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Phase in degrees, positive for a lead
proc model::phase {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])*180/acos(-1)}
}

# TWO EQUATIONS IN TWO UNKNOWNS
# Solves x a1 + y b1 = c1 and x a2 + y b2 = c2 over the complex numbers. Two excitations that
# drive the node alike leave it singular, which is an error rather than a wild figure.
proc model::solve {a1 b1 c1 a2 b2 c2} {
    set determinant [sub [mul $a1 $b2] [mul $a2 $b1]]
    set scale [expr {[magnitude [mul $a1 $b2]] + [magnitude [mul $a2 $b1]]}]
    if {$scale == 0 || [magnitude $determinant] < 1e-9*$scale} {
        error "the two excitations do not separate the unknowns"
    }
    set x [div [sub [mul $c1 $b2] [mul $c2 $b1]] $determinant]
    set y [div [sub [mul $a1 $c2] [mul $a2 $c1]] $determinant]
    return [list $x $y]
}

# TRIODE CONDUCTANCE
# g = slope u / (1 + theta u), with u = knee ln(1 + exp(x)) / (1 + exp(-x)) and x = (vgs - vt) / knee,
# the EKV interpolation of the channel conductance at zero drain-source voltage, from weak to strong
# inversion. The same law is in the Verilog-A model.
proc model::overdrive {vt knee vgs} {
    set x [expr {($vgs - $vt)/$knee}]
    if {$x > 40} {
        return [expr {$vgs - $vt}]
    }
    if {$x < -40} {
        return [expr {$knee*exp(2*$x)}]
    }
    expr {$knee*log(1.0 + exp($x))/(1.0 + exp(-$x))}
}

proc model::triode {law vgs} {
    set u [overdrive [dict get $law vt] [dict get $law knee] $vgs]
    expr {[dict get $law slope]*$u/(1.0 + [dict get $law theta]*$u)}
}

# For a given vt and knee, g (1 + theta u) = slope u is linear in slope and theta. Both come from
# least squares on the relative error, and vt and knee from a search that narrows around the best.
proc model::fit_linear {vgs_list g_list vt knee} {
    # each point gives slope (u / g) - theta u = 1, solved by the normal equations
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set a1 0.0
    set b1 0.0
    foreach vgs $vgs_list g $g_list {
        set b [overdrive $vt $knee $vgs]
        set a [expr {$b/$g}]
        set aa [expr {$aa + $a*$a}]
        set ab [expr {$ab + $a*$b}]
        set bb [expr {$bb + $b*$b}]
        set a1 [expr {$a1 + $a}]
        set b1 [expr {$b1 + $b}]
    }
    set determinant [expr {$aa*$bb - $ab*$ab}]
    if {$determinant == 0} {
        error "the conductance points do not fix the law"
    }
    set slope [expr {($a1*$bb - $b1*$ab)/$determinant}]
    set theta [expr {-($aa*$b1 - $ab*$a1)/$determinant}]
    return [dict create slope $slope theta $theta vt $vt knee $knee]
}

proc model::worst_relative {law vgs_list g_list} {
    set worst 0.0
    foreach vgs $vgs_list g $g_list {
        set error [expr {abs([triode $law $vgs]/$g - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

proc model::fit_triode {vgs_list g_list} {
    if {[llength $vgs_list] < 6 || [llength $vgs_list] != [llength $g_list]} {
        error "the conductance sweep holds [llength $vgs_list] gate voltages and [llength $g_list] conductances"
    }
    foreach g $g_list {
        if {$g <= 0} {
            error "a conductance of $g is not a triode channel"
        }
    }
    set vt_low [expr {[::tcl::mathfunc::min {*}$vgs_list] - 0.2}]
    set vt_high [::tcl::mathfunc::max {*}$vgs_list]
    set knee_low 0.005
    set knee_high 0.2
    set best {}
    set best_error Inf
    for {set round 0} {$round < 8} {incr round} {
        for {set i 0} {$i <= 12} {incr i} {
            set vt [expr {$vt_low + ($vt_high - $vt_low)*$i/12.0}]
            for {set j 0} {$j <= 12} {incr j} {
                set knee [expr {$knee_low*pow($knee_high/$knee_low, $j/12.0)}]
                set law [fit_linear $vgs_list $g_list $vt $knee]
                if {[dict get $law slope] <= 0 || [dict get $law theta] < 0} {
                    continue
                }
                set error [worst_relative $law $vgs_list $g_list]
                if {$error < $best_error} {
                    set best_error $error
                    set best $law
                }
            }
        }
        if {$best eq {}} {
            error "no triode law fits the conductance sweep"
        }
        set vt_step [expr {($vt_high - $vt_low)/6.0}]
        set vt_low [expr {[dict get $best vt] - $vt_step}]
        set vt_high [expr {[dict get $best vt] + $vt_step}]
        set knee_step [expr {pow($knee_high/$knee_low, 1.0/6.0)}]
        set knee_low [expr {[dict get $best knee]/$knee_step}]
        set knee_high [expr {[dict get $best knee]*$knee_step}]
    }
    dict set best worst_pct [expr {100.0*$best_error}]
    return $best
}

# F0 ERROR
# Tcl takes nan and inf for doubles, which no figure may be
proc model::finite {value} {
    expr {[string is double -strict $value] && [regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]}
}

# Worst absolute error of the model's f0 against the transistors', in percent of the transistors'
proc model::worst_error_pct {model_list transistor_list} {
    if {[llength $model_list] == 0 || [llength $model_list] != [llength $transistor_list]} {
        error "[llength $model_list] model and [llength $transistor_list] transistor f0s"
    }
    set worst -1.0
    foreach model $model_list transistor $transistor_list {
        if {![finite $model] || ![finite $transistor] || $transistor <= 0} {
            error "f0 of $model against $transistor cannot be compared"
        }
        set error [expr {100.0*abs($model/$transistor - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# THREE EQUATIONS IN THREE UNKNOWNS
# Each row is {a b c d} for x a + y b + z c = d, over the complex numbers, by Cramer's rule.
proc model::determinant {rows} {
    lassign $rows r1 r2 r3
    lassign $r1 a1 b1 c1
    lassign $r2 a2 b2 c2
    lassign $r3 a3 b3 c3
    set total [mul $a1 [sub [mul $b2 $c3] [mul $b3 $c2]]]
    set total [sub $total [mul $b1 [sub [mul $a2 $c3] [mul $a3 $c2]]]]
    add $total [mul $c1 [sub [mul $a2 $b3] [mul $a3 $b2]]]
}

proc model::solve3 {rows} {
    if {[llength $rows] != 3} {
        error "three equations are needed, not [llength $rows]"
    }
    # each row scaled to its largest coefficient, so that the test for a singular set has a scale
    set scaled {}
    foreach row $rows {
        set largest 0.0
        foreach term [lrange $row 0 2] {
            set largest [expr {max($largest, [magnitude $term])}]
        }
        if {$largest == 0} {
            error "an excitation left every unknown out"
        }
        set factor [list [expr {1.0/$largest}] 0]
        set scaled_row {}
        foreach term $row {
            lappend scaled_row [mul $term $factor]
        }
        lappend scaled $scaled_row
    }
    set rows $scaled
    set matrix {}
    foreach row $rows {
        lappend matrix [lrange $row 0 2]
    }
    set determinant [determinant $matrix]
    if {[magnitude $determinant] < 1e-9} {
        error "the three excitations do not separate the unknowns"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced {}
        foreach row $rows {
            lappend replaced [lreplace [lrange $row 0 2] $column $column [lindex $row 3]]
        }
        lappend solution [div [determinant $replaced] $determinant]
    }
    return $solution
}

# NODE EQUATIONS OF THE CORE
# Each excitation is a dict of complex node voltages (out, vin1, vin2, vin3, z, wn) and the current
# driven into out. s is j omega.

# z: gm (out - vin2) = s C2 (z - vin3) + yz z + yf (z - vin2), for gm, yz and yf
proc model::z_node {s c2 excitations} {
    set rows {}
    foreach e $excitations {
        set z [dict get $e z]
        set p [dict get $e vin2]
        lappend rows [list [sub [dict get $e out] $p] [sub {0 0} $z] [sub $p $z] \
            [mul [mul $s [list $c2 0]] [sub $z [dict get $e vin3]]]]
    }
    solve3 $rows
}

# out: yout out + yv (out - wn) + yin (out - vin2) = current - s C1 (out - vin1), for yout, yv and yin
proc model::out_node {s c1 excitations} {
    set rows {}
    foreach e $excitations {
        set o [dict get $e out]
        lappend rows [list $o [sub $o [dict get $e wn]] [sub $o [dict get $e vin2]] \
            [sub [dict get $e current] [mul [mul $s [list $c1 0]] [sub $o [dict get $e vin1]]]]]
    }
    solve3 $rows
}

# wn: the buffer sinks gb z, and its output admittance yb takes the rest of what reaches wn, so
# gb z + yb wn = -yv (wn - out), for gb and yb from two excitations
proc model::buffer {yv excitations} {
    if {[llength $excitations] != 2} {
        error "the buffer takes two excitations, not [llength $excitations]"
    }
    set rows {}
    foreach e $excitations {
        set w [dict get $e wn]
        lappend rows [list [dict get $e z] $w [sub {0 0} [mul $yv [sub $w [dict get $e out]]]]]
    }
    lassign $rows r1 r2
    solve {*}$r1 {*}$r2
}

# ONE POLE
# A transconductance read at several frequencies as g / (1 + j omega tau); tau from the mean lag
proc model::pole {frequencies values} {
    set pi [expr {acos(-1)}]
    set taus {}
    foreach f $frequencies value $values {
        set w [expr {2*$pi*$f}]
        lappend taus [expr {tan(-[phase $value]*$pi/180)/$w}]
    }
    set tau [expr {[tcl::mathop::+ {*}$taus]/[llength $taus]}]
    set sum 0.0
    foreach f $frequencies value $values {
        set w [expr {2*$pi*$f}]
        set sum [expr {$sum + [magnitude $value]*sqrt(1 + $w*$w*$tau*$tau)}]
    }
    list [expr {$sum/[llength $values]}] $tau
}

# MEAN ANGULAR FREQUENCY
proc model::mean_angular {frequencies} {
    set sum 0.0
    foreach f $frequencies {
        set sum [expr {$sum + 2*acos(-1)*$f}]
    }
    return [expr {$sum/[llength $frequencies]}]
}

# NORMAL EQUATIONS
# Rows of three real coefficients and a right-hand side, summed into the three equations of least
# squares, as the complex rows that solve3 takes
proc model::normal_equations {rows} {
    set normal {}
    for {set i 0} {$i < 3} {incr i} {
        set normal_row {}
        for {set j 0} {$j < 4} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i]*[lindex $row $j]}]
            }
            lappend normal_row [list $sum 0]
        }
        lappend normal $normal_row
    }
    return $normal
}

# BUFFER OUTPUT ADMITTANCE
# yb = g_high + (g_low - g_high) / (1 + j omega tau) + j omega c, M5 losing hold of wn above 1/tau
# as its gate follows. For each tau the rest is linear, so least squares over the real and
# imaginary parts, and tau from a search that narrows around the best.
proc model::admittance_for {frequencies values tau} {
    set pi [expr {acos(-1)}]
    # c is solved in units of 1 / the mean angular frequency, so that the columns are alike in size
    set unit [mean_angular $frequencies]
    set rows {}
    foreach f $frequencies value $values {
        set w [expr {2*$pi*$f}]
        set d [expr {1 + $w*$w*$tau*$tau}]
        lappend rows [list 1.0 [expr {1/$d}] 0.0 [lindex $value 0]]
        lappend rows [list 0.0 [expr {-$w*$tau/$d}] [expr {$w/$unit}] [lindex $value 1]]
    }
    lassign [solve3 [normal_equations $rows]] high step c
    set law [dict create g_high [lindex $high 0] g_low [expr {[lindex $high 0] + [lindex $step 0]}] \
        tau $tau c [expr {[lindex $c 0]/$unit}]]
    set residual 0.0
    foreach f $frequencies value $values {
        set residual [expr {$residual + [magnitude [sub [admittance $law $f] $value]]**2}]
    }
    dict set law residual $residual
    return $law
}

proc model::admittance {law f} {
    set w [expr {2*acos(-1)*$f}]
    set tau [dict get $law tau]
    set d [expr {1 + $w*$w*$tau*$tau}]
    set step [expr {[dict get $law g_low] - [dict get $law g_high]}]
    list [expr {[dict get $law g_high] + $step/$d}] [expr {-$step*$w*$tau/$d + $w*[dict get $law c]}]
}

proc model::fit_admittance {frequencies values} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $values]} {
        error "the output admittance needs three frequencies or more"
    }
    set low [expr {log(0.1e-9)}]
    set high [expr {log(1e-6)}]
    set best {}
    for {set round 0} {$round < 6} {incr round} {
        for {set i 0} {$i <= 20} {incr i} {
            set law [admittance_for $frequencies $values [expr {exp($low + ($high - $low)*$i/20.0)}]]
            if {$best eq {} || [dict get $law residual] < [dict get $best residual]} {
                set best $law
            }
        }
        set step [expr {($high - $low)/10.0}]
        set low [expr {log([dict get $best tau]) - $step}]
        set high [expr {log([dict get $best tau]) + $step}]
    }
    return $best
}

# LARGE-SIGNAL SHAPE
# Least squares of y against three functions of x, each given as an expression in $x. The sweep is
# scaled to its widest point first, so that the three columns are alike in size.
proc model::shape {x_list y_list functions} {
    if {[llength $x_list] < 6 || [llength $x_list] != [llength $y_list] || [llength $functions] != 3} {
        error "a shape needs six points or more and three functions"
    }
    set widest 0.0
    foreach x $x_list {
        set widest [expr {max($widest, abs($x))}]
    }
    if {$widest == 0} {
        error "the sweep does not move"
    }
    set rows {}
    foreach x_value $x_list y $y_list {
        set x [expr {$x_value/$widest}]
        set row {}
        foreach function $functions {
            lappend row [expr $function]
        }
        lappend rows [concat $row $y]
    }
    set coefficients {}
    foreach value [solve3 [normal_equations $rows]] {
        lappend coefficients [lindex $value 0]
    }
    return [list $coefficients $widest]
}

# Relative coefficients of a transfer y = y0 + a (x + k2 x^2 + k3 x^3), so k2 in 1/V and k3 in 1/V^2,
# with y0 read at the point nearest the centre of the sweep
proc model::compression {x_list y_list} {
    set centre 0
    for {set i 1} {$i < [llength $x_list]} {incr i} {
        if {abs([lindex $x_list $i]) < abs([lindex $x_list $centre])} {
            set centre $i
        }
    }
    set y0 [lindex $y_list $centre]
    set shifted [lmap y $y_list {expr {$y - $y0}}]
    lassign [shape $x_list $shifted {{$x} {$x*$x} {$x*$x*$x}}] coefficients widest
    lassign $coefficients a1 a2 a3
    if {$a1 == 0} {
        error "the sweep has no slope at its centre"
    }
    list [expr {$a1/$widest}] [expr {$a2/$a1/$widest}] [expr {$a3/$a1/$widest/$widest}]
}

# The vcr's current about a fixed channel mean, i = g v (1 + k1 |v| + k3 v^2)
proc model::expansion {x_list y_list} {
    lassign [shape $x_list $y_list {{$x} {$x*abs($x)} {$x*$x*$x}}] coefficients widest
    lassign $coefficients a1 a2 a3
    if {$a1 == 0} {
        error "the sweep has no slope at its centre"
    }
    list [expr {$a1/$widest}] [expr {$a2/$a1/$widest}] [expr {$a3/$a1/$widest/$widest}]
}

# The points of a sweep within a limit of its centre at zero, with a margin for the sweep's rounding
proc model::central {x_list y_list limit} {
    set x_kept {}
    set y_kept {}
    foreach x $x_list y $y_list {
        if {abs($x) <= $limit*(1 + 1e-6)} {
            lappend x_kept $x
            lappend y_kept $y
        }
    }
    list $x_kept $y_kept
}

# A class-A stage whose device starts at overdrive v and turns off as x rises:
# y = y0 + a h(x), h = x - x^2 / (2 v) below v and v / 2 above, the square law's loss of current.
# a comes from least squares for each v, and v from a search that narrows around the best.
proc model::class_a {v x} {
    expr {$x < $v ? $x - $x*$x/(2.0*$v) : $v/2.0}
}

proc model::square_law {x_list y_list} {
    if {[llength $x_list] < 6 || [llength $x_list] != [llength $y_list]} {
        error "a square law needs six points or more"
    }
    set centre 0
    for {set i 1} {$i < [llength $x_list]} {incr i} {
        if {abs([lindex $x_list $i]) < abs([lindex $x_list $centre])} {
            set centre $i
        }
    }
    set y0 [lindex $y_list $centre]
    set low [expr {log(0.02)}]
    set high [expr {log(20.0)}]
    set best {}
    for {set round 0} {$round < 6} {incr round} {
        for {set i 0} {$i <= 20} {incr i} {
            set v [expr {exp($low + ($high - $low)*$i/20.0)}]
            set shh 0.0
            set shy 0.0
            foreach x $x_list y $y_list {
                set h [class_a $v $x]
                set shh [expr {$shh + $h*$h}]
                set shy [expr {$shy + $h*($y - $y0)}]
            }
            set a [expr {$shy/$shh}]
            set residual 0.0
            foreach x $x_list y $y_list {
                set residual [expr {$residual + ($y - $y0 - $a*[class_a $v $x])**2}]
            }
            if {$best eq {} || $residual < [lindex $best 2]} {
                set best [list $a $v $residual]
            }
        }
        set step [expr {($high - $low)/10.0}]
        set low [expr {log([lindex $best 1]) - $step}]
        set high [expr {log([lindex $best 1]) + $step}]
    }
    lrange $best 0 1
}

# BOOTSTRAP
# The part of the channel's mean that reaches the gate, as a high-pass b j w tau / (1 + j w tau) through
# the gate feed. r (1 + j w tau) = j w b tau is linear in tau and in b tau, so each ratio gives two rows
# of least squares, Re r = w tau Im r and Im r = w b tau - w tau Re r.
proc model::high_pass {frequencies ratios} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $ratios]} {
        error "the bootstrap needs its ratio at two frequencies or more"
    }
    set pi [expr {acos(-1)}]
    # both unknowns in units of 1 / the mean angular frequency, so that the columns are alike in size
    set unit [mean_angular $frequencies]
    set rows {}
    foreach f $frequencies ratio $ratios {
        lassign $ratio re im
        set w [expr {2*$pi*$f/$unit}]
        lappend rows [list [expr {$w*$im}] 0.0 $re] [list [expr {-$w*$re}] $w $im]
    }
    foreach key {aa ab bb ay by} {
        set sum($key) 0.0
    }
    foreach row $rows {
        lassign $row a b y
        set sum(aa) [expr {$sum(aa) + $a*$a}]
        set sum(ab) [expr {$sum(ab) + $a*$b}]
        set sum(bb) [expr {$sum(bb) + $b*$b}]
        set sum(ay) [expr {$sum(ay) + $a*$y}]
        set sum(by) [expr {$sum(by) + $b*$y}]
    }
    set determinant [expr {$sum(aa)*$sum(bb) - $sum(ab)*$sum(ab)}]
    if {$determinant <= 1e-12*$sum(aa)*$sum(bb)} {
        error "the ratios do not fix the bootstrap's corner"
    }
    set tau [expr {($sum(ay)*$sum(bb) - $sum(by)*$sum(ab))/$determinant}]
    set product [expr {($sum(aa)*$sum(by) - $sum(ab)*$sum(ay))/$determinant}]
    if {$tau <= 0 || $product <= 0} {
        error "the gate does not follow the channel's mean as a high-pass"
    }
    dict create fraction [expr {$product/$tau}] tau [expr {$tau/$unit}]
}

# M5'S GATE CHARGE
# wn driven by a sine with z held. The gate's fundamental against wn's gives the fraction a and the
# corner tau of a high-pass a j w tau / (1 + j w tau). A charge Cgs c u^2 on the gate-source capacitance,
# with u = wn - gate, reaches the gate as a c tau d(u^2)/dt through 1 / (1 + j 2 w tau), so the
# second harmonic gives c. Its imaginary part, a share of |c|, says how well that form holds.
proc model::gate_charge {frequency wn gate harmonic} {
    set ratio [div $gate $wn]
    lassign $ratio re im
    if {$re <= 0 || $im <= 0} {
        error "the gate does not lead wn as a high-pass"
    }
    set x [expr {$re/$im}]
    set fraction [expr {$re + $im/$x}]
    set w [expr {2*acos(-1)*$frequency}]
    set tau [expr {$x/$w}]
    set u [sub $wn $gate]
    set square [mul {0.5 0} [mul $u $u]]
    set path [div [list 0 [expr {2*$w*$tau*$fraction}]] [list 1 [expr {2*$x}]]]
    set charge [div $harmonic [mul $path $square]]
    dict create fraction $fraction tau $tau charge [lindex $charge 0] \
        quadrature [expr {abs([lindex $charge 1])/[magnitude $charge]}]
}

# M6'S GAIN AGAINST ITS DRAIN
# The mixed difference of the buffer's current at the four corners of a square about rest in z and wn,
# which no square or cube of either alone reaches. Points are {z wn current}.
proc model::cross_term {points} {
    if {[llength $points] < 4} {
        error "the cross term needs the four corners, not [llength $points] points"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "a point reads '$point', not z, wn and a current"
        }
    }
    set z_list [lmap point $points {lindex $point 0}]
    set w_list [lmap point $points {lindex $point 1}]
    set z_low [tcl::mathfunc::min {*}$z_list]
    set z_high [tcl::mathfunc::max {*}$z_list]
    set w_low [tcl::mathfunc::min {*}$w_list]
    set w_high [tcl::mathfunc::max {*}$w_list]
    set span [expr {($z_high - $z_low)*($w_high - $w_low)}]
    if {$span <= 0} {
        error "the points do not span a square in z and wn"
    }
    set total 0.0
    foreach corner [list [list $z_high $w_high 1] [list $z_high $w_low -1] [list $z_low $w_high -1] [list $z_low $w_low 1]] {
        lassign $corner z w sign
        set found {}
        foreach point $points {
            if {abs([lindex $point 0] - $z) <= 1e-6*($z_high - $z_low) && abs([lindex $point 1] - $w) <= 1e-6*($w_high - $w_low)} {
                set found $point
            }
        }
        if {$found eq {}} {
            error "no point at z $z and wn $w"
        }
        set total [expr {$total + $sign*[lindex $found 2]}]
    }
    expr {$total/$span}
}
