source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval tie {}

# One nfet and one pfet on the same columns, each with a gate of its own.
# The nfet's gate is HI, contacted left of the devices on track row 5, and
# the pfet's gate is LO, contacted right of them on track row 7. The left
# column is VSS below and HI above, the right one LO below and VDD above.
# Both poly contacts keep 0.32 um from the side edges, so that their NPC
# stays 0.27 um from the NPC of a mirrored neighbour's contact.
proc tie::draw {drive wn wp} {
    set cell [template::begin tie_$drive 5]
    set left 0.74
    set right [expr {$left + 0.43}]
    set hi_x 0.32
    set lo_x [template::grid_x 3]
    set hi_y [template::grid_y 5]
    set lo_y [template::grid_y 7]

    # DEVICES
    set py [expr {$template::pdiff_top - $wp}]
    set n [pcell::fet -type nfet_01v8 -w $wn -fingers 1 -x $left -y $template::ndiff_y \
        -poly_top [expr {$hi_y + 0.075}]]
    set p [pcell::fet -type pfet_01v8 -w $wp -fingers 1 -x $left -y $py \
        -poly_bottom [expr {$lo_y - 0.075}]]
    lassign [dict get $n li] nl1 nl2
    lassign [dict get $p li] pl1 pl2
    if {$lo_y + 0.085 + 0.17 > $pl1 + 1e-9} {
        error "tie::draw: PMOS W $wp um leaves no room for the LO wire"
    }
    set gate [lindex [dict get $n gates] 0]

    # RAILS
    pcell::paint li [expr {$left - 0.085}] 0 [expr {$left + 0.085}] $nl2
    pcell::paint li [expr {$right - 0.085}] $pl1 [expr {$right + 0.085}] $template::height

    # HI
    pcell::paint poly [expr {$hi_x - 0.165}] [expr {$hi_y - 0.075}] [expr {$gate + 0.075}] [expr {$hi_y + 0.075}]
    pcell::polycon -x $hi_x -y $hi_y
    pcell::paint li [expr {$hi_x - 0.165}] [expr {$hi_y - 0.085}] [expr {$left + 0.085}] [expr {$hi_y + 0.085}]
    pcell::paint li [expr {$left - 0.085}] [expr {$hi_y - 0.085}] [expr {$left + 0.085}] $pl2
    template::pin HI output [template::access 0 5]

    # LO
    pcell::paint poly [expr {$gate - 0.075}] [expr {$lo_y - 0.075}] [expr {$lo_x + 0.165}] [expr {$lo_y + 0.075}]
    pcell::polycon -x $lo_x -y $lo_y
    pcell::paint li [expr {$right - 0.085}] $nl1 [expr {$right + 0.085}] [expr {$lo_y + 0.085}]
    pcell::paint li [expr {$right - 0.085}] [expr {$lo_y - 0.085}] [expr {$lo_x + 0.165}] [expr {$lo_y + 0.085}]
    template::pin LO output [template::access 3 7]

    template::finish
}

# DRIVES
tie::draw 1 0.84 2.20
