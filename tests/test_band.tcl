source [file join $root tech band.tcl]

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
