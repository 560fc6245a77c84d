# FO4 BALANCE REPORT

source [file join $::root study balance.tcl]

namespace eval balancetest {
    variable cases [file join $::root tests cases study balance]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] balance_test_[pid]]
    variable folders 0
}

proc balancetest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

proc balancetest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc balancetest::printout {name {default_arc {}}} {
    return [balance::parse_printout [study::read [case $name]] $default_arc]
}

proc balancetest::expect_arc {arcs arc rise fall} {
    if {![dict exists $arcs $arc]} {
        error "arc $arc is missing"
    }
    expect_near "$arc rise" [dict get $arcs $arc rise] $rise 1e-9
    expect_near "$arc fall" [dict get $arcs $arc fall] $fall 1e-9
}

proc balancetest::report {folder {limits limits.toml}} {
    set out [file join [folder] balance.md]
    balance::report [case $folder] $out [dict create cells {inv_1 gray_aoi_2} \
        limits [case $limits] provenance "`test` at commit 0000000"]
    return [split [study::read $out] \n]
}

# PRINTOUT

passes "balance printout with arcs in any order" {
    set arcs [balancetest::printout printout_shuffled.out]
    expect_equal "arcs" [lsort [dict keys $arcs]] {gl_gn_gu0_pu1 gu_gn_pu0_gl0 pu_gn_gu0_gl1}
    balancetest::expect_arc $arcs gu_gn_pu0_gl0 52.0879 66.7889
    balancetest::expect_arc $arcs gl_gn_gu0_pu1 93.5528 78.3021
    balancetest::expect_arc $arcs pu_gn_gu0_gl1 86.187 74.4277
}

passes "balance printout of a single arc takes the pin name" {
    set arcs [balancetest::printout printout_bare.out a_y]
    expect_equal "arcs" [dict keys $arcs] a_y
    balancetest::expect_arc $arcs a_y 61.9503 59.9591
}

refuses "balance printout of a single arc without a name" {*'fall_ps = 59.9591' names no arc*} {
    balancetest::printout printout_bare.out
}

refuses "balance printout missing an edge" {*arc gl_gn_gu0_pu1 has no rise delay*} {
    balancetest::printout printout_missing_edge.out
}

refuses "balance printout with a garbled number" {*gu_gn_pu0_gl0 rise delay is '52.08.79', not a number*} {
    balancetest::printout printout_garbled.out
}

refuses "balance printout empty" {*holds no arc delay*} {
    balancetest::printout printout_empty.out
}

refuses "balance printout without skew_pct" {*holds no skew_pct*} {
    balancetest::printout printout_no_skew.out a_y
}

refuses "balance printout whose skew_pct disagrees" {*printed skew_pct = 4.32096, the arcs give 3.321*} {
    balancetest::printout printout_wrong_skew.out a_y
}

passes "balance printout skew_pct just inside the rounding allowance" {
    balance::parse_printout "fall_ps = 50\nrise_ps = 55\nskew_pct = 10.0105" a_y
}

refuses "balance printout skew_pct just past the rounding allowance" {*printed skew_pct = 10.0115, the arcs give 10.000*} {
    balance::parse_printout "fall_ps = 50\nrise_ps = 55\nskew_pct = 10.0115" a_y
}

refuses "balance printout with skew_pct twice" {*skew_pct is printed twice*} {
    balance::parse_printout "fall_ps = 50\nrise_ps = 55\nskew_pct = 10\nskew_pct = 10" a_y
}

refuses "balance printout mixing bare and named arcs" {*mixes bare and named arcs*} {
    balance::parse_printout "fall_ps = 50\nrise_ps = 55\nclk_q_fall_ps = 50\nclk_q_rise_ps = 55\nskew_pct = 10" a_y
}

refuses "balance printout with an edge twice" {*a_y fall delay is printed twice*} {
    balance::parse_printout "fall_ps = 50\nrise_ps = 51\nfall_ps = 52\nskew_pct = 2" a_y
}

refuses "balance printout with a zero delay" {*a_y rise delay is 0 ps*} {
    balance::parse_printout "fall_ps = 50\nrise_ps = 0\nskew_pct = 0" a_y
}

# SKEW

passes "balance skew with rise slower than fall" {
    expect_near "skew" [balance::skew 66 60] 10.0 1e-9
}

passes "balance skew with fall slower than rise" {
    expect_near "skew" [balance::skew 60 66] 10.0 1e-9
    expect_near "skew" [balance::skew 52.0879 66.7889] 28.2234 1e-4
}

refuses "balance skew of a garbled delay" {*give no skew*} {
    balance::skew 50 5O
}

passes "balance worst arc first" {
    set arcs {one {rise 60 fall 50} two {rise 50 fall 55}}
    expect_equal "worst" [lindex [balance::worst $arcs] 0] one
    expect_near "skew" [lindex [balance::worst $arcs] 1] 20.0 1e-9
}

passes "balance worst arc last" {
    set arcs {one {rise 50 fall 55} two {rise 50 fall 60}}
    expect_equal "worst" [lindex [balance::worst $arcs] 0] two
    expect_near "skew" [lindex [balance::worst $arcs] 1] 20.0 1e-9
}

passes "balance skew just past the limit misses" {
    expect_equal "miss" [balance::misses [balance::skew 55.001 50] 10] 1
}

passes "balance skew exactly at the limit passes" {
    expect_equal "miss" [balance::misses [balance::skew 55 50] 10] 0
    expect_equal "miss" [balance::misses [balance::skew 50 55] 10] 0
}

# BENCH LIST

passes "balance bench list matches the benches" {
    balance::check_benches [file join $::root benches] $balance::cells
}

refuses "balance bench not in the list" {*fo4_extra_1.sp is not in the bench list*} {
    balance::check_benches [balancetest::case benches] {inv_1}
}

refuses "balance listed cell without a bench" {*fo4_inv_2.sp is missing*} {
    balance::check_benches [balancetest::case benches] {inv_1 extra_1 inv_2}
}

# LIMITS

passes "balance limits read from the spec rows" {
    expect_equal "limits" [balance::limits [balancetest::case limits.toml] {gray_aoi_2 inv_1}] \
        {gray_aoi_2 {max 30 corners {tt ss ff ff_hot} reason {}} inv_1 {max 10 corners {tt ss} reason {made-up reason of the inv_1 row}}}
}

passes "balance limit corners in the table's order" {
    set limits [balance::limits [balancetest::case limits_loose.toml] {inv_1}]
    expect_equal "corners" [dict get $limits inv_1 corners] {tt ss}
}

passes "balance limits of the library bind at tt and ss" {
    set limits [balance::limits [file join $::root signoff sky130_bl_sc_t16.limits.toml] $balance::cells]
    expect_equal "cells" [dict keys $limits] $balance::cells
    foreach cell $balance::cells {
        expect_equal "$cell corners" [dict get $limits $cell corners] {tt ss}
        expect_equal "$cell max" [dict get $limits $cell max] 10
    }
}

refuses "balance limit corners garbled" {*row inv_1_fo4_skew in * has corners = \["tt", ss\], not an array of names} {
    balance::limits [balancetest::case limits_garbled_corners.toml] {inv_1}
}

refuses "balance limit corners not an array" {*row inv_1_fo4_skew in * has corners = tt, not an array of names} {
    balance::limits [balancetest::case limits_corners_not_array.toml] {inv_1}
}

refuses "balance limit corner unknown" {*row inv_1_fo4_skew in * names the corner 'nokit', which is not one of tt, ss, ff, ff_hot} {
    balance::limits [balancetest::case limits_unknown_corner.toml] {inv_1}
}

refuses "balance limit row missing" {*has no row gray_aoi_2_fo4_skew*} {
    balance::limits [balancetest::case limits_missing_row.toml] {inv_1 gray_aoi_2}
}

refuses "balance limit row without max" {*row gray_aoi_2_fo4_skew in * has no max*} {
    balance::limits [balancetest::case limits_no_max.toml] {inv_1 gray_aoi_2}
}

refuses "balance limit max garbled" {*has max = 3O, not a number*} {
    balance::limits [balancetest::case limits_garbled_max.toml] {inv_1 gray_aoi_2}
}

refuses "balance limits line not understood" {*line 11 is not understood: unit "%"*} {
    balance::limits [balancetest::case limits_garbled_line.toml] {inv_1}
}

refuses "balance limits file missing" {*nothing.toml is missing*} {
    balance::limits [balancetest::case nothing.toml] {inv_1}
}

# RESULTS

passes "balance result written and read back" {
    set arcs {gu_gn_pu0_gl0 {rise 52.0879 fall 66.7889} gl_gn_gu0_pu1 {rise 93.5528 fall 78.3021}}
    set path [balance::result_path [balancetest::folder] gray_aoi_2 ss]
    balance::write_text $path [balance::result_text gray_aoi_2 ss $arcs]
    expect_equal "first line" [lindex [split [study::read $path] \n] 0] "# Written by study/balance.tcl"
    expect_equal "arcs" [dict create {*}[balance::read_result $path gray_aoi_2 ss]] $arcs
    expect_equal "part file" [file exists $path.part] 0
}

refuses "balance result of the wrong corner" {*holds inv_1 at tt, expected inv_1 at ss*} {
    balance::read_result [balancetest::case results/inv_1_tt.tcl] inv_1 ss
}

refuses "balance result missing a corner" {*no result for inv_1 at ss*} {
    balance::collect [balancetest::case one_corner] inv_1
}

refuses "balance result with a garbled number" {*arc a_y has fall delay '5O'*} {
    balance::collect [balancetest::case garbled] inv_1
}

refuses "balance result unclosed" {*unclosed_tt.tcl is not a result*} {
    balance::read_result [balancetest::case garbled/unclosed_tt.tcl] inv_1 tt
}

refuses "balance result missing an edge" {*arc a_y has no fall delay*} {
    balance::collect [balancetest::case no_edge] inv_1
}

refuses "balance result with other arcs at ss" {*gray_aoi_2 has arcs * at tt and 'gu_gn_pu0_gl0' at ss*} {
    balance::collect [balancetest::case other_arcs] gray_aoi_2
}

# DECK

passes "balance deck adds models, netlists and corner" {
    set bench [study::read [balancetest::case bench.sp]]
    set netlists [balancetest::case netlists]
    set lines [split [balance::deck $bench ss $netlists {{.lib "models.lib" ss}}] \n]
    expect_equal "title" [lindex $lines 0] "* FO4 test bench of sky130_bl_sc_t16__demo_nand_1"
    expect_equal "models" [lindex $lines 1] {.lib "models.lib" ss}
    expect_equal "inv_1" [lindex $lines 2] ".include \"[file join $netlists sky130_bl_sc_t16__inv_1.spice]\""
    expect_equal "nand" [lindex $lines 3] ".include \"[file join $netlists sky130_bl_sc_t16__demo_nand_1.spice]\""
    expect_equal "temp" [lindex $lines 4] ".temp 100"
    expect_equal "vdd" [lindex $lines 5] ".param vdd=1.60"
    expect_equal "body" [lrange $lines 6 end] [lrange [split $bench \n] 1 end]
    expect_equal "titles" [llength [lsearch -all $lines {\* FO4*}]] 1
}

passes "balance deck at tt" {
    set bench [study::read [balancetest::case bench.sp]]
    set lines [split [balance::deck $bench tt [balancetest::case netlists] {{.lib "models.lib" tt}}] \n]
    expect_equal "temp" [lindex $lines 4] ".temp 25"
    expect_equal "vdd" [lindex $lines 5] ".param vdd=1.80"
}

refuses "balance deck with a netlist missing" {*sky130_bl_sc_t16__demo_stranger_1.spice is missing*} {
    set bench [study::read [balancetest::case bench_stranger.sp]]
    balance::deck $bench tt [balancetest::case netlists] {}
}

passes "balance deck at ff_hot" {
    set bench [study::read [balancetest::case bench.sp]]
    set lines [split [balance::deck $bench ff_hot [balancetest::case netlists] {{.lib "models.lib" ff}}] \n]
    expect_equal "temp" [lindex $lines 4] ".temp 100"
    expect_equal "vdd" [lindex $lines 5] ".param vdd=1.95"
}

refuses "balance deck at an unknown corner" {*unknown corner 'nokit'*} {
    set bench [study::read [balancetest::case bench.sp]]
    balance::deck $bench nokit [balancetest::case netlists] {}
}

# RUN

passes "balance run of inv_1 on a stand-in" {
    set folder [balancetest::folder]
    set path [balance::run inv_1 tt $folder [dict create netlists [balancetest::case netlists] models {}]]
    set arcs [balance::read_result $path inv_1 tt]
    expect_equal "arcs" [dict keys $arcs] a_y
    expect_near "rise" [dict get $arcs a_y rise] 62 0.05
    expect_near "fall" [dict get $arcs a_y fall] 60 0.05
}

# Every arc of the stand-in rises in 70 ps and falls in 60 ps, whether S
# follows its input or inverts it
passes "balance run of xor2_2 on a stand-in" {
    set folder [balancetest::folder]
    set path [balance::run xor2_2 tt $folder [dict create netlists [balancetest::case netlists_xor] models {}]]
    set arcs [balance::read_result $path xor2_2 tt]
    expect_equal "arcs" [dict keys $arcs] {h_s_c0 h_s_c1 c_s_h0 c_s_h1}
    dict for {arc delays} $arcs {
        expect_near "$arc rise" [dict get $delays rise] 70 0.05
        expect_near "$arc fall" [dict get $delays fall] 60 0.05
    }
}

refuses "balance run without ngspice leaves no old result" {*ngspice is not on the PATH*} {
    set folder [balancetest::folder]
    set stale [balance::write_text [balance::result_path $folder inv_1 tt] "# old\n"]
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        balance::run inv_1 tt $folder [dict create netlists [balancetest::case netlists] models {}]
    } finally {
        set ::env(PATH) $path
        if {[file exists $stale]} {
            error "the old result is still there"
        }
    }
}

refuses "balance run of a cell without a bench" {*no FO4 bench for 'tie_1'*} {
    balance::run tie_1 tt [balancetest::folder]
}

# REPORT

passes "balance report tables and misses" {
    set lines [balancetest::report results]
    expect_equal "first line" [lindex $lines 0] "<!-- Written by study/balance.tcl from `test` at commit 0000000 -->"
    expect_equal "inv_1 row" [lsearch -inline $lines {| a_y |*}] \
        "| a_y | 55.0 | 50.0 | 10.0 | 50.0 | 55.0 | 10.0 | 50.0 | 56.0 | 12.0 | 53.0 | 50.0 | 6.0 |"
    expect_equal "gray row" [lsearch -inline $lines {| gu_gn_pu0_gl0 |*}] \
        "| gu_gn_pu0_gl0 | 52.0 | 66.8 | 28.5 | 70.3 | 100.3 | 42.7 | 40.0 | 50.0 | 25.0 | 45.0 | 60.0 | 33.3 |"
    expect_equal "outcome" [llength [lsearch -all $lines {*The skew limit is missed where it binds by 2 of the 2 cells: inv_1, gray_aoi_2.}]] 1
    expect_equal "corners differ" [llength [lsearch -all $lines {The corners where the limit binds differ between cells*}]] 1
    expect_equal "inv_1 verdict" [lsearch -inline $lines {Against its limit of 10 %*}] \
        "Against its limit of 10 %, the cell passes at tt (10.0 % on a_y) and misses at ss (10.0 % on a_y). Where the limit does not bind, its worst skew is 12.0 % on a_y at ff and 6.0 % on a_y at ff_hot."
    expect_equal "gray verdict" [lsearch -inline $lines {Against its limit of 30 %*}] \
        "Against its limit of 30 %, the cell passes at tt (28.5 % on gu_gn_pu0_gl0), misses at ss (42.7 % on gu_gn_pu0_gl0), passes at ff (25.0 % on gu_gn_pu0_gl0) and misses at ff_hot (33.3 % on gu_gn_pu0_gl0)."
    expect_equal "binding misses" [lsearch -all -inline $lines {- *, binding miss}] [list \
        "- inv_1 at ss: a_y, skew 10.0 % against 10 %, binding miss" \
        "- gray_aoi_2 at ss: gu_gn_pu0_gl0, skew 42.7 % against 30 %, binding miss" \
        "- gray_aoi_2 at ff_hot: gu_gn_pu0_gl0, skew 33.3 % against 30 %, binding miss"]
    expect_equal "reported misses" [lsearch -all -inline $lines {- *, not binding}] [list \
        "- inv_1 at ff: a_y, skew 12.0 % against 10 %, not binding"]
}

passes "balance report without misses" {
    set lines [balancetest::report results limits_loose.toml]
    expect_equal "misses" [lsearch -all -inline $lines {- * at *: *}] {}
    expect_equal "none" [lsearch -inline $lines {No cell misses*}] "No cell misses its limit at a corner where it binds."
    expect_equal "outcome" [llength [lsearch -all $lines {*All 2 cells meet their limit at every corner where it binds.}]] 1
    expect_equal "binding corners" [lsearch -inline $lines {Every row binds at*}] \
        "Every row binds at tt and ss only. The figures at ff and ff_hot are reported here but do not bind, for the specification's reason: made-up reason shared by both rows."
    expect_equal "design review" [llength [lsearch -all $lines {*(Design review of the library plan, *R1).}]] 1
    expect_equal "inv_1 verdict" [lsearch -inline $lines {Against its limit of 50 %, the cell passes at tt (10.0 %*}] \
        "Against its limit of 50 %, the cell passes at tt (10.0 % on a_y) and passes at ss (10.0 % on a_y). Where the limit does not bind, its worst skew is 12.0 % on a_y at ff and 6.0 % on a_y at ff_hot."
}

refuses "balance report with a corner missing" {*no result for inv_1 at ss*} {
    balancetest::report one_corner
}

refuses "balance report with a limit row missing" {*has no row gray_aoi_2_fo4_skew*} {
    balancetest::report results limits_missing_row.toml
}

refuses "balance report without git" {*git is not on the PATH*} {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        balance::provenance "tclsh study/balance.tcl report a b"
    } finally {
        set ::env(PATH) $path
    }
}

passes "balance report names its commit" {
    set text [balance::provenance "tclsh study/balance.tcl report a b"]
    if {![regexp {^`tclsh study/balance.tcl report a b` at commit [0-9a-f]+( with uncommitted changes)?$} $text]} {
        error "provenance is '$text'"
    }
}

file delete -force $balancetest::scratch
