source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) filter_capacitors
load filter_capacitors

# UNIT GEOMETRY
# A 24.33 um unit's bottom plate is 26.19 x 24.73 um of metal3, the MIM 0.2 um inside it on three
# sides and 1.66 um from it on the side of the generator's via3 strip.
set unit 24.33
set plate_width 26.19
set plate_height 24.73
set gap 0.8
set array_width [expr {2 * $plate_width + $gap}]
set array_pitch [expr {$array_width + 2.0}]
set row0 2.4
set row1 [expr {$row0 + $plate_height + $gap}]
set array_top [expr {$row1 + $plate_height}]

# The left column is flipped, so that both columns keep their bottom plate strips on the outer
# edges and their top plates face the centre gap, where one metal4 bar joins all four.
proc mim_array {names x} {
    global unit plate_width gap row0 row1
    set right [expr {$x + $plate_width + $gap}]
    foreach name $names {x1 y flip} [list $x $row0 1 $right $row0 0 $x $row1 1 $right $row1 0] {
        device $name sky130_fd_pr__cap_mim_m3_1 $x1 $y w $unit l $unit
        if {$flip} {
            select cell $name
            sideways
        }
    }
}

# Fills the column and row gaps with metal3, so that the bottom plates are one sheet under the top plate bar.
proc bottom_sheet {x} {
    global plate_width plate_height gap row0 row1 array_top array_width
    set centre_left [expr {$x + $plate_width}]
    rect metal3 [expr {$centre_left - 0.1}] $row0 [expr {$centre_left + $gap + 0.1}] $array_top
    set row_gap [expr {$row0 + $plate_height}]
    rect metal3 $x [expr {$row_gap - 0.1}] [expr {$x + $array_width}] [expr {$row1 + 0.1}]
}

# Top plate bar in the centre gap, overlapping each top plate by 0.2 um, down to the port under the array.
proc top_bar {net x} {
    global plate_width gap row0 row1 plate_height
    set centre [expr {$x + $plate_width + $gap / 2.0}]
    rect metal4 [expr {$centre - 1.0}] 0 [expr {$centre + 1.0}] [expr {$row1 + $plate_height - 0.395}]
    stack metal3 metal4 [expr {$centre - 0.7}] 0.2 [expr {$centre + 0.7}] 1.0
    pin $net metal3 [expr {$centre - 1.0}] 0 [expr {$centre + 1.0}] 1.2
}

proc bottom_pin {net x} {
    global plate_width gap array_top
    set centre [expr {$x + $plate_width + $gap / 2.0}]
    pin $net metal3 [expr {$centre - 2.0}] $array_top [expr {$centre + 2.0}] [expr {$array_top + 1.2}]
}

# ARRAYS
set c2 0
set c1 $array_pitch
set cref [expr {2 * $array_pitch}]
mim_array {XC2A XC2B XC2C XC2D} $c2
mim_array {XC1A XC1B XC1C XC1D} $c1
mim_array {xref_cap_a xref_cap_b xref_cap_c xref_cap_d} $cref
foreach x [list $c2 $c1 $cref] {
    bottom_sheet $x
}

# PORTS
top_bar z $c2
top_bar out $c1
top_bar ref_filtered $cref
bottom_pin vin3 $c2
bottom_pin vin1 $c1
set vss_right [expr {$cref + $array_width - 2.0}]
pin vss metal3 [expr {$vss_right - 4.0}] 0 $vss_right $row0

select top cell
writeall force
gds write filter_capacitors
quit -noprompt
