source [file join $root tests abut_cover.tcl]

proc abut_case {name} {
    return [file join $::root tests cases abut $name]
}

passes "abutment configurations cover every pair of row cells" {
    set pairs [abut::check [file join $::root signoff sky130_bl_sc_t16.toml] \
        [lsort [glob [file join $::root signoff abut *.toml]]]]
    set cells [llength [abut::cells [file join $::root signoff sky130_bl_sc_t16.toml]]]
    expect_equal "pairs" $pairs [expr {$cells * ($cells + 1) / 2}]
}
passes "three cells covered by two configurations" {
    expect_equal "pairs" [abut::check [abut_case library3.toml] [list [abut_case ab.toml] [abut_case bc_ca.toml]]] 6
}
refuses "a pair that meets nowhere" {*cell_a and *cell_c meet in no configuration} {
    abut::check [abut_case library3.toml] [list [abut_case ab.toml] [abut_case bc.toml]]
}
passes "configuration of 15 cells" {
    expect_equal "pairs" [abut::check [abut_case library15.toml] [list [abut_case fifteen.toml]]] 120
}
refuses "configuration of 16 cells" {*lists 16 cells, more than 15} {
    abut::check [abut_case library16.toml] [list [abut_case library16.toml]]
}
refuses "cell that is not in the library" {*lists demo_cell_z, which is not a cell of*} {
    abut::check [abut_case library3.toml] [list [abut_case stranger.toml]]
}
refuses "cells list over two lines" {*cells is not a one-line list} {
    abut::cells [abut_case split.toml]
}
refuses "cell name without quotes" {*is not a quoted cell name} {
    abut::cells [abut_case unquoted.toml]
}
refuses "missing configuration" {*is missing} {
    abut::cells [abut_case nokit.toml]
}
