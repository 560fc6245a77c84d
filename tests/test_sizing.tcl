# SIZING STUDY

source [file join $::root study sizing.tcl]

namespace eval sizingtest {
    variable cases [file join $::root tests cases study sizing]
}

# A variant of gray_aoi_2 with tt and ss delays given per arc as
# {rise fall}, the other corners copied from tt
proc sizingtest::variant {name tt ss} {
    set corners {}
    foreach {corner table} [list tt $tt ss $ss ff $tt ff_hot $tt] {
        set arcs {}
        dict for {arc edges} $table {
            dict set arcs $arc [dict create rise [lindex $edges 0] fall [lindex $edges 1]]
        }
        dict set corners $corner $arcs
    }
    return [dict create cell gray_aoi_2 name $name commit 0000000 sizes [sizing::sizes_of gray_aoi_2 $name] \
        width 5.98 corners $corners]
}

# NAMES

passes "variant name spells its sizes and reads back" {
    set sizes {wn 0.74 wp 1.96 gu_nmos all gu_pmos {1 12}}
    set name [sizing::name gray_aoi_2 $sizes]
    expect_equal "name" $name n0.74_p1.96_nmos4_pmos2
    set back [sizing::sizes_of gray_aoi_2 $name]
    expect_equal "same sizes" [sizing::same_sizes $sizes $back] 1
}
refuses "variant name with a size short" {*does not give 4 sizes} {
    sizing::sizes_of gray_aoi_2 n0.74_p1.96_nmos4
}
refuses "variant name with a garbled width" {*'nx.74' is not a width n} {
    sizing::sizes_of gray_aoi_2 nx.74_p1.96_nmos4_pmos2
}
refuses "variant name with three fingers" {*'nmos3' is not a finger count nmos} {
    sizing::sizes_of gray_aoi_2 n0.74_p1.96_nmos3_pmos2
}
refuses "cell without a sizing entry" {*no sizing entry for 'inv_4'*} {
    sizing::sizes_of inv_4 n0.74
}

# SCHEMATIC

passes "schematic takes the variant's widths and finger counts" {
    set text [sizing::schematic gray_aoi_2 {wn 0.64 wp 1.96 gu_nmos all gu_pmos {1 12}}]
    expect_equal "GU NMOS" [regexp -line {^XNG GN GU VSS VSS \S+ w=0.64 l=0.15 m=4$} $text] 1
    expect_equal "GU PMOS" [regexp -line {^XPG GN GU x VDD \S+ w=1.96 l=0.15 m=2$} $text] 1
    expect_equal "stack" [regexp -line {^XNL1 GN GL y1 VSS \S+ w=0.64 l=0.15$} $text] 1
    expect_equal "pair" [regexp -line {^XPL x GL VDD VDD \S+ w=1.96 l=0.15 m=4$} $text] 1
}
passes "black_oai_2 schematic sizes the NOR2 pull-down apart" {
    set text [sizing::schematic black_oai_2 {wn 0.76 wp 2.16 wm 0.62 gun_pmos {1 12} gun_nmos all}]
    expect_equal "NOR2 NMOS" [regexp -line {^XMU P PUN VSS VSS \S+ w=0.62 l=0.15 m=4$} $text] 1
    expect_equal "OAI NMOS" [regexp -line {^XNP x PUN VSS VSS \S+ w=0.76 l=0.15 m=4$} $text] 1
}

# CHOICE

passes "best takes the least worst skew over tt and ss, in either order" {
    set low [sizingtest::variant n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 100}} {gl_gn_gu0_pu1 {100 115}}]
    set high [sizingtest::variant n0.74_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 112}} {gl_gn_gu0_pu1 {100 100}}]
    expect_near "score" [sizing::score $low] 15.0 1e-9
    expect_near "score" [sizing::score $high] 12.0 1e-9
    foreach order [list [list a $low b $high] [list a $high b $low]] {
        expect_equal "best" [dict get [sizing::best $order] name] n0.74_p2.16_nmos2_pmos4
    }
}
passes "ff skew does not enter the score" {
    set variant [sizingtest::variant n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 105}} {gl_gn_gu0_pu1 {100 105}}]
    dict set variant corners ff gl_gn_gu0_pu1 {rise 100 fall 190}
    expect_near "score" [sizing::score $variant] 5.0 1e-9
}
passes "a tie goes to the lower GL delay, in either order" {
    set slow [sizingtest::variant n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {110 121}} {gl_gn_gu0_pu1 {110 121}}]
    set fast [sizingtest::variant n0.74_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 110}} {gl_gn_gu0_pu1 {100 110}}]
    foreach order [list [list a $slow b $fast] [list a $fast b $slow]] {
        expect_equal "best" [dict get [sizing::best $order] name] n0.74_p2.16_nmos2_pmos4
    }
}
refuses "best of no variant" {*no variant to choose from} {
    sizing::best {}
}
refuses "a variant without a GL arc" {*has 0 lower generate arcs, not one} {
    sizing::lower_delay [sizingtest::variant n0.84_p2.16_nmos2_pmos4 {gu_gn_pu0_gl0 {100 100}} {gu_gn_pu0_gl0 {100 100}}] tt
}
passes "second network's arcs scored alone" {
    set variant [sizingtest::variant n0.84_p2.16_nmos2_pmos4 \
        {gl_gn_gu0_pu1 {100 140} pl_pn_gu0_pu1_gl0 {100 104}} \
        {gl_gn_gu0_pu1 {100 140} pl_pn_gu0_pu1_gl0 {106 100}}]
    expect_near "whole cell" [sizing::score $variant] 40.0 1e-9
    expect_near "PN arcs" [sizing::score $variant pn] 6.0 1e-9
}

# SHIFT

passes "a shift of 1.21 between tt and ss leaves 10% at best" {
    set variant [sizingtest::variant n0.84_p2.16_nmos2_pmos4 \
        {gu_gn_pu0_gl0 {100 100} gl_gn_gu0_pu1 {100 100}} \
        {gu_gn_pu0_gl0 {100 200} gl_gn_gu0_pu1 {121 100}}]
    set entries [sizing::shift_floor $variant]
    expect_equal "single-state arcs only" [llength $entries] 1
    expect_near "shift" [dict get [lindex $entries 0] shift] 1.21 1e-9
    expect_near "floor" [dict get [lindex $entries 0] floor] 10.0 1e-9
}
passes "a shift the other way gives the same floor" {
    set variant [sizingtest::variant n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {121 100}} {gl_gn_gu0_pu1 {100 100}}]
    expect_near "floor" [dict get [lindex [sizing::shift_floor $variant] 0] floor] 10.0 1e-9
}

# RESULTS

refuses "result without its writer line" {*does not begin with the line naming its writer} {
    sizing::read_variant [file join $sizingtest::cases no_writer.tcl]
}
refuses "result without ss" {*has no results at ss} {
    sizing::read_variant [file join $sizingtest::cases no_ss.tcl]
}
refuses "result that is no dictionary" {*is not a result} {
    sizing::read_variant [file join $sizingtest::cases garbled.tcl]
}
refuses "folder without variants" {*no variant of gray_aoi_2 under*} {
    sizing::collect [file join $sizingtest::cases empty] gray_aoi_2
}
passes "drawn sizes read from the cell script" {
    set sizes [sizing::drawn gray_oai_2]
    expect_equal "arguments" [dict keys $sizes] {wn wp gun_pmos gun_nmos}
    expect_equal "default fingers" [dict get $sizes gun_nmos] all
}

# ATTEMPTS

passes "three attempts: the start, its best P/N ratio, the best with other fingers" {
    set variants {}
    foreach {name tt} {
        n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 130}}
        n0.84_p1.96_nmos2_pmos4 {gl_gn_gu0_pu1 {100 120}}
        n0.74_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 125}}
        n0.84_p2.16_nmos4_pmos4 {gl_gn_gu0_pu1 {100 150}}
        n0.84_p2.16_nmos4_pmos2 {gl_gn_gu0_pu1 {100 140}}
    } {
        dict set variants $name [sizingtest::variant $name $tt $tt]
    }
    set attempts [sizing::attempts gray_aoi_2 $variants]
    expect_equal "attempts" [lmap {what variant} $attempts {dict get $variant name}] \
        {n0.84_p2.16_nmos2_pmos4 n0.84_p1.96_nmos2_pmos4 n0.84_p2.16_nmos4_pmos2}
}
refuses "attempts without the starting sizing" {*no variant of gray_aoi_2 has the starting sizes*} {
    set name n0.84_p1.96_nmos2_pmos4
    sizing::attempts gray_aoi_2 [dict create $name [sizingtest::variant $name {gl_gn_gu0_pu1 {1 1}} {gl_gn_gu0_pu1 {1 1}}]]
}
passes "second attempt leaves out the start when the start is best" {
    set variants {}
    foreach {name tt} {
        n0.84_p2.16_nmos2_pmos4 {gl_gn_gu0_pu1 {100 110}}
        n0.84_p1.96_nmos2_pmos4 {gl_gn_gu0_pu1 {100 120}}
        n0.84_p2.16_nmos4_pmos2 {gl_gn_gu0_pu1 {100 140}}
    } {
        dict set variants $name [sizingtest::variant $name $tt $tt]
    }
    expect_equal "second" [dict get [lindex [sizing::attempts gray_aoi_2 $variants] 3] name] n0.84_p1.96_nmos2_pmos4
}
