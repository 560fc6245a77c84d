source [file join $root tech band.tcl]

namespace eval bandtest {}

# ISLANDS

passes "islands of a gap-free run" {
    expect_equal "islands" [band::islands {1 2 3 4}] {{1 4}}
}
passes "islands broken by one missing gate" {
    expect_equal "islands" [band::islands {1 2 3 4 5 8 9 10 11 12}] {{1 5} {8 12}}
}
passes "islands of single gates" {
    expect_equal "islands" [band::islands {1 3 5}] {{1 1} {3 3} {5 5}}
}
passes "islands of no gate" {
    expect_equal "islands" [band::islands {}] {}
}

# STRIPS

refuses "strip with one net short" {*3 fingers need 4 column nets, got 3} {
    band::strip nfet_01v8 0.28 1 3 0.84 {VSS GN y} {}
}
passes "strip columns on the gate pitch" {
    set fet [band::strip nfet_01v8 0.28 2 3 0.84 {GN y VSS} {}]
    foreach x [dict get $fet columns] expected {0.71 1.14 1.57} {
        expect_near "column" $x $expected
    }
}
passes "pmos strip cuts short except on full nets" {
    set fet [band::strip pfet_01v8 0.28 1 2 2.16 {GN x VDD} {x}]
    expect_equal "column li" [dict get $fet column_li] {{2.805 4.88} {2.64 4.88} {2.805 4.88}}
}

# CORES

refuses "aoi21 with a PU gate as GU NMOS" {*gate 2 is not a GU gate} {
    template::begin core 13
    band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 2.16 -gu_nmos {1 2}
}
refuses "oai21 with a lone GUN gate" {*NMOS-only GUN gates 6 to 6 are not one pair} {
    template::begin core 13
    band::oai21 -x 0.28 -units 2 -wn 0.76 -wp 2.16 -gun_pmos {1 7 12}
}
refuses "pair2 of an unknown form" {*form must be nand or nor} {
    template::begin core 10
    band::pair2 -x 0.28 -units 2 -wn 0.84 -wp 1.3 -form xor
}
passes "aoi21 of two units" {
    template::begin core 13
    set core [band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 2.16 -gu_nmos {1 12}]
    expect_equal "GU track" [dict get $core gu_track] 11
    expect_near "GN wire start" [lindex [dict get $core gn] 0] 0.28
}
passes "aoi21 GN wire reaches the last column, which the reordered stacks make GN" {
    template::begin core 13
    set core [band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 1.96 -gu_nmos {1 12}]
    expect_near "GN wire end" [lindex [dict get $core gn] 1] [band::column 0.28 12]
}
passes "aoi21 with the inner GU pair NMOS only" {
    template::begin core 13
    set core [band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 2.16 -gu_nmos {1 6 7 12} -gu_pmos {1 12}]
    expect_equal "GU track" [dict get $core gu_track] 11
}
refuses "aoi21 with a GU gate in neither row" {*GU gate 6 has no finger in either row} {
    template::begin core 13
    band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 2.16 -gu_nmos {1 12} -gu_pmos {1 12}
}
refuses "aoi21 whose PMOS GU fingers leave out gate 1" {*gu_pmos must hold gate 1} {
    template::begin core 13
    band::aoi21 -x 0.28 -units 2 -wn 0.84 -wp 2.16 -gu_nmos {1 6 7 12} -gu_pmos {6 7 12}
}
refuses "oai21 whose NMOS GUN fingers leave out gate 1" {*gun_nmos must hold gate 1} {
    template::begin core 13
    band::oai21 -x 0.28 -units 2 -wn 0.76 -wp 2.16 -gun_pmos {1 6 7 12} -gun_nmos {6 7 12}
}
refuses "PMOS fingers taller than the PMOS row" {*PMOS fingers of 2.2 um pass the PMOS row's top*} {
    band::strip pfet_01v8 0.28 1 2 2.2 {GN x VDD} {x}
}
passes "PMOS fingers of the row's full height" {
    set fet [band::strip pfet_01v8 0.28 1 2 2.16 {GN x VDD} {x}]
    expect_equal "columns" [llength [dict get $fet columns]] 3
}
refuses "xor21 of an unknown form" {*form must be xor or xnor} {
    template::begin core 12
    band::xor21 -x 0.28 -form nand -units 2 -wn 0.76 -wp 2.16 -upper {1 6 7 12} \
        -pair_units 1 -pair_wn 0.64 -pair_wp 2.16
}

# LINKS

proc bandtest::rects_near {what actual expected} {
    if {[llength $actual] != [llength $expected]} {
        error "$what: [llength $actual] rectangles, expected [llength $expected]"
    }
    foreach rect $actual want $expected {
        foreach value $rect wanted $want {
            expect_near $what $value $wanted
        }
    }
}

foreach {name xs} {"left to right" {1.0 3.0} "right to left" {3.0 1.0}} {
    passes "link of two points listed $name" [list apply {{xs} {
        band::link 6 $xs
        set pads [lmap x $xs {list [expr {$x - 0.085}] 2.125 [expr {$x + 0.085}] 2.295}]
        bandtest::rects_near "mcon" [stub::rects mcon] $pads
        set metal [lmap x $xs {list [expr {$x - 0.145}] 2.095 [expr {$x + 0.145}] 2.325}]
        bandtest::rects_near "metal1" [stub::rects metal1] [list {*}$metal {0.855 2.125 3.145 2.295}]
    }} $xs]
}

passes "link of three points spans the outer two" {
    band::link 5 {2.0 0.5 3.5}
    expect_equal "mcon count" [llength [stub::rects mcon]] 3
    bandtest::rects_near "wire" [lrange [stub::rects metal1] end end] {{0.355 1.785 3.645 1.955}}
}

refuses "link with no point" {*empty string*} {
    band::link 6 {}
}

refuses "link with a garbled point" {*non-numeric*} {
    band::link 6 {1.0 3.0x}
}
