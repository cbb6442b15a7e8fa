source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) gate_feed
load gate_feed

# LOCAL PROCEDURES
# Places a generator's device with the centre of its fixed box at x and its bottom at y, and returns
# the fixed box's half width and height in um.
proc place {name device x y args} {
    device $name $device 0 0 {*}$args
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    set half_width [expr {([lindex $fixed 2] - [lindex $fixed 0]) * 0.0025}]
    set height [expr {([lindex $fixed 3] - [lindex $fixed 1]) * 0.005}]
    select cell $name
    move e [expr {$x - $half_width}]um
    move n ${y}um
    return [list $half_width $height]
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack centred at x y, with a 0.5 um pad on every metal it passes.
proc via {from to x y} {
    set layers {metal1 metal2 metal3 metal4}
    for {set i [lsearch $layers $from]} {$i <= [lsearch $layers $to]} {incr i} {
        rect [lindex $layers $i] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    stack $from $to [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Local interconnect to metal1 contact.
proc li_tap {x y} {
    rect locali [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal pieces of the generators' one-finger devices, with the gate contact at the bottom
# (topc 0 botc 1): drain and source strips end 0.475 um under the top of the fixed box, the gate
# pad is centred 0.51 um over its bottom.
proc strip_x {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# Drain or source: strip extended over the guard ring, jogged out to x +/- 0.75 and up to its track.
proc terminal {x y height l side track} {
    set strip [strip_x $x $l $side]
    set top [expr {$y + $height - 0.475}]
    global jog
    set out [expr {$x + $side * 0.75}]
    rect metal1 [expr {$strip - 0.115}] [expr {$top - 0.1}] [expr {$strip + 0.115}] [expr {$jog + 0.115}]
    hwire metal1 $strip $out $jog 0.23
    vwire metal1 $out $jog $track
    via metal1 metal2 $out $track
}

proc gate {x y track} {
    rect metal1 [expr {$x - 0.145}] $track [expr {$x + 0.145}] [expr {$y + 0.6}]
    via metal1 metal2 $x $track
}

# FLOORPLAN
set width 55.0
set row 23.0
set jog 28.8
set centre 27.5

# Tracks under the device row, for the gates
set boot_park_track 19.6
set park_b_gate_track 20.4
set vc_bridge_track 21.2
set bridge_b_gate_track 22.0

# Tracks over the device row, for drains and sources
set vss_track 29.6
set vdd_track 30.4
set vc_track 31.2
set vdac_track 32.0
set bridge_b_track 32.8
set park_b_track 33.6
set vcm_track 34.4
set plate_track 35.2
set signal_track 36.0

# Vertical wires through the gap in the middle of the device row
set park_b_x 25.5
set bridge_b_x 26.3
set vdac_x 27.1
set vc_x 27.9
set vss_x 28.7

# Vertical wires from the top band
set out_x 21.0
set vcm_x 22.5
set wn_x 34.0
set plate_out_x 8.0
set plate_wn_x 47.0

set capacitor_y 38.0
set vc_y 39.3
set vcr_y 45.27
# The vcr's wells and tap ring are drawn from its half height, a finger width plus 1.26 um over two.
set vcr_finger 8.0
set vcr_half [expr {($vcr_finger + 1.26) / 2.0}]
set top 56.0

# RAILS
pin vss metal2 0 0 $width 2.0
pin vdd metal2 0 [expr {$top - 2.0}] $width $top

# DEVICE ROW
# name device x w l gate left right, the gate and the two strips' nets given as track heights
set devices [list \
    XSON nfet_01v8_lvt  3.0 2    0.15 park_b_gate signal plate \
    XPON nfet_01v8_lvt  6.0 1    0.15 boot_park   plate  vcm \
    XSOP pfet_01v8_lvt 10.0 4    0.35 boot_park   signal plate \
    XPOP pfet_01v8_lvt 13.0 2    0.35 park_b_gate plate  vcm \
    XIPP pfet_01v8     17.5 0.84 0.15 boot_park   vdd    park_b \
    XIBP pfet_01v8     20.5 0.84 0.15 vc_bridge   vdd    bridge_b \
    XSBP pfet_01v8     23.5 0.42 0.15 bridge_b_gate vdac vc \
    XSBN nfet_01v8     31.5 0.42 0.15 vc_bridge   vc     vdac \
    XIBN nfet_01v8     34.5 0.42 0.15 vc_bridge   bridge_b vss \
    XIPN nfet_01v8     37.5 0.42 0.15 boot_park   park_b vss \
    XPWP pfet_01v8_lvt 42.0 2    0.35 park_b_gate vcm    plate \
    XSWP pfet_01v8_lvt 45.0 4    0.35 boot_park   plate  signal \
    XPWN nfet_01v8_lvt 49.0 1    0.15 boot_park   vcm    plate \
    XSWN nfet_01v8_lvt 52.0 2    0.15 park_b_gate plate  signal]

foreach {name device x w l gate_net left right} $devices {
    lassign [place $name sky130_fd_pr__$device $x $row w $w l $l topc 0 botc 1 guard 1] half_width height
    set size($name) [list $x $half_width $height]
    gate $x $row [set ${gate_net}_track]
    terminal $x $row $height $l -1 [set ${left}_track]
    terminal $x $row $height $l 1 [set ${right}_track]
}

# Guard rings of a group joined on local interconnect along their bottom sides, tapped left of the group
proc group {names track {nwell 0}} {
    global size row
    set first [lindex $names 0]
    set last [lindex $names end]
    lassign $size($first) x1 half1
    lassign $size($last) x2 half2
    rect locali [expr {$x1 - 1.7}] [expr {$row - 0.085}] [expr {$x2 + $half2}] [expr {$row + 0.085}]
    li_tap [expr {$x1 - 1.5}] $row
    vwire metal1 [expr {$x1 - 1.5}] $row $track
    via metal1 metal2 [expr {$x1 - 1.5}] $track
    if {$nwell} {
        set height 0
        foreach name $names {
            set height [expr {max($height, [lindex $size($name) 2])}]
        }
        rect nwell [expr {$x1 - $half1 - 0.265}] [expr {$row - 0.265}] [expr {$x2 + $half2 + 0.265}] [expr {$row + $height + 0.265}]
    }
}
group {XSON XPON} $vss_track
group {XSOP XPOP} $vdd_track 1
group {XIPP XIBP XSBP} $vdd_track 1
group {XSBN XIBN XIPN} $vss_track
group {XPWP XSWP} $vdd_track 1
group {XPWN XSWN} $vss_track

# TRACKS
hwire metal2 2.25 $out_x $signal_track
hwire metal2 $wn_x 52.75 $signal_track
hwire metal2 3.75 12.25 $plate_track
hwire metal2 42.75 51.25 $plate_track
hwire metal2 6.75 48.25 $vcm_track
hwire metal2 18.25 36.75 $park_b_track
hwire metal2 21.25 33.75 $bridge_b_track
hwire metal2 24.25 30.75 $vc_track
hwire metal2 22.75 32.25 $vdac_track
hwire metal2 0.5 54.5 $vdd_track
hwire metal2 1.5 47.5 $vss_track
hwire metal2 6.0 49.0 $boot_park_track
hwire metal2 3.0 52.0 $park_b_gate_track
hwire metal2 20.5 41.3 $vc_bridge_track
hwire metal2 23.5 $bridge_b_x $bridge_b_gate_track

# Inverter outputs down to the gates, supplies down and up to the rails
vwire metal1 $park_b_x $park_b_gate_track $park_b_track
via metal1 metal2 $park_b_x $park_b_gate_track
via metal1 metal2 $park_b_x $park_b_track
vwire metal1 $bridge_b_x $bridge_b_gate_track $bridge_b_track
via metal1 metal2 $bridge_b_x $bridge_b_gate_track
via metal1 metal2 $bridge_b_x $bridge_b_track
vwire metal1 $vss_x 1.0 $vss_track
via metal1 metal2 $vss_x 1.0
via metal1 metal2 $vss_x $vss_track
foreach x {0.5 54.5} {
    vwire metal1 $x $vdd_track [expr {$top - 1.0}]
    via metal1 metal2 $x $vdd_track
    via metal1 metal2 $x [expr {$top - 1.0}]
}

# GATE RESISTOR
# 16 fingers of 11.9 um, which Magic extracts as one res_high_po_0p35 of 188.19 um.
set half_width [lindex [place XRB sky130_fd_pr__res_high_po_0p35 8.565 2.9 l 11.9 nx 16 snake 1 guard 1 viagl 100] 0]
set resistor_left [expr {8.565 - $half_width}]
set resistor_right [expr {8.565 + $half_width}]
set contact_y1 [expr {2.9 + 0.645}]
set contact_y2 [expr {2.9 + 2.645}]
foreach {x net} [list [expr {$resistor_left + 0.74}] vdac [expr {$resistor_right - 0.74}] vc] {
    rect viali [expr {$x - 0.095}] $contact_y1 [expr {$x + 0.095}] $contact_y2
    rect metal1 [expr {$x - 0.125}] [expr {$contact_y1 - 0.045}] [expr {$x + 0.125}] [expr {$contact_y2 + 0.045}]
    set terminal($net) $x
}
vwire metal1 $resistor_left 1.0 4.0 0.23
via metal1 metal2 $resistor_left 1.0

# vdac on metal2 under the resistor, vc on metal2 above it and over vdac's riser
via metal1 metal2 $terminal(vdac) 4.0
hwire metal2 $terminal(vdac) $vdac_x 4.0
via metal1 metal3 $vdac_x 4.0
vwire metal1 $vdac_x 4.0 $vdac_track
via metal1 metal2 $vdac_x $vdac_track
pin vdac metal3 [expr {$vdac_x - 0.6}] 0 [expr {$vdac_x + 0.6}] 4.25

via metal1 metal2 $terminal(vc) 5.0
hwire metal2 $terminal(vc) $vc_x 5.0 0.3
via metal1 metal2 $vc_x 5.0
vwire metal1 $vc_x 5.0 [expr {$vcr_y - $vcr_half + 0.51}]
via metal1 metal2 $vc_x $vc_track
via metal1 metal2 $vc_x $vc_y

# BRIDGE AND PARK CONTROLS
via metal1 metal3 39.5 3.2
vwire metal1 39.5 3.2 $boot_park_track
via metal1 metal2 39.5 $boot_park_track
pin boot_park metal3 38.9 0 40.1 3.45
via metal1 metal3 41.3 3.2
vwire metal1 41.3 3.2 $vc_bridge_track
via metal1 metal2 41.3 $vc_bridge_track
pin vc_bridge metal3 40.7 0 41.9 3.45

# BOOTSTRAP CAPACITORS
# XCBO is flipped, so that both bottom plate strips face outwards and the vc stacks sit symmetrically
# about the vcr.
device XCBO sky130_fd_pr__cap_mim_m3_1 1.0 $capacitor_y w 14.14 l 14.14
select cell XCBO
sideways
device XCBW sky130_fd_pr__cap_mim_m3_1 38.0 $capacitor_y w 14.14 l 14.14
foreach {x1 x2 stack} {16.2 19.9 19.1 35.1 38.8 35.9} {
    rect metal4 $x1 [expr {$vc_y - 0.7}] $x2 [expr {$vc_y + 0.7}]
    rect metal3 [expr {$stack - 0.7}] [expr {$vc_y - 0.7}] [expr {$stack + 0.7}] [expr {$vc_y + 0.7}]
    via metal2 metal4 $stack $vc_y
}
hwire metal2 19.1 35.9 $vc_y

# Bottom plates down to the plate track
foreach x [list $plate_out_x $plate_wn_x] {
    rect metal3 [expr {$x - 0.4}] [expr {$capacitor_y - 1.0}] [expr {$x + 0.4}] [expr {$capacitor_y + 0.2}]
    via metal1 metal3 $x [expr {$capacitor_y - 0.7}]
    vwire metal1 $x [expr {$capacitor_y - 0.7}] $plate_track
    via metal1 metal2 $x $plate_track
}

# VCR IN ITS ISOLATED P-WELL
# The p-well is the deep n-well's inside: an n-well ring on the deep n-well's edge, tied to vdd, and
# the device's own guard ring as the p-well tap on vcm.
place XMR sky130_fd_pr__nfet_01v8_lvt $centre [expr {$vcr_y - $vcr_half}] w $vcr_finger l 0.5 nf 2 topc 0 botc 1 guard 1 viagl 100
set dnwell_y [expr {$vcr_half + 2.19}]
rect dnwell [expr {$centre - 3.55}] [expr {$vcr_y - $dnwell_y}] [expr {$centre + 3.55}] [expr {$vcr_y + $dnwell_y}]
set ring_outer [expr {$vcr_half + 2.69}]
set ring_inner [expr {$vcr_half + 0.69}]
foreach {x1 y1 x2 y2} [list -4.05 -$ring_outer 4.05 -$ring_inner  -4.05 $ring_inner 4.05 $ring_outer  -4.05 -$ring_inner -2.05 $ring_inner  2.05 -$ring_inner 4.05 $ring_inner] {
    rect nwell [expr {$centre + $x1}] [expr {$vcr_y + $y1}] [expr {$centre + $x2}] [expr {$vcr_y + $y2}]
}
# N-tap ring 3.05 um from the centre across and 1.69 um beyond the device's half height along, contacts
# on the sides, corners left as plain tap
set tap_x 3.05
set tap_y [expr {$vcr_half + 1.69}]
foreach {x1 y1 x2 y2} [list -$tap_x -$tap_y $tap_x -$tap_y  -$tap_x $tap_y $tap_x $tap_y  -$tap_x -$tap_y -$tap_x $tap_y  $tap_x -$tap_y $tap_x $tap_y] {
    rect nsd [expr {$centre + $x1 - 0.085}] [expr {$vcr_y + $y1 - 0.085}] [expr {$centre + $x2 + 0.085}] [expr {$vcr_y + $y2 + 0.085}]
    rect locali [expr {$centre + $x1 - 0.085}] [expr {$vcr_y + $y1 - 0.085}] [expr {$centre + $x2 + 0.085}] [expr {$vcr_y + $y2 + 0.085}]
}
foreach side {-1 1} {
    set x [expr {$centre + $side * $tap_x}]
    rect nsc [expr {$x - 0.085}] [expr {$vcr_y - $tap_y + 0.4}] [expr {$x + 0.085}] [expr {$vcr_y + $tap_y - 0.4}]
    set y [expr {$vcr_y + $side * $tap_y}]
    rect nsc [expr {$centre - $tap_x + 0.4}] [expr {$y - 0.085}] [expr {$centre + $tap_x - 0.4}] [expr {$y + 0.085}]
}
set ring_x [expr {$centre - $tap_x}]
rect viali [expr {$ring_x - 0.085}] [expr {$vcr_y - $tap_y + 0.4}] [expr {$ring_x + 0.085}] [expr {$vcr_y + $tap_y - 0.4}]
vwire metal1 $ring_x [expr {$vcr_y - $tap_y + 0.4}] [expr {$top - 1.0}] 0.23
via metal1 metal2 $ring_x [expr {$top - 1.0}]

# Gate pads joined under the device, on vc
set gate_y [expr {$vcr_y - $vcr_half + 0.51}]
rect metal1 [expr {$centre - 0.625}] [expr {$gate_y - 0.115}] [expr {$centre + 0.625}] [expr {$gate_y + 0.115}]

# Guard ring to vcm
set guard_x [expr {$centre - 1.36}]
via metal1 metal2 $guard_x $vcr_y
hwire metal2 $guard_x $vcm_x $vcr_y
via metal1 metal2 $vcm_x $vcr_y
vwire metal1 $vcm_x $vcm_track 53.5
via metal1 metal2 $vcm_x $vcm_track
via metal1 metal3 $vcm_x 53.5
pin vcm metal3 [expr {$vcm_x - 0.6}] 53.2 [expr {$vcm_x + 0.6}] $top

# Outer strips on out, joined over the wells; the middle strip on wn goes up on metal2
set strip_top [expr {$vcr_y + $vcr_half - 0.475}]
foreach x [list [expr {$centre - 0.79}] [expr {$centre + 0.79}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$strip_top - 0.1}] [expr {$x + 0.115}] 52.7
}
hwire metal1 [expr {$centre - 0.79}] [expr {$centre + 0.79}] 52.55 0.3
rect metal1 [expr {$centre - 0.115}] [expr {$strip_top - 0.1}] [expr {$centre + 0.115}] 51.2
via metal1 metal2 $centre 51.0
vwire metal2 $centre 51.0 53.5 0.4
hwire metal2 $centre $wn_x 53.5
via metal1 metal3 $wn_x 53.5
vwire metal1 $wn_x $signal_track 53.5
via metal1 metal2 $wn_x $signal_track
pin wn metal3 [expr {$wn_x - 0.6}] 53.2 [expr {$wn_x + 0.6}] $top

via metal1 metal2 [expr {$centre - 0.79}] 52.55
hwire metal2 [expr {$centre - 0.79}] $out_x 52.55
via metal1 metal3 $out_x 52.55
vwire metal1 $out_x $signal_track 52.55
via metal1 metal2 $out_x $signal_track
pin out metal3 [expr {$out_x - 0.6}] 52.25 [expr {$out_x + 0.6}] $top

# PROBED NETS
box_um 23.5 [expr {$vc_y - 0.2}] 24.5 [expr {$vc_y + 0.2}]
label vc c metal2
box_um 5.0 [expr {$plate_track - 0.2}] 6.0 [expr {$plate_track + 0.2}]
label plate_out c metal2
box_um 49.0 [expr {$plate_track - 0.2}] 50.0 [expr {$plate_track + 0.2}]
label plate_wn c metal2

select top cell
writeall force
gds write gate_feed
quit -noprompt
