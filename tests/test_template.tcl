# TRACK GRID

passes "track columns" {
    for {set i 0} {$i < 8} {incr i} {
        expect_near "grid_x $i" [template::grid_x $i] [expr {0.23 + 0.46 * $i}]
    }
}

passes "track rows" {
    for {set j 0} {$j < 16} {incr j} {
        expect_near "grid_y $j" [template::grid_y $j] [expr {0.17 + 0.34 * $j}]
    }
    expect_near "grid_y 2" [template::grid_y 2] 0.85
    expect_near "grid_y 13" [template::grid_y 13] 4.59
}

# ACCESS POINTS

foreach row {2 13} {
    passes "access row $row" {
        template::begin access 3
        stub::reset
        set box [template::access 1 $row]
        set y [expr {0.17 + 0.34 * $row}]
        foreach what {x1 y1 x2 y2} value $box expected [list 0.605 [expr {$y - 0.085}] 0.775 [expr {$y + 0.085}]] {
            expect_near "landing $what" $value $expected
        }
        expect_equal "li landings" [llength [stub::rects li]] 1
    }
}

foreach row {1 14} {
    refuses "access row $row" "*row $row is outside tracks 2 to 13" {
        template::begin access 3
        template::access 1 $row
    }
}

refuses "access row 2.0" {*row 2.0 is outside*} {
    template::begin access 3
    template::access 1 2.0
}

passes "access column 0 of 3 sites" {
    template::begin access 3
    template::access 0 6
}
passes "access column 2 of 3 sites" {
    template::begin access 3
    template::access 2 6
}
refuses "access column 3 of 3 sites" {*column 3 is outside the cell's 3 sites} {
    template::begin access 3
    template::access 3 6
}
refuses "access column -1" {*column -1 is outside*} {
    template::begin access 3
    template::access -1 6
}
refuses "access column a" {*column a is outside*} {
    template::begin access 3
    template::access a 6
}

# RAILS

passes "rails of 3 sites" {
    pcell::rails -sites 3
    set rails [stub::rects metal1]
    expect_equal "met1 rails" [llength $rails] 2
    foreach rail $rails centre {0.0 5.44} {
        expect_near "rail left" [lindex $rail 0] 0.0
        expect_near "rail right" [lindex $rail 2] 1.38
        expect_near "rail width" [rect_height $rail] 1.10
        expect_near "rail centre" [expr {([lindex $rail 1] + [lindex $rail 3]) / 2.0}] $centre
    }

    set cuts [stub::rects mcon]
    expect_equal "mcon count" [llength $cuts] 6
    foreach cut $cuts x {0.23 0.69 1.15 0.23 0.69 1.15} y {0.0 0.0 0.0 5.44 5.44 5.44} {
        expect_near "mcon x" [centre_x $cut] $x
        expect_near "mcon y" [expr {([lindex $cut 1] + [lindex $cut 3]) / 2.0}] $y
        expect_near "mcon size" [rect_width $cut] 0.17
    }
}

refuses "rails of 0 sites" {*sites must be a whole number from 1 to 200*} {pcell::rails -sites 0}
refuses "rails of 201 sites" {*sites must be a whole number from 1 to 200*} {pcell::rails -sites 201}
refuses "rails without -sites" {*missing option -sites} {pcell::rails}

# CELL START

passes "begin names the cell" {
    expect_equal "cell" [template::begin inv_4 3] sky130_bl_sc_t16__inv_4
    expect_equal "first call" [lindex $stub::calls 0] {cellname create sky130_bl_sc_t16__inv_4}
    expect_near "width" [template::width] 1.38
}
refuses "begin with 0 sites" {*sites must be a whole number*} {template::begin inv_4 0}

# MASK HINTS

proc property_call {name} {
    foreach call $stub::calls {
        if {[lrange $call 0 1] eq [list property $name]} {
            return [lrange $call 2 end]
        }
    }
    error "no property $name was set"
}

passes "two hint boxes reach Magic as eight words" {
    template::begin hints 1
    template::hint nsdm 0 0 0.46 0.38
    template::hint psdm 0 0.38 0.46 1.505
    template::hint nsdm 0 3.935 0.46 5.06
    template::hint psdm 0 5.06 0.46 5.44
    template::finish
    set nsdm [property_call MASKHINTS_NSDM]
    expect_equal "NSDM words" [llength $nsdm] 8
    foreach value $nsdm expected {0 0 0.46 0.38 0 3.935 0.46 5.06} {
        expect_near "NSDM value" [string map {um {}} $value] $expected
    }
    expect_equal "PSDM words" [llength [property_call MASKHINTS_PSDM]] 8
}

passes "default halves reach Magic as four words each" {
    template::begin halves 2
    template::finish
    set nsdm [property_call MASKHINTS_NSDM]
    expect_equal "NSDM words" [llength $nsdm] 4
    foreach value $nsdm expected {0 0 0.92 2.50} {
        expect_near "NSDM value" [string map {um {}} $value] $expected
    }
}

# INVERTING STAGE

passes "stage of two fingers straps sources to the rails and the drain across" {
    template::begin stage 3
    stub::reset
    lassign [template::stage 0.28 2 0.84 2.2] n p
    expect_equal "NMOS columns" [llength [dict get $n columns]] 3
    expect_near "PMOS bottom" [lindex [dict get $p diff] 1] [expr {5.06 - 2.2}]
    set straps [lmap rect [stub::rects li] {expr {[lindex $rect 1] == 0 || [lindex $rect 3] == 5.44 ? $rect : [continue]}}]
    expect_equal "rail straps" [llength $straps] 4
}
refuses "stage of W under the minimum" {*W 0.41 um is outside*} {
    template::begin stage 3
    template::stage 0.28 1 0.41 2.2
}
