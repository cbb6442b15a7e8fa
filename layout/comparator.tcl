source [file join [file dirname [info script]] draw.tcl]

cellname create comparator
load comparator
cellname delete (UNNAMED)

# PLACEMENT
# Heights are counted from the lower edge of the tail row.
set axis 27.5
set base 11.2
set width 55
set top [expr {$base + 31.6}]

# KIT TRANSISTOR GEOMETRY
# The generators alternate the gate contacts above and below when the fingers are shorter than 0.26 um.
proc pitch {l nf} { expr {$l + (($nf > 1 && $l < 0.26) ? 0.33 : 0.29)} }
proc device_width {type l nf} { expr {($type eq "pfet" ? 0.65 : 0.29) + $nf * [pitch $l $nf]} }
proc column {type l nf k} { expr {($type eq "pfet" ? 0.325 : 0.145) + $k * [pitch $l $nf]} }

# MIRRORED DRAWING
# The in side is drawn left of the axis and mirrored to the right for the ref side. Offsets u are those
# of the left side, and side 1 draws there, side -1 mirrored.
proc mx {side u} { expr {$::axis + $side * $u} }

proc mrect {side layer u1 y1 u2 y2} {
    set a [mx $side $u1]
    set b [mx $side $u2]
    rect $layer [expr {min($a, $b)}] [y $y1] [expr {max($a, $b)}] [y $y2]
}

proc y {value} { expr {$::base + $value} }

proc mdevice {side name type u y w l nf pads} {
    set size [device_width $type $l $nf]
    set x [expr {$side > 0 ? $::axis + $u : $::axis - $u - $size}]
    set above [expr {$pads eq "top"}]
    device $name sky130_fd_pr__${type}_01v8 $x [y $y] w $w l $l nf $nf guard 0 \
        topc $above botc [expr {!$above}]
}

proc mvia1 {side u y} {
    mrect $side metal1 [expr {$u - 0.16}] [expr {$y - 0.16}] [expr {$u + 0.16}] [expr {$y + 0.16}]
    mrect $side metal2 [expr {$u - 0.16}] [expr {$y - 0.16}] [expr {$u + 0.16}] [expr {$y + 0.16}]
    mrect $side via1 [expr {$u - 0.13}] [expr {$y - 0.13}] [expr {$u + 0.13}] [expr {$y + 0.13}]
}

proc mvia2 {side u y} {
    mrect $side metal2 [expr {$u - 0.19}] [expr {$y - 0.19}] [expr {$u + 0.19}] [expr {$y + 0.19}]
    mrect $side metal3 [expr {$u - 0.17}] [expr {$y - 0.17}] [expr {$u + 0.17}] [expr {$y + 0.17}]
    mrect $side via2 [expr {$u - 0.14}] [expr {$y - 0.14}] [expr {$u + 0.14}] [expr {$y + 0.14}]
}

# device column extended in y
proc mcolumn {side u y1 y2} {
    mrect $side metal1 [expr {$u - 0.115}] $y1 [expr {$u + 0.115}] $y2
}

# tap strip in absolute coordinates
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect locali $x1 $y1 $x2 $y2
    if {$metal} { tap_metal $x1 $y1 $x2 $y2 }
}

proc tap_metal {x1 y1 x2 y2} {
    rect viali [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect metal1 $x1 $y1 $x2 $y2
}

set sides {1 -1}

# INPUT PAIR
# Two halves of four fingers for each input, placed A B B A between two dummies. The drain buses
# swap heights at the axis, so that each drain node runs half its length near the gates.
foreach side $sides suffix {a b} {
    mdevice $side input_dummy_$suffix nfet -14.41 14.67 4 1 1 top
    mdevice $side input_in_$suffix nfet -12.33 14.67 4 1 4 top
    mdevice $side input_ref_$suffix nfet -6.38 14.67 4 1 4 top

    # dummy tied to the guard ring
    foreach k {0 1} {
        mcolumn $side [expr {-14.41 + [column nfet 1 1 $k]}] 14.15 14.8
    }
    mcolumn $side [expr {-14.41 + [column nfet 1 1 0]}] 18.8 19.19
    mrect $side metal1 -15.6 14.15 -12.86 14.5
    mrect $side metal1 -14.38 18.96 -13.14 19.19

    foreach u {-12.33 -6.38} {
        foreach k {0 2 4} {
            mcolumn $side [expr {$u + [column nfet 1 4 $k]}] 14.15 14.8
        }
    }

    # gates of the in halves, and their bus above the pair
    mrect $side metal1 -12.02 18.96 -7.19 19.19
    mrect $side metal1 -9.76 18.96 -9.44 20.01
    mvia1 $side -9.6 19.85

    # drain drops beside the pair, over the dummies
    mrect $side metal2 -13.77 5.84 -13.47 17.5
}
foreach k {1 3} {
    set in_drain [expr {-12.33 + [column nfet 1 4 $k]}]
    set ref_drain [expr {-6.38 + [column nfet 1 4 $k]}]
    mvia1 1 $in_drain 17.3
    mvia1 1 $ref_drain 16.1
    mvia1 -1 $in_drain 16.1
    mvia1 -1 $ref_drain 17.3
}
rect metal1 [expr {$axis - 12.30}] [y 14.15] [expr {$axis + 12.30}] [y 14.5]
rect metal1 [expr {$axis - 6.07}] [y 18.96] [expr {$axis + 6.07}] [y 19.19]
rect metal2 [expr {$axis - 9.76}] [y 19.69] [expr {$axis + 9.76}] [y 20.01]

# drain_in bus, upper left and lower right
rect metal2 [expr {$axis - 13.77}] [y 17.14] [expr {$axis + 0.15}] [y 17.46]
rect metal2 [expr {$axis - 0.15}] [y 15.94] [expr {$axis + 0.15}] [y 17.46]
rect metal2 [expr {$axis - 0.15}] [y 15.94] [expr {$axis + 12.30}] [y 16.26]
# drain_ref bus, lower left and upper right, under drain_in on metal1
rect metal2 [expr {$axis - 12.30}] [y 15.94] [expr {$axis - 0.34}] [y 16.26]
rect metal2 [expr {$axis + 0.34}] [y 17.14] [expr {$axis + 13.77}] [y 17.46]
mrect 1 metal2 -0.65 15.94 -0.35 16.86
mrect -1 metal2 -0.65 16.54 -0.35 17.46
mvia1 1 -0.5 16.7
mvia1 -1 -0.5 16.7
rect metal1 [expr {$axis - 0.66}] [y 16.54] [expr {$axis + 0.66}] [y 16.86]

# REFERENCE RESISTOR
# It sits right above the ref halves, 1.3 um from their gate contacts.
device ref_res sky130_fd_pr__res_high_po_2p85 [expr {$axis - 1.425}] [y 20.4] w 2.85 l 3 guard 0
rect metal1 [expr {$axis - 0.2}] [y 18.96] [expr {$axis + 0.2}] [y 20.6]
mvia1 1 -1.0 21.0
mvia2 1 -1.0 21.0
mvia1 -1 -1.0 26.5
mvia2 -1 -1.0 26.5

# TAIL
# Four enable fingers sit on the axis, where the tail strap comes down, and one clock finger on each side.
foreach side $sides suffix {a b} {
    mdevice $side tail_enable_${suffix}1 nfet -2.06 0 4 0.15 1 bottom
    mdevice $side tail_enable_${suffix}2 nfet -0.93 0 4 0.15 1 bottom
    mdevice $side tail_clock_$suffix nfet -3.59 0.31 4 0.15 1 top
    foreach u {-2.06 -0.93} {
        mcolumn $side [expr {$u + 0.145}] 4.44 5.04
        mvia1 $side [expr {$u + 0.585}] 2.35
    }
    mvia1 $side -3.005 2.35
    mcolumn $side -3.445 -0.8 0.44
    mrect $side metal1 -3.37 4.6 -3.08 5.55
}
rect metal1 [expr {$axis - 2.03}] [y 4.64] [expr {$axis + 2.03}] [y 5.04]
rect metal1 [expr {$axis - 1.84}] [y -0.25] [expr {$axis + 1.84}] [y 0.28]
rect metal2 [expr {$axis - 3.165}] [y 2.19] [expr {$axis + 3.165}] [y 2.51]
rect metal1 [expr {$axis - 5.995}] [y 5.2] [expr {$axis + 5.995}] [y 5.55]

# The tail runs on metal3 along the axis, over the latch, so that both sides see it alike.
mvia1 1 0 4.84
mvia2 1 0 4.84
mvia1 1 0 14.325
mvia2 1 0 14.325
rect metal3 [expr {$axis - 0.2}] [y 4.64] [expr {$axis + 0.2}] [y 14.5]

# LATCH AND RESET
foreach side $sides suffix {in ref} {
    mdevice $side reset_d$suffix pfet -4.14 5.235 0.42 0.3 1 bottom
    mdevice $side reset_l$suffix pfet -2.6 5.235 0.42 0.15 1 bottom
    mdevice $side buffer_p$suffix pfet -3.99 6.94 0.42 0.15 1 top
    mdevice $side latch_p$suffix pfet -2.6 6.94 1.5 0.15 1 top
    mdevice $side buffer_n$suffix nfet -3.81 9.76 0.42 0.15 1 bottom
    mdevice $side latch_n$suffix nfet -2.77 9.76 3 0.5 2 bottom

    # supply columns to the n-tap strip between the two pfet rows
    mcolumn $side -3.225 6.155 6.6
    mcolumn $side -2.275 6.155 6.6
    mcolumn $side -3.225 6.8 7.25
    mcolumn $side -2.275 6.8 7.25

    # latch node spine
    mvia1 $side -1.835 5.945
    mvia1 $side -1.835 7.6
    mvia1 $side -1.835 10.5
    mrect $side metal2 -1.985 5.785 -1.685 10.66

    # gates of the latch pair and of the buffer
    mrect $side metal1 -2.46 8.955 -0.45 10.04
    mrect $side metal1 -3.59 7.875 -3.30 10.04

    # drain node to the latch source and to its reset
    mcolumn $side -2.625 13.2 13.9
    mcolumn $side -1.045 13.2 13.9
    mvia1 $side -2.625 13.65
    mvia1 $side -1.045 13.65
    mrect $side metal2 -13.77 13.49 -0.885 13.81
    mvia1 $side -13.62 6.0
    mrect $side metal1 -13.62 5.9 -3.7 6.1

    # buffer output down to the set-reset latch, buffer source to the guard ring
    mvia1 $side -3.665 10.41
    mvia1 $side -3.665 7.46
    mrect $side metal2 -3.815 -4.17 -3.515 10.41
    mcolumn $side -3.225 10.62 11.2
    mrect $side metal1 -15.6 10.9 -3.11 11.2
}

# The cross-coupling crosses the axis on two metal2 wires of equal length, latch_in above latch_ref.
rect metal1 [expr {$axis - 3.59}] [y 9.6] [expr {$axis - 3.03}] [y 9.98]
rect metal1 [expr {$axis + 3.03}] [y 9.15] [expr {$axis + 3.59}] [y 9.53]
mvia1 1 -3.19 9.79
mvia1 -1 -0.58 9.79
rect metal2 [expr {$axis - 3.35}] [y 9.65] [expr {$axis + 0.74}] [y 9.93]
mvia1 1 -0.58 9.34
mvia1 -1 -3.19 9.34
rect metal2 [expr {$axis - 0.74}] [y 9.2] [expr {$axis + 3.35}] [y 9.48]

# LATCH N-WELL AND ITS TAP
rect nwell [expr {$axis - 4.5}] [y 5.0] [expr {$axis + 4.5}] [y 9.25]
tap nsd [expr {$axis - 4.3}] [y 6.45] [expr {$axis + 4.3}] [y 6.95]
rect metal1 0.2 [y 6.45] [expr {$width - 0.2}] [y 6.95]

# GUARD RING
# Its metal1 is open where the latch supply leaves, and the local interconnect keeps the ring closed.
set ring_left [expr {$axis - 16.01}]
set ring_right [expr {$axis + 16.01}]
tap psd $ring_left [y -1.15] $ring_right [y -0.6]
tap psd $ring_left [y 28.3] $ring_right [y 29.1]
foreach x [list $ring_left [expr {$ring_right - 0.8}]] {
    tap psd $x [y -1.15] [expr {$x + 0.8}] [y 29.1] 0
    tap_metal $x [y -1.15] [expr {$x + 0.8}] [y 6.2]
    tap_metal $x [y 7.2] [expr {$x + 0.8}] [y 29.1]
    rect metal2 [expr {$x + 0.13}] 1.0 [expr {$x + 0.67}] [y -0.6]
    stack metal1 metal2 [expr {$x + 0.13}] [y -1.1] [expr {$x + 0.67}] [y -0.65]
}

# CLOCK INVERTERS
mdevice 1 clock_n1 nfet -7.8 -6.97 0.84 0.15 1 top
mdevice 1 clock_p1 pfet -7.98 -4.85 1.68 0.15 1 bottom
mdevice 1 clock_n2 nfet -6.42 -8.13 2 0.15 1 top
mdevice 1 clock_p2a pfet -6.6 -5.17 2 0.15 1 bottom
mdevice 1 clock_p2b pfet -5.6 -5.17 2 0.15 1 bottom

# clk into the first inverter
mrect 1 metal1 -7.58 -5.84 -7.29 -4.555
mrect 1 metal1 -8.35 -5.55 -7.29 -5.15
mvia1 1 -8.1 -5.35
mvia2 1 -8.1 -5.35

# clk_bar to both pfets of the second
mvia1 1 -7.215 -6.42
mvia1 1 -7.215 -3.5
mrect 1 metal2 -7.365 -6.58 -7.065 -3.34
mrect 1 metal2 -7.365 -5.56 -6.74 -5.24
mvia1 1 -6.9 -5.4
mrect 1 metal1 -7.06 -5.55 -4.91 -5.25
mrect 1 metal1 -6.2 -5.84 -5.91 -4.875
mrect 1 metal1 -5.2 -5.55 -4.91 -4.875

# clk_fire climbs on the left only, and the bar under the reset row carries it to both sides.
mvia1 1 -5.835 -6.3
mvia1 1 -5.835 -3.0
mvia1 1 -5.835 5.375
mrect 1 metal2 -5.985 -6.46 -5.685 5.535
mcolumn 1 -5.835 -2.67 -2.3
mcolumn 1 -5.275 -2.67 -2.3
mrect 1 metal1 -5.95 -2.55 -5.16 -2.3

# supply columns
foreach u {-7.655 -6.275 -4.835} {
    mcolumn 1 $u -2.67 -1.55
}
mcolumn 1 -7.655 -8.6 -6.84
mcolumn 1 -6.275 -8.6 -8.0

# SET-RESET LATCH
# The set gate sits under the buffer's output, so that set and clear come straight down.
foreach side $sides name {set clear} {
    mdevice $side ${name}_n1 nfet -4.03 -6.55 0.42 0.15 1 top
    mdevice $side ${name}_n2 nfet -3.03 -6.55 0.42 0.15 1 top
    mdevice $side ${name}_p1 pfet -4.21 -4.01 0.84 0.15 1 bottom
    mdevice $side ${name}_p2 pfet -3.21 -4.01 0.84 0.15 1 bottom
    mrect $side metal1 -3.81 -5.84 -3.52 -3.715
    mrect $side metal1 -2.81 -5.84 -2.52 -3.715
    mvia1 $side -3.665 -4.17

    # output from the nfet drains up to the pfet stack
    mcolumn $side -3.445 -6.8 -6.42
    mcolumn $side -2.885 -6.8 -6.42
    mrect $side metal1 -3.56 -6.8 -2.77 -6.55
    mvia1 $side -2.885 -6.45
    mvia1 $side -2.445 -3.14
    mrect $side metal2 -3.035 -6.61 -2.735 -2.98
    mrect $side metal2 -3.035 -3.3 -2.285 -2.98

    # series node of the pfet stack
    mcolumn $side -3.445 -2.67 -2.3
    mcolumn $side -2.885 -2.67 -2.3
    mrect $side metal1 -3.56 -2.55 -2.77 -2.3

    # supply columns
    mcolumn $side -3.885 -2.67 -1.55
    mcolumn $side -3.885 -8.6 -6.42
    mcolumn $side -2.445 -8.6 -6.42
}

# outputs across to the opposite gates
rect metal1 [expr {$axis - 2.81}] [y -5.35] [expr {$axis - 2.2}] [y -4.97]
rect metal1 [expr {$axis + 2.2}] [y -4.8] [expr {$axis + 2.81}] [y -4.42]
mvia1 1 -2.36 -5.16
mvia1 -1 -2.36 -4.61
rect metal2 [expr {$axis - 2.52}] [y -5.32] [expr {$axis + 3.035}] [y -5.0]
rect metal2 [expr {$axis - 3.035}] [y -4.77] [expr {$axis + 2.52}] [y -4.45]
mrect -1 metal2 -3.035 -7.3 -2.735 -6.61
mvia2 -1 -2.885 -7.1

# LOGIC WELL, TAPS AND SUPPLIES
rect nwell [expr {$axis - 8.5}] [y -5.3] [expr {$axis + 4.7}] [y -1.33]
tap nsd [expr {$axis - 8.3}] [y -2.0] [expr {$axis + 4.5}] [y -1.55]
rect metal1 0.2 [y -2.0] [expr {$width - 0.2}] [y -1.55]
tap psd [expr {$axis - 8.5}] 2.35 [expr {$axis + 4.7}] 2.85
rect metal1 [expr {$axis - 9.0}] 0.4 [expr {$axis + 5.0}] 2.9
stack metal1 metal2 [expr {$axis - 8.9}] 0.6 [expr {$axis + 4.9}] 1.6

# vdd straps down the edges
foreach x [list 0.2 [expr {$width - 1.7}]] {
    rect metal2 $x [y -2.0] [expr {$x + 1.5}] [expr {$top - 1.0}]
    stack metal1 metal2 $x [y -1.95] [expr {$x + 1.5}] [y -1.6]
    stack metal1 metal2 $x [y 6.5] [expr {$x + 1.5}] [y 6.9]
}

# PORTS
rect metal3 [expr {$axis - 8.7}] [y 19.6] [expr {$axis - 7.7}] $top
mvia2 1 -8.2 19.85
rect metal3 [expr {$axis - 1.6}] [y 20.75] [expr {$axis - 0.6}] $top
rect metal3 [expr {$axis + 0.6}] [y 26.25] [expr {$axis + 1.6}] $top
rect metal3 [expr {$axis - 8.8}] 0 [expr {$axis - 7.8}] [y -5.1]
rect metal3 [expr {$axis - 0.5}] 0 [expr {$axis + 0.5}] [y 0.17]
mvia1 1 0 0
mvia2 1 0 0
rect metal3 [expr {$axis + 2.385}] 0 [expr {$axis + 3.385}] [y -6.85]

pin out metal3 [expr {$axis - 8.7}] [expr {$top - 1.0}] [expr {$axis - 7.7}] $top
pin vcm metal3 [expr {$axis + 0.6}] [expr {$top - 1.0}] [expr {$axis + 1.6}] $top
pin clk metal3 [expr {$axis - 8.8}] 0 [expr {$axis - 7.8}] 1.0
pin cmp_en metal3 [expr {$axis - 0.5}] 0 [expr {$axis + 0.5}] 1.0
pin cmp metal3 [expr {$axis + 2.385}] 0 [expr {$axis + 3.385}] 1.0
pin ref_filtered metal3 [expr {$axis - 1.6}] [expr {$top - 1.0}] [expr {$axis - 0.6}] $top
pin vdd metal2 0 [expr {$top - 2.0}] $width $top
pin vss metal2 0 0 $width 2.0

save comparator
writeall force
gds write comparator
quit -noprompt
