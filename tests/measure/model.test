package require tcltest
namespace import ::tcltest::*
set ::model_procedures_only 1
source [file join [file dirname [info script]] .. .. benches model.tcl]

set pi [expr {acos(-1)}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance*abs($b)}
}

proc near_complex {a b tolerance} {
    expr {[model::magnitude [model::sub $a $b]] <= $tolerance*[model::magnitude $b]}
}

# LOGS
test log-values {names, single values and complex pairs read back} -body {
    set path [makeFile "Note: noise\ngm_us = 723.5\nvin2_at_20e6_xcore.z = -1.0 2.5\nvcr = 0.5 1e-4\nvcr = 0.6 2e-4\n" model_a.log]
    set figures [model::read_log $path]
    list [model::figure $figures gm_us] [model::figure $figures vin2_at_20e6_xcore.z 2] [dict get $figures vcr]
} -result {723.5 {-1.0 2.5} {{0.5 1e-4} {0.6 2e-4}}}

test log-missing {a log that was never written fails} -body {
    model::read_log [file join [temporaryDirectory] no_such.log]
} -returnCodes error -match glob -result {*no log}

test log-garbled {a value that is not a number fails} -body {
    model::read_log [makeFile "gm_us = 7.2Note: gmin stepping\n" model_b.log]
} -returnCodes error -match glob -result {*not numbers}

test log-nan {a value that came out as nan fails} -body {
    model::read_log [makeFile "gm_us = nan\n" model_g.log]
} -returnCodes error -match glob -result {*not numbers}

test log-empty {a log with no figure fails} -body {
    model::read_log [makeFile "Error: no such vector\n" model_c.log]
} -returnCodes error -match glob -result {*no figures}

test figure-twice {a name printed twice is not taken as one figure} -body {
    model::figure [dict create f0 {12.0 13.0}] f0
} -returnCodes error -result {f0 was printed 2 times}

test figure-absent {a figure that was not printed fails} -body {
    model::figure [dict create f0 {12.0}] q
} -returnCodes error -result {q was not printed}

test figure-pair {a real number where a complex pair is expected fails} -body {
    model::figure [dict create z {1.0}] z 2
} -returnCodes error -result {z holds 1 numbers, not 2}

# COMPLEX ARITHMETIC
test complex-division {(1 + 2j) / (3 - 4j) is -0.2 + 0.4j} -body {
    lmap part [model::div {1 2} {3 -4}] {format %.6f $part}
} -result {-0.200000 0.400000}

test complex-phase {a lag reads negative} -body {
    format %.3f [model::phase {1 -1}]
} -result -45.000

test solve-two {two equations give back their unknowns} -body {
    set x {1 2}
    set y {-3 0.5}
    set a1 {2 1}
    set b1 {0 1}
    set a2 {1 -1}
    set b2 {4 0}
    set c1 [model::add [model::mul $x $a1] [model::mul $y $b1]]
    set c2 [model::add [model::mul $x $a2] [model::mul $y $b2]]
    lassign [model::solve $a1 $b1 $c1 $a2 $b2 $c2] xs ys
    list [near_complex $xs $x 1e-12] [near_complex $ys $y 1e-12]
} -result {1 1}

test solve-alike {two excitations that drive alike fail} -body {
    model::solve {1 0} {2 0} {1 0} {2 0} {4 0} {3 0}
} -returnCodes error -match glob -result {*do not separate*}

test solve-three-alike {three rows of which two are alike fail} -body {
    model::solve3 {{{1 0} {2 0} {3 0} {1 0}} {{2 0} {4 0} {6 0} {5 0}} {{0 1} {1 0} {0 0} {1 0}}}
} -returnCodes error -match glob -result {*do not separate*}

# NODE EQUATIONS
# Probes made up for three excitations, with the node that closes each equation computed from known
# admittances, so that the solver must give those admittances back.
proc excitations {} {
    list [dict create current {0 0} out {0.1 -0.9} vin1 {0.03 0} vin2 {1 0} vin3 {-0.04 -0.03} z {-1.0 1.2} wn {0.8 -1.1}] \
         [dict create current {0 0} out {-0.8 0.04} vin1 {0 -0.03} vin2 {0 0} vin3 {0.97 0} z {1.0 0.9} wn {-0.9 -0.75}] \
         [dict create current {1 0} out {1600 -230} vin1 {9 51} vin2 {0.1 0.6} vin3 {55 -10} z {-260 -1770} wn {530 1350}]
}

test z-node-known {gm, the z admittance and the feedback from vin2 come back} -body {
    set s [list 0 [expr {2*$pi*20e6}]]
    set c2 5e-12
    set gm {7.2e-4 -3.9e-5}
    set yz {1.3e-5 3.3e-5}
    set yf {0 2e-7}
    set closed {}
    foreach e [excitations] {
        # solve for vin3: s C2 (z - vin3) = gm (out - vin2) - yz z - yf (z - vin2)
        set z [dict get $e z]
        set p [dict get $e vin2]
        set rest [model::sub [model::sub [model::mul $gm [model::sub [dict get $e out] $p]] [model::mul $yz $z]] [model::mul $yf [model::sub $z $p]]]
        dict set e vin3 [model::sub $z [model::div $rest [model::mul $s [list $c2 0]]]]
        lappend closed $e
    }
    lassign [model::z_node $s $c2 $closed] gm_found yz_found yf_found
    list [near_complex $gm_found $gm 1e-9] [near_complex $yz_found $yz 1e-9] [near_complex $yf_found $yf 1e-6]
} -result {1 1 1}

test z-node-sign {an OTA that sinks where it should source reads a negative gm} -body {
    set s [list 0 [expr {2*$pi*20e6}]]
    set closed {}
    foreach e [excitations] {
        set z [dict get $e z]
        set rest [model::mul {-7.2e-4 0} [model::sub [dict get $e out] [dict get $e vin2]]]
        dict set e vin3 [model::sub $z [model::div $rest [model::mul $s {5e-12 0}]]]
        lappend closed $e
    }
    expr {[lindex [lindex [model::z_node $s 5e-12 $closed] 0] 0] < 0}
} -result 1

test out-node-and-buffer-known {the vcr, the shunts at out and the buffer come back} -body {
    set s [list 0 [expr {2*$pi*20e6}]]
    set c1 5e-12
    set yout {2e-6 2.7e-5}
    set yv {2.1e-4 2.7e-5}
    set yin {0 9e-6}
    set gb {2.3e-3 -3e-5}
    set yb {2.3e-3 -1.7e-4}
    set closed {}
    foreach e [excitations] {
        # vin1 closes the out node, and wn comes from the buffer given z and out
        set o [dict get $e out]
        set z [dict get $e z]
        set w [model::div [model::sub [model::mul $yv $o] [model::mul $gb $z]] [model::add $yb $yv]]
        dict set e wn $w
        set shunt [model::add [model::add [model::mul $yout $o] [model::mul $yv [model::sub $o $w]]] \
            [model::mul $yin [model::sub $o [dict get $e vin2]]]]
        set across [model::sub [dict get $e current] $shunt]
        dict set e vin1 [model::sub $o [model::div $across [model::mul $s [list $c1 0]]]]
        lappend closed $e
    }
    lassign [model::out_node $s $c1 $closed] yout_found yv_found yin_found
    lassign [model::buffer $yv_found [lrange $closed 1 2]] gb_found yb_found
    list [near_complex $yout_found $yout 1e-6] [near_complex $yv_found $yv 1e-9] [near_complex $yin_found $yin 1e-6] \
        [near_complex $gb_found $gb 1e-9] [near_complex $yb_found $yb 1e-9]
} -result {1 1 1 1 1}

# ONE POLE
test pole-known {720 uS with a 0.43 ns pole come back, not twice or half} -body {
    set values {}
    foreach f {10e6 20e6 30e6} {
        lappend values [model::div {720e-6 0} [list 1 [expr {2*$pi*$f*0.43e-9}]]]
    }
    lassign [model::pole {10e6 20e6 30e6} $values] g tau
    list [near $g 720e-6 1e-9] [near $tau 0.43e-9 1e-9]
} -result {1 1}

test pole-lead {a lead reads as a negative time constant} -body {
    set values {}
    foreach f {10e6 20e6} {
        lappend values [model::div {1e-3 0} [list 1 [expr {-2*$pi*$f*1e-10}]]]
    }
    expr {[lindex [model::pole {10e6 20e6} $values] 1] < 0}
} -result 1

# BUFFER OUTPUT ADMITTANCE
test admittance-known {the buffer's low and high conductance, corner and capacitance come back} -body {
    set law [dict create g_low 2.54e-3 g_high 2.16e-3 tau 8.7e-9 c 0.26e-12]
    set frequencies {10e6 20e6 30e6}
    set values [lmap f $frequencies {model::admittance $law $f}]
    set found [model::fit_admittance $frequencies $values]
    list [near [dict get $found g_low] 2.54e-3 1e-3] [near [dict get $found g_high] 2.16e-3 1e-3] \
        [near [dict get $found tau] 8.7e-9 1e-2] [near [dict get $found c] 0.26e-12 2e-2]
} -result {1 1 1 1}

test admittance-short {two frequencies do not fix four values} -body {
    model::fit_admittance {10e6 20e6} {{2e-3 0} {2e-3 -1e-4}}
} -returnCodes error -match glob -result {*three frequencies*}

# TRIODE LAW
test triode-known {a conductance sweep made by the law gives the law back} -body {
    set law [dict create slope 8.9e-3 vt 0.53 knee 0.046 theta 0.3]
    set vgs_list {}
    set g_list {}
    for {set i 0} {$i < 25} {incr i} {
        set vgs [expr {0.47 + 0.43*$i/24.0}]
        lappend vgs_list $vgs
        lappend g_list [model::triode $law $vgs]
    }
    set found [model::fit_triode $vgs_list $g_list]
    list [expr {[dict get $found worst_pct] < 0.05}] [near [dict get $found vt] 0.53 0.01] \
        [near [dict get $found slope] 8.9e-3 0.02]
} -result {1 1 1}

test triode-negative {a negative conductance is no triode channel and fails} -body {
    model::fit_triode {0.5 0.6 0.7 0.8 0.9 1.0} {1e-4 2e-4 -3e-4 4e-4 5e-4 6e-4}
} -returnCodes error -match glob -result {*not a triode channel}

test triode-short {three points do not fix the law} -body {
    model::fit_triode {0.5 0.6 0.7} {1e-4 2e-4 3e-4}
} -returnCodes error -match glob -result {*holds 3 gate voltages*}

# LARGE-SIGNAL SHAPE
test compression-known {a transfer with known square and cube terms about an offset gives them back} -body {
    set x_list {}
    set y_list {}
    for {set i -20} {$i <= 20} {incr i} {
        set x [expr {$i*0.01}]
        lappend x_list $x
        lappend y_list [expr {0.9 - 2.0*($x + 0.3*$x*$x - 1.5*$x*$x*$x)}]
    }
    lassign [model::compression $x_list $y_list] a k2 k3
    list [near $a -2.0 1e-9] [near $k2 0.3 1e-9] [near $k3 -1.5 1e-9]
} -result {1 1 1}

test expansion-known {a conductance rising 12% at 100 mV reads 1.2 per volt, not its square} -body {
    set x_list {}
    set y_list {}
    for {set i -25} {$i <= 25} {incr i} {
        set v [expr {$i*0.01}]
        lappend x_list $v
        lappend y_list [expr {1e-3*$v*(1 + 1.2*abs($v))}]
    }
    lassign [model::expansion $x_list $y_list] g k1 k3
    list [near $g 1e-3 1e-9] [near $k1 1.2 1e-9] [expr {abs($k3) < 1e-9}]
} -result {1 1 1}

test square-law-known {a stage that turns off at 0.3 V gives 0.3 V back, and its gain's sign} -body {
    set x_list {}
    set y_list {}
    for {set i -25} {$i <= 25} {incr i} {
        set x [expr {$i*0.01}]
        lappend x_list $x
        lappend y_list [expr {0.9 - 0.7*[model::class_a 0.3 $x]}]
    }
    lassign [model::square_law $x_list $y_list] a v
    list [near $a -0.7 1e-3] [near $v 0.3 1e-3]
} -result {1 1}

test square-law-linear {a straight line reads as an overdrive far beyond the sweep} -body {
    set x_list {}
    set y_list {}
    for {set i -25} {$i <= 25} {incr i} {
        lappend x_list [expr {$i*0.01}]
        lappend y_list [expr {0.5 + 2.0*$i*0.01}]
    }
    lassign [model::square_law $x_list $y_list] a v
    list [near $a 2.0 1e-2] [expr {$v > 5}]
} -result {1 1}

test central-kept {points within 50 mV of rest are kept in order, those beyond dropped} -body {
    model::central {-0.1 -0.05 -0.02 0 0.0500000001 0.07} {1 2 3 4 5 6} 0.05
} -result {{-0.05 -0.02 0 0.0500000001} {2 3 4 5}}

test central-square-law {the curvature at rest sets the overdrive, not the sweep's far ends} -body {
    set x_list {}
    set y_list {}
    for {set i -25} {$i <= 25} {incr i} {
        set x [expr {$i*0.01}]
        lappend x_list $x
        lappend y_list [expr {0.9 - 2e-3*($x - $x*$x/(2*0.14) - 0.5*$x*$x*$x*$x)}]
    }
    lassign [model::square_law {*}[model::central $x_list $y_list 0.05]] a v
    list [near $a -2e-3 1e-2] [near $v 0.14 2e-2]
} -result {1 1}

test shape-flat {a sweep that does not move fails} -body {
    model::compression {0 0 0 0 0 0} {1 2 3 4 5 6}
} -returnCodes error -result {the sweep does not move}

# BOOTSTRAP
proc bootstrap_ratios {fraction tau frequencies} {
    lmap f $frequencies {
        set x [expr {2*acos(-1)*$f*$tau}]
        model::div [list 0 [expr {$fraction*$x}]] [list 1 $x]
    }
}

test bootstrap-known {97% above a 0.83 MHz corner comes back, not the corner's double or half} -body {
    set frequencies {0.5e6 1e6 2e6 5e6 10e6 20e6 30e6}
    set found [model::high_pass $frequencies [bootstrap_ratios 0.97 192e-9 $frequencies]]
    list [near [dict get $found fraction] 0.97 1e-9] [near [dict get $found tau] 192e-9 1e-9]
} -result {1 1}

test bootstrap-low-pass {a gate that lags the channel's mean is no bootstrap and fails} -body {
    set ratios [lmap f {1e6 5e6 10e6} {model::div {0.97 0} [list 1 [expr {2*$pi*$f*192e-9}]]}]
    model::high_pass {1e6 5e6 10e6} $ratios
} -returnCodes error -match glob -result {*not follow*}

test bootstrap-short {one frequency does not fix the corner} -body {
    model::high_pass {5e6} [bootstrap_ratios 0.97 192e-9 {5e6}]
} -returnCodes error -match glob -result {*two frequencies*}

# M5'S GATE CHARGE
# The gate as the model has it: a high-pass of wn, and the charge's second harmonic through the gate's node
proc gate_harmonics {fraction tau charge wn} {
    set w [expr {2*acos(-1)*5e6}]
    set x [expr {$w*$tau}]
    set gate [model::mul $wn [model::div [list 0 [expr {$fraction*$x}]] [list 1 $x]]]
    set u [model::sub $wn $gate]
    set path [model::div [list 0 [expr {2*$w*$tau*$fraction*$charge}]] [list 1 [expr {2*$x}]]]
    list $gate [model::mul $path [model::mul {0.5 0} [model::mul $u $u]]]
}

test gate-charge-known {a charge square term of 1.04 per volt at 15% and 8.7 ns comes back} -body {
    set wn {0 -0.05}
    lassign [gate_harmonics 0.15 8.7e-9 1.04 $wn] gate harmonic
    set found [model::gate_charge 5e6 $wn $gate $harmonic]
    list [near [dict get $found fraction] 0.15 1e-9] [near [dict get $found tau] 8.7e-9 1e-9] \
        [near [dict get $found charge] 1.04 1e-9] [expr {[dict get $found quadrature] < 1e-9}]
} -result {1 1 1 1}

test gate-charge-sign {a charge that shrinks with the source-gate voltage reads negative} -body {
    set wn {0.03 0.04}
    lassign [gate_harmonics 0.15 8.7e-9 -2.0 $wn] gate harmonic
    format %.4f [dict get [model::gate_charge 5e6 $wn $gate $harmonic] charge]
} -result -2.0000

test gate-charge-quadrature {a harmonic turned a quarter period off the charge's form is flagged} -body {
    set wn {0 -0.05}
    lassign [gate_harmonics 0.15 8.7e-9 1.04 $wn] gate harmonic
    format %.3f [dict get [model::gate_charge 5e6 $wn $gate [model::mul $harmonic {0 1}]] quadrature]
} -result 1.000

test gate-charge-held {a gate that does not follow wn fails} -body {
    model::gate_charge 5e6 {0 -0.05} {0 0} {1e-6 0}
} -returnCodes error -match glob -result {*does not lead*}

# M6'S GAIN AGAINST ITS DRAIN
proc buffer_points {cross} {
    set points {}
    foreach z {-0.05 0 0.05} {
        foreach w {-0.05 0 0.05} {
            lappend points [list $z $w [expr {-2.3e-3*$z - 2.5e-3*$w + 5.4e-3*$z*$z - 5.9e-3*$w*$w \
                + $cross*$z*$w - 1.6e-3*$z*$z*$z - 5e-4*$z*$z*$w + 6e-5*$z*$w*$w}]]
        }
    }
    return $points
}

test cross-known {506 uA/V^2 comes back from among square and cube terms, with its sign} -body {
    list [format %.4e [model::cross_term [buffer_points 5.06e-4]]] [format %.4e [model::cross_term [lreverse [buffer_points -5.06e-4]]]]
} -result {5.0600e-04 -5.0600e-04}

test cross-corner-missing {a grid without one of its corners fails} -body {
    model::cross_term [lrange [buffer_points 5.06e-4] 0 end-1]
} -returnCodes error -match glob -result {no point at*}

test cross-garbled {a point without its current fails} -body {
    model::cross_term {{0 0 1e-3} {0.05 0.05} {0.05 0 1e-3} {0 0.05 1e-3}}
} -returnCodes error -match glob -result {*not z, wn and a current}

# F0 ERROR
test error-worst-first {the worst code is found when it comes first} -body {
    format %.3f [model::worst_error_pct {10.5 20.0 30.0} {10.0 20.1 30.0}]
} -result 5.000

test error-worst-last {and when it comes last, whatever its sign} -body {
    format %.3f [model::worst_error_pct {10.0 20.1 28.5} {10.0 20.0 30.0}]
} -result 5.000

test error-count {unequal lists of f0 fail} -body {
    model::worst_error_pct {10.0 20.0} {10.0}
} -returnCodes error -result {2 model and 1 transistor f0s}

test error-garbled {an f0 that is not a number fails} -body {
    model::worst_error_pct {10.0 nan} {10.0 20.0}
} -returnCodes error -match glob -result {*cannot be compared}

# CAPACITORS FROM THE NETLIST
test capacitors-found {the MIM units and the wiring across C1 and C2 are copied, in either node order} -body {
    set path [makeFile ".subckt lowbiq_core vin1 out z\nX1 out vin1 sky130_fd_pr__cap_mim_m3_1 l=24.33 w=24.33\nX2 z vin3 sky130_fd_pr__cap_mim_m3_1 l=24.33 w=24.33\nCw1 vin3 z 2.1e-13\nCw2 out vss 3e-14\n.ends lowbiq_core\n" model_d.spice]
    split [capacitor_copies $path] \n
} -result {{Xc1_1 c1_top 0 sky130_fd_pr__cap_mim_m3_1 l=24.33 w=24.33} {Xc2_1 c2_top 0 sky130_fd_pr__cap_mim_m3_1 l=24.33 w=24.33} {Cc2_2 c2_top 0 2.1e-13}}

test capacitors-missing {a core without C2's units fails} -body {
    capacitor_copies [makeFile ".subckt lowbiq_core vin1 out\nX1 out vin1 sky130_fd_pr__cap_mim_m3_1 l=24.33 w=24.33\n.ends lowbiq_core\n" model_e.spice]
} -returnCodes error -result {no MIM unit between z and vin3 in lowbiq_core}

test capacitors-device {a transistor across C1 is not taken for a capacitor} -body {
    capacitor_copies [makeFile ".subckt lowbiq_core vin1 out\nX1 out vin1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends lowbiq_core\n" model_f.spice]
} -returnCodes error -match glob -result {*is not a capacitor}

# A failed case must fail the make target, which tcltest alone does not do
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
