# FO4 BENCH HARNESS

source [file join $::root tests bench_run.tcl]

namespace eval fo4 {
    variable stand_ins [file join $::root tests cases fo4 stand_ins.sp]
    variable defaults {
        gn_gu_rise 50p gn_gu_fall 50p gn_pu_rise 50p gn_pu_fall 50p gn_gl_rise 50p gn_gl_fall 50p
        pn_pu_rise 50p pn_pu_fall 50p pn_pl_rise 50p pn_pl_fall 50p
        gn_low_from 1 pn_low_from 1
        g_gun_rise 50p g_gun_fall 50p g_pun_rise 50p g_pun_fall 50p g_gln_rise 50p g_gln_fall 50p
        p_pun_rise 50p p_pun_fall 50p p_pln_rise 50p p_pln_fall 50p
        g_low_from 1 p_low_from 1
        q_clk_rise 50p q_clk_fall 50p q_low_from 1 q_high_from 1
        inv_1_rise 50p inv_1_fall 50p inv_1_low_from 1
        inv_2_rise 50p inv_2_fall 50p inv_2_low_from 1
        buf_4_rise 50p buf_4_fall 50p buf_4_low_from 1
        buf_8_rise 50p buf_8_fall 50p buf_8_low_from 1
    }
}

proc fo4::run {bench settings} {
    variable stand_ins
    variable defaults
    return [bench::run $bench $stand_ins $defaults $settings skew_pct]
}

proc fo4::expect_arc {figures arc rise fall} {
    foreach edge {rise fall} expected [list $rise $fall] {
        set name ${arc}_${edge}_ps
        if {![dict exists $figures $name]} {
            error "$name is not printed"
        }
        expect_near $name [dict get $figures $name] $expected 0.05
    }
}

refuses "fo4 run without ngspice on the PATH" {*ngspice is not on the PATH*} {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        fo4::run fo4_gray_aoi_2 {}
    } finally {
        set ::env(PATH) $path
    }
}

# GRAY_AOI_2

passes "gray_aoi_2 skew just past 10 %" {
    set figures [fo4::run fo4_gray_aoi_2 {gn_pu_rise 55.1p}]
    expect_near skew_pct [dict get $figures skew_pct] 10.2 0.05
    foreach arc {gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0 gl_gn_gu0_pu1} {
        fo4::expect_arc $figures $arc 50 50
    }
    fo4::expect_arc $figures pu_gn_gu0_gl1 55.1 50
}

passes "gray_aoi_2 skew just under 10 %" {
    set figures [fo4::run fo4_gray_aoi_2 {gn_pu_rise 54.9p}]
    expect_near skew_pct [dict get $figures skew_pct] 9.8 0.05
}

passes "gray_aoi_2 larger skew on the first arcs" {
    set figures [fo4::run fo4_gray_aoi_2 {gn_gu_rise 60p gn_gl_fall 52.5p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures gu_gn_pu0_gl0 60 50
    fo4::expect_arc $figures gl_gn_gu0_pu1 50 52.5
}

passes "gray_aoi_2 larger skew on the last arc" {
    set figures [fo4::run fo4_gray_aoi_2 {gn_gu_rise 52.5p gn_gl_fall 60p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures gu_gn_pu1_gl0 52.5 50
    fo4::expect_arc $figures gl_gn_gu0_pu1 50 60
}

refuses "gray_aoi_2 output never falls on the last arc" \
    {ngspice failed on fo4_gray_aoi_2 (exit 1): *arc gl_gn_gu0_pu1 found no output crossing*} {
    fo4::run fo4_gray_aoi_2 {gn_gl_fall 1u}
}

refuses "gray_aoi_2 output falls but never rises" \
    {ngspice failed on fo4_gray_aoi_2 (exit 1): *arc gu_gn_pu0_gl0 found no output crossing*} {
    fo4::run fo4_gray_aoi_2 {gn_low_from 0.6n}
}

# BLACK_AOI_2

passes "black_aoi_2 arcs print their own delays" {
    set figures [fo4::run fo4_black_aoi_2 {
        gn_gu_rise 51p gn_pu_rise 52p gn_gl_rise 53p pn_pu_fall 54.5p pn_pl_fall 57p
    }]
    foreach arc {gu_gn_pu0_gl0 gu_gn_pu0_gl1 gu_gn_pu1_gl0} {
        fo4::expect_arc $figures $arc 51 50
    }
    fo4::expect_arc $figures pu_gn_gu0_gl1 52 50
    fo4::expect_arc $figures gl_gn_gu0_pu1 53 50
    fo4::expect_arc $figures pu_pn_pl1 50 54.5
    fo4::expect_arc $figures pl_pn_pu1 50 57
    expect_near skew_pct [dict get $figures skew_pct] 14 0.05
}

refuses "black_aoi_2 PN never falls" \
    {ngspice failed on fo4_black_aoi_2 (exit 1): *arc pu_pn_pl1 found no output crossing*} {
    fo4::run fo4_black_aoi_2 {pn_pu_fall 1u}
}

# GRAY_OAI_2

passes "gray_oai_2 skew just past 10 %" {
    set figures [fo4::run fo4_gray_oai_2 {g_pun_rise 55.1p}]
    expect_near skew_pct [dict get $figures skew_pct] 10.2 0.05
    foreach arc {gun_g_pun1_gln1 gun_g_pun1_gln0 gun_g_pun0_gln1 gln_g_gun1_pun0} {
        fo4::expect_arc $figures $arc 50 50
    }
    fo4::expect_arc $figures pun_g_gun1_gln0 55.1 50
}

passes "gray_oai_2 larger skew on the first arcs" {
    set figures [fo4::run fo4_gray_oai_2 {g_gun_rise 60p g_gln_fall 52.5p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures gun_g_pun1_gln1 60 50
    fo4::expect_arc $figures gln_g_gun1_pun0 50 52.5
}

passes "gray_oai_2 larger skew on the last arc" {
    set figures [fo4::run fo4_gray_oai_2 {g_gun_rise 52.5p g_gln_fall 60p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures gun_g_pun0_gln1 52.5 50
    fo4::expect_arc $figures gln_g_gun1_pun0 50 60
}

refuses "gray_oai_2 G never falls on the last arc" \
    {ngspice failed on fo4_gray_oai_2 (exit 1): *arc gln_g_gun1_pun0 found no output crossing*} {
    fo4::run fo4_gray_oai_2 {g_gln_fall 1u}
}

refuses "gray_oai_2 G falls but never rises" \
    {ngspice failed on fo4_gray_oai_2 (exit 1): *arc gun_g_pun1_gln1 found no output crossing*} {
    fo4::run fo4_gray_oai_2 {g_low_from 0.6n}
}

# BLACK_OAI_2

passes "black_oai_2 arcs print their own delays" {
    set figures [fo4::run fo4_black_oai_2 {
        g_gun_rise 51p g_pun_rise 52p g_gln_rise 53p p_pun_fall 54.5p p_pln_fall 57p
    }]
    foreach arc {gun_g_pun1_gln1 gun_g_pun1_gln0 gun_g_pun0_gln1} {
        fo4::expect_arc $figures $arc 51 50
    }
    fo4::expect_arc $figures pun_g_gun1_gln0 52 50
    fo4::expect_arc $figures gln_g_gun1_pun0 53 50
    fo4::expect_arc $figures pun_p_pln0 50 54.5
    fo4::expect_arc $figures pln_p_pun0 50 57
    expect_near skew_pct [dict get $figures skew_pct] 14 0.05
}

passes "black_oai_2 G skew above the P skew" {
    set figures [fo4::run fo4_black_oai_2 {g_gun_fall 58p p_pln_rise 55p}]
    fo4::expect_arc $figures gun_g_pun1_gln0 50 58
    fo4::expect_arc $figures pln_p_pun0 55 50
    expect_near skew_pct [dict get $figures skew_pct] 16 0.05
}

refuses "black_oai_2 P never falls" \
    {ngspice failed on fo4_black_oai_2 (exit 1): *arc pun_p_pln0 found no output crossing*} {
    fo4::run fo4_black_oai_2 {p_pun_fall 1u}
}

# DFF_TSPC_2

passes "dff_tspc_2 rise slower than fall" {
    set figures [fo4::run fo4_dff_tspc_2 {q_clk_rise 60p}]
    expect_near clk_q_rise_ps [dict get $figures clk_q_rise_ps] 60 0.05
    expect_near clk_q_fall_ps [dict get $figures clk_q_fall_ps] 50 0.05
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
}

passes "dff_tspc_2 fall slower than rise" {
    set figures [fo4::run fo4_dff_tspc_2 {q_clk_fall 57.5p}]
    expect_near clk_q_rise_ps [dict get $figures clk_q_rise_ps] 50 0.05
    expect_near clk_q_fall_ps [dict get $figures clk_q_fall_ps] 57.5 0.05
    expect_near skew_pct [dict get $figures skew_pct] 15 0.05
}

refuses "dff_tspc_2 Q never rises" \
    {ngspice failed on fo4_dff_tspc_2 (exit 1): *Q found no crossing after its clock edge*} {
    fo4::run fo4_dff_tspc_2 {q_low_from 0}
}

refuses "dff_tspc_2 Q never falls" \
    {ngspice failed on fo4_dff_tspc_2 (exit 1): *Q found no crossing after its clock edge*} {
    fo4::run fo4_dff_tspc_2 {q_high_from 4n}
}

# INVERTERS AND BUFFERS

proc fo4::expect_edges {figures rise fall skew} {
    expect_near rise_ps [dict get $figures rise_ps] $rise 0.05
    expect_near fall_ps [dict get $figures fall_ps] $fall 0.05
    expect_near skew_pct [dict get $figures skew_pct] $skew 0.05
}

passes "inv_1 skew just past 10 %" {
    fo4::expect_edges [fo4::run fo4_inv_1 {inv_1_rise 55.1p}] 55.1 50 10.2
}

passes "inv_1 skew just under 10 %" {
    fo4::expect_edges [fo4::run fo4_inv_1 {inv_1_rise 54.9p}] 54.9 50 9.8
}

passes "inv_1 fall slower than rise" {
    fo4::expect_edges [fo4::run fo4_inv_1 {inv_1_fall 57.5p}] 50 57.5 15
}

refuses "inv_1 output falls but never rises" \
    {ngspice failed on fo4_inv_1 (exit 1): *inv_1 found no output crossing*} {
    fo4::run fo4_inv_1 {inv_1_low_from 0.6n}
}

passes "inv_2 rise slower than fall" {
    fo4::expect_edges [fo4::run fo4_inv_2 {inv_2_rise 60p}] 60 50 20
}

passes "inv_2 fall slower than rise" {
    fo4::expect_edges [fo4::run fo4_inv_2 {inv_2_fall 55.1p}] 50 55.1 10.2
}

refuses "inv_2 output never falls" \
    {ngspice failed on fo4_inv_2 (exit 1): *inv_2 found no output crossing*} {
    fo4::run fo4_inv_2 {inv_2_fall 1u}
}

passes "buf_4 rise slower than fall" {
    fo4::expect_edges [fo4::run fo4_buf_4 {buf_4_rise 55.1p}] 55.1 50 10.2
}

passes "buf_4 fall slower than rise" {
    fo4::expect_edges [fo4::run fo4_buf_4 {buf_4_fall 54.9p}] 50 54.9 9.8
}

refuses "buf_4 output never rises" \
    {ngspice failed on fo4_buf_4 (exit 1): *buf_4 found no output crossing*} {
    fo4::run fo4_buf_4 {buf_4_low_from 0}
}

passes "buf_8 fall slower than rise" {
    fo4::expect_edges [fo4::run fo4_buf_8 {buf_8_fall 60p}] 50 60 20
}

passes "buf_8 rise slower than fall" {
    fo4::expect_edges [fo4::run fo4_buf_8 {buf_8_rise 57.5p}] 57.5 50 15
}

refuses "buf_8 output falls but never rises" \
    {ngspice failed on fo4_buf_8 (exit 1): *buf_8 found no output crossing*} {
    fo4::run fo4_buf_8 {buf_8_rise 1u}
}

# PG AND SUM CELLS

namespace eval fo4 {
    variable xor_stand_ins [file join $::root tests cases fo4 stand_ins_xor.sp]
    variable xor_defaults {
        xor2_h_c0_rise 50p xor2_h_c0_fall 50p xor2_h_c1_rise 50p xor2_h_c1_fall 50p
        xor2_c_h0_rise 50p xor2_c_h0_fall 50p xor2_c_h1_rise 50p xor2_c_h1_fall 50p
        xor2_low_from 1
        xnor2_h_c0_rise 50p xnor2_h_c0_fall 50p xnor2_h_c1_rise 50p xnor2_h_c1_fall 50p
        xnor2_c_h0_rise 50p xnor2_c_h0_fall 50p xnor2_c_h1_rise 50p xnor2_c_h1_fall 50p
        xnor2_low_from 1
        pg_a_gn_b1_rise 50p pg_a_gn_b1_fall 50p pg_b_gn_a1_rise 50p pg_b_gn_a1_fall 50p
        pg_a_pn_b0_rise 50p pg_a_pn_b0_fall 50p pg_b_pn_a0_rise 50p pg_b_pn_a0_fall 50p
        pg_a_h_b0_rise 50p pg_a_h_b0_fall 50p pg_a_h_b1_rise 50p pg_a_h_b1_fall 50p
        pg_b_h_a0_rise 50p pg_b_h_a0_fall 50p pg_b_h_a1_rise 50p pg_b_h_a1_fall 50p
        pg_gn_low_from 1 pg_pn_low_from 1 pg_h_low_from 1
    }
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fo4_test_[pid]]
}

# The stand-ins of pg_2 and the sum cells use edge_delay and inv_4 of
# stand_ins.sp, and a bench includes one file, so both are joined in the
# scratch folder
proc fo4::run_xor {bench settings} {
    variable stand_ins
    variable xor_stand_ins
    variable defaults
    variable xor_defaults
    variable scratch
    set joined [file join $scratch stand_ins.sp]
    if {![file exists $joined]} {
        file mkdir $scratch
        set text {}
        foreach path [list $stand_ins $xor_stand_ins] {
            set channel [open $path]
            append text [read $channel] \n
            close $channel
        }
        set channel [open $joined w]
        puts -nonewline $channel $text
        close $channel
    }
    return [bench::run $bench $joined [dict merge $defaults $xor_defaults] $settings skew_pct]
}

# XOR2_2

passes "xor2_2 skew just past 10 % on an inverting arc" {
    set figures [fo4::run_xor fo4_xor2_2 {xor2_c_h1_rise 55.1p}]
    expect_near skew_pct [dict get $figures skew_pct] 10.2 0.05
    foreach arc {h_s_c0 h_s_c1 c_s_h0} {
        fo4::expect_arc $figures $arc 50 50
    }
    fo4::expect_arc $figures c_s_h1 55.1 50
}

passes "xor2_2 skew just under 10 % on a following arc" {
    set figures [fo4::run_xor fo4_xor2_2 {xor2_h_c0_fall 54.9p}]
    expect_near skew_pct [dict get $figures skew_pct] 9.8 0.05
    fo4::expect_arc $figures h_s_c0 50 54.9
}

# Every edge of every arc differs, so an arc timed from the wrong input edge,
# state or pin shows
passes "xor2_2 arcs print their own delays" {
    set figures [fo4::run_xor fo4_xor2_2 {
        xor2_h_c0_rise 51p xor2_h_c0_fall 53p xor2_h_c1_rise 55p xor2_h_c1_fall 58p
        xor2_c_h0_rise 62p xor2_c_h0_fall 57p xor2_c_h1_rise 52p xor2_c_h1_fall 54p
    }]
    fo4::expect_arc $figures h_s_c0 51 53
    fo4::expect_arc $figures h_s_c1 55 58
    fo4::expect_arc $figures c_s_h0 62 57
    fo4::expect_arc $figures c_s_h1 52 54
    expect_near skew_pct [dict get $figures skew_pct] [expr {500 / 57.0}] 0.05
}

passes "xor2_2 larger skew on the first arc" {
    set figures [fo4::run_xor fo4_xor2_2 {xor2_h_c0_rise 60p xor2_c_h1_fall 52.5p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures h_s_c0 60 50
    fo4::expect_arc $figures c_s_h1 50 52.5
}

passes "xor2_2 larger skew on the last arc" {
    set figures [fo4::run_xor fo4_xor2_2 {xor2_h_c0_rise 52.5p xor2_c_h1_fall 60p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures h_s_c0 52.5 50
    fo4::expect_arc $figures c_s_h1 50 60
}

refuses "xor2_2 S never rises on a following arc" \
    {ngspice failed on fo4_xor2_2 (exit 1): *arc h_s_c0 found no output crossing*} {
    fo4::run_xor fo4_xor2_2 {xor2_h_c0_rise 1u}
}

refuses "xor2_2 S never falls on the last arc" \
    {ngspice failed on fo4_xor2_2 (exit 1): *arc c_s_h1 found no output crossing*} {
    fo4::run_xor fo4_xor2_2 {xor2_c_h1_fall 1u}
}

refuses "xor2_2 S held low after its first rise" \
    {ngspice failed on fo4_xor2_2 (exit 1): *arc h_s_c0 found no output crossing*} {
    fo4::run_xor fo4_xor2_2 {xor2_low_from 0.6n}
}

# XNOR2_2

passes "xnor2_2 skew just past 10 % on a following arc" {
    set figures [fo4::run_xor fo4_xnor2_2 {xnor2_h_c1_fall 55.1p}]
    expect_near skew_pct [dict get $figures skew_pct] 10.2 0.05
    foreach arc {h_s_c0 c_s_h0 c_s_h1} {
        fo4::expect_arc $figures $arc 50 50
    }
    fo4::expect_arc $figures h_s_c1 50 55.1
}

passes "xnor2_2 skew just under 10 % on an inverting arc" {
    set figures [fo4::run_xor fo4_xnor2_2 {xnor2_c_h0_rise 54.9p}]
    expect_near skew_pct [dict get $figures skew_pct] 9.8 0.05
    fo4::expect_arc $figures c_s_h0 54.9 50
}

passes "xnor2_2 arcs print their own delays" {
    set figures [fo4::run_xor fo4_xnor2_2 {
        xnor2_h_c0_rise 51p xnor2_h_c0_fall 53p xnor2_h_c1_rise 55p xnor2_h_c1_fall 58p
        xnor2_c_h0_rise 62p xnor2_c_h0_fall 57p xnor2_c_h1_rise 52p xnor2_c_h1_fall 54p
    }]
    fo4::expect_arc $figures h_s_c0 51 53
    fo4::expect_arc $figures h_s_c1 55 58
    fo4::expect_arc $figures c_s_h0 62 57
    fo4::expect_arc $figures c_s_h1 52 54
    expect_near skew_pct [dict get $figures skew_pct] [expr {500 / 57.0}] 0.05
}

refuses "xnor2_2 S never rises on a following arc" \
    {ngspice failed on fo4_xnor2_2 (exit 1): *arc c_s_h1 found no output crossing*} {
    fo4::run_xor fo4_xnor2_2 {xnor2_c_h1_rise 1u}
}

refuses "xnor2_2 S held low from the start" \
    {ngspice failed on fo4_xnor2_2 (exit 1): *arc h_s_c0 found no output crossing*} {
    fo4::run_xor fo4_xnor2_2 {xnor2_low_from 0}
}

# PG_2

passes "pg_2 skew just past 10 % on a following H arc" {
    set figures [fo4::run_xor fo4_pg_2 {pg_b_h_a0_rise 55.1p}]
    expect_near skew_pct [dict get $figures skew_pct] 10.2 0.05
    foreach arc {a_gn_b1 b_gn_a1 a_pn_b0 b_pn_a0 a_h_b0 a_h_b1 b_h_a1} {
        fo4::expect_arc $figures $arc 50 50
    }
    fo4::expect_arc $figures b_h_a0 55.1 50
}

passes "pg_2 skew just under 10 % on PN" {
    set figures [fo4::run_xor fo4_pg_2 {pg_a_pn_b0_fall 54.9p}]
    expect_near skew_pct [dict get $figures skew_pct] 9.8 0.05
    fo4::expect_arc $figures a_pn_b0 50 54.9
}

passes "pg_2 arcs print their own delays" {
    set figures [fo4::run_xor fo4_pg_2 {
        pg_a_gn_b1_rise 51p pg_a_gn_b1_fall 52p pg_b_gn_a1_rise 53p pg_b_gn_a1_fall 54p
        pg_a_pn_b0_rise 55p pg_a_pn_b0_fall 56p pg_b_pn_a0_rise 57p pg_b_pn_a0_fall 58p
        pg_a_h_b0_rise 59p pg_a_h_b0_fall 61p pg_a_h_b1_rise 62p pg_a_h_b1_fall 63p
        pg_b_h_a0_rise 64p pg_b_h_a0_fall 65p pg_b_h_a1_rise 67p pg_b_h_a1_fall 70p
    }]
    fo4::expect_arc $figures a_gn_b1 51 52
    fo4::expect_arc $figures b_gn_a1 53 54
    fo4::expect_arc $figures a_pn_b0 55 56
    fo4::expect_arc $figures b_pn_a0 57 58
    fo4::expect_arc $figures a_h_b0 59 61
    fo4::expect_arc $figures a_h_b1 62 63
    fo4::expect_arc $figures b_h_a0 64 65
    fo4::expect_arc $figures b_h_a1 67 70
    expect_near skew_pct [dict get $figures skew_pct] [expr {300 / 67.0}] 0.05
}

passes "pg_2 larger skew on GN than on H" {
    set figures [fo4::run_xor fo4_pg_2 {pg_a_gn_b1_fall 60p pg_b_h_a1_rise 52.5p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures a_gn_b1 50 60
    fo4::expect_arc $figures b_h_a1 52.5 50
}

passes "pg_2 larger skew on H than on GN" {
    set figures [fo4::run_xor fo4_pg_2 {pg_a_gn_b1_fall 52.5p pg_b_h_a1_rise 60p}]
    expect_near skew_pct [dict get $figures skew_pct] 20 0.05
    fo4::expect_arc $figures a_gn_b1 50 52.5
    fo4::expect_arc $figures b_h_a1 60 50
}

refuses "pg_2 H never rises on a following arc" \
    {ngspice failed on fo4_pg_2 (exit 1): *arc a_h_b0 found no output crossing*} {
    fo4::run_xor fo4_pg_2 {pg_a_h_b0_rise 1u}
}

refuses "pg_2 PN never falls" \
    {ngspice failed on fo4_pg_2 (exit 1): *arc b_pn_a0 found no output crossing*} {
    fo4::run_xor fo4_pg_2 {pg_b_pn_a0_fall 1u}
}

refuses "pg_2 GN held low from the start" \
    {ngspice failed on fo4_pg_2 (exit 1): *arc a_gn_b1 found no output crossing*} {
    fo4::run_xor fo4_pg_2 {pg_gn_low_from 0}
}

file delete -force $fo4::scratch
