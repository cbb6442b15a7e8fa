source [file join [file dirname [info script]] draw.tcl]

# WIRING PROCEDURES

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Via arrays between metal1 and metal2, or metal2 and metal3, with their metal around.
proc via1_area {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc via2_area {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc hline {x1 x2 y1 y2} {rect metal2 $x1 $y1 $x2 $y2}
proc vline {x y1 y2} {rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# Tap ring on local interconnect, drawn on its centre line like the generators' guard rings.
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        rect $contact [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]
        rect locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
        rect $contact [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]
        rect locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
}

# Contacts from a ring's local interconnect up to metal1, on a stretch of one side.
proc ring_tie {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# DEVICE GEOMETRY
# Generator cells without a guard ring: a p device's box holds its n-well, 0.18 um wider.

proc well_edge {type} {
    if {[string match p* $type]} {return 0.18}
    return 0
}

proc strip_x {type x l k} {
    expr {$x + [well_edge $type] + 0.145 + $k * ($l + 0.29)}
}

proc gate_x {type x l k} {
    expr {[strip_x $type $x $l $k] + ($l + 0.29) / 2.0}
}

proc unit_height {type w} {
    if {[string match p* $type]} {return [expr {$w + 1.0}]}
    return [expr {$w + 0.88}]
}

proc unit_width {type l nf} {
    expr {$nf * ($l + 0.29) + 0.29 + 2 * [well_edge $type]}
}

proc unit {name type x y w l nf} {
    device $name sky130_fd_pr__$type $x $y w $w l $l nf $nf guard 0
}

# Height of the top gate contacts' metal1 below the top of a unit's box.
proc pad_range {type} {
    if {[string match p* $type]} {return {0.295 0.065}}
    return {0.28 0.05}
}

# Metal1 across the top gate contacts, from x1 to x2.
proc strap {type y w x1 x2} {
    set top [expr {$y + [unit_height $type $w]}]
    lassign [pad_range $type] low high
    rect metal1 $x1 [expr {$top - $low}] $x2 [expr {$top - $high}]
}

proc gate_strap {type x y w l nf} {
    strap $type $y $w [expr {[gate_x $type $x $l 0] - $l / 2.0 + 0.02}] \
        [expr {[gate_x $type $x $l [expr {$nf - 1}]] + $l / 2.0 - 0.02}]
}

# Ties a drain strip to the gate strap above it (diode).
proc strip_to_strap {type x y w l k} {
    set top [expr {$y + [unit_height $type $w]}]
    set sx [strip_x $type $x $l $k]
    rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.6}] [expr {$sx + 0.115}] [expr {$top - [lindex [pad_range $type] 1]}]
}

# Gate riser from the strap of finger 0 up to a line at height y_line.
proc gate_riser {type x y w l y_line} {
    set top [expr {$y + [unit_height $type $w]}]
    set gx [gate_x $type $x $l 0]
    rect metal1 [expr {$gx - 0.13}] [expr {$top - [lindex [pad_range $type] 0]}] [expr {$gx + 0.13}] $y_line
    via1 $gx $y_line
}

# CELL
set width 56.0
set height 44.0

# RAILS
pin vss metal2 0 0 $width 2.4
pin vdd metal2 0 41.6 $width $height

# INPUT QUAD
# Rows of the OTA pair and the followers, common centroid A B B A with a dummy at each end,
# and the sinks below them, all in one p+ ring on vss.
set quad_left 3.5
set quad_right 20.95
set quad_bottom 3.2
set quad_top 22.2
tap_ring p $quad_left $quad_bottom $quad_right $quad_top

set channel_z 0.6
set channel_dia 1.3
set channel_source_n 2.0
set channel_source_p 2.7

set vss_strap_left 21.5
set vss_strap_right 22.9
set channel_out 23.4
set channel_vin2 24.1
set channel_vb5 24.8
set channel_loop_p 25.5
set channel_loop_n 26.2

set quad_l 1
set quad_w 3.5
set quad_h [unit_height nfet 3.5]
set gap 0.34
set dummy_width [unit_width nfet $quad_l 1]
set pair_width [unit_width nfet $quad_l 2]
set x_dummy_left 4.05
set x_a1 [expr {$x_dummy_left + $dummy_width + $gap}]
set x_b1 [expr {$x_a1 + $pair_width + $gap}]
set x_b2 [expr {$x_b1 + $pair_width + $gap}]
set x_a2 [expr {$x_b2 + $pair_width + $gap}]
set x_dummy_right [expr {$x_a2 + $pair_width + $gap}]

# line heights above a row's origin, four over the fingers and two for the gates
set line_offsets {0.85 1.63 2.41 3.19}
set gate_offsets {4.83 5.63}

proc quad_row {row y names line_ends} {
    global quad_l quad_w quad_h x_dummy_left x_a1 x_b1 x_b2 x_a2 x_dummy_right
    global line_offsets gate_offsets quad_left quad_right
    lassign $names name_a name_b
    unit ${row}_dummy_left nfet_01v8_lvt $x_dummy_left $y $quad_w $quad_l 1
    unit ${name_a}_1 nfet_01v8_lvt $x_a1 $y $quad_w $quad_l 2
    unit ${name_b}_1 nfet_01v8_lvt $x_b1 $y $quad_w $quad_l 2
    unit ${name_b}_2 nfet_01v8_lvt $x_b2 $y $quad_w $quad_l 2
    unit ${name_a}_2 nfet_01v8_lvt $x_a2 $y $quad_w $quad_l 2
    unit ${row}_dummy_right nfet_01v8_lvt $x_dummy_right $y $quad_w $quad_l 1

    lassign [lmap offset $line_offsets {expr {$y + $offset}}] source_a source_b drain_a drain_b
    lassign [lmap offset $gate_offsets {expr {$y + $offset}}] gate_a gate_b

    # sources and drains
    foreach x [list $x_a1 $x_a2] {
        via1 [strip_x nfet $x $quad_l 0] $source_a
        via1 [strip_x nfet $x $quad_l 2] $source_a
        via1 [strip_x nfet $x $quad_l 1] $drain_a
        gate_strap nfet $x $y $quad_w $quad_l 2
        gate_riser nfet $x $y $quad_w $quad_l $gate_a
    }
    foreach x [list $x_b1 $x_b2] {
        via1 [strip_x nfet $x $quad_l 0] $source_b
        via1 [strip_x nfet $x $quad_l 2] $source_b
        via1 [strip_x nfet $x $quad_l 1] $drain_b
        gate_strap nfet $x $y $quad_w $quad_l 2
        gate_riser nfet $x $y $quad_w $quad_l $gate_b
    }
    foreach level [list $source_a $source_b $drain_a $drain_b $gate_a $gate_b] ends $line_ends {
        lassign $ends x1 x2
        hline $x1 $x2 [expr {$level - 0.23}] [expr {$level + 0.23}]
        via1 [lindex $ends 2] $level
    }

    # dummies: gate, source and drain to the ring
    set top [expr {$y + $quad_h}]
    foreach x [list $x_dummy_left $x_dummy_right] {
        rect metal1 [expr {$x + 0.03}] [expr {$top - 0.55}] [expr {$x + 1.55}] [expr {$top - 0.05}]
    }
    set tie_y [expr {$y + 2.0}]
    rect metal1 [expr {$quad_left - 0.145}] [expr {$tie_y - 0.21}] [expr {$x_dummy_left + 0.26}] [expr {$tie_y + 0.21}]
    ring_tie [expr {$quad_left - 0.085}] [expr {$tie_y - 0.15}] [expr {$quad_left + 0.085}] [expr {$tie_y + 0.15}]
    rect metal1 [expr {$x_dummy_right + 1.32}] [expr {$tie_y - 0.21}] [expr {$quad_right + 0.145}] [expr {$tie_y + 0.21}]
    ring_tie [expr {$quad_right - 0.085}] [expr {$tie_y - 0.15}] [expr {$quad_right + 0.085}] [expr {$tie_y + 0.15}]
}

set row_followers 9.6
set row_pair 15.8

# A line from a unit to a channel, as x1 x2 and the channel's x.
proc span {x_from x_channel} {
    if {$x_channel < $x_from} {
        return [list [expr {$x_channel - 0.16}] [expr {$x_from + 0.16}] $x_channel]
    }
    return [list [expr {$x_from - 0.16}] [expr {$x_channel + 0.16}] $x_channel]
}

quad_row followers $row_followers {XMF1 XMF2} [list \
    [span [strip_x nfet $x_a2 $quad_l 2] $channel_source_p] \
    [span [strip_x nfet $x_b2 $quad_l 2] $channel_source_n] \
    [span [strip_x nfet $x_a1 $quad_l 1] $channel_loop_p] \
    [span [strip_x nfet $x_b1 $quad_l 1] $channel_loop_n] \
    [span [gate_x nfet $x_a1 $quad_l 0] $channel_vin2] \
    [span [gate_x nfet $x_b1 $quad_l 0] $channel_out]]

quad_row pair $row_pair {XM1 XM2} [list \
    [span [strip_x nfet $x_a2 $quad_l 2] $channel_source_p] \
    [span [strip_x nfet $x_b2 $quad_l 2] $channel_source_n] \
    [span [strip_x nfet $x_a2 $quad_l 1] $channel_dia] \
    [span [strip_x nfet $x_b2 $quad_l 1] $channel_z] \
    [span [gate_x nfet $x_a1 $quad_l 0] $channel_out] \
    [span [gate_x nfet $x_b1 $quad_l 0] $channel_vin2]]

# SINKS
set y_sink 3.75
set x_sink1 11.2
set x_sink2 [expr {$x_sink1 + [unit_width nfet 0.15 1] + $gap}]
unit XMS1 nfet_01v8_lvt $x_sink1 $y_sink 3 0.15 1
unit XMS2 nfet_01v8_lvt $x_sink2 $y_sink 3 0.15 1
set sink_source_p 4.63
set sink_source_n 5.43
set sink_vss 6.23
set sink_loop_p 8.13
set sink_loop_n 8.93
hline [expr {$channel_source_p - 0.16}] [expr {[strip_x nfet $x_sink1 0.15 0] + 0.16}] [expr {$sink_source_p - 0.23}] [expr {$sink_source_p + 0.23}]
via1 [strip_x nfet $x_sink1 0.15 0] $sink_source_p
via1 $channel_source_p $sink_source_p
hline [expr {$channel_source_n - 0.16}] [expr {[strip_x nfet $x_sink2 0.15 1] + 0.16}] [expr {$sink_source_n - 0.23}] [expr {$sink_source_n + 0.23}]
via1 [strip_x nfet $x_sink2 0.15 1] $sink_source_n
via1 $channel_source_n $sink_source_n
hline [expr {$quad_left - 0.16}] [expr {[strip_x nfet $x_sink2 0.15 0] + 0.16}] [expr {$sink_vss - 0.23}] [expr {$sink_vss + 0.23}]
via1 [strip_x nfet $x_sink1 0.15 1] $sink_vss
via1 [strip_x nfet $x_sink2 0.15 0] $sink_vss
via1 $quad_left $sink_vss
ring_tie [expr {$quad_left - 0.085}] [expr {$sink_vss - 0.15}] [expr {$quad_left + 0.085}] [expr {$sink_vss + 0.15}]
# The unused lower gate contacts get more metal1 to meet its minimum area.
foreach x [list $x_sink1 $x_sink2] {
    rect metal1 [expr {$x + 0.2}] [expr {$y_sink - 0.03}] [expr {$x + 0.53}] [expr {$y_sink + 0.28}]
}
gate_riser nfet $x_sink1 $y_sink 3 0.15 $sink_loop_p
gate_riser nfet $x_sink2 $y_sink 3 0.15 $sink_loop_n
hline [expr {[gate_x nfet $x_sink1 0.15 0] - 0.16}] [expr {$channel_loop_p + 0.16}] [expr {$sink_loop_p - 0.23}] [expr {$sink_loop_p + 0.23}]
hline [expr {[gate_x nfet $x_sink2 0.15 0] - 0.16}] [expr {$channel_loop_n + 0.16}] [expr {$sink_loop_n - 0.23}] [expr {$sink_loop_n + 0.23}]
via1 $channel_loop_p $sink_loop_p
via1 $channel_loop_n $sink_loop_n

# quad ring to the vss rail
ring_tie 4.0 [expr {$quad_bottom - 0.085}] 20.4 [expr {$quad_bottom + 0.085}]
rect metal1 4.0 0.6 20.4 [expr {$quad_bottom + 0.145}]
via1_area 4.2 0.8 20.2 2.0

# left channel
vline $channel_source_p $sink_source_p [expr {$row_pair + [lindex $line_offsets 0]}]
vline $channel_source_n $sink_source_n [expr {$row_pair + [lindex $line_offsets 1]}]

# MIRROR
# XM3 and XM4 interdigitated, one finger to a unit
set y_mirror 23.2
set x_mirror 3.6
set mirror_w 4.2
set mirror_l 0.5
set mirror_unit [unit_width pfet 0.5 1]
set mirror_dia 24.63
set mirror_z 25.53
set mirror_vdd_1 26.2
set mirror_vdd_2 27.6
foreach i {0 1 2 3} name {XM3_1 XM4_1 XM3_2 XM4_2} {
    set x [expr {$x_mirror + $i * $mirror_unit}]
    unit $name pfet_01v8_lvt $x $y_mirror $mirror_w $mirror_l 1
    via1_area [expr {[strip_x pfet $x $mirror_l 0] - 0.13}] [expr {$mirror_vdd_1 + 0.09}] [expr {[strip_x pfet $x $mirror_l 0] + 0.13}] [expr {$mirror_vdd_2 - 0.09}]
    if {[string match XM3* $name]} {
        via1 [strip_x pfet $x $mirror_l 1] $mirror_dia
        strip_to_strap pfet $x $y_mirror $mirror_w $mirror_l 1
    } else {
        via1 [strip_x pfet $x $mirror_l 1] $mirror_z
    }
}
set mirror_end [expr {$x_mirror + 4 * $mirror_unit}]
strap pfet $y_mirror $mirror_w [expr {[gate_x pfet $x_mirror $mirror_l 0] - 0.23}] [expr {[gate_x pfet [expr {$mirror_end - $mirror_unit}] $mirror_l 0] + 0.23}]
hline [expr {$channel_dia - 0.16}] [expr {$mirror_end - $mirror_unit + 1.3}] [expr {$mirror_dia - 0.23}] [expr {$mirror_dia + 0.23}]
hline [expr {$channel_z - 0.16}] [expr {$mirror_end - 0.1}] [expr {$mirror_z - 0.23}] [expr {$mirror_z + 0.23}]
hline $x_mirror [expr {$mirror_end + 0.8}] $mirror_vdd_1 $mirror_vdd_2
via1 $channel_dia $mirror_dia
via1 $channel_z $mirror_z
# n-tap
set x_ntap [expr {$mirror_end + 0.54}]
rect nsd [expr {$x_ntap - 0.145}] [expr {$y_mirror + 0.5}] [expr {$x_ntap + 0.145}] [expr {$y_mirror + 4.7}]
rect nsc [expr {$x_ntap - 0.085}] [expr {$y_mirror + 0.65}] [expr {$x_ntap + 0.085}] [expr {$y_mirror + 4.55}]
rect locali [expr {$x_ntap - 0.085}] [expr {$y_mirror + 0.57}] [expr {$x_ntap + 0.085}] [expr {$y_mirror + 4.63}]
ring_tie [expr {$x_ntap - 0.085}] [expr {$mirror_vdd_1 + 0.1}] [expr {$x_ntap + 0.085}] [expr {$mirror_vdd_2 - 0.1}]
via1_area [expr {$x_ntap - 0.13}] [expr {$mirror_vdd_1 + 0.1}] [expr {$x_ntap + 0.13}] [expr {$mirror_vdd_2 - 0.1}]
rect nwell $x_mirror $y_mirror [expr {$x_ntap + 0.5}] [expr {$y_mirror + [unit_height pfet $mirror_w]}]

vline $channel_dia [expr {$row_pair + [lindex $line_offsets 2]}] $mirror_dia
vline $channel_z [expr {$row_pair + [lindex $line_offsets 3]}] 30.51

# BUFFER
# XM6 and XM5 in the same orientation, each in its own guard ring and n-well, XM6's on vdd and XM5's on wn
set y_buffer 30.0
set x_m6 1.2
set x_m5 12.07
set buffer_w 9
set buffer_l 0.5
device XM6 sky130_fd_pr__pfet_01v8_lvt $x_m6 $y_buffer w $buffer_w l $buffer_l nf 10 guard 1
device XM5 sky130_fd_pr__pfet_01v8_lvt $x_m5 $y_buffer w $buffer_w l $buffer_l nf 10 guard 1

proc buffer_strip {x k} {expr {$x + 0.57 + 0.79 * $k}}
set buffer_low [list [expr {$y_buffer + 1.1}] [expr {$y_buffer + 2.9}]]
set buffer_mid [list [expr {$y_buffer + 3.5}] [expr {$y_buffer + 6.5}]]
set buffer_high [list [expr {$y_buffer + 7.1}] [expr {$y_buffer + 9.5}]]
foreach x [list $x_m6 $x_m5] {
    for {set k 0} {$k <= 10} {incr k} {
        set sx [buffer_strip $x $k]
        if {$k % 2 == 0} {
            set levels [list $buffer_mid]
            if {$x == $x_m6} {set levels [list $buffer_low $buffer_high]}
        } else {
            set levels [list $buffer_low $buffer_high]
            if {$x == $x_m6} {set levels [list $buffer_mid]}
        }
        foreach level $levels {
            lassign $level y1 y2
            via1_area [expr {$sx - 0.13}] [expr {$y1 + 0.09}] [expr {$sx + 0.13}] [expr {$y2 - 0.09}]
        }
    }
    # gate straps at both ends
    foreach y_strap [list [expr {$y_buffer + 0.43}] [expr {$y_buffer + 10.08}]] {
        rect metal1 [expr {$x + 0.735}] $y_strap [expr {$x + 8.305}] [expr {$y_strap + 0.15}]
    }
}
# vdd lines of XM6, and straps up to the rail that also tie its ring
hline [expr {$x_m6 + 0.3}] [expr {$x_m6 + 8.75}] {*}$buffer_low
hline [expr {$x_m6 + 0.3}] [expr {$x_m6 + 8.75}] {*}$buffer_high
rect metal2 5.5 [lindex $buffer_high 0] 9.3 41.8
ring_tie 5.7 [expr {$y_buffer + 10.66 - 0.085}] 9.1 [expr {$y_buffer + 10.66 + 0.085}]
via1_area 5.7 [expr {$y_buffer + 10.53}] 9.1 [expr {$y_buffer + 10.79}]
# wn from XM6's drains to XM5's sources and XM5's ring
hline [expr {$x_m6 + 0.3}] [expr {$x_m5 + 8.75}] {*}$buffer_mid
ring_tie [expr {$x_m5 - 0.085}] [expr {$y_buffer + 3.7}] [expr {$x_m5 + 0.085}] [expr {$y_buffer + 6.3}]
via1_area [expr {$x_m5 - 0.13}] [expr {$y_buffer + 3.7}] [expr {$x_m5 + 0.13}] [expr {$y_buffer + 6.3}]
# XM5's drains to the vss strap
hline [expr {$x_m5 + 0.3}] $vss_strap_right {*}$buffer_low
hline [expr {$x_m5 + 0.3}] $vss_strap_right {*}$buffer_high
rect metal1 $vss_strap_left 0.5 $vss_strap_right [lindex $buffer_high 1]
via1_area [expr {$vss_strap_left + 0.1}] 0.8 [expr {$vss_strap_right - 0.1}] 2.0
foreach level [list $buffer_low $buffer_high] {
    lassign $level y1 y2
    via1_area [expr {$vss_strap_left + 0.1}] [expr {$y1 + 0.1}] [expr {$vss_strap_right - 0.1}] [expr {$y2 - 0.1}]
}
# mirror vdd from XM6's lower vdd line
rect metal2 6.0 $mirror_vdd_1 7.0 [lindex $buffer_low 1]
# z into XM6's lower gate strap, and the z port from its upper strap
set y_low_strap [expr {$y_buffer + 0.51}]
hline [expr {$channel_z - 0.16}] [expr {$x_m6 + 1.2}] [expr {$y_low_strap - 0.23}] [expr {$y_low_strap + 0.23}]
via1 $channel_z $y_low_strap
via1 [expr {$x_m6 + 1.05}] $y_low_strap
set y_high_strap [expr {$y_buffer + 10.155}]
via1 3.5 $y_high_strap
via2 3.5 $y_high_strap
pin z metal3 3.0 [expr {$y_high_strap - 0.35}] 4.0 $height
# vb5 into XM5's lower gate strap
hline [expr {$x_m5 + 0.9}] [expr {$channel_vb5 + 0.16}] [expr {$y_low_strap - 0.23}] [expr {$y_low_strap + 0.23}]
via1 [expr {$x_m5 + 1.05}] $y_low_strap
via1 $channel_vb5 $y_low_strap
# wn port
via2 15.5 [expr {$y_buffer + 5.0}]
pin wn metal3 15.0 [expr {$y_buffer + 4.6}] 16.0 $height

# MIDDLE CHANNEL
set vin2_pair [expr {$row_pair + [lindex $gate_offsets 1]}]
set out_followers [expr {$row_followers + [lindex $gate_offsets 1]}]
vline $channel_vin2 2.8 $vin2_pair
via1 $channel_vin2 3.0
via2 $channel_vin2 3.0
pin vin2 metal3 [expr {$channel_vin2 - 0.5}] 0 [expr {$channel_vin2 + 0.5}] 3.3
vline $channel_out $out_followers 41.1
via1 $channel_out 40.9
via2 $channel_out 40.9
pin out metal3 [expr {$channel_out - 0.5}] 40.5 [expr {$channel_out + 0.5}] $height

# BIAS SINKS
# XMB5 and XMBN copy the ibias diode XMB1 from either side, in one p+ ring on vss.
set y_bias 3.8
set bias_w 8
set bias_l 1
set bias_left 28.0
set bias_right 42.7
set bias_top 13.9
tap_ring p $bias_left $quad_bottom $bias_right $bias_top
set x_mb5 29.0
set x_mb1 33.5
set x_mbn 38.0
set bias_vss 4.9
set bias_vb5 6.3
set bias_pbias 7.5
set bias_ibias 13.18
unit XMB5 nfet_01v8 $x_mb5 $y_bias $bias_w $bias_l 3
unit XMB1 nfet_01v8 $x_mb1 $y_bias $bias_w $bias_l 3
unit XMBN nfet_01v8 $x_mbn $y_bias $bias_w $bias_l 3
foreach x [list $x_mb5 $x_mb1 $x_mbn] {
    foreach k {0 2} {
        set sx [strip_x nfet $x $bias_l $k]
        via1_area [expr {$sx - 0.13}] [expr {$bias_vss - 0.3}] [expr {$sx + 0.13}] [expr {$bias_vss + 0.3}]
    }
}
foreach k {1 3} {
    via1 [strip_x nfet $x_mb5 $bias_l $k] $bias_vb5
    strip_to_strap nfet $x_mb1 $y_bias $bias_w $bias_l $k
    via1 [strip_x nfet $x_mbn $bias_l $k] $bias_pbias
}
strap nfet $y_bias $bias_w [expr {[gate_x nfet $x_mb5 $bias_l 0] - 0.48}] [expr {[gate_x nfet $x_mbn $bias_l 2] + 0.48}]
gate_riser nfet $x_mb5 $y_bias $bias_w $bias_l $bias_ibias
hline [expr {$x_mb5 + 0.3}] [expr {$bias_right + 0.15}] [expr {$bias_vss - 0.4}] [expr {$bias_vss + 0.4}]
ring_tie [expr {$bias_right - 0.085}] [expr {$bias_vss - 0.3}] [expr {$bias_right + 0.085}] [expr {$bias_vss + 0.3}]
via1 $bias_right $bias_vss
ring_tie 29.0 [expr {$quad_bottom - 0.085}] 42.2 [expr {$quad_bottom + 0.085}]
rect metal1 29.0 0.6 42.2 [expr {$quad_bottom + 0.145}]
via1_area 29.2 0.8 42.0 2.0

# ibias from the gates down to its port, and up to XCBT
set channel_ibias 27.1
hline [expr {$channel_ibias - 0.2}] [expr {[gate_x nfet $x_mb5 $bias_l 0] + 0.16}] [expr {$bias_ibias - 0.23}] [expr {$bias_ibias + 0.23}]
via2 $channel_ibias $bias_ibias
rect metal3 [expr {$channel_ibias - 0.3}] 0 [expr {$channel_ibias + 0.3}] 31.6
pin ibias metal3 [expr {$channel_ibias - 0.5}] 0 [expr {$channel_ibias + 0.5}] 3.3

# BUFFER GATE REPLICA
# XMR5 in its own guard ring and n-well on vcm; its drain ties to its upper gate contact.
set x_mr5 44.2
set y_mr5 4.2
device XMR5 sky130_fd_pr__pfet_01v8_lvt $x_mr5 $y_mr5 w 6 l 0.5 nf 1 guard 1
set bias_vcm 7.4
via1_area [expr {$x_mr5 + 0.57 - 0.13}] [expr {$bias_vcm - 0.3}] [expr {$x_mr5 + 0.57 + 0.13}] [expr {$bias_vcm + 0.3}]
via1 [expr {$x_mr5 + 1.36}] $bias_vb5
rect metal1 [expr {$x_mr5 + 0.83}] [expr {$y_mr5 + 6.7}] [expr {$x_mr5 + 1.475}] [expr {$y_mr5 + 7.265}]
ring_tie [expr {$x_mr5 + 1.93 - 0.085}] [expr {$bias_vcm - 0.3}] [expr {$x_mr5 + 1.93 + 0.085}] [expr {$bias_vcm + 0.3}]
via1 [expr {$x_mr5 + 1.93}] $bias_vcm
set channel_vcm 54.75
hline [expr {$x_mr5 + 0.3}] [expr {$channel_vcm + 0.16}] [expr {$bias_vcm - 0.4}] [expr {$bias_vcm + 0.4}]
vline $channel_vcm [expr {$bias_vcm - 0.3}] 41.1
via1 $channel_vcm $bias_vcm
via1 $channel_vcm 40.9
via2 $channel_vcm 40.9
pin vcm metal3 [expr {$channel_vcm - 0.5}] 40.5 [expr {$channel_vcm + 0.5}] $height

# vb5 and pbias lines
hline [expr {$channel_vb5 - 0.16}] [expr {$x_mr5 + 1.52}] [expr {$bias_vb5 - 0.3}] [expr {$bias_vb5 + 0.3}]
via1 $channel_vb5 $bias_vb5
vline $channel_vb5 $bias_vb5 $y_low_strap
set channel_pbias 28.43
hline [expr {$channel_pbias - 0.16}] [expr {[strip_x nfet $x_mbn $bias_l 3] + 0.16}] [expr {$bias_pbias - 0.3}] [expr {$bias_pbias + 0.3}]
via1 $channel_pbias $bias_pbias

# FOLLOWER CURRENT SOURCES
# XMB1 and XMB2 alternate in the outer rows and the diode XMBR fills the middle one,
# so that the three share one centroid.
set x_array 28.6
set array_left 28.0
set array_right 53.85
set array_bottom 24.2
set array_top 40.9
set array_w 4
set array_l 4
set array_unit [unit_width pfet $array_l 1]
tap_ring n $array_left $array_bottom $array_right $array_top
rect nwell [expr {$array_left - 0.33}] [expr {$array_bottom - 0.33}] [expr {$array_right + 0.33}] [expr {$array_top + 0.33}]
set array_rows {24.75 30.05 35.35}
set array_names {
    {XMB2 XMB1 XMB2 XMB1 XMB2}
    {XMBR XMBR XMBR XMBR}
    {XMB1 XMB2 XMB1 XMB2 XMB1}
}
set count [dict create]
foreach y $array_rows names $array_names {
    set shift [expr {[llength $names] == 4 ? $array_unit / 2.0 : 0}]
    set line_vdd [expr {$y + 0.95}]
    set line_loop_p [expr {$y + 1.73}]
    set line_loop_n [expr {$y + 2.53}]
    set last_p 0
    set last_n 0
    set x [expr {$x_array + $shift - $array_unit}]
    foreach name $names {
        dict incr count $name
        set x [expr {$x + $array_unit}]
        unit ${name}_[dict get $count $name] pfet_01v8 $x $y $array_w $array_l 1
        via1_area [expr {[strip_x pfet $x $array_l 0] - 0.13}] [expr {$line_vdd - 0.2}] [expr {[strip_x pfet $x $array_l 0] + 0.13}] [expr {$line_vdd + 0.2}]
        set drain [strip_x pfet $x $array_l 1]
        switch $name {
            XMB1 {via1 $drain $line_loop_p; set last_p $drain}
            XMB2 {via1 $drain $line_loop_n; set last_n $drain}
            XMBR {strip_to_strap pfet $x $y $array_w $array_l 1}
        }
    }
    strap pfet $y $array_w [expr {$channel_pbias - 0.13}] [expr {[strip_x pfet $x $array_l 1] + 0.115}]
    hline [expr {$x_array + $shift}] [expr {$array_right + 0.15}] [expr {$line_vdd - 0.3}] [expr {$line_vdd + 0.3}]
    ring_tie [expr {$array_right - 0.085}] [expr {$line_vdd - 0.2}] [expr {$array_right + 0.085}] [expr {$line_vdd + 0.2}]
    via1 $array_right $line_vdd
    if {$last_p > 0} {
        hline [expr {$channel_loop_p - 0.16}] [expr {$last_p + 0.16}] [expr {$line_loop_p - 0.23}] [expr {$line_loop_p + 0.23}]
        via1 $channel_loop_p $line_loop_p
        hline [expr {$channel_loop_n - 0.16}] [expr {$last_n + 0.16}] [expr {$line_loop_n - 0.23}] [expr {$line_loop_n + 0.23}]
        via1 $channel_loop_n $line_loop_n
    }
}
vline $channel_pbias [expr {$bias_pbias - 0.3}] [expr {[lindex $array_rows 2] + 4.9}]
ring_tie 29.0 [expr {$array_top - 0.085}] 53.0 [expr {$array_top + 0.085}]
rect metal1 29.0 [expr {$array_top - 0.145}] 53.0 43.6
via1_area 29.2 41.8 52.8 43.4
vline $channel_loop_p $sink_loop_p [expr {[lindex $array_rows 2] + 1.73}]
vline $channel_loop_n $sink_loop_n [expr {[lindex $array_rows 2] + 2.53}]

# CAPACITORS
# Over the bias devices, with the bottom plates joined on metal3 and taken to the vss rail.
# The metal3 between neighbouring plates is needed, because the kit's KLayout deck wants
# 1.2 um between bottom plates that are not covered (capm.2b).
device XCB5 sky130_fd_pr__cap_mim_m3_1 31.0 3.0 w 22.36 l 22.36
device XCBT sky130_fd_pr__cap_mim_m3_1 29.9 26.3 w 10 l 10
device XCC2 sky130_fd_pr__cap_mim_m3_1 44.5 26.3 w 5 l 5
device XCC1 sky130_fd_pr__cap_mim_m3_1 44.5 32.3 w 5 l 5
rect metal3 31.0 0.5 55.22 3.2
via2_area 31.5 0.8 54.7 2.0
rect metal3 29.9 25.5 55.22 26.6
rect metal3 44.5 31.6 51.36 32.4
# top plates to vb5, ibias, loop_p and loop_n
via3 29.3 6.3
via2 29.3 $bias_vb5
rect metal4 29.0 5.9 31.8 6.7
via3 $channel_ibias 31.0
rect metal4 [expr {$channel_ibias - 0.3}] 30.6 30.7 31.4
set xcc_via 42.8
via3 $xcc_via 27.4
via2 $xcc_via [expr {[lindex $array_rows 0] + 2.53}]
rect metal3 [expr {$xcc_via - 0.3}] [expr {[lindex $array_rows 0] + 2.3}] [expr {$xcc_via + 0.3}] 27.7
rect metal4 [expr {$xcc_via - 0.3}] 27.1 45.3 27.7
via3 $xcc_via 36.9
via2 $xcc_via [expr {[lindex $array_rows 2] + 1.73}]
rect metal3 [expr {$xcc_via - 0.3}] [expr {[lindex $array_rows 2] + 1.5}] [expr {$xcc_via + 0.3}] 37.2
rect metal4 [expr {$xcc_via - 0.3}] 36.6 45.3 37.2

save vdiba_bias
writeall force
gds write vdiba_bias
quit -noprompt
