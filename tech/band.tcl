# Prefix-cell cores on the row template. Gates run from the NMOS row up to
# the PMOS row, and the inputs and outputs are joined in li1 wires in the
# band between them, one wire on each track row from j = 4 to 7.

namespace eval band {
    variable pitch 0.43
    variable nmos_top 1.235
    variable pmos_bottom 2.68
    variable pmos_top 4.84
    variable gate_bar {5.18 5.33}
    variable strap_row 11
    variable rows {nbar 4 low 5 high 6 pbar 7}

    # A cut that stops short of the PMOS diffusion's lower edge leaves room
    # for the pbar wire of another net under it.
    variable short_cut 2.885
}

# GEOMETRY

proc band::column {x0 k} {
    variable pitch
    return [expr {$x0 + $k * $pitch}]
}

# Gate k lies between columns k - 1 and k
proc band::gate {x0 k} {
    variable pitch
    return [expr {$x0 + ($k - 0.5) * $pitch}]
}

proc band::row_y {name} {
    variable rows
    return [template::grid_y [dict get $rows $name]]
}

# Horizontal li1 wire on a band row
proc band::wire {row x1 x2} {
    set y [row_y $row]
    pcell::paint li [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
}

# Vertical li1 strap on a column
proc band::drop {x y1 y2} {
    pcell::paint li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

proc band::stripe {x y1 y2} {
    pcell::paint poly [expr {$x - 0.075}] [expr {min($y1, $y2)}] [expr {$x + 0.075}] [expr {max($y1, $y2)}]
}

# Poly contact on one gate, its poly pad narrow across the gate so that the
# neighbouring gates keep their spacing, its li1 pad along the row wire
proc band::gate_contact {x row} {
    return [pcell::polycon -x $x -y [row_y $row] -direction v -li h]
}

# Poly bar joining gates k and k + 1 on a row, contacted between them
proc band::pair_contact {x0 k row} {
    set y [row_y $row]
    pcell::paint poly [expr {[gate $x0 $k] - 0.075}] [expr {$y - 0.075}] [expr {[gate $x0 [expr {$k + 1}]] + 0.075}] [expr {$y + 0.075}]
    return [pcell::polycon -x [column $x0 $k] -y $y -direction h]
}

# Pin landing on the track column nearest x, on row j
proc band::landing {x j} {
    set i [expr {round(($x - $template::first_x) / $template::pitch_x)}]
    return [template::access $i $j]
}

proc band::middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Islands of consecutive gates, each {first last}, from a sorted gate list
proc band::islands {gates} {
    set result {}
    set first {}
    set last {}
    foreach k $gates {
        if {$first ne {} && $k == $last + 1} {
            set last $k
            continue
        }
        if {$first ne {}} { lappend result [list $first $last] }
        set first $k
        set last $k
    }
    if {$first ne {}} { lappend result [list $first $last] }
    return $result
}

# DEVICE ROWS

# One diffusion strip under gates first..last with the given column nets.
# PMOS strips sit on the PMOS row's lower edge. Columns whose net is in
# full get a cut over the whole finger, the others a short one.
proc band::strip {type x0 first last w nets full} {
    variable nmos_top
    variable pmos_bottom
    variable short_cut
    set fingers [expr {$last - $first + 1}]
    if {[llength $nets] != $fingers + 1} {
        error "band::strip: $fingers fingers need [expr {$fingers + 1}] column nets, got [llength $nets]"
    }
    if {$type eq "nfet_01v8"} {
        set y [expr {$nmos_top - $w}]
        set cuts {}
    } else {
        set y $pmos_bottom
        set top [expr {$y + $w - 0.04}]
        set cuts [lmap net $nets {expr {$net in $full ? {} : [list $short_cut $top]}}]
    }
    return [pcell::fet -type $type -w $w -fingers $fingers -x [column $x0 [expr {$first - 1}]] -y $y -cuts $cuts]
}

# Straps each column of net from its own li1 to y
proc band::strap_columns {fet nets net y} {
    foreach x [dict get $fet columns] column_net $nets span [dict get $fet column_li] {
        if {$column_net ne $net} continue
        lassign $span y1 y2
        drop $x [expr {$y > $y2 ? $y2 : $y1}] $y
    }
}

proc band::columns_of {fet nets net} {
    set result {}
    foreach x [dict get $fet columns] column_net $nets {
        if {$column_net eq $net} { lappend result $x }
    }
    return $result
}

# AOI21

# GN = !(GU | (PU & GL)) over units of six gates, GU PU GL GL PU GU, each
# unit one unit drive. The PMOS row is PU and GL in parallel into x, in
# series with GU into GN. The NMOS row holds PU-GL stacks and the GU gates
# listed in gu_nmos; the other GU gates are PMOS only and the NMOS row is
# broken under them. GU is joined by a poly bar above the PMOS row, and GN
# by the nbar wire below and a met1 strap across the PMOS row's GN columns.
# Returns the pin shapes and the core's right edge.
proc band::aoi21 {args} {
    variable nmos_top
    variable pmos_bottom
    variable pmos_top
    variable gate_bar
    variable strap_row
    set o [pcell::options band::aoi21 $args {x units wn wp gu_nmos} {}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    pcell::positive_int band::aoi21 units $units 16
    set gates [expr {6 * $units}]
    set gu_nmos [lsort -integer -unique [dict get $o gu_nmos]]

    set inputs {}
    set pmos_nets {GN}
    set nmos_nets {VSS}
    for {set u 0} {$u < $units} {incr u} {
        lappend inputs GU PU GL GL PU GU
        lappend pmos_nets x VDD x VDD x GN
        lappend nmos_nets GN y VSS y GN VSS
    }
    set nmos_gates {}
    for {set k 1} {$k <= $gates} {incr k} {
        set input [lindex $inputs $k-1]
        if {$input ne "GU" || $k in $gu_nmos} {
            lappend nmos_gates $k
        }
    }
    foreach k $gu_nmos {
        if {[lindex $inputs $k-1] ne "GU"} {
            error "band::aoi21: gate $k is not a GU gate"
        }
    }

    # PMOS ROW
    set p [strip pfet_01v8 $x0 1 $gates [dict get $o wp] $pmos_nets {x}]
    strap_columns $p $pmos_nets VDD $template::height
    strap_columns $p $pmos_nets x [expr {[row_y pbar] - 0.085}]
    wire pbar [expr {[column $x0 1] - 0.085}] [expr {[column $x0 [expr {$gates - 1}]] + 0.085}]
    set strap_y [template::grid_y $strap_row]
    set gn_columns [columns_of $p $pmos_nets GN]
    foreach x $gn_columns {
        pcell::paint mcon [expr {$x - 0.085}] [expr {$strap_y - 0.085}] [expr {$x + 0.085}] [expr {$strap_y + 0.085}]
    }
    pcell::paint metal1 [expr {[lindex $gn_columns 0] - 0.145}] [expr {$strap_y - 0.115}] \
        [expr {[lindex $gn_columns end] + 0.145}] [expr {$strap_y + 0.115}]

    # NMOS ROW
    set gn_x {}
    foreach island [islands $nmos_gates] {
        lassign $island first last
        set nets [lrange $nmos_nets [expr {$first - 1}] $last]
        set n [strip nfet_01v8 $x0 $first $last [dict get $o wn] $nets {}]
        strap_columns $n $nets VSS 0
        strap_columns $n $nets GN [expr {[row_y nbar] + 0.085}]
        lappend gn_x {*}[columns_of $n $nets GN]
    }

    # GN
    # The column 0 strap carries GN from the PMOS row down to the nbar wire,
    # left of every input contact.
    set left [column $x0 0]
    wire nbar [expr {$left - 0.085}] [expr {[lindex [lsort -real $gn_x] end] + 0.085}]
    drop $left [row_y nbar] [lindex [dict get $p column_li] 0 0]

    # GATES
    set nmos_poly_top [expr {$nmos_top + 0.13}]
    set pmos_poly_bottom [expr {$pmos_bottom - 0.13}]
    foreach k $nmos_gates {
        stripe [gate $x0 $k] $nmos_poly_top $pmos_poly_bottom
    }
    set pmos_poly_top [expr {$pmos_top + 0.13}]
    lassign $gate_bar bar1 bar2
    set gu_gates {}
    for {set k 1} {$k <= $gates} {incr k} {
        if {[lindex $inputs $k-1] eq "GU"} {
            lappend gu_gates $k
            stripe [gate $x0 $k] $pmos_poly_top $bar2
        }
    }
    pcell::paint poly [expr {[gate $x0 1] - 0.075}] $bar1 [expr {[gate $x0 $gates] + 0.075}] $bar2

    set pu {}
    set gl {}
    for {set u 0} {$u < $units} {incr u} {
        set k [expr {6 * $u}]
        foreach g [list [expr {$k + 2}] [expr {$k + 5}]] {
            set x [gate $x0 $g]
            gate_contact $x low
            lappend pu $x
        }
        pair_contact $x0 [expr {$k + 3}] high
        lappend gl [column $x0 [expr {$k + 3}]]
    }
    wire low [expr {[lindex $pu 0] - 0.165}] [expr {[lindex $pu end] + 0.165}]
    wire high [expr {[lindex $gl 0] - 0.165}] [expr {[lindex $gl end] + 0.165}]

    # GU contact
    # Placed on the nearest track column right of the last gate, at least
    # 0.05 um out so that its poly pad keeps 0.21 um from the PU pad beside it.
    set last_gate [gate $x0 $gates]
    set track [expr {int(ceil(($last_gate + 0.05 - $template::first_x) / $template::pitch_x - 1e-9))}]
    set gu_x [template::grid_x $track]
    set y [row_y high]
    pcell::paint poly $last_gate [expr {$y - 0.075}] $gu_x [expr {$y + 0.075}]
    if {$gates ni $nmos_gates} {
        stripe $last_gate [expr {$y - 0.075}] $pmos_poly_bottom
    }
    gate_contact $gu_x high

    set right [expr {[column $x0 $gates] + 0.145}]
    return [dict create gu_track $track pu [list [lindex $pu 0] [lindex $pu end]] \
        gl [list [lindex $gl 0] [lindex $gl end]] gn [list $left [lindex [lsort -real $gn_x] end]] \
        right $right gu_pad_right [expr {$gu_x + 0.165}]]
}

# NAND2

# PN = !(PU & PL) over units of four gates, PU PL PL PU. The PMOS row is PU
# and PL in parallel into PN, the NMOS row PU-PL stacks. PN is joined by
# the nbar and pbar wires and one strap right of the last gate.
proc band::nand2 {args} {
    set o [pcell::options band::nand2 $args {x units wn wp} {}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    pcell::positive_int band::nand2 units $units 16
    set gates [expr {4 * $units}]

    set pmos_nets {VDD}
    set nmos_nets {PN}
    for {set u 0} {$u < $units} {incr u} {
        lappend pmos_nets PN VDD PN VDD
        lappend nmos_nets z VSS z PN
    }

    # PMOS ROW
    set p [strip pfet_01v8 $x0 1 $gates [dict get $o wp] $pmos_nets {PN}]
    strap_columns $p $pmos_nets VDD $template::height
    strap_columns $p $pmos_nets PN [expr {[row_y pbar] - 0.085}]

    # NMOS ROW
    set n [strip nfet_01v8 $x0 1 $gates [dict get $o wn] $nmos_nets {}]
    strap_columns $n $nmos_nets VSS 0
    strap_columns $n $nmos_nets PN [expr {[row_y nbar] + 0.085}]

    # PN
    # The strap sits 0.205 um right of the last column, clear of the last PU
    # contact's li1 pad.
    set last [column $x0 $gates]
    set strap_x [expr {$last + 0.205}]
    wire nbar [expr {[column $x0 0] - 0.085}] [expr {$strap_x + 0.085}]
    wire pbar [expr {[column $x0 1] - 0.085}] [expr {$strap_x + 0.085}]
    drop $strap_x [row_y nbar] [row_y pbar]

    # GATES
    for {set k 1} {$k <= $gates} {incr k} {
        stripe [gate $x0 $k] [expr {$band::nmos_top + 0.13}] [expr {$band::pmos_bottom - 0.13}]
    }
    set pu {}
    set pl {}
    for {set u 0} {$u < $units} {incr u} {
        set k [expr {4 * $u}]
        pair_contact $x0 [expr {$k + 2}] high
        lappend pl [column $x0 [expr {$k + 2}]]
    }
    gate_contact [gate $x0 1] low
    lappend pu [gate $x0 1]
    for {set k 4} {$k < $gates} {incr k 4} {
        pair_contact $x0 $k low
        lappend pu [column $x0 $k]
    }
    set x [gate $x0 $gates]
    gate_contact $x low
    lappend pu $x
    wire low [expr {[lindex $pu 0] - 0.165}] [expr {$x + 0.165}]
    wire high [expr {[lindex $pl 0] - 0.165}] [expr {[lindex $pl end] + 0.165}]

    return [dict create pu [list [lindex $pu 0] [lindex $pu end]] \
        pl [list [lindex $pl 0] [lindex $pl end]] pn [list [column $x0 0] $strap_x] \
        right [expr {$strap_x + 0.085}]]
}
