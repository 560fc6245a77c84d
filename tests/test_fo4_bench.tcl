# FO4 BENCH HARNESS

namespace eval fo4 {
    variable stand_ins [file join $::root tests cases fo4 stand_ins.sp]
    variable runs 0
    variable defaults {
        gn_gu_rise 50p gn_gu_fall 50p gn_pu_rise 50p gn_pu_fall 50p gn_gl_rise 50p gn_gl_fall 50p
        pn_pu_rise 50p pn_pu_fall 50p pn_pl_rise 50p pn_pl_fall 50p
        gn_low_from 1 pn_low_from 1
    }
}

proc fo4::find_program {name} {
    foreach folder [split $::env(PATH) :] {
        set path [file join $folder $name]
        if {$folder ne {} && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "$name is not on the PATH, so the FO4 bench cannot run"
}

# Runs benches/BENCH.sp with its cells replaced by the stand-ins, whose
# parameters (fo4::defaults) SETTINGS may change. Returns the printed figures.
proc fo4::run {bench settings} {
    variable stand_ins
    variable runs
    variable defaults

    set ngspice [fo4::find_program ngspice]
    set timeout [fo4::find_program timeout]

    set values $defaults
    dict for {name value} $settings {
        if {![dict exists $defaults $name]} {
            error "unknown stand-in parameter '$name'"
        }
        dict set values $name $value
    }

    set channel [open [file join $::root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set params [join [dict map {name value} $values {string cat $name = $value}]]
    set deck [join [list [lindex $lines 0] \
        ".param vdd=1.8" \
        ".param $params" \
        ".include \"$stand_ins\"" \
        {*}[lrange $lines 1 end]] \n]

    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary fo4_bench_[pid]_[incr runs]]
    file mkdir $folder
    set here [pwd]
    try {
        set channel [open [file join $folder run.sp] w]
        puts $channel $deck
        close $channel

        # signoff runs sky130 decks in HSPICE compatibility mode
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset num_threads=1"
        close $channel

        cd $folder
        set status 0
        if {[catch {exec env SPICE_USERINIT_DIR=$folder $timeout 60 $ngspice -b run.sp 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "ngspice did not run: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
        file delete -force $folder
    }

    if {$status == 124} {
        error "ngspice timed out on $bench"
    }
    set errors [regexp -all -inline -line {^\s*Error.*$} $output]
    if {$status != 0 || $errors ne {}} {
        set printed [expr {[regexp -line {^skew_pct =} $output] ? ", after printing skew_pct" : ""}]
        error "ngspice failed on $bench (exit $status)$printed: [join [lmap line $errors {string trim $line}] {; }]"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$bench printed '$line', which is not a number"
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures skew_pct]} {
        error "$bench printed no skew_pct"
    }
    return $figures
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
