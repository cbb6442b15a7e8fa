#!/usr/bin/env tclsh

# ESTIMATED WIRE LOADS
# Each net's wiring in the extraction of the drawn core at tt, lumped to vss and rounded to 5 fF. The
# metal4 over every MIM unit, which Magic counts again as metal4 over metal3 (4.5% of each capacitor),
# is left out. Nets under 2.5 fF are left out too.
set loads {
    lowbiq_core {
        out 75 z 35 wn 85 vc 20 plate_out 15 plate_wn 15 vcm 65 vin1 45 vin2 15 vin3 45
        ibias 25 vb5 35 vdac 15 park_b 20 boot_park 15 bridge_b 10 vc_bridge 5 cmp_en 5 cmp 5
    }
    vdiba {
        pbias 60 loop_p 35 loop_n 35 source_p 20 source_n 15 dia 15
    }
    comparator {
        tail 20 drain_in 15 drain_ref 15 ref_filtered 10 tail_clock 5 clk_fire 5 latch_in 5
        latch_ref 5 set 5 clear 5 q_bar 5
    }
}

if {[llength $argv] != 2} {
    error "usage: tclsh cells/wire_loads.tcl SCHEMATIC OUTPUT"
}
lassign $argv source target

set file [open $source r]
set lines [split [read $file] \n]
close $file

# SUBCIRCUIT AND ITS NETS
set name ""
set nets {}
set end -1
for {set i 0} {$i < [llength $lines]} {incr i} {
    set fields [regexp -all -inline {\S+} [lindex $lines $i]]
    set first [string tolower [lindex $fields 0]]
    if {$first eq ".subckt"} {
        if {$name ne ""} {
            error "$source holds more than one subcircuit"
        }
        set name [lindex $fields 1]
        set nets [lrange $fields 2 end]
    } elseif {$first eq ".ends"} {
        set end $i
    } elseif {$name ne "" && $end < 0 && [string match {[xXmM]*} $first]} {
        # device and instance nodes, up to the first parameter or the model name
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend nets $field
        }
    }
}
if {$name eq "" || $end < 0} {
    error "$source holds no whole subcircuit"
}
if {![dict exists $loads $name]} {
    error "no wire loads are estimated for $name"
}

# LOADS BEFORE .ENDS
set added [list "* ESTIMATED WIRE LOADS" "* added by cells/wire_loads.tcl, lumped to vss from the drawn core's extraction"]
dict for {net femtofarads} [dict get $loads $name] {
    if {[lsearch -exact $nets $net] < 0} {
        error "$name has no net $net"
    }
    lappend added "Cw$net $net vss ${femtofarads}f"
}
lappend added ""

set lines [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]]
file mkdir [file dirname $target]
set file [open $target w]
puts -nonewline $file [join $lines \n]
close $file
