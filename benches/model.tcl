source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] tone.tcl]

set root [pwd]
set benches [file join $root benches]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set osdi [file join $root build model lowbiq.osdi]

# Identification frequencies span the codes' f0 over the corners, and the compared codes span the DAC.
set frequencies {10e6 20e6 30e6}
set codes {0 16 32 48 63}
# The gate feed's corner sits near 1 MHz, so the bootstrap is read down to half of it.
set bootstrap_frequencies {0.5e6 1e6 2e6 5e6}
set vcr_points 25

# DECKS
proc template {name substitutions} {
    global benches
    set file [open [file join $benches $name] r]
    set text [read $file]
    close $file
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z]+@} $text missing]} {
        error "$name: $missing was left in the deck"
    }
    return $text
}

proc run {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set file [open $deck w]
    puts -nonewline $file $text
    close $file
    set messages [file join $folder $name.stderr]
    # in the run's folder, so that files the deck writes stay there
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2> $messages} message]
    cd $here
    if {$failed} {
        error "ngspice $name failed, see $log: $message"
    }
    set lines {}
    foreach path [list $log $messages] {
        set file [open $path r]
        lappend lines {*}[split [read $file] \n]
        close $file
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*error|fatal|no convergence|measure.*failed|out of interval} $line]} {
            error "ngspice $name: $line"
        }
    }
    return [model::read_log $log]
}

proc code_lines {code vdd body} {
    set lines [list "* CODE $code"]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend lines "alter vbit$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join [concat $lines [list [string map [list @CODE@ $code] $body]]] \n]
}

set f0_lines {ac dec 400 4meg 80meg
let lag = -cph(v(out))*180/pi
meas ac f0_code@CODE@ when lag=90
let f0_code@CODE@_mhz = f0_code@CODE@/1e6
echo "f0_code@CODE@_mhz = $&f0_code@CODE@_mhz"
destroy $curplot}

# FILTER CAPACITORS FROM THE NETLIST
# C1's and C2's MIM units and the wiring that the extraction put across them, copied into the core's
# deck with their top plate on a source, so that the kit's model of this corner gives their value.
proc capacitor_copies {netlist} {
    set file [open $netlist r]
    set text [read $file]
    close $file
    if {![regexp {\.subckt lowbiq_core [^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "$netlist holds no lowbiq_core"
    }
    set copies {}
    foreach capacitor {c1 c2} pair {{out vin1} {z vin3}} {
        set units 0
        set count 0
        foreach line [split $body \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 4} {
                continue
            }
            set nodes [lsort [lrange $fields 1 2]]
            if {$nodes ne [lsort $pair]} {
                continue
            }
            set element [string tolower [lindex $fields 0]]
            incr count
            if {[lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
                incr units
                lappend copies "X${capacitor}_$count ${capacitor}_top 0 [join [lrange $fields 3 end]]"
            } elseif {[string index $element 0] eq "c"} {
                lappend copies "C${capacitor}_$count ${capacitor}_top 0 [lindex $fields 3]"
            } else {
                error "[lindex $fields 0] between [join $pair { and }] is not a capacitor"
            }
        }
        if {$units == 0} {
            error "no MIM unit between [join $pair { and }] in lowbiq_core"
        }
    }
    return [join $copies \n]
}

# CHARACTERISATION
proc characterise {} {
    global env kit_cells root frequencies vcr_points bootstrap_frequencies
    set taps {}
    for {set k 0} {$k < 63} {incr k} {
        lappend taps xdac.tap$k
    }
    set excitations {}
    foreach f $frequencies {
        lappend excitations "ac lin 1 $f $f" "let c1 = imag(-i(vc1))/(2*pi*frequency)" \
            "let c2 = imag(-i(vc2))/(2*pi*frequency)" "echo \"c1_at_$f = \$&c1 0\"" \
            "echo \"c2_at_$f = \$&c2 0\"" "destroy \$curplot"
        lappend excitations "foreach source vin2 vin3 iout" "  alter \$source ac = 1" "  ac lin 1 $f $f" \
            "  foreach node out vin1 vin2 vin3 xcore.z xcore.wn xcore.vc" "    let re = real(v(\$node))" \
            "    let im = imag(v(\$node))" "    echo \"{\$source}_at_${f}_{\$node} = \$&re \$&im\"" "  end" \
            "  alter \$source ac = 0" "  destroy \$curplot" "end"
    }
    foreach f $bootstrap_frequencies {
        lappend excitations "alter vin2 ac = 1" "ac lin 1 $f $f" "foreach node out xcore.wn xcore.vc" \
            "  let re = real(v(\$node))" "  let im = imag(v(\$node))" "  echo \"vin2_at_${f}_{\$node} = \$&re \$&im\"" \
            "end" "alter vin2 ac = 0" "destroy \$curplot"
    }
    set deck [template model_core.sp [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @CELLS@ $kit_cells @GATE@ 1.5 @CAPACITORS@ [capacitor_copies $env(SIGNOFF_NETLIST)] \
        @TAPS@ $taps @EXCITATIONS@ [join $excitations \n] @POINTS@ $vcr_points]]
    return [run model_core $deck]
}

# LARGE SIGNAL
# The VDIBA's and the vcr's shapes from DC sweeps of the schematic cells, which the extraction's
# capacitances do not change, at the gate voltage of code 32
proc sweep_lines {name source from to x y} {
    join [list "dc $source $from $to 0.01" "let x = $x" "let y = $y" "let n = 0" \
        "while n < length(x)" "  let xn = x\[n\]" "  let yn = y\[n\]" "  echo \"$name = \$&xn \$&yn\"" \
        "  let n = n + 1" "end" "destroy \$curplot"] \n
}

proc large_signal {p} {
    global env root folder
    set gate_drive [expr {[lindex [dict get $p taps] 32] - [dict get $p vcm]}]
    set sweeps [join [list \
        [sweep_lines ota vd -0.25 0.25 {v(out_ota) - v(vcm)} {i(vz)}] \
        [sweep_lines pushing vzb {$zlow} {$zhigh} {v(z_buffer) - $z0} {i(vwb)}] \
        [sweep_lines following vwb {$wnlow} {$wnhigh} {$wn0 - v(wn_buffer)} {i(vwb)}] \
        [sweep_lines vcr vds -0.15 0.15 {v(drain) - v(source)} {-i(vds)}] \
        [sweep_lines body vmean -0.1 0.1 {v(mean) - v(vcm)} {-i(vdrain_mean)/10m}]] \n]
    set figures [run model_blocks [template model_blocks.sp [list @HEADER@ $env(SIGNOFF_HEADER) @ROOT@ $root \
        @GATE@ $gate_drive @SWEEPS@ $sweeps]]]
    foreach name {ota pushing following vcr body} {
        set x_list {}
        set y_list {}
        foreach point [dict get $figures $name] {
            lappend x_list [lindex $point 0]
            lappend y_list [lindex $point 1]
        }
        set sweep($name) [list $x_list $y_list]
    }
    lassign [model::compression {*}$sweep(ota)] slope k2 k3
    dict set p ota_k2 $k2
    dict set p ota_k3 $k3
    # M6 loses current as z rises and M5 as wn falls, so both sweeps run toward turning off. The square
    # laws are fitted within 50 mV of rest, where the 50 mV tone works them, because both devices curve
    # more there than the square law through the whole sweep has it.
    lassign [model::square_law {*}[model::central {*}$sweep(pushing) 0.05]] slope overdrive
    dict set p buffer_overdrive $overdrive
    lassign [model::square_law {*}[model::central {*}$sweep(following) 0.05]] slope overdrive
    dict set p follower_overdrive $overdrive
    dict set p buffer_cross [model::cross_term [dict get $figures crossing]]

    # M5's gate at 5 MHz
    set columns [tone::read_columns [file join $folder model_gate_charge.txt]]
    set stop [lindex [dict get $columns time] end]
    foreach node {wn_buffer vb5_buffer} {
        lassign [tone::window [dict get $columns time] [dict get $columns v($node)] [expr {$stop - 400e-9}] $stop] \
            t samples($node)
    }
    set gate [model::gate_charge 5e6 [phasor [tone::component $t $samples(wn_buffer) 5e6]] \
        [phasor [tone::component $t $samples(vb5_buffer) 5e6]] [phasor [tone::component $t $samples(vb5_buffer) 10e6]]]
    dict set p follower_gate_charge [dict get $gate charge]
    dict set p follower_gate_quadrature [dict get $gate quadrature]

    lassign [model::expansion {*}$sweep(vcr)] slope k1 k3
    dict set p vcr_k1 $k1
    dict set p vcr_k3 $k3

    # The body effect as a rise of the threshold with the channel's mean, from the conductance's slope
    # and the law's own slope at the sweep's drive
    lassign [model::compression {*}$sweep(body)] slope k2 k3
    set g0 [lindex [lindex $sweep(body) 1] [expr {[llength [lindex $sweep(body) 1]]/2}]]
    set law [vcr_law $p]
    set drive [expr {([model::triode $law [expr {$gate_drive + 1e-3}]] - [model::triode $law [expr {$gate_drive - 1e-3}]]) \
        /2e-3/[model::triode $law $gate_drive]}]
    dict set p vcr_body [expr {-$slope/$g0/$drive}]
    return $p
}

# The vcr's triode law as the fit left it in the parameters
proc vcr_law {p} {
    dict create slope [dict get $p vcr_slope] vt [dict get $p vcr_vt] knee [dict get $p vcr_knee] \
        theta [dict get $p vcr_theta]
}

# A component of tone::component, amplitude and phase in degrees, as a complex phasor
proc phasor {component} {
    lassign $component amplitude phase
    set radians [expr {$phase*acos(-1)/180}]
    list [expr {$amplitude*cos($radians)}] [expr {$amplitude*sin($radians)}]
}

proc parameters {figures} {
    global frequencies bootstrap_frequencies
    set pi [expr {acos(-1)}]
    set vcm [model::figure $figures dc_vcm]
    set p [dict create]

    # FILTER CAPACITORS
    foreach name {c1 c2} {
        set sum 0.0
        foreach f $frequencies {
            set sum [expr {$sum + [lindex [model::figure $figures ${name}_at_$f 2] 0]}]
        }
        dict set p $name [expr {$sum/[llength $frequencies]}]
    }

    # NODE EQUATIONS AT EACH FREQUENCY
    set gm_values {}
    set buffer_values {}
    set admittances {}
    foreach key {c_z g_z c_out c_in c_bridge g_ac} {
        set sums($key) 0.0
    }
    foreach f $frequencies {
        set w [expr {2*$pi*$f}]
        set s [list 0 $w]
        set by_source {}
        foreach source {vin2 vin3 iout} {
            set e [dict create current [expr {$source eq "iout" ? {1 0} : {0 0}}]]
            foreach node {out vin1 vin2 vin3 z wn} probe {out vin1 vin2 vin3 xcore.z xcore.wn} {
                dict set e $node [model::figure $figures ${source}_at_${f}_$probe 2]
            }
            dict set by_source $source $e
        }
        set all [dict values $by_source]
        lassign [model::z_node $s [dict get $p c2] $all] gm yz yf
        lassign [model::out_node $s [dict get $p c1] $all] yout yv yin
        lassign [model::buffer $yv [list [dict get $by_source vin3] [dict get $by_source iout]]] gb yb
        lappend gm_values $gm
        lappend buffer_values $gb
        lappend admittances $yb
        set sums(c_z) [expr {$sums(c_z) + [lindex $yz 1]/$w}]
        set sums(g_z) [expr {$sums(g_z) + [lindex $yz 0]}]
        set sums(c_out) [expr {$sums(c_out) + [lindex $yout 1]/$w}]
        set sums(c_in) [expr {$sums(c_in) + [lindex $yin 1]/$w}]
        set sums(c_bridge) [expr {$sums(c_bridge) + [lindex $yv 1]/$w}]
        set sums(g_ac) [expr {$sums(g_ac) + [lindex $yv 0]}]
    }
    foreach key {c_z g_z c_out c_in c_bridge g_ac} {
        dict set p $key [expr {$sums($key)/[llength $frequencies]}]
    }

    # BOOTSTRAP
    # the part of the channel's mean that reaches the gate, driven on vin2 as the low-pass is
    set ratios {}
    set all_frequencies [lsort -real [concat $bootstrap_frequencies $frequencies]]
    foreach f $all_frequencies {
        set mean [model::mul {0.5 0} [model::add [model::figure $figures vin2_at_${f}_out 2] \
            [model::figure $figures vin2_at_${f}_xcore.wn 2]]]
        lappend ratios [model::div [model::figure $figures vin2_at_${f}_xcore.vc 2] $mean]
    }
    set bootstrap [model::high_pass $all_frequencies $ratios]
    dict set p bootstrap_fraction [dict get $bootstrap fraction]
    dict set p bootstrap_tau [dict get $bootstrap tau]
    lassign [model::pole $frequencies $gm_values] gm gm_tau
    dict set p gm $gm
    dict set p gm_tau $gm_tau
    lassign [model::pole $frequencies $buffer_values] buffer_gm buffer_tau
    dict set p buffer_gm $buffer_gm
    dict set p buffer_tau $buffer_tau
    set law [model::fit_admittance $frequencies $admittances]
    dict set p buffer_g_low [dict get $law g_low]
    dict set p buffer_g_high [dict get $law g_high]
    dict set p buffer_gate_tau [dict get $law tau]
    dict set p c_wn [dict get $law c]

    # TRIODE RESISTOR
    set vgs_list {}
    set g_list {}
    foreach point [dict get $figures vcr] {
        lassign $point vgs g
        lappend vgs_list $vgs
        lappend g_list $g
    }
    set triode [model::fit_triode $vgs_list $g_list]
    dict for {key value} $triode {
        dict set p vcr_$key $value
    }

    # TUNE DAC
    dict set p dac_bottom [expr {[model::figure $figures dc_xdac.vbot] - $vcm}]
    set taps {}
    for {set k 0} {$k < 63} {incr k} {
        lappend taps [model::figure $figures dc_xdac.tap$k]
    }
    lappend taps [model::figure $figures dc_vdd]
    dict set p taps $taps
    dict set p vcm $vcm
    return $p
}

# STRING DESIGN POINT
# The taps' equations take the constants that the DAC's generator sized the string with, so that a
# change there reaches the model.
proc string_design {} {
    global root
    set path [file join $root cells tune_dac.tcl]
    set file [open $path r]
    set text [read $file]
    close $file
    set design [dict create]
    foreach {parameter variable} {string_bottom vbot_veff string_top top_veff string_g0 code0_g
                                  string_slope slope string_knee knee string_shift shift} {
        if {![regexp -line "^set $variable +(\\S+)" $text -> value] || ![model::finite $value]} {
            error "$path sets no $variable"
        }
        dict set design $parameter $value
    }
    return $design
}

# MODEL CARD
# Names as in model/lowbiq.va. Checks that the fit left every value in its legal range.
proc model_card {p} {
    set signed {vcr_vt dac_bottom ota_k2 ota_k3 buffer_cross follower_gate_charge vcr_k1 vcr_k3 vcr_body
                string_bottom string_shift}
    set card {}
    foreach {name key} {c_one c1 c_two c2 c_z c_z c_out c_out c_in c_in c_bridge c_bridge c_wn c_wn
                        gm gm gm_tau gm_tau g_z g_z buffer_gm buffer_gm buffer_tau buffer_tau
                        buffer_g_low buffer_g_low buffer_g_high buffer_g_high buffer_gate_tau buffer_gate_tau
                        vcr_slope vcr_slope vcr_vt vcr_vt vcr_knee vcr_knee vcr_theta vcr_theta
                        dac_bottom dac_bottom ota_k2 ota_k2 ota_k3 ota_k3 buffer_overdrive buffer_overdrive
                        follower_overdrive follower_overdrive buffer_cross buffer_cross
                        follower_gate_charge follower_gate_charge vcr_k1 vcr_k1 vcr_k3 vcr_k3 vcr_body vcr_body
                        bootstrap_fraction bootstrap_fraction bootstrap_tau bootstrap_tau
                        string_bottom string_bottom string_top string_top string_g0 string_g0
                        string_slope string_slope string_knee string_knee string_shift string_shift} {
        set value [dict get $p $key]
        if {![model::finite $value] || ($name ni $signed && $value < 0)} {
            error "model parameter $name came out as $value"
        }
        lappend card "+ $name=[format %.6g $value]"
    }
    join $card \n
}

proc filter_lines {body} {
    global codes vdd
    set lines {}
    foreach code $codes {
        lappend lines [code_lines $code $vdd $body]
    }
    join $lines \n
}

# MAIN
# Sourced by the tests, the script stops at its procedures.
if {[info exists ::model_procedures_only]} {
    return
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {
    if {![file exists $osdi]} {
        error "$osdi is missing, make model builds it"
    }
    set p [dict merge [large_signal [parameters [characterise]]] [string_design]]
    set card [open [file join $folder lowbiq_model.card] w]
    puts $card ".model lowbiq_model lowbiq\n[model_card $p]"
    close $card

    set transistor [run model_filter [template model_filter.sp [list @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) @CELLS@ $kit_cells @ROOT@ $root @CODES@ [filter_lines $f0_lines]]]]

    set vc_lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend vc_lines [code_lines $code $vdd "op\necho \"vc_code@CODE@_v = \$&v(vc)\"\ndestroy \$curplot"]
    }
    set model [run model_va [template model_va.sp [list @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) @CELLS@ $kit_cells @OSDI@ $osdi @PARAMETERS@ [model_card $p] \
        @CODES@ [join [concat $vc_lines [list [filter_lines $f0_lines]]] \n]]]]

    set f0_model {}
    set f0_transistor {}
    foreach code $codes {
        lappend f0_model [model::figure $model f0_code${code}_mhz]
        lappend f0_transistor [model::figure $transistor f0_code${code}_mhz]
    }
    set error_pct [model::worst_error_pct $f0_model $f0_transistor]

    set tap_error 0.0
    for {set code 0} {$code < 64} {incr code} {
        set difference [expr {abs([model::figure $model vc_code${code}_v] - [lindex [dict get $p taps] $code])}]
        set tap_error [expr {max($tap_error, $difference)}]
    }
    set r_mos [expr {1e-3/[model::triode [vcr_law $p] [expr {[lindex [dict get $p taps] 32] - [dict get $p vcm]}]]}]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
puts [format "f0_error_pct = %.3f" $error_pct]
puts [format "gm_us = %.2f" [expr {1e6*[dict get $p gm]}]]
puts [format "gm_tau_ps = %.1f" [expr {1e12*[dict get $p gm_tau]}]]
puts [format "cz_ff = %.1f" [expr {1e15*[dict get $p c_z]}]]
puts [format "c1_pf = %.4f" [expr {1e12*[dict get $p c1]}]]
puts [format "c2_pf = %.4f" [expr {1e12*[dict get $p c2]}]]
puts [format "cout_ff = %.1f" [expr {1e15*[dict get $p c_out]}]]
puts [format "cin_ff = %.1f" [expr {1e15*[dict get $p c_in]}]]
puts [format "cbridge_ff = %.1f" [expr {1e15*[dict get $p c_bridge]}]]
puts [format "buffer_gain = %.4f" [expr {[dict get $p buffer_gm]/[dict get $p buffer_g_low]}]]
puts [format "buffer_rout_ohm = %.1f" [expr {1.0/[dict get $p buffer_g_low]}]]
puts [format "buffer_rout_high_ohm = %.1f" [expr {1.0/[dict get $p buffer_g_high]}]]
puts [format "buffer_gate_tau_ns = %.2f" [expr {1e9*[dict get $p buffer_gate_tau]}]]
puts [format "vcr_vt_v = %.4f" [dict get $p vcr_vt]]
puts [format "vcr_fit_worst_pct = %.3f" [dict get $p vcr_worst_pct]]
puts [format "r_mos_kohm_code32 = %.4f" $r_mos]
puts [format "dac_bottom_mv = %.1f" [expr {1e3*[dict get $p dac_bottom]}]]
puts [format "ota_k3_per_v2 = %.3f" [dict get $p ota_k3]]
puts [format "buffer_overdrive_v = %.3f" [dict get $p buffer_overdrive]]
puts [format "follower_overdrive_v = %.3f" [dict get $p follower_overdrive]]
puts [format "vcr_k1_per_v = %.3f" [dict get $p vcr_k1]]
puts [format "buffer_cross_ua_per_v2 = %.1f" [expr {1e6*[dict get $p buffer_cross]}]]
puts [format "follower_gate_charge_per_v = %.3f" [dict get $p follower_gate_charge]]
puts [format "follower_gate_quadrature = %.3f" [dict get $p follower_gate_quadrature]]
puts [format "bootstrap_fraction = %.4f" [dict get $p bootstrap_fraction]]
puts [format "bootstrap_corner_mhz = %.3f" [expr {1e-6/(2*acos(-1)*[dict get $p bootstrap_tau])}]]
puts [format "vcr_body = %.4f" [dict get $p vcr_body]]
puts [format "dac_tap_error_mv = %.2f" [expr {1e3*$tap_error}]]
foreach code $codes model $f0_model transistor $f0_transistor {
    puts [format "f0_model_mhz_code%d = %.4f" $code $model]
    puts [format "f0_transistor_mhz_code%d = %.4f" $code $transistor]
}
