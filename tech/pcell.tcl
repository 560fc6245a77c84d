# Parameterised devices and wiring for sky130A, painted in Magic.
# Every length is in microns and must lie on the 0.005 um grid.

namespace eval pcell {
    variable rule
    array set rule {
        grid        0.005
        poly_w      0.15
        poly_sp     0.21
        poly_end    0.13
        fet_wmin    0.42
        fet_wmax    100.0
        fet_lmax    20.0
        fingers_max 64
        cut         0.17
        cut_gate    0.055
        cut_diff    0.04
        cut_diff_end 0.06
        cut_tap_end 0.12
        cut_poly    0.05
        cut_poly_end 0.08
        li_w        0.17
        li_end      0.08
        mcon        0.17
        m1_mcon     0.03
        m1_mcon_end 0.06
        via         0.15
        m1_via      0.055
        m1_via_end  0.085
        m2_via      0.055
        m2_via_end  0.085
    }

    variable devices {nfet_01v8 pfet_01v8}
    variable stack_layers {li1 met1 met2}
}

# GEOMETRY HELPERS

proc pcell::on_grid {name value} {
    variable rule
    if {![string is double -strict $value]} {
        error "pcell: $name '$value' is not a number"
    }
    set steps [expr {$value / $rule(grid)}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "pcell: $name $value um is off the $rule(grid) um grid"
    }
    return [expr {round($steps) * $rule(grid)}]
}

proc pcell::um {value} {
    return [format %.3fum $value]
}

proc pcell::box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "pcell: empty box $x1 $y1 $x2 $y2"
    }
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc pcell::paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc pcell::erase {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::erase $layer
}

# Options come as -key value pairs. Every key in required must be given,
# and no key outside required and defaults is accepted.
proc pcell::options {proc_name arguments required defaults} {
    if {[llength $arguments] % 2} {
        error "$proc_name: options must come in -key value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![regexp {^-([a-z_]+)$} $key -> name]} {
            error "$proc_name: '$key' is not an option (options are -key value pairs)"
        }
        if {$name ni $required && ![dict exists $defaults $name]} {
            error "$proc_name: unknown option $key"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$proc_name: missing option -$name"
        }
    }
    return $result
}

# New top cell, edited on Magic's internal 0.005 um grid
proc pcell::cell {name} {
    magic::cellname create $name
    magic::load $name
    magic::units internal
    magic::snap internal
}

proc pcell::positive_int {proc_name name value limit} {
    if {![regexp {^[1-9][0-9]*$} $value] || $value > $limit} {
        error "$proc_name: $name must be a whole number from 1 to $limit, not '$value'"
    }
}

# TRANSISTORS

# Draws a fingered MOSFET with its gates running vertically.
#   -type nfet_01v8|pfet_01v8  -w finger width  -l gate length  -fingers N
#   -l         one length for every finger, or a list of one per finger
#   -x centre of the leftmost source/drain column  -y bottom of the diffusion
#   -contacts  list of fingers+1 flags, 1 where a column is contacted
#              (default all); an uncontacted column is a shared diffusion
#              between two series gates
#   -poly_bottom / -poly_top  where the gate poly ends (default: 0.13 past the
#              diffusion)
#   -cuts      list of fingers+1 entries, {} for a cut over the whole finger
#              or {y1 y2} for a shorter one, which leaves room for a wire
#              of another net to pass over the diffusion's end
#   -orient    v (default) or h. With h the gates run horizontally and the
#              device is drawn transposed: -x is then the diffusion's left
#              edge, -y the centre of the lowest column, and every other
#              position above, in the options and in the result, exchanges
#              x and y.
# Returns a dict with diff {x1 y1 x2 y2}, columns {x ...}, gates {x ...},
# contacted {flag ...}, li {y1 y2} of the full column straps and
# column_li {{y1 y2} ...} of each column's own strap.
proc pcell::fet {args} {
    variable rule
    variable devices
    set o [options pcell::fet $args {type w fingers x y} \
        {l 0.15 contacts {} poly_bottom {} poly_top {} cuts {} orient v}]

    set type [dict get $o type]
    if {$type ni $devices} {
        error "pcell::fet: unknown device '$type' (known: $devices)"
    }
    set w [on_grid "pcell::fet: W" [dict get $o w]]
    set lengths {}
    foreach value [dict get $o l] {
        lappend lengths [on_grid "pcell::fet: L" $value]
    }
    set x [on_grid "pcell::fet: x" [dict get $o x]]
    set y [on_grid "pcell::fet: y" [dict get $o y]]
    set orient [dict get $o orient]
    if {$orient ni {v h}} {
        error "pcell::fet: orient must be v or h, not '$orient'"
    }
    if {$orient eq "h"} {
        lassign [list $y $x] x y
    }
    set fingers [dict get $o fingers]
    positive_int pcell::fet fingers $fingers $rule(fingers_max)
    if {$w < $rule(fet_wmin) - 1e-9 || $w > $rule(fet_wmax)} {
        error "pcell::fet: W [format %g $w] um is outside $rule(fet_wmin) to $rule(fet_wmax) um for sky130_fd_pr__$type"
    }
    if {[llength $lengths] == 1} {
        set lengths [lrepeat $fingers [lindex $lengths 0]]
    } elseif {[llength $lengths] != $fingers} {
        error "pcell::fet: -l needs one length or $fingers, got [llength $lengths]"
    }
    foreach l $lengths {
        if {$l < $rule(poly_w) - 1e-9 || $l > $rule(fet_lmax)} {
            error "pcell::fet: L $l um is outside $rule(poly_w) to $rule(fet_lmax) um"
        }
    }

    set contacts [dict get $o contacts]
    if {$contacts eq {}} {
        set contacts [lrepeat [expr {$fingers + 1}] 1]
    }
    if {[llength $contacts] != $fingers + 1} {
        error "pcell::fet: -contacts needs [expr {$fingers + 1}] flags, got [llength $contacts]"
    }
    foreach flag $contacts {
        if {$flag ni {0 1}} {
            error "pcell::fet: contact flag '$flag' is neither 0 nor 1"
        }
    }
    if {[lindex $contacts 0] == 0 || [lindex $contacts end] == 0} {
        error "pcell::fet: the outer columns must be contacted"
    }

    if {$type eq "nfet_01v8"} {
        set diff ndiff; set gate nfet; set cont ndc
    } else {
        set diff pdiff; set gate pfet; set cont pdc
    }

    # Column pitch: contact to gate, or gate to gate across a bare diffusion
    set half_cut [expr {$rule(cut) / 2.0}]
    set columns [list $x]
    set gates {}
    set column $x
    for {set i 0} {$i < $fingers} {incr i} {
        set l [lindex $lengths $i]
        set left [expr {[lindex $contacts $i] ? $half_cut + $rule(cut_gate) : $rule(poly_sp) / 2.0}]
        set right [expr {[lindex $contacts $i+1] ? $half_cut + $rule(cut_gate) : $rule(poly_sp) / 2.0}]
        set gate_x [expr {$column + $left + $l / 2.0}]
        set column [expr {$gate_x + $l / 2.0 + $right}]
        lappend gates $gate_x
        lappend columns $column
    }

    set x1 [expr {$x - $half_cut - $rule(cut_diff_end)}]
    set x2 [expr {$column + $half_cut + $rule(cut_diff_end)}]
    set y2 [expr {$y + $w}]
    oriented $orient $diff $x1 $y $x2 $y2

    set poly_bottom [dict get $o poly_bottom]
    set poly_top [dict get $o poly_top]
    if {$poly_bottom eq {}} {
        set poly_bottom [expr {$y - $rule(poly_end)}]
    } else {
        set poly_bottom [on_grid "pcell::fet: poly_bottom" $poly_bottom]
    }
    if {$poly_top eq {}} {
        set poly_top [expr {$y2 + $rule(poly_end)}]
    } else {
        set poly_top [on_grid "pcell::fet: poly_top" $poly_top]
    }
    if {$poly_bottom > $y - $rule(poly_end) + 1e-9 || $poly_top < $y2 + $rule(poly_end) - 1e-9} {
        error "pcell::fet: gate poly must reach $rule(poly_end) um past the diffusion"
    }
    foreach gate_x $gates l $lengths {
        set g1 [expr {$gate_x - $l / 2.0}]
        set g2 [expr {$gate_x + $l / 2.0}]
        oriented $orient poly $g1 $poly_bottom $g2 $poly_top
        oriented $orient $gate $g1 $y $g2 $y2
    }

    set c1 [expr {$y + $rule(cut_diff)}]
    set c2 [expr {$y2 - $rule(cut_diff)}]
    set l1 [expr {$c1 - $rule(li_end)}]
    set l2 [expr {$c2 + $rule(li_end)}]
    set cuts [dict get $o cuts]
    if {$cuts eq {}} {
        set cuts [lrepeat [expr {$fingers + 1}] {}]
    }
    if {[llength $cuts] != $fingers + 1} {
        error "pcell::fet: -cuts needs [expr {$fingers + 1}] entries, got [llength $cuts]"
    }
    set column_li {}
    foreach column_x $columns flag $contacts span $cuts {
        if {!$flag} {
            if {$span ne {}} {
                error "pcell::fet: an uncontacted column cannot take a cut span"
            }
            lappend column_li {}
            continue
        }
        if {$span eq {}} {
            set span [list $c1 $c2]
        } elseif {[llength $span] != 2} {
            error "pcell::fet: cut span '$span' is not {y1 y2}"
        }
        lassign $span s1 s2
        set s1 [on_grid "pcell::fet: cut span" $s1]
        set s2 [on_grid "pcell::fet: cut span" $s2]
        if {$s1 < $c1 - 1e-9 || $s2 > $c2 + 1e-9 || $s2 - $s1 < $rule(cut) - 1e-9} {
            error "pcell::fet: cut span $s1 to $s2 must be at least $rule(cut) um and lie within $c1 to $c2"
        }
        oriented $orient $cont [expr {$column_x - $half_cut}] $s1 [expr {$column_x + $half_cut}] $s2
        oriented $orient li [expr {$column_x - $half_cut}] [expr {$s1 - $rule(li_end)}] \
            [expr {$column_x + $half_cut}] [expr {$s2 + $rule(li_end)}]
        lappend column_li [list [expr {$s1 - $rule(li_end)}] [expr {$s2 + $rule(li_end)}]]
    }

    set diff_box [list $x1 $y $x2 $y2]
    if {$orient eq "h"} {
        set diff_box [list $y $x1 $y2 $x2]
    }
    if {[llength [lsort -unique $lengths]] == 1} {
        set lengths [lindex $lengths 0]
    }
    return [dict create diff $diff_box columns $columns gates $gates \
        contacted $contacts li [list $l1 $l2] column_li $column_li type $type w $w l $lengths]
}

# Paints a box given along and across the gates of a fet drawn with -orient
proc pcell::oriented {orient layer along1 across1 along2 across2} {
    if {$orient eq "h"} {
        paint $layer $across1 $along1 $across2 $along2
    } else {
        paint $layer $along1 $across1 $along2 $across2
    }
}

# Poly contact centred on (x, y) with its poly and li1 pads, long along
# -direction h (default) or v. The li1 pad may run the other way (-li h or
# v), so that a narrow poly pad between close gates can feed a horizontal
# li1 wire. Returns the li1 pad.
proc pcell::polycon {args} {
    variable rule
    set o [options pcell::polycon $args {x y} {direction h li {}}]
    set x [on_grid "pcell::polycon: x" [dict get $o x]]
    set y [on_grid "pcell::polycon: y" [dict get $o y]]
    set h [expr {$rule(cut) / 2.0}]
    set short [expr {$h + $rule(cut_poly)}]
    set long [expr {$h + $rule(cut_poly_end)}]
    set li [dict get $o li]
    if {$li eq {}} {
        set li [dict get $o direction]
    }
    switch -- [dict get $o direction] {
        h { set px $long; set py $short }
        v { set px $short; set py $long }
        default { error "pcell::polycon: direction must be h or v" }
    }
    switch -- $li {
        h { set lx [expr {$h + $rule(li_end)}]; set ly $h }
        v { set lx $h; set ly [expr {$h + $rule(li_end)}] }
        default { error "pcell::polycon: li must be h or v" }
    }
    paint poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    paint pc [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set pad [list [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]]
    paint li {*}$pad
    return $pad
}

# TAPS

# A contacted substrate (ptap) or n-well (ntap) tap, -w by -h from its
# lower left corner (-x, -y). Contacts run along the longer side.
proc pcell::tap {kind args} {
    variable rule
    set o [options pcell::$kind $args {w x y} {h {}}]
    set w [on_grid "pcell::$kind: width" [dict get $o w]]
    set x [on_grid "pcell::$kind: x" [dict get $o x]]
    set y [on_grid "pcell::$kind: y" [dict get $o y]]
    set minimum [expr {$rule(cut) + 2 * $rule(cut_tap_end)}]
    set h [dict get $o h]
    if {$h eq {}} { set h $minimum }
    set h [on_grid "pcell::$kind: height" $h]
    if {$w < $rule(cut) + 0.02 - 1e-9 || $h < $rule(cut) + 0.02 - 1e-9 || ($w < $minimum - 1e-9 && $h < $minimum - 1e-9)} {
        error "pcell::$kind: $w x $h um cannot hold a contact with $rule(cut_tap_end) um of tap at its ends"
    }
    if {$kind eq "ptap"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    paint $diff $x $y [expr {$x + $w}] [expr {$y + $h}]
    if {$w >= $h} {
        set c [list [expr {$x + $rule(cut_tap_end)}] [expr {$y + ($h - $rule(cut)) / 2.0}] \
            [expr {$x + $w - $rule(cut_tap_end)}] [expr {$y + ($h + $rule(cut)) / 2.0}]]
        set li [list [expr {[lindex $c 0] - $rule(li_end)}] [lindex $c 1] [expr {[lindex $c 2] + $rule(li_end)}] [lindex $c 3]]
    } else {
        set c [list [expr {$x + ($w - $rule(cut)) / 2.0}] [expr {$y + $rule(cut_tap_end)}] \
            [expr {$x + ($w + $rule(cut)) / 2.0}] [expr {$y + $h - $rule(cut_tap_end)}]]
        set li [list [lindex $c 0] [expr {[lindex $c 1] - $rule(li_end)}] [lindex $c 2] [expr {[lindex $c 3] + $rule(li_end)}]]
    }
    paint $cont {*}$c
    paint li {*}$li
    return [dict create tap [list $x $y [expr {$x + $w}] [expr {$y + $h}]] li $li]
}

proc pcell::ptap {args} { return [tap ptap {*}$args] }
proc pcell::ntap {args} { return [tap ntap {*}$args] }

# A closed tap ring around -box {x1 y1 x2 y2}, -type ptap or ntap, its bars
# -width wide and strapped along their length in li1.
proc pcell::guard_ring {args} {
    variable rule
    set o [options pcell::guard_ring $args {box type} {width 0.41 gap 0.27}]
    set type [dict get $o type]
    if {$type ni {ptap ntap}} {
        error "pcell::guard_ring: type must be ptap or ntap, not '$type'"
    }
    if {[llength [dict get $o box]] != 4} {
        error "pcell::guard_ring: -box needs four numbers"
    }
    lassign [dict get $o box] x1 y1 x2 y2
    set w [on_grid "pcell::guard_ring: width" [dict get $o width]]
    set gap [on_grid "pcell::guard_ring: gap" [dict get $o gap]]
    if {$w < $rule(cut) + 2 * $rule(cut_tap_end) - 1e-9} {
        error "pcell::guard_ring: width $w um is under [format %g [expr {$rule(cut) + 2 * $rule(cut_tap_end)}]] um"
    }
    set ox1 [expr {$x1 - $gap - $w}]
    set oy1 [expr {$y1 - $gap - $w}]
    set ox2 [expr {$x2 + $gap + $w}]
    set oy2 [expr {$y2 + $gap + $w}]
    set ix1 [expr {$x1 - $gap}]
    set iy1 [expr {$y1 - $gap}]
    set ix2 [expr {$x2 + $gap}]
    set iy2 [expr {$y2 + $gap}]
    set long [expr {$ox2 - $ox1}]
    tap $type -w $long -h $w -x $ox1 -y $oy1
    tap $type -w $long -h $w -x $ox1 -y $iy2
    tap $type -w $w -h [expr {$iy2 - $iy1}] -x $ox1 -y $iy1
    tap $type -w $w -h [expr {$iy2 - $iy1}] -x $ix2 -y $iy1

    # Close the li1 straps into one ring along the bars' centre lines
    set half [expr {$rule(li_w) / 2.0}]
    set bottom [expr {$oy1 + $w / 2.0}]
    set top [expr {$oy2 - $w / 2.0}]
    set left [expr {$ox1 + $w / 2.0}]
    set right [expr {$ox2 - $w / 2.0}]
    paint li [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
    paint li [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
    paint li [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
    paint li [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
    return [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner [list $ix1 $iy1 $ix2 $iy2]]
}

# VIAS

# Stacks from -from up to -to (li1, met1, met2) over -box, which each cut
# array and its metal enclosures fill. Returns the top metal's box.
proc pcell::via_stack {args} {
    variable rule
    variable stack_layers
    set o [options pcell::via_stack $args {from to box} {}]
    set from [lsearch -exact $stack_layers [dict get $o from]]
    set to [lsearch -exact $stack_layers [dict get $o to]]
    if {$from < 0 || $to < 0 || $to <= $from} {
        error "pcell::via_stack: cannot stack from '[dict get $o from]' to '[dict get $o to]' (layers $stack_layers, upward)"
    }
    if {[llength [dict get $o box]] != 4} {
        error "pcell::via_stack: -box needs four numbers"
    }
    lassign [dict get $o box] x1 y1 x2 y2
    foreach name {x1 y1 x2 y2} {
        set $name [on_grid "pcell::via_stack: box" [set $name]]
    }
    set top {}
    for {set level $from} {$level < $to} {incr level} {
        set lower [lindex $stack_layers $level]
        if {$lower eq "li1"} {
            # mcon needs 0.03 um of met1 round it and 0.06 um at two ends
            set cut mcon; set size $rule(mcon); set side $rule(m1_mcon); set end $rule(m1_mcon_end)
            set above met1
        } else {
            set cut via; set size $rule(via); set side $rule(m2_via); set end $rule(m2_via_end)
            set above met2
        }
        if {$x2 - $x1 < $size - 1e-9 || $y2 - $y1 < $size - 1e-9} {
            error "pcell::via_stack: box is smaller than one $cut cut of $size um"
        }
        if {$lower eq "met1"} {
            paint metal1 [expr {$x1 - $rule(m1_via)}] [expr {$y1 - $rule(m1_via_end)}] [expr {$x2 + $rule(m1_via)}] [expr {$y2 + $rule(m1_via_end)}]
        }
        if {$lower eq "li1"} {
            paint li $x1 $y1 $x2 $y2
        }
        if {$cut eq "via"} {
            # Magic's via type holds its own 0.055 um of metal round the cut
            paint via [expr {$x1 - $rule(m1_via)}] [expr {$y1 - $rule(m1_via)}] [expr {$x2 + $rule(m1_via)}] [expr {$y2 + $rule(m1_via)}]
        } else {
            paint $cut $x1 $y1 $x2 $y2
        }
        set top [list [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]]
        paint $above {*}$top
    }
    return $top
}

# PINS

# Labels a port on -layer over -box, with its Magic port class and use.
proc pcell::pin {args} {
    set o [options pcell::pin $args {name layer box} {use signal class inout index {}}]
    set layers {li1 li met1 metal1 met2 metal2}
    set layer [dict get $o layer]
    if {$layer ni $layers} {
        error "pcell::pin: layer '$layer' is not one of $layers"
    }
    array set magic_layer {li1 li li li met1 metal1 metal1 metal1 met2 metal2 metal2 metal2}
    set use [dict get $o use]
    if {$use ni {signal power ground clock}} {
        error "pcell::pin: use '$use' is not signal, power, ground or clock"
    }
    set class [dict get $o class]
    if {$class ni {input output inout bidirectional}} {
        error "pcell::pin: class '$class' is not input, output or inout"
    }
    if {[llength [dict get $o box]] != 4} {
        error "pcell::pin: -box needs four numbers"
    }
    set name [dict get $o name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "pcell::pin: '$name' is not a port name"
    }
    set pin_box {}
    foreach value [dict get $o box] {
        lappend pin_box [on_grid "pcell::pin: box" $value]
    }
    box {*}$pin_box
    magic::label $name c $magic_layer($layer)
    set index [dict get $o index]
    if {$index eq {}} {
        magic::port make
    } else {
        magic::port make $index
    }
    magic::port class $class
    magic::port use $use
    return [dict get $o box]
}
