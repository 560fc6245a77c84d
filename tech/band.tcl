# Prefix-cell cores on the row template. Gates run from the NMOS row up to
# the PMOS row, and the inputs and outputs are joined in li1 wires in the
# band between them, one wire on each track row from j = 4 to 7.

namespace eval band {
    variable pitch 0.43
    variable nmos_top 1.235
    variable pmos_bottom 2.68
    variable pmos_top 4.84
    variable gate_bar {5.18 5.33}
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

# Left end of a core placed right of one of GATES gates at x0, whose
# diffusions then keep 0.27 um apart
proc band::beside {x0 gates} {
    return [expr {[column $x0 $gates] + 0.56}]
}

# Right edge of a NAND2 or NOR2 core's output strap
proc band::pair2_right {x0 units} {
    return [expr {[column $x0 [expr {4 * $units}]] + 0.205 + 0.085}]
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
        variable pmos_top
        if {$pmos_bottom + $w > $pmos_top + 1e-9} {
            error "band::strip: PMOS fingers of $w um pass the PMOS row's top at $pmos_top um"
        }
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

# Diffusion strips under each island of consecutive gates. Rail columns
# are strapped to their rail and the columns of net to the band wire at y.
# Returns the first strip and the columns of out, left to right.
proc band::island_row {type x0 gates w all_nets full net y out} {
    if {$type eq "nfet_01v8"} {
        lassign {VSS 0} rail rail_y
    } else {
        lassign [list VDD $template::height] rail rail_y
    }
    set first_fet {}
    set out_x {}
    foreach island [islands $gates] {
        lassign $island first last
        set nets [lrange $all_nets [expr {$first - 1}] $last]
        set fet [strip $type $x0 $first $last $w $nets $full]
        if {$first_fet eq {}} { set first_fet $fet }
        strap_columns $fet $nets $rail $rail_y
        strap_columns $fet $nets $net $y
        lappend out_x {*}[columns_of $fet $nets $out]
    }
    return [list $first_fet [lsort -real $out_x]]
}

# PREFIX INPUTS

# Gate wiring shared by the AOI21 and OAI21 cores, whose units of six gates
# run U P L L P U (U the upper generate, P the upper propagate, L the lower
# generate). Gates listed in both run from the NMOS row to the PMOS row, and
# gates listed in barred rise from the top of the PMOS fingers, wp high, to
# the poly bar above the PMOS row, which joins the U gates because three
# inputs cannot all cross in two li1 rows. P is contacted on each gate and
# wired on row low, L between each pair and wired on row high, and U once,
# right of the last gate. Returns the wires' spans and the U contact's
# track column.
proc band::inputs21 {x0 units wp both barred} {
    variable nmos_top
    variable pmos_bottom
    variable gate_bar
    set gates [expr {6 * $units}]

    foreach k $both {
        stripe [gate $x0 $k] [expr {$nmos_top + 0.13}] [expr {$pmos_bottom - 0.13}]
    }
    lassign $gate_bar bar1 bar2
    foreach k $barred {
        stripe [gate $x0 $k] [expr {$pmos_bottom + $wp + 0.13}] $bar2
    }
    pcell::paint poly [expr {[gate $x0 1] - 0.075}] $bar1 [expr {[gate $x0 $gates] + 0.075}] $bar2

    set p {}
    set l {}
    for {set u 0} {$u < $units} {incr u} {
        set k [expr {6 * $u}]
        foreach g [list [expr {$k + 2}] [expr {$k + 5}]] {
            set x [gate $x0 $g]
            gate_contact $x low
            lappend p $x
        }
        pair_contact $x0 [expr {$k + 3}] high
        lappend l [column $x0 [expr {$k + 3}]]
    }
    wire low [expr {[lindex $p 0] - 0.165}] [expr {[lindex $p end] + 0.165}]
    wire high [expr {[lindex $l 0] - 0.165}] [expr {[lindex $l end] + 0.165}]

    # U contact
    # Placed on the nearest track column right of the last gate, at least
    # 0.05 um out so that its poly pad keeps 0.21 um from the P pad beside it.
    set last_gate [gate $x0 $gates]
    set track [expr {int(ceil(($last_gate + 0.05 - $template::first_x) / $template::pitch_x - 1e-9))}]
    set u_x [template::grid_x $track]
    set y [row_y high]
    pcell::paint poly $last_gate [expr {$y - 0.075}] $u_x [expr {$y + 0.075}]
    if {$gates ni $both} {
        stripe $last_gate [expr {$y - 0.075}] [expr {$pmos_bottom - 0.13}]
    }
    gate_contact $u_x high

    return [dict create u_track $track p [list [lindex $p 0] [lindex $p end]] \
        l [list [lindex $l 0] [lindex $l end]]]
}

# Output columns inside a row joined by a met1 strap on a track row
proc band::output_strap {columns row} {
    set y [template::grid_y $row]
    foreach x $columns {
        pcell::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    pcell::paint metal1 [expr {[lindex $columns 0] - 0.145}] [expr {$y - 0.115}] \
        [expr {[lindex $columns end] + 0.145}] [expr {$y + 0.115}]
}

# Gates 1 to n whose input is in inputs, or whose number is in extra
proc band::gates_of {inputs names extra} {
    set result {}
    for {set k 1} {$k <= [llength $inputs]} {incr k} {
        if {[lindex $inputs $k-1] in $names || $k in $extra} {
            lappend result $k
        }
    }
    return $result
}

proc band::check_upper {inputs listed upper core} {
    foreach k $listed {
        if {[lindex $inputs $k-1] ne $upper} {
            error "band::$core: gate $k is not a $upper gate"
        }
    }
}

# AOI21

# A list option that defaults to every gate of the upper input, checked
# against the inputs and required to hold the first gate, which carries the
# column 0 strap
proc band::upper_gates {inputs o option upper core} {
    set all [gates_of $inputs $upper {}]
    set listed [dict get $o $option]
    if {$listed eq "all"} {
        return $all
    }
    check_upper $inputs $listed $upper $core
    if {1 ni $listed} {
        error "band::$core: $option must hold gate 1"
    }
    return $listed
}

# Gates of upper that carry no finger in either row are refused
proc band::check_fingers {inputs upper nmos pmos core} {
    foreach k [gates_of $inputs $upper {}] {
        if {$k ni $nmos && $k ni $pmos} {
            error "band::$core: $upper gate $k has no finger in either row"
        }
    }
}

# Gates in both lists, which run from the NMOS row to the PMOS row
proc band::common {first second} {
    set result {}
    foreach k $first {
        if {$k in $second} { lappend result $k }
    }
    return $result
}

# NMOS-only upper gates come in pairs, each pair joined above the NMOS row
# and carried up between the PMOS strips to the gate bar
proc band::lone_pairs {x0 lone core upper} {
    variable nmos_top
    variable gate_bar
    set bar_y [expr {$nmos_top + 0.13}]
    foreach island [islands $lone] {
        lassign $island first last
        if {$last != $first + 1} {
            error "band::$core: NMOS-only $upper gates $first to $last are not one pair"
        }
        pcell::paint poly [expr {[gate $x0 $first] - 0.075}] $bar_y [expr {[gate $x0 $last] + 0.075}] [expr {$bar_y + 0.15}]
        stripe [column $x0 $first] $bar_y [lindex $gate_bar 1]
    }
}

# GN = !(GU | (PU & GL)) over units of six gates, GU PU GL GL PU GU, each
# unit one unit drive. The PMOS row is PU and GL in parallel into x, in
# series with GU into GN. The NMOS row holds PU-GL stacks, GL next to GN and
# PU next to VSS, since GL arrives last on the adders' critical paths. The
# GU gates listed in gu_nmos carry an NMOS finger and those in gu_pmos
# (default all) a PMOS finger, and each row is broken under the GU gates it
# does not list. GN is joined by the nbar wire and by a met1 strap across
# the PMOS row's GN columns on track row 11. Returns the pin shapes.
proc band::aoi21 {args} {
    set o [pcell::options band::aoi21 $args {x units wn wp gu_nmos} {gu_pmos all}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    pcell::positive_int band::aoi21 units $units 16
    set gates [expr {6 * $units}]

    set inputs {}
    set pmos_nets {GN}
    set nmos_nets {GN}
    for {set u 0} {$u < $units} {incr u} {
        lappend inputs GU PU GL GL PU GU
        lappend pmos_nets x VDD x VDD x GN
        lappend nmos_nets VSS y GN y VSS GN
    }
    check_upper $inputs [dict get $o gu_nmos] GU aoi21
    set gu_pmos [upper_gates $inputs $o gu_pmos GU aoi21]
    check_fingers $inputs GU [dict get $o gu_nmos] $gu_pmos aoi21
    set nmos_gates [gates_of $inputs {PU GL} [dict get $o gu_nmos]]
    set pmos_gates [gates_of $inputs {PU GL} $gu_pmos]

    # PMOS ROW
    lassign [island_row pfet_01v8 $x0 $pmos_gates [dict get $o wp] $pmos_nets {x} \
        x [expr {[row_y pbar] - 0.085}] GN] p_first gn_p
    wire pbar [expr {[column $x0 1] - 0.085}] [expr {[column $x0 [expr {$gates - 1}]] + 0.085}]
    output_strap $gn_p 11

    # NMOS ROW
    lassign [island_row nfet_01v8 $x0 $nmos_gates [dict get $o wn] $nmos_nets {} \
        GN [expr {[row_y nbar] + 0.085}] GN] - gn_x
    set gn_last [lindex $gn_x end]

    # GN
    # The column 0 strap carries GN from the PMOS row down to the nbar wire,
    # left of every input contact.
    set left [column $x0 0]
    wire nbar [expr {$left - 0.085}] [expr {$gn_last + 0.085}]
    drop $left [row_y nbar] [lindex [dict get $p_first column_li] 0 0]

    set lone {}
    foreach k [gates_of $inputs GU {}] {
        if {$k ni $gu_pmos} { lappend lone $k }
    }
    lone_pairs $x0 $lone aoi21 GU

    set in [inputs21 $x0 $units [dict get $o wp] [common $nmos_gates $pmos_gates] $gu_pmos]
    return [dict create gu_track [dict get $in u_track] pu [dict get $in p] gl [dict get $in l] \
        gn [list $left $gn_last]]
}

# OAI21

# G = !(GUN & (PUN | GLN)), the AOI21 core with its rows exchanged. The
# NMOS row is PUN and GLN in parallel into x, in series with GUN into G. The
# PMOS row holds PUN-GLN stacks, GLN next to G and PUN next to VDD. The GUN
# gates listed in gun_pmos carry a PMOS finger and those in gun_nmos
# (default all) an NMOS finger, and each row is broken under the GUN gates
# it does not list. G is joined by the pbar wire and by a met1 strap across
# the NMOS row's G columns on track row 2. Returns the pin shapes.
proc band::oai21 {args} {
    set o [pcell::options band::oai21 $args {x units wn wp gun_pmos} {gun_nmos all}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    pcell::positive_int band::oai21 units $units 16
    set gates [expr {6 * $units}]

    set inputs {}
    set nmos_nets {G}
    set pmos_nets {G}
    for {set u 0} {$u < $units} {incr u} {
        lappend inputs GUN PUN GLN GLN PUN GUN
        lappend nmos_nets x VSS x VSS x G
        lappend pmos_nets VDD y G y VDD G
    }
    check_upper $inputs [dict get $o gun_pmos] GUN oai21
    set gun_nmos [upper_gates $inputs $o gun_nmos GUN oai21]
    check_fingers $inputs GUN $gun_nmos [dict get $o gun_pmos] oai21
    set pmos_gates [gates_of $inputs {PUN GLN} [dict get $o gun_pmos]]
    set nmos_gates [gates_of $inputs {PUN GLN} $gun_nmos]

    # NMOS ROW
    lassign [island_row nfet_01v8 $x0 $nmos_gates [dict get $o wn] $nmos_nets {} \
        x [expr {[row_y nbar] + 0.085}] G] n_first g_n
    wire nbar [expr {[column $x0 1] - 0.085}] [expr {[column $x0 [expr {$gates - 1}]] + 0.085}]
    output_strap $g_n 2

    # PMOS ROW
    lassign [island_row pfet_01v8 $x0 $pmos_gates [dict get $o wp] $pmos_nets {G} \
        G [expr {[row_y pbar] - 0.085}] G] - g_x
    set g_last [lindex $g_x end]

    # G
    # The column 0 strap carries G from the NMOS row up to the pbar wire,
    # left of every input contact.
    set left [column $x0 0]
    wire pbar [expr {$left - 0.085}] [expr {$g_last + 0.085}]
    drop $left [lindex [dict get $n_first column_li] 0 1] [row_y pbar]

    set lone {}
    foreach k [gates_of $inputs GUN {}] {
        if {$k ni $pmos_gates} { lappend lone $k }
    }
    lone_pairs $x0 $lone oai21 GUN

    set barred {}
    foreach k [gates_of $inputs GUN {}] {
        if {$k in $pmos_gates} { lappend barred $k }
    }
    set in [inputs21 $x0 $units [dict get $o wp] [common $nmos_gates $pmos_gates] $barred]
    return [dict create gun_track [dict get $in u_track] pun [dict get $in p] gln [dict get $in l] \
        g [list $left $g_last]]
}

# NAND2 AND NOR2

# PN = !(PU & PL) (form nand) or P = !(PUN | PLN) (form nor) over units of
# four gates, upper lower lower upper. The parallel devices sit in one row
# and the stacks in the other, each stack with its lower device next to the
# output and its upper one next to the rail. The output is joined by the
# nbar and pbar wires and one strap right of the last gate.
proc band::pair2 {args} {
    variable nmos_top
    variable pmos_bottom
    set o [pcell::options band::pair2 $args {x units wn wp form} {}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    pcell::positive_int band::pair2 units $units 16
    set gates [expr {4 * $units}]

    set parallel {}
    set stack {}
    for {set u 0} {$u < $units} {incr u} {
        lappend parallel out rail out rail
        lappend stack node out node rail
    }
    switch -- [dict get $o form] {
        nand {
            set pmos_nets [linsert $parallel 0 rail]
            set nmos_nets [linsert $stack 0 rail]
        }
        nor {
            set nmos_nets [linsert $parallel 0 rail]
            set pmos_nets [linsert $stack 0 rail]
        }
        default { error "band::pair2: form must be nand or nor" }
    }

    # ROWS
    set p [strip pfet_01v8 $x0 1 $gates [dict get $o wp] $pmos_nets {out}]
    strap_columns $p $pmos_nets rail $template::height
    strap_columns $p $pmos_nets out [expr {[row_y pbar] - 0.085}]
    set n [strip nfet_01v8 $x0 1 $gates [dict get $o wn] $nmos_nets {}]
    strap_columns $n $nmos_nets rail 0
    strap_columns $n $nmos_nets out [expr {[row_y nbar] + 0.085}]

    # OUTPUT
    # The strap sits 0.205 um right of the last column, clear of the last
    # upper contact's li1 pad.
    set last [column $x0 $gates]
    set strap_x [expr {$last + 0.205}]
    set first_n [lindex [columns_of $n $nmos_nets out] 0]
    set first_p [lindex [columns_of $p $pmos_nets out] 0]
    wire nbar [expr {$first_n - 0.085}] [expr {$strap_x + 0.085}]
    wire pbar [expr {$first_p - 0.085}] [expr {$strap_x + 0.085}]
    drop $strap_x [row_y nbar] [row_y pbar]

    # GATES
    for {set k 1} {$k <= $gates} {incr k} {
        stripe [gate $x0 $k] [expr {$nmos_top + 0.13}] [expr {$pmos_bottom - 0.13}]
    }
    set upper {}
    set lower {}
    for {set u 0} {$u < $units} {incr u} {
        set k [expr {4 * $u}]
        pair_contact $x0 [expr {$k + 2}] high
        lappend lower [column $x0 [expr {$k + 2}]]
    }
    gate_contact [gate $x0 1] low
    lappend upper [gate $x0 1]
    for {set k 4} {$k < $gates} {incr k 4} {
        pair_contact $x0 $k low
        lappend upper [column $x0 $k]
    }
    set x [gate $x0 $gates]
    gate_contact $x low
    lappend upper $x
    wire low [expr {[lindex $upper 0] - 0.165}] [expr {$x + 0.165}]
    wire high [expr {[lindex $lower 0] - 0.165}] [expr {[lindex $lower end] + 0.165}]

    return [dict create upper [list [lindex $upper 0] [lindex $upper end]] \
        lower [list [lindex $lower 0] [lindex $lower end]] out [list $first_n $strap_x] \
        right [pair2_right $x0 $units]]
}

# TWO-STAGE XOR

# Met1 link on a track row between li1 points, with an mcon at each. The
# wire is 0.17 um high, so that links on neighbouring rows keep their
# spacing, and each mcon pad is 0.23 um high.
proc band::link {j xs} {
    set y [template::grid_y $j]
    foreach x $xs {
        pcell::paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        pcell::paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
    set xs [lsort -real $xs]
    pcell::paint metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.085}] \
        [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.085}]
}

# S = H ^ C as an AOI21 fed by a NOR2 (form xor), or S = !(H ^ C) as an
# OAI21 fed by a NAND2 (form xnor). The AOI21 or OAI21 core sits on the
# left, with H on its P input and C on its L input, and the pair core on its
# right. H runs on row low through both cores. The U contact lies on row
# high between the cores, so the pair's output reaches it by a jog up to the
# pbar wire, and C is carried over it by a met1 link on track row 6. upper
# lists the U gates that carry a finger in the row where U is a branch of
# its own (NMOS for xor, PMOS for xnor). Returns the spans of H and C in the
# core and the spans of the core's output and the pair's.
proc band::xor21 {args} {
    set o [pcell::options band::xor21 $args {x form units wn wp upper pair_units pair_wn pair_wp} {}]
    set x0 [dict get $o x]
    set units [dict get $o units]
    set gates [expr {6 * $units}]
    switch -- [dict get $o form] {
        xor {
            set core [aoi21 -x $x0 -units $units -wn [dict get $o wn] -wp [dict get $o wp] \
                -gu_nmos [dict get $o upper]]
            lassign [list [dict get $core pu] [dict get $core gl] [dict get $core gn] nor] h c out pair_form
            set u_track [dict get $core gu_track]
        }
        xnor {
            set core [oai21 -x $x0 -units $units -wn [dict get $o wn] -wp [dict get $o wp] \
                -gun_pmos [dict get $o upper]]
            lassign [list [dict get $core pun] [dict get $core gln] [dict get $core g] nand] h c out pair_form
            set u_track [dict get $core gun_track]
        }
        default { error "band::xor21: form must be xor or xnor" }
    }

    set core_right [column $x0 $gates]
    set pair_x [beside $x0 $gates]
    set pair [pair2 -x $pair_x -units [dict get $o pair_units] -wn [dict get $o pair_wn] \
        -wp [dict get $o pair_wp] -form $pair_form]
    wire low [lindex $h 1] [lindex [dict get $pair upper] 0]

    # PAIR OUTPUT TO U
    # The jog keeps 0.17 um from the core's last PMOS column and from the
    # end of its pbar wire, and the pbar wire passes under the pair's rail
    # and stack columns, whose cuts stop short of it.
    set jog [expr {$core_right + 0.34}]
    wire high [template::grid_x $u_track] [expr {$jog + 0.085}]
    drop $jog [row_y high] [row_y pbar]
    wire pbar [expr {$jog - 0.085}] [lindex [dict get $pair out] 1]

    # C OVER THE U CONTACT
    link 6 [list [lindex $c 1] [lindex [dict get $pair lower] 0]]

    return [dict create h $h c $c out $out pair_out [dict get $pair out]]
}
