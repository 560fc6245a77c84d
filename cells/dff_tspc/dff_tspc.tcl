source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval dff_tspc {
    variable keeper_w 0.42
    variable x_keeper_l {1.0 0.15}   ;# clocked foot, then the Y gate
    variable y_keeper_l 0.6
    variable qn_keeper_l 0.6
}

# Horizontal li1 stub at height y
proc dff_tspc::stub {x1 x2 y} {
    pcell::paint li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

proc dff_tspc::nfet {x fingers w args} {
    return [pcell::fet -type nfet_01v8 -w $w -fingers $fingers -x $x -y [expr {$band::nmos_top - $w}] {*}$args]
}

proc dff_tspc::pfet {x fingers w} {
    return [pcell::fet -type pfet_01v8 -w $w -fingers $fingers -x $x -y $band::pmos_bottom]
}

# Keeper strip with horizontal gates, left edge at x, lowest column on y
proc dff_tspc::keeper {x y lengths args} {
    variable keeper_w
    return [pcell::fet -type nfet_01v8 -w $keeper_w -l $lengths -fingers [llength $lengths] \
        -x $x -y $y -orient h {*}$args]
}

proc dff_tspc::column {fet k} {
    return [lindex [dict get $fet columns] $k]
}

proc dff_tspc::gate {fet k} {
    return [lindex [dict get $fet gates] $k]
}

proc dff_tspc::to_vss {fet k} {
    band::drop [column $fet $k] [lindex [dict get $fet li] 0] 0
}

proc dff_tspc::to_vdd {fet k} {
    band::drop [column $fet $k] [lindex [dict get $fet li] 1] $template::height
}

# Gate k of both strips joined through the band
proc dff_tspc::through {fet k} {
    band::stripe [gate $fet $k] [expr {$band::nmos_top + 0.13}] [expr {$band::pmos_bottom - 0.13}]
}

# Lower and upper edge of a horizontal gate
proc dff_tspc::gate_span {fet k} {
    set half [expr {[lindex [dict get $fet l] $k] / 2.0}]
    return [list [expr {[gate $fet $k] - $half}] [expr {[gate $fet $k] + $half}]]
}

proc dff_tspc::mcon {x y} {
    pcell::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    pcell::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Horizontal met1 wire on a track row
proc dff_tspc::metal {row x1 x2} {
    set y [template::grid_y $row]
    pcell::paint metal1 $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# From left to right: the QN keeper, the output inverter, the third stage
# with the precharge device of the second, the X keeper with its clocked
# foot, the Y keeper, and the first stage with the rest of the second. The
# keepers are strips of horizontal gates, each contacted at both ends and
# crossed by li1 between its contacts. Their gates are fed by poly risers
# beside the strips: Q and QN from contacts in the band, Y from a contact
# under the PMOS row, and CLK from a poly bar under the third stage's NMOS.
# c and QN reach the QN keeper on met1 along track rows 2 and 3.
proc dff_tspc::draw {drive wn wp wq} {
    variable keeper_w
    variable x_keeper_l
    variable y_keeper_l
    variable qn_keeper_l
    set pitch $band::pitch
    set gap 0.34
    set pmos_stub 3.00
    set clear 0.075    ;# poly to diffusion
    set riser 0.15
    set low_y 0.425    ;# lowest keeper column whose li1 clears the rail strap
    set foot_y 0.285   ;# lowest keeper column on VSS, its diffusion 0.14 above the edge
    set end 0.145      ;# column centre to diffusion edge

    # POSITIONS
    # The QN keeper's poly ends 0.105 um inside the left edge. The X and Y
    # keepers' gate ends face each other 0.21 um apart.
    set qn_keeper [expr {0.105 + 0.13}]
    set q_riser [expr {$qn_keeper + $keeper_w + $clear}]
    set out [expr {$q_riser + $riser + $clear + $end}]
    set qn_x [expr {$out + $drive * $pitch + $gap}]
    set third [expr {$qn_x + $gap}]
    set x_riser [expr {$third + 2 * $pitch + $end + $clear}]
    set x_keeper [expr {$x_riser + $riser + $clear}]
    set y_keeper [expr {$x_keeper + $keeper_w + 2 * 0.13 + 0.21}]
    set qn_riser [expr {$y_keeper + $keeper_w + $clear}]
    set first [expr {$qn_riser + $riser + $clear + $end}]
    set sites [expr {int(ceil(($first + 3 * $pitch + $end + 0.135) / $template::site_w - 1e-9))}]
    template::begin dff_tspc_$drive $sites

    set row2 [template::grid_y 2]
    set row3 [template::grid_y 3]
    set low [band::row_y low]
    set high [band::row_y high]
    set nbar [band::row_y nbar]
    set wire_top [expr {$low_y + 0.085}]

    # QN KEEPER
    # QN [Q] c, c at the bottom. c rises on the first track column to met1
    # on row 2, QN to met1 on row 3 right of the strip, clear of c's pad.
    set k4 [keeper $qn_keeper $low_y $qn_keeper_l]
    set c_x [template::grid_x 0]
    pcell::paint li [expr {$c_x - 0.085}] [expr {$low_y - 0.085}] [expr {$c_x + 0.085}] [expr {$row2 + 0.085}]
    mcon $c_x $row2
    set qn_via [expr {$c_x + 0.47}]
    set qn_top [expr {[column $k4 1] + 0.085}]
    pcell::paint li [expr {$qn_via - 0.085}] [expr {$row3 - 0.085}] [expr {$qn_via + 0.085}] $qn_top
    mcon $qn_via $row3

    # Q riser and contact, on row low above the strip's right edge
    set q_contact [expr {$q_riser + $riser / 2.0}]
    pcell::paint poly $q_riser [lindex [gate_span $k4 0] 0] [expr {$q_riser + $riser}] $low
    band::gate_contact $q_contact low

    # OUTPUT INVERTER
    # NMOS VSS Q VSS ..., PMOS VDD Q VDD ..., all gates QN. The PMOS is
    # narrower than the stages' because Q falls one stage later than it
    # rises after the clock edge.
    set n [nfet $out $drive $wn]
    set p [pfet $out $drive $wq]
    set q_x {}
    for {set k 0} {$k <= $drive} {incr k} {
        if {$k % 2 == 0} {
            to_vss $n $k
            to_vdd $p $k
        } else {
            band::drop [column $n $k] [lindex [dict get $n li] 1] [lindex [dict get $p li] 0]
            lappend q_x [column $n $k]
        }
    }
    for {set k 0} {$k < $drive} {incr k} {
        through $n $k
    }
    # QN joined on row low and contacted right of the last gate, with 0.21 um
    # of poly spacing between the contact's pad and that gate
    set pad_x [expr {[gate $n [expr {$drive - 1}]] + 0.42}]
    pcell::paint poly [expr {[gate $n 0] - 0.075}] [expr {$low - 0.075}] $pad_x [expr {$low + 0.075}]
    band::gate_contact $pad_x low
    band::wire low [expr {$pad_x - 0.165}] $qn_x

    # Q to the keeper's gate, over the QN bar
    band::wire low [expr {$q_contact - 0.165}] [expr {[lindex $q_x 0] + 0.085}]

    # THIRD STAGE AND PRECHARGE
    # NMOS VSS [Y] c [CLK] QN, PMOS QN [Y] VDD [CLK] Y
    set n [nfet $third 2 $wn]
    set p [pfet $third 2 $wp]
    to_vss $n 0
    to_vdd $p 1
    through $n 0
    through $n 1
    set clock_left [gate $n 1]

    # QN strap, fed from the PMOS end column by a stub
    stub [column $p 0] $qn_x $pmos_stub
    band::drop $qn_x [expr {$row3 - 0.085}] $pmos_stub

    # Y from its gate contact on row high
    band::gate_contact [gate $n 0] high
    set y_strap [expr {$x_keeper - 0.19}]
    band::wire high [expr {[gate $n 0] - 0.165}] [expr {$y_strap + 0.085}]

    set clock_pad [band::gate_contact [gate $n 1] nbar]

    # c on met1 to the QN keeper
    mcon [column $n 1] $row2
    metal 2 [expr {$c_x - 0.145}] [column $n 1]

    # QN on met1 from the QN keeper over the strap and this NMOS end column
    # to the Y keeper's gate, whose contact is above the X wire
    set qn_contact [expr {$qn_riser + $riser / 2.0}]
    foreach x [list $qn_x [column $n 2]] {
        mcon $x $row3
    }
    metal 3 [expr {$qn_via - 0.145}] [expr {$qn_contact + 0.085}]
    pcell::paint metal1 [expr {$qn_contact - 0.085}] [expr {$row3 - 0.085}] [expr {$qn_contact + 0.085}] $high
    mcon $qn_contact $high

    # X KEEPER
    # X [Y] k [CLK] VSS, VSS at the bottom. X's cut sits at the strip's
    # right so that its li1 keeps 0.19 um from the Y strap on the left.
    set top_cut [list [expr {$x_keeper + 0.165}] [expr {$x_keeper + 0.335}]]
    set k1 [keeper $x_keeper $foot_y $x_keeper_l -contacts {1 0 1} -cuts [list {} {} $top_cut]]
    pcell::paint li [expr {$x_keeper - 0.04}] 0 [expr {$x_keeper + $keeper_w + 0.04}] [expr {$foot_y + 0.085}]

    # CLK from the third stage's CLK gate, by a poly bar under the NMOS
    # strip and a riser to the foot's gate
    set bar_bottom 0.17
    set bar_top [expr {$band::nmos_top - $wn - $clear}]
    pcell::paint poly [expr {$clock_left - 0.075}] $bar_bottom [expr {$x_riser + $riser}] $bar_top
    pcell::paint poly $x_riser $bar_bottom [expr {$x_riser + $riser}] [lindex [gate_span $k1 0] 1]

    # Y riser from the gate's end above the third stage's NMOS. The contact's
    # cut keeps 0.19 um from this strip's top and 0.235 um from the PMOS
    # diffusion, which leaves it a window of 0.025 um.
    set y_contact_y 2.35
    pcell::paint poly $x_riser [lindex [gate_span $k1 1] 0] [expr {$x_riser + $riser}] $y_contact_y
    set y_pad [pcell::polycon -x [expr {$x_riser + $riser / 2.0}] -y $y_contact_y -direction v -li h]

    # The PMOS end column comes down to the row high wire and the contact's
    # pad in one block of li1, which leaves no notch between them
    pcell::paint li [expr {[column $p 2] - 0.085}] $high [lindex $y_pad 2] [lindex [dict get $p li] 0]

    # Y strap down the left of the strip, then across it on row nbar,
    # between its contacts, to the Y keeper
    band::drop $y_strap [expr {$nbar - 0.085}] [lindex $y_pad 3]

    # Y KEEPER
    # Y [QN] b, b at the bottom
    set k3 [keeper $y_keeper $low_y $y_keeper_l]
    set pads [list [expr {$y_keeper - 0.04}] [expr {$y_keeper + $keeper_w + 0.04}]]
    band::wire nbar [expr {$y_strap - 0.085}] [lindex $pads 1]
    pcell::paint li [lindex $pads 0] [expr {[column $k3 1] - 0.085}] [lindex $pads 1] [expr {$nbar + 0.085}]

    # QN riser and contact, on row high right of the strip
    pcell::paint poly $qn_riser [lindex [gate_span $k3 0] 0] [expr {$qn_riser + $riser}] $high
    band::gate_contact $qn_contact high

    # FIRST STAGE AND EVALUATION
    # NMOS Y [X] b [CLK] VSS [D] X, PMOS X [CLK] a [D] VDD over the last two
    # gates. Y's cut stops short so that b passes under it to the Y keeper.
    set y_cut [list [expr {$wire_top + 0.25}] [expr {$band::nmos_top - 0.04}]]
    set n [nfet $first 3 $wn -cuts [list $y_cut {} {} {}]]
    set p [pfet [column $n 1] 2 $wp]
    to_vss $n 2
    to_vdd $p 2
    through $n 1
    through $n 2

    # b and Y to the Y keeper
    pcell::paint li [lindex $pads 0] [expr {$low_y - 0.085}] [expr {[column $n 1] + 0.085}] $wire_top
    stub [expr {[lindex $pads 1] - 0.085}] [column $n 0] $row3

    # X from its gate contact and both end columns on row nbar, the PMOS
    # column down to it, and row low to the X keeper's top
    set g [gate $n 0]
    band::gate_contact $g nbar
    band::wire nbar [expr {$g - 0.165}] [expr {[column $n 3] + 0.085}]
    band::drop [column $n 3] [lindex [dict get $n li] 1] $nbar
    band::drop [column $p 0] $nbar [lindex [dict get $p li] 0]
    band::wire low [expr {[lindex $top_cut 0] - 0.08}] [expr {[column $p 0] + 0.085}]

    set d [gate $n 2]
    band::gate_contact $d high
    set clock_right [gate $n 1]

    # CLOCK BAR
    lassign $band::gate_bar bar1 bar2
    foreach x [list $clock_left $clock_right] {
        band::stripe $x [expr {$band::pmos_top + 0.13}] $bar2
    }
    pcell::paint poly [expr {$clock_left - 0.075}] $bar1 [expr {$clock_right + 0.075}] $bar2

    # PINS
    # CLK lands on the track column left of its pad, clear of the met1 pad
    # that QN has on the NMOS end column below
    set clk_i [expr {int(floor(([lindex $clock_pad 0] - $template::first_x) / $template::pitch_x))}]
    set clk_landing [template::access $clk_i 4]
    pcell::paint li [lindex $clk_landing 0] [lindex $clock_pad 1] [lindex $clock_pad 2] [lindex $clock_pad 3]
    template::pin D input [band::landing $d 6]
    template::pin CLK input $clk_landing -use clock
    template::pin Q output [band::landing [lindex $q_x 0] 6]

    template::finish
}

# DRIVES
dff_tspc::draw 2 0.84 2.16 1.1
