source [file join [file dirname [info script]] .. .. .. tech pcell.tcl]

namespace eval structure {
    variable out_dir [file join build pcell gds]
    variable cell {}
}

proc structure::begin {name} {
    variable cell
    set cell $name
    pcell::cell $name
}

proc structure::finish {} {
    variable cell
    variable out_dir
    file mkdir $out_dir
    magic::gds write [file join $out_dir $cell.gds]
}

# Port on met1 over an li1 landing
proc structure::port {name box args} {
    set top [pcell::via_stack -from li1 -to met1 -box $box]
    return [pcell::pin -name $name -layer met1 -box $top {*}$args]
}

# Gate poly bar under the fingers, contacted to the left of the device and
# strapped in li1 down to its port G at pad_y
proc structure::gate_port {fet y contact_x pad_y} {
    set gates [dict get $fet gates]
    set half_l [expr {[dict get $fet l] / 2.0}]
    pcell::paint poly [expr {$contact_x - 0.165}] $y [expr {[lindex $gates end] + $half_l}] [expr {$y + 0.15}]
    set pad [pcell::polycon -x $contact_x -y [expr {$y + 0.075}]]
    pcell::paint li [expr {$contact_x - 0.085}] $pad_y [expr {$contact_x + 0.085}] [lindex $pad 3]
    port G [list [expr {$contact_x - 0.085}] $pad_y [expr {$contact_x + 0.085}] [expr {$pad_y + 0.41}]] -class input
}

# Strap every source and drain column in met1 over its full length and
# return the met1 boxes, so that the extracted current is the device's and
# not that of long li1 straps
proc structure::column_straps {fet} {
    lassign [dict get $fet diff] x1 y1 x2 y2
    set straps {}
    foreach x [dict get $fet columns] {
        lappend straps [pcell::via_stack -from li1 -to met1 \
            -box [list [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]]]
    }
    return $straps
}

# Joins the met1 straps at the given indices with a bar 0.30 um high, 0.14 um
# past the straps' ends on the chosen side, and returns the bar
proc structure::strap_bar {straps indices side} {
    set first [lindex $straps [lindex $indices 0]]
    set last [lindex $straps [lindex $indices end]]
    if {$side eq "top"} {
        set y1 [expr {[lindex $first 3] + 0.14}]
        set y2 [expr {$y1 + 0.30}]
        set from 3; set to $y1
    } else {
        set y2 [expr {[lindex $first 1] - 0.14}]
        set y1 [expr {$y2 - 0.30}]
        set from 1; set to $y2
    }
    foreach index $indices {
        lassign [lindex $straps $index] x1 - x2 -
        set y [lindex [lindex $straps $index] $from]
        pcell::paint metal1 $x1 [expr {min($y, $to)}] $x2 [expr {max($y, $to)}]
    }
    set bar [list [lindex $first 0] $y1 [lindex $last 2] $y2]
    pcell::paint metal1 {*}$bar
    return $bar
}

# NFET IN A GUARD RING
# Two fingers share the middle drain. The sources meet in a met1 bar above
# the device and the drain strap runs down over the gate bar.
proc structure::nfet_guarded {} {
    begin pcell_nfet_guarded
    set fet [pcell::fet -type nfet_01v8 -w 0.84 -l 0.15 -fingers 2 -x 0 -y 0 -poly_bottom -0.45]
    set straps [column_straps $fet]
    set bar [strap_bar $straps {0 2} top]
    pcell::pin -name S -layer met1 -box $bar

    set pad_y -1.20
    lassign [lindex $straps 1] x1 y1 x2 y2
    pcell::paint metal1 $x1 $pad_y $x2 $y1
    pcell::pin -name D -layer met1 -box [list $x1 $pad_y $x2 $y2]

    set contact_x -0.55
    gate_port $fet -0.45 $contact_x $pad_y

    set ring [pcell::guard_ring -type ptap -box [list -0.715 $pad_y 1.105 [lindex $bar 3]]]
    lassign [dict get $ring outer] x1 y1 x2 y2
    set li_y [expr {$y1 + 0.12}]
    port B [list 0.225 $li_y 0.635 [expr {$li_y + 0.17}]] -use ground
    finish
}

# FOUR-FINGER PFET WITH ITS WELL TAP
# Sources meet in a met1 bar above the device and drains in one below it,
# where the gate bar runs under the drain bar.
proc structure::pfet_4f {} {
    begin pcell_pfet_4f
    set fet [pcell::fet -type pfet_01v8 -w 2.2 -l 0.15 -fingers 4 -x 0 -y 0 -poly_bottom -0.75]
    set straps [column_straps $fet]
    set source [strap_bar $straps {0 2 4} top]
    set drain [strap_bar $straps {1 3} bottom]
    pcell::pin -name S -layer met1 -box $source
    pcell::pin -name D -layer met1 -box $drain

    set pad_y -1.50
    set contact_x -0.55
    gate_port $fet -0.75 $contact_x $pad_y

    lassign [dict get $fet diff] dx1 dy1 dx2 dy2
    set tap_y [expr {[lindex $source 3] + 0.34}]
    set tap [pcell::ntap -x $dx1 -y $tap_y -w [expr {$dx2 - $dx1}]]
    lassign [dict get $tap li] lx1 ly1 lx2 ly2
    set middle [lindex [dict get $fet columns] 2]
    port B [list [expr {$middle - 0.205}] $ly1 [expr {$middle + 0.205}] $ly2] -use power
    pcell::paint nwell [expr {$contact_x - 0.45}] [expr {$pad_y - 0.35}] [expr {$dx2 + 0.40}] [expr {$tap_y + 0.41 + 0.30}]
    finish
}

# TAP ROWS
# A ptap row under an nfet and an ntap row over a pfet in its well. The
# pair is wired as an inverter so that LVS has two bodies to trace to the
# rows, because a structure with no device has nothing to compare.
proc structure::taps {} {
    begin pcell_taps
    set n [pcell::fet -type nfet_01v8 -w 0.42 -l 0.15 -fingers 1 -x 0 -y 0 -poly_top 1.20]
    set p [pcell::fet -type pfet_01v8 -w 0.84 -l 0.15 -fingers 1 -x 0 -y 1.30 -poly_bottom 1.17]
    lassign [dict get $n columns] source drain
    lassign [dict get $n li] n_bottom n_top
    lassign [dict get $p li] p_bottom p_top

    # Input
    set pad [pcell::polycon -x -0.45 -y 0.80]
    pcell::paint poly -0.285 0.725 [expr {[lindex [dict get $n gates] 0] - 0.075}] 0.875
    port A $pad -class input

    # Output
    pcell::paint li [expr {$drain - 0.085}] $n_top [expr {$drain + 0.085}] $p_bottom
    pcell::paint li [expr {$drain + 0.085}] 0.72 0.68 0.89
    port Y {0.68 0.72 1.01 0.89} -class output

    # Tap rows
    set ptap [pcell::ptap -x -0.60 -y -0.90 -w 1.60]
    set ntap [pcell::ntap -x -0.60 -y 2.60 -w 1.60]
    lassign [dict get $ptap li] x1 y1 x2 y2
    pcell::paint li [expr {$source - 0.085}] $y2 [expr {$source + 0.085}] $n_bottom
    port VSS [list [expr {$x1 + 0.08}] $y1 [expr {$x2 - 0.08}] $y2] -use ground
    lassign [dict get $ntap li] x1 y1 x2 y2
    pcell::paint li [expr {$source - 0.085}] $p_top [expr {$source + 0.085}] $y1
    port VDD [list [expr {$x1 + 0.08}] $y1 [expr {$x2 - 0.08}] $y2] -use power
    pcell::paint nwell -0.90 0.90 1.30 3.31
    finish
}

# NFET WITH HORIZONTAL GATES
# The X keeper strip of dff_tspc_2 on its own: a 1.0 um gate above the
# source and a 0.15 um gate under the drain, with bare diffusion between
# them. Each gate is contacted on its own side of the strip, so that neither
# poly pad comes near the other gate.
proc structure::nfet_horizontal {} {
    begin pcell_nfet_horizontal
    set fet [pcell::fet -type nfet_01v8 -w 0.42 -l {1.0 0.15} -fingers 2 -contacts {1 0 1} -x 0 -y 0 -orient h]
    lassign [dict get $fet li] x1 x2
    set source [lindex [dict get $fet columns] 0]
    set drain [lindex [dict get $fet columns] end]
    lassign [dict get $fet gates] long short
    port S [list $x1 [expr {$source - 0.085}] $x2 [expr {$source + 0.085}]]
    port D [list $x1 [expr {$drain - 0.085}] $x2 [expr {$drain + 0.085}]]

    # Gates
    set pad [pcell::polycon -x -0.58 -y $long]
    pcell::paint poly -0.50 [expr {$long - 0.075}] 0 [expr {$long + 0.075}]
    port G1 $pad -class input
    set pad [pcell::polycon -x 1.00 -y $short]
    pcell::paint poly 0.42 [expr {$short - 0.075}] 0.90 [expr {$short + 0.075}]
    port G2 $pad -class input

    # Body tap
    set tap [pcell::ptap -x -0.30 -y -1.00 -w 1.00]
    lassign [dict get $tap li] x1 y1 x2 y2
    port B [list [expr {$x1 + 0.08}] $y1 [expr {$x2 - 0.08}] $y2] -use ground
    finish
}

# VIA STACKS
# Kelvin structure. A force current enters at F, runs down the stack into
# its landing and leaves through the left nfet to GND. The right nfet
# carries no current, so S reads the landing's voltage and F - S is the
# drop across the stack alone. Two nfets are needed because the ports of a
# bare stack would be one net, and a kit resistor between them crashes
# Magic's resistance extraction.
proc structure::via {name from to} {
    begin $name
    set force [pcell::fet -type nfet_01v8 -w 0.84 -l 0.15 -fingers 1 -x 0 -y 0 -poly_bottom -0.45]
    set sense [pcell::fet -type nfet_01v8 -w 0.84 -l 0.15 -fingers 1 -x 1.29 -y 0 -poly_bottom -0.45]
    lassign [dict get $force columns] ground_x force_x
    lassign [dict get $sense columns] sense_x output_x
    lassign [dict get $force li] strap_bottom strap_top

    # Drain straps meet at the landing
    set y1 [expr {$strap_top + 0.17}]
    set y2 [expr {$y1 + 0.26}]
    foreach x [list $force_x $sense_x] {
        pcell::paint li [expr {$x - 0.085}] $strap_top [expr {$x + 0.085}] $y2
    }
    if {$from eq "li1"} {
        pcell::paint li [expr {$force_x - 0.085}] $y1 [expr {$sense_x + 0.085}] $y2
    } else {
        foreach x [list $force_x $sense_x] {
            pcell::via_stack -from li1 -to met1 -box [list [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2]
        }
        pcell::paint metal1 [expr {$force_x - 0.115}] [expr {$y1 - 0.085}] [expr {$sense_x + 0.115}] [expr {$y2 + 0.085}]
    }
    set middle [expr {($force_x + $sense_x) / 2.0}]
    set top [pcell::via_stack -from $from -to $to -box [list [expr {$middle - 0.13}] $y1 [expr {$middle + 0.13}] $y2]]
    pcell::pin -name F -layer [expr {$to eq "met1" ? "met1" : "met2"}] -box $top

    # Gates
    set left [expr {[lindex [dict get $force gates] 0] - 0.075}]
    set right [expr {[lindex [dict get $sense gates] 0] + 0.075}]
    pcell::paint poly $left -0.45 $right -0.30
    set pad [pcell::polycon -x $middle -y -0.60 -direction v]
    set pad_y -1.30
    pcell::paint li [expr {$middle - 0.085}] $pad_y [expr {$middle + 0.085}] [lindex $pad 1]
    port EN [list [expr {$middle - 0.085}] $pad_y [expr {$middle + 0.085}] [expr {$pad_y + 0.41}]] -class input

    # Sense output
    pcell::paint li [expr {$output_x - 0.085}] $pad_y [expr {$output_x + 0.085}] $strap_bottom
    port S [list [expr {$output_x - 0.085}] $pad_y [expr {$output_x + 0.085}] [expr {$pad_y + 0.41}]] -class output

    # Ground and body tap
    set tap [pcell::ptap -x -0.30 -y -1.60 -w 0.90]
    lassign [dict get $tap li] x1 y1 x2 y2
    pcell::paint li [expr {$ground_x - 0.085}] $y2 [expr {$ground_x + 0.085}] $strap_bottom
    port GND [list [expr {$x1 + 0.08}] $y1 0.30 $y2] -use ground
    finish
}

structure::nfet_guarded
structure::pfet_4f
structure::nfet_horizontal
structure::taps
structure::via pcell_via_li1_met1 li1 met1
structure::via pcell_via_met1_met2 met1 met2
structure::via pcell_via_li1_met2 li1 met2
