proc box_um {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Places a kit generator's device with the lower left of its fixed bounding box at x y.
proc device {name device x y args} {
    box_um $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
}

# Paints the contacts from one layer up to another over a rectangle, with the metal between.
proc stack {from to x1 y1 x2 y2} {
    set layers {locali metal1 metal2 metal3 metal4 metal5}
    set vias {viali via1 via2 via3 via4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $vias $i] $x1 $y1 $x2 $y2
    }
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
