# Row template of sky130_bl_sc_t16. Cells are drawn with the cell's lower
# left corner at the origin, VSS along y = 0 and VDD along y = height.

source [file join [file dirname [info script]] pcell.tcl]

namespace eval template {
    variable library sky130_bl_sc_t16
    variable site unit_t16
    variable site_w 0.46
    variable height 5.44
    variable pitch_x 0.46
    variable pitch_y 0.34
    variable first_x 0.23
    variable first_y 0.17
    variable track_min 2
    variable track_max 13

    # Supply rails
    variable rail_w 1.10
    variable strap_w 0.34

    # Device areas: NMOS below the well edge, PMOS above it
    variable nwell_y 2.50
    variable nwell_over 0.19
    variable implant_y 2.50
    variable ndiff_y 0.40
    variable ndiff_top 1.915
    variable pdiff_y 2.68
    variable pdiff_top 5.06
    variable gate_y 2.21
    variable side_margin 0.135

    variable out_dir build
    variable cell {}
    variable sites 0
    variable hints {}
}

proc template::width {} {
    variable sites
    variable site_w
    return [expr {$sites * $site_w}]
}

# Starts a new cell of the given width in sites and draws the rails, their
# li1 straps, the n-well and the boundary.
proc template::begin {name sites} {
    variable library
    variable cell
    variable hints
    pcell::positive_int template::begin sites $sites 200
    set cell ${library}__$name
    set template::sites $sites
    set hints {}
    pcell::cell $cell
    pcell::rails -sites $sites
    return $cell
}

# Lower rail at y = 0 (VSS) and upper rail at y = height (VDD), each strapped
# to an li1 strip through a row of mcon on the site pitch.
proc pcell::rails {args} {
    set o [options pcell::rails $args {sites} {}]
    set sites [dict get $o sites]
    positive_int pcell::rails sites $sites 200
    upvar #0 template::height height template::rail_w rail_w template::strap_w strap_w \
        template::site_w site_w template::nwell_y nwell_y template::nwell_over over
    set w [expr {$sites * $site_w}]
    set half_rail [expr {$rail_w / 2.0}]
    set half_strap [expr {$strap_w / 2.0}]
    set half_cut 0.085
    foreach y [list 0.0 $height] {
        paint metal1 0 [expr {$y - $half_rail}] $w [expr {$y + $half_rail}]
        paint li 0 [expr {$y - $half_strap}] $w [expr {$y + $half_strap}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {($i + 0.5) * $site_w}]
            paint mcon [expr {$x - $half_cut}] [expr {$y - $half_cut}] [expr {$x + $half_cut}] [expr {$y + $half_cut}]
        }
    }
    paint nwell [expr {-$over}] $nwell_y [expr {$w + $over}] [expr {$height + $over}]
    return [list 0 0 $w $height]
}

# Grid point of li1 track column i and row j
proc template::grid_x {i} {
    variable first_x
    variable pitch_x
    return [expr {$first_x + $i * $pitch_x}]
}

proc template::grid_y {j} {
    variable first_y
    variable pitch_y
    return [expr {$first_y + $j * $pitch_y}]
}

# Paints an li1 landing of one mcon size on grid point (i, j) and returns it.
# The caller joins it to the net's own li1.
proc template::access {i j} {
    variable track_min
    variable track_max
    variable sites
    if {![string is integer -strict $j] || $j < $track_min || $j > $track_max} {
        error "template::access: row $j is outside tracks $track_min to $track_max"
    }
    if {![string is integer -strict $i] || $i < 0 || $i >= $sites} {
        error "template::access: column $i is outside the cell's $sites sites"
    }
    set x [grid_x $i]
    set y [grid_y $j]
    set box [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
    pcell::paint li {*}$box
    return $box
}

# Signal pin on li1 whose shape holds an access point
proc template::pin {name class box args} {
    return [pcell::pin -name $name -layer li1 -box $box -class $class -use signal {*}$args]
}

# One inverting stage at column x: NMOS and PMOS fingers on shared gates,
# sources strapped to the rails and drain columns run from the NMOS to the
# PMOS diffusion. Returns the NMOS and PMOS devices' dicts.
proc template::stage {x fingers wn wp} {
    variable pdiff_top
    variable ndiff_y
    variable height
    set py [expr {$pdiff_top - $wp}]
    set n [pcell::fet -type nfet_01v8 -w $wn -fingers $fingers -x $x -y $ndiff_y \
        -poly_top [expr {$py - 0.13}]]
    set p [pcell::fet -type pfet_01v8 -w $wp -fingers $fingers -x $x -y $py]

    lassign [dict get $n li] nl1 nl2
    lassign [dict get $p li] pl1 pl2
    set column 0
    foreach cx [dict get $n columns] {
        if {$column % 2 == 0} {
            pcell::paint li [expr {$cx - 0.085}] 0 [expr {$cx + 0.085}] $nl2
            pcell::paint li [expr {$cx - 0.085}] $pl1 [expr {$cx + 0.085}] $height
        } else {
            pcell::paint li [expr {$cx - 0.085}] $nl1 [expr {$cx + 0.085}] $pl2
        }
        incr column
    }
    return [list $n $p]
}

# Implant hints other than the default halves, each {layer x1 y1 x2 y2}
proc template::hint {layer x1 y1 x2 y2} {
    variable hints
    lappend hints [list $layer $x1 $y1 $x2 $y2]
}

proc template::hint_value {boxes} {
    set values {}
    foreach b $boxes {
        pcell::box {*}$b
        lappend values {*}[magic::box values]
    }
    return $values
}

# Supply pins, cell properties and implant hints, then the .mag and GDS.
proc template::finish {args} {
    variable cell
    variable height
    variable implant_y
    variable site
    variable hints
    variable out_dir
    set o [pcell::options template::finish $args {} {class CORE}]
    set w [width]

    pcell::pin -name VDD -layer met1 -box [list 0 [expr {$height - 0.55}] $w [expr {$height + 0.55}]] \
        -class inout -use power
    pcell::pin -name VSS -layer met1 -box [list 0 -0.55 $w 0.55] -class inout -use ground

    set nsdm {}
    set psdm {}
    if {$hints eq {}} {
        lappend nsdm [list 0 0 $w $implant_y]
        lappend psdm [list 0 $implant_y $w $height]
    } else {
        foreach h $hints {
            if {[lindex $h 0] eq "nsdm"} {
                lappend nsdm [lrange $h 1 end]
            } else {
                lappend psdm [lrange $h 1 end]
            }
        }
    }
    # Magic 8.3.629 keeps only the first box of a mask hint whose values
    # come as one word, so every value is passed as a word of its own.
    magic::property MASKHINTS_NSDM {*}[hint_value $nsdm]
    magic::property MASKHINTS_PSDM {*}[hint_value $psdm]
    magic::property MASKHINTS_STDCELL {*}[hint_value [list [list 0 0 $w $height]]]
    magic::property FIXED_BBOX [hint_value [list [list 0 0 $w $height]]]
    magic::property LEFclass [dict get $o class]
    magic::property LEFsite $site
    magic::property LEFsymmetry "X Y"

    file mkdir [file join $out_dir mag] [file join $out_dir gds]
    set here [pwd]
    cd [file join $out_dir mag]
    magic::save $cell
    cd $here
    magic::gds write [file join $out_dir gds $cell.gds]
    return $cell
}
