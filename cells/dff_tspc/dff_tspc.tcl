source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval dff_tspc {}

# Horizontal li1 stub at height y
proc dff_tspc::stub {x1 x2 y} {
    pcell::paint li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

proc dff_tspc::nfet {x fingers w} {
    return [pcell::fet -type nfet_01v8 -w $w -fingers $fingers -x $x -y [expr {$band::nmos_top - $w}]]
}

proc dff_tspc::pfet {x fingers w} {
    return [pcell::fet -type pfet_01v8 -w $w -fingers $fingers -x $x -y $band::pmos_bottom]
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

# Three groups from left to right: the output inverter, the third stage
# with the precharge device of the second, and the first stage with the
# rest of the second. QN, Y and X leave their groups on li1 straps in the
# gaps between the groups, fed by stubs from the strips' end columns, so
# that no gate contact of the band sits beside a strap. CLK is joined by
# the poly bar above the PMOS row.
proc dff_tspc::draw {drive wn wp wq} {
    set pitch $band::pitch
    set gap 0.34
    set nmos_stub 0.80
    set pmos_stub 3.00

    # GROUP POSITIONS
    set out 0.28
    set qn_x [expr {$out + $drive * $pitch + $gap}]
    set third [expr {$qn_x + $gap}]
    set y_x [expr {$third + 2 * $pitch + $gap}]
    set first [expr {$y_x + $gap}]
    set x_x [expr {$first + 3 * $pitch + $gap}]
    set sites [expr {int(ceil(($x_x + 0.17) / $template::site_w - 1e-9))}]
    template::begin dff_tspc_$drive $sites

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
    set y [band::row_y low]
    pcell::paint poly [expr {[gate $n 0] - 0.075}] [expr {$y - 0.075}] $pad_x [expr {$y + 0.075}]
    band::gate_contact $pad_x low
    band::wire low [expr {$pad_x - 0.165}] $qn_x

    # THIRD STAGE AND PRECHARGE
    # NMOS VSS [Y] c [CLK] QN, PMOS QN [Y] VDD [CLK] Y
    set n [nfet $third 2 $wn]
    set p [pfet $third 2 $wp]
    to_vss $n 0
    to_vdd $p 1
    through $n 0
    through $n 1
    set clock_left [gate $n 1]

    # QN strap, fed from the PMOS end column by a stub and from the NMOS
    # end column by a met1 strap on track row 3
    stub [column $p 0] $qn_x $pmos_stub
    set qn_y [template::grid_y 3]
    band::drop $qn_x [expr {$qn_y - 0.085}] $pmos_stub
    band::output_strap [list $qn_x [column $n 2]] 3

    # Y from its gate contact to the Y strap
    band::gate_contact [gate $n 0] high
    band::wire high [expr {[gate $n 0] - 0.165}] $y_x
    stub [column $p 2] $y_x $pmos_stub

    set clock_pad [band::gate_contact [gate $n 1] nbar]

    # FIRST STAGE AND EVALUATION
    # NMOS Y [X] b [CLK] VSS [D] X, PMOS VDD [D] a [CLK] X. The first gate
    # carries X in the NMOS row and D in the PMOS row, as two poly pieces.
    set n [nfet $first 3 $wn]
    set p [pfet $first 2 $wp]
    to_vss $n 2
    to_vdd $p 0
    stub [column $n 0] $y_x $nmos_stub
    band::drop $y_x $nmos_stub $pmos_stub

    # X strap, from both end columns, and the X gate
    stub [column $n 3] $x_x $nmos_stub
    stub [column $p 2] $x_x $pmos_stub
    band::drop $x_x $nmos_stub $pmos_stub
    set g [gate $n 0]
    band::gate_contact $g nbar
    band::wire nbar [expr {$g - 0.165}] $x_x

    # D on both pieces of its poly, joined on row high
    set high [band::row_y high]
    band::stripe $g $high [expr {$band::pmos_bottom - 0.13}]
    band::gate_contact $g high
    set d [gate $n 2]
    band::stripe $d [expr {$band::nmos_top + 0.13}] $high
    band::gate_contact $d high
    set d_wire [list [expr {$g - 0.165}] [expr {$d + 0.165}]]
    band::wire high {*}$d_wire

    through $n 1
    set clock_right [gate $n 1]

    # CLOCK BAR
    lassign $band::gate_bar bar1 bar2
    foreach x [list $clock_left $clock_right] {
        band::stripe $x [expr {$band::pmos_top + 0.13}] $bar2
    }
    pcell::paint poly [expr {$clock_left - 0.075}] $bar1 [expr {$clock_right + 0.075}] $bar2

    # PINS
    template::pin D input [band::landing [band::middle $d_wire] 6]
    template::pin CLK input [band::landing [band::middle [list [lindex $clock_pad 0] [lindex $clock_pad 2]]] 4] -use clock
    template::pin Q output [band::landing [lindex $q_x 0] 6]

    template::finish
}

# DRIVES
dff_tspc::draw 2 0.84 2.16 1.5
