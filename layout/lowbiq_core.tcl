source [file join [file dirname [info script]] draw.tcl]

units microns

# BLOCK GEOMETRY
# Rectangle of a block's labelled pin, in the block's own um. findlabel leaves the box where it was when
# it finds nothing, so the box is set to the whole cell first and an unmoved box is an error.
proc block_pin {cell net} {
    load $cell
    select top cell
    set bounds [box values]
    findlabel $net
    set pin [box values]
    load lowbiq_core
    if {$pin eq $bounds} {
        error "no label $net in $cell"
    }
    return $pin
}

proc block_box {cell} {
    load $cell
    select top cell
    set bounds [box values]
    load lowbiq_core
    return $bounds
}

proc block_size {cell} {
    lassign [block_box $cell] x1 y1 x2 y2
    return [list $x2 $y2]
}

# getcell puts the lower left of the cell's bounding box at the box, so a cell whose shapes reach
# below or left of its origin is shifted by as much to keep its origin at x y.
proc place {cell x y} {
    global origin
    lassign [block_box $cell] x1 y1
    box_um [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $cell
    set origin($cell) [list $x $y]
}

# Pin rectangle of a placed block, in the core's um.
proc pin_at {cell net} {
    global origin
    lassign $origin($cell) x y
    lassign [block_pin $cell $net] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc centre {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# WIRING
# Horizontal runs are metal3 and vertical runs metal4, so that a riser crosses the buses without a contact.
set riser_width 0.8

proc riser {x y1 y2} {
    global riser_width
    set half [expr {$riser_width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc via34 {x y} {
    global riser_width
    set half [expr {$riser_width / 2.0}]
    stack metal3 metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Riser from the end of a block's metal3 pin up or down to a metal3 bus at height y. The arrays' top
# plate pins already carry metal4 with their own via3, and a second via3 over theirs would break the
# cut rules, so there the riser only overlaps their metal4.
proc drop {rectangle y {pin_via 1}} {
    set x [centre $rectangle]
    set pin_y [expr {[lindex $rectangle 3] - 0.5}]
    if {$y < [lindex $rectangle 1]} {
        set pin_y [expr {[lindex $rectangle 1] + 0.5}]
    }
    if {$pin_via} {
        via34 $x $pin_y
    }
    riser $x $pin_y $y
    via34 $x $y
}

proc bus {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
}

load lowbiq_core -force

# BOTTOM ROW
# Each block sits under the capacitor array it feeds: the VDIBA under C2, the gate feed under C1 and
# the comparator under the reference array. A 2 um gap keeps the blocks' wells apart.
set block_gap 2.0
lassign [block_size vdiba_bias] vdiba_width vdiba_height
lassign [block_size gate_feed] feed_width feed_height
lassign [block_size comparator] comparator_width comparator_height
set feed_x [expr {$vdiba_width + $block_gap}]
set comparator_x [expr {$feed_x + $feed_width + $block_gap}]
place vdiba_bias 0 0
place gate_feed $feed_x 0
place comparator $comparator_x 0
set row_width [expr {$comparator_x + $comparator_width}]
set row_height [expr {max($vdiba_height, $feed_height, $comparator_height)}]

# CHANNEL
set vdd_bus [expr {$row_height + 2.0}]
set out_bus [expr {$row_height + 4.8}]
set wn_bus [expr {$row_height + 7.2}]
set vcm_bus [expr {$row_height + 9.6}]
set z_jog [expr {$row_height + 12.0}]
set capacitor_y [expr {$row_height + 14.8}]
set capacitor_width [lindex [block_size filter_capacitors] 0]
place filter_capacitors 0 $capacitor_y
set core_width [expr {max($row_width, $capacitor_width)}]

# SUPPLY
# vss rails meet along the bottom edge, and each block's vdd rail climbs at both ends to the channel's
# metal2 bus. The bus keeps clear of the rails, because a rail joined along its length to the bus
# would be wide metal, whose larger spacing the blocks' own metal2 beside their rails does not keep.
rect metal2 0 0 $core_width 2.0
rect metal2 0 [expr {$vdd_bus - 0.8}] $core_width [expr {$vdd_bus + 0.8}]
foreach cell {vdiba_bias gate_feed comparator} width [list $vdiba_width $feed_width $comparator_width] height [list $vdiba_height $feed_height $comparator_height] {
    set x [lindex $origin($cell) 0]
    rect metal2 $x [expr {$height - 1.6}] [expr {$x + 1.6}] $vdd_bus
    rect metal2 [expr {$x + $width - 1.6}] [expr {$height - 1.6}] [expr {$x + $width}] $vdd_bus
}

# SIGNAL BUSES
bus $out_bus 0 $core_width
bus $wn_bus 0 [expr {[centre [pin_at gate_feed wn]] + 1.0}]
bus $vcm_bus 0 $core_width
foreach cell {vdiba_bias gate_feed comparator} {
    drop [pin_at $cell out] $out_bus
    drop [pin_at $cell vcm] $vcm_bus
}
foreach cell {vdiba_bias gate_feed} {
    drop [pin_at $cell wn] $wn_bus
}
drop [pin_at filter_capacitors out] $out_bus 0

# HIGH-IMPEDANCE NODES TO THEIR ARRAYS
# z and ref_filtered run on metal4 above the buses and jog on metal3 under the arrays.
foreach {cell net} {vdiba_bias z comparator ref_filtered} {
    set from [pin_at $cell $net]
    set to [pin_at filter_capacitors $net]
    drop $from $z_jog
    drop $to $z_jog 0
    rect metal3 [expr {min([centre $from], [centre $to]) - 0.5}] [expr {$z_jog - 0.5}] [expr {max([centre $from], [centre $to]) + 0.5}] [expr {$z_jog + 0.5}]
}

# REFERENCE ARRAY GROUND
set cref_ground [pin_at filter_capacitors vss]
set ground_x [expr {$core_width + 2.0}]
drop $cref_ground $z_jog
rect metal3 [centre $cref_ground] [expr {$z_jog - 0.5}] [expr {$ground_x + 0.5}] [expr {$z_jog + 0.5}]
via34 $ground_x $z_jog
riser $ground_x 1.0 $z_jog
stack metal2 metal4 [expr {$ground_x - 0.5}] 0.5 [expr {$ground_x + 0.5}] 1.5
rect metal2 $core_width 0 [expr {$ground_x + 0.5}] 2.0

# PORTS
# The blocks' edge pins are labelled again in the core, which needs every port labelled in its top cell.
pin vin1 metal3 {*}[pin_at filter_capacitors vin1]
pin vin3 metal3 {*}[pin_at filter_capacitors vin3]
pin vin2 metal3 {*}[pin_at vdiba_bias vin2]
pin ibias metal3 {*}[pin_at vdiba_bias ibias]
pin vdac metal3 {*}[pin_at gate_feed vdac]
pin vc_bridge metal3 {*}[pin_at gate_feed vc_bridge]
pin boot_park metal3 {*}[pin_at gate_feed boot_park]
pin clk metal3 {*}[pin_at comparator clk]
pin cmp_en metal3 {*}[pin_at comparator cmp_en]
pin cmp metal3 {*}[pin_at comparator cmp]
pin out metal3 0 [expr {$out_bus - 0.6}] 2.0 [expr {$out_bus + 0.6}]
pin vcm metal3 0 [expr {$vcm_bus - 0.6}] 2.0 [expr {$vcm_bus + 0.6}]
pin vdd metal2 0 [expr {$vdd_bus - 0.8}] 2.0 [expr {$vdd_bus + 0.8}]
pin vss metal2 0 0 2.0 2.0

# PROBED NETS
# Benches read these inner nets, so they carry labels of the core itself.
foreach net {vc plate_out plate_wn} {
    set rectangle [pin_at gate_feed $net]
    rect metal2 {*}$rectangle
    label $net c metal2
}
save lowbiq_core
gds write lowbiq_core
quit -noprompt
