# LIBERTY WRITER

source [file join $::root char liberty.tcl]
source [file join $::root char libread.tcl]

namespace eval libtest {
    variable cases [file join $::root tests cases char]
    variable lef [file join $::root tests cases char lef]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] liberty_test_[pid]]
    variable folders 0
    variable aoi sky130_bl_sc_t16__demo_aoi_1
    variable dff sky130_bl_sc_t16__demo_dff_1
    variable tap sky130_bl_sc_t16__demo_tap_1
    variable tt_lib sky130_bl_sc_t16__tt_025C_1v80.lib
}

proc libtest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

proc libtest::case {cell} {
    variable cases
    return [file join $cases tt $cell.tcl]
}

proc libtest::load {cell} {
    set channel [open [case $cell]]
    set lines [split [read $channel] \n]
    close $channel
    return [join [lrange $lines 1 end] \n]
}

proc libtest::save {folder result {name {}}} {
    if {$name eq {}} {
        set name [dict get $result cell]
    }
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel "# Test variant of a result of char/char.tcl"
    puts $channel $result
    close $channel
    return $path
}

# Writes a variant of CELL's case, changed by SCRIPT, which sees the result
# as the variable result.
proc libtest::variant {folder cell script} {
    set result [load $cell]
    eval $script
    return [save $folder $result]
}

proc libtest::library {corner} {
    return sky130_bl_sc_t16__[dict get $liberty::corners $corner conditions].lib
}

# Moves a result to CORNER, with the corner's supply and temperature
proc libtest::at_corner {result corner} {
    set conditions [dict get $liberty::corners $corner]
    dict set result corner $corner
    dict set result vdd [dict get $conditions voltage]
    dict set result temp [dict get $conditions temperature]
    return $result
}

# Writes a result of the made-up flip-flop at each corner of FIGURES (corner
# to MHz), each in a folder of its own, and returns their paths
proc libtest::retention {figures} {
    variable dff
    set folder [folder]
    set paths {}
    dict for {corner mhz} $figures {
        set result [at_corner [load $dff] $corner]
        dict set result lowest_clock_mhz $mhz
        file mkdir [file join $folder $corner]
        lappend paths [save [file join $folder $corner] $result]
    }
    return $paths
}

# The result at PATH and its copies at the other corners, or nothing where
# it does not read as a result of CORNER or SCRIPT (on the result) is false
proc libtest::every_corner {path corner script} {
    if {[catch {liberty::read_result $path $corner} result] || ![eval $script]} {
        return {}
    }
    set paths [list $path]
    set folder [folder]
    foreach other [dict keys $liberty::corners] {
        if {$other ne $corner} {
            file mkdir [file join $folder $other]
            lappend paths [save [file join $folder $other] [at_corner $result $other]]
        }
    }
    return $paths
}

# RETENTION auto gives every result with a lowest clock frequency the same
# figure at the other corners, and LIMITS auto gives every result the same
# max_capacitance there
proc libtest::build {results {corner tt} {retention auto} {limits auto}} {
    variable lef
    if {$retention eq "auto"} {
        set retention [concat {*}[lmap path $results {
            every_corner $path $corner {dict exists $result lowest_clock_mhz}
        }]]
    }
    if {$limits eq "auto"} {
        set limits [concat {*}[lmap path $results {every_corner $path $corner {expr 1}}]]
    }
    return [liberty::write $corner [file join [folder] [library $corner]] $results $lef $retention $limits]
}

proc libtest::both {} {
    variable aoi
    variable dff
    return [list [case $aoi] [case $dff]]
}

proc libtest::all {} {
    variable tap
    return [list {*}[both] [case $tap]]
}

proc libtest::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sets entry ROW COLUMN of table TABLE of arc INDEX.
proc libtest::set_entry {result_name index table row column value} {
    upvar 1 $result_name result
    set arcs [dict get $result arcs]
    set arc [lindex $arcs $index]
    set rows [dict get $arc $table]
    lset rows $row $column $value
    dict set arc $table $rows
    lset arcs $index $arc
    dict set result arcs $arcs
}

proc libtest::set_constraint {result_name index key value} {
    upvar 1 $result_name result
    set constraints [dict get $result constraints]
    set constraint [lindex $constraints $index]
    dict set constraint {*}$key $value
    lset constraints $index $constraint
    dict set result constraints $constraints
}

proc libtest::refused_by_cli {arguments} {
    global root
    set command [list [info nameofexecutable] [file join $root char liberty.tcl] {*}$arguments]
    if {![catch {exec {*}$command 2>@1} output]} {
        error "liberty.tcl exited 0: $output"
    }
    return $output
}

# WRITTEN AND READ BACK

passes "liberty of the two made-up cells reads back" {
    set path [libtest::build [libtest::both]]
    set library [libread::read $path]
    expect_equal "library name" [lindex $library 2 0] sky130_bl_sc_t16__tt_025C_1v80
    expect_equal time_unit [libread::attribute $library time_unit] 1ns
    expect_equal capacitive_load_unit [libread::attribute $library capacitive_load_unit] {1 pf}
    expect_equal leakage_power_unit [libread::attribute $library leakage_power_unit] 1nW
    expect_equal slew_derate_from_library [libread::attribute $library slew_derate_from_library] 0.6
    expect_equal slew_lower_threshold_pct_fall [libread::attribute $library slew_lower_threshold_pct_fall] 20.0
    expect_equal default_max_transition [libread::attribute $library default_max_transition] 1.50000
    expect_equal nom_voltage [libread::attribute $library nom_voltage] 1.80

    set aoi [libread::named $library cell $libtest::aoi]
    expect_equal "aoi area" [libread::attribute $aoi area] 20.019200
    expect_equal "aoi leakage" [libread::attribute $aoi cell_leakage_power] 0.802300
    expect_equal "aoi leakage states" [llength [libread::groups $aoi leakage_power]] 8
    expect_equal "aoi A capacitance" [libread::attribute [libread::named $aoi pin A] rise_capacitance] 0.003180
    set output [libread::named $aoi pin Y]
    expect_equal "aoi function" [libread::attribute $output function] "!(A | (B & C))"
    set timings [libread::groups $output timing]
    expect_equal "aoi timing groups" [llength $timings] 6
    expect_equal "aoi first when" [libread::attribute [lindex $timings 0] when] "!B & !C"
    expect_equal "aoi default arc has no when" [libread::has [lindex $timings 3] when] 0
    set table [libread::table $library [lindex [libread::groups [lindex $timings 1] cell_fall] 0] cell_fall]
    expect_equal "cell_fall of A when !B & C, row 2 column 3" [lindex [dict get $table values] 1 2] 0.04910
    expect_equal "internal power groups" [llength [libread::groups $output internal_power]] 6

    set dff [libread::named $library cell $libtest::dff]
    expect_equal "dff second leakage state" [libread::attribute [lindex [libread::groups $dff leakage_power] 1] when] "!D & !CLK & Q"
    expect_equal "dff clocked_on" [libread::attribute [lindex [libread::groups $dff ff] 0] clocked_on] CLK
    set clock [libread::named $dff pin CLK]
    expect_equal "CLK clock" [libread::attribute $clock clock] true
    expect_equal "CLK min_pulse_width_low" [libread::attribute $clock min_pulse_width_low] 0.12870
    set types [lmap timing [libread::groups [libread::named $dff pin D] timing] {libread::attribute $timing timing_type}]
    expect_equal "D constraints" $types {setup_rising hold_rising}
    set hold [lindex [libread::groups [libread::named $dff pin D] timing] 1]
    set table [libread::table $library [lindex [libread::groups $hold rise_constraint] 0] hold]
    expect_equal "hold rise, row 3 column 1" [lindex [dict get $table values] 2 0] 0.00724
    expect_equal "Q timing type" [libread::attribute [lindex [libread::groups [libread::named $dff pin Q] timing] 0] timing_type] rising_edge
    if {![string match "*/\\* lowest clock frequency 0.333 MHz, set by corner tt as the highest over tt, ss, ff and ff_hot, *" [libtest::text $path]]} {
        error "the lowest clock frequency is not stated"
    }
}

passes "liberty cell without logic has only its area and supply pins" {
    set library [libread::read [libtest::build [libtest::all]]]
    set tap [libread::named $library cell $libtest::tap]
    expect_equal "tap items" [lmap item [lindex $tap 3] {lrange $item 0 1}] \
        {{attribute area} {group pg_pin} {group pg_pin}}
    expect_equal "tap area" [libread::attribute $tap area] 2.502400
    expect_equal "tap VSS" [libread::attribute [libread::named $tap pg_pin VSS] pg_type] primary_ground
}

refuses "liberty cell without pins but a leakage state" {*demo_tap_1.tcl has no pins, but leakage} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::tap {dict lappend result leakage {when {} value 0.1}}]]
}

refuses "liberty library of cells without logic only" {no result has timing tables} {
    libtest::build [list [libtest::case $libtest::tap]]
}

refuses "liberty cell without pins but an arc" {*demo_tap_1.tcl has no pins, but arcs} {
    set folder [libtest::folder]
    set arc [lindex [dict get [libtest::load $libtest::aoi] arcs] 3]
    libtest::build [list [libtest::variant $folder $libtest::tap [list dict set result arcs [list [dict replace $arc pin Y related_pin A]]]]]
}

refuses "liberty output without an arc" {*demo_aoi_1.tcl output Y has no arc} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result arcs {}}]]
}

passes "liberty first line names its writer" {
    set path [libtest::build [libtest::both]]
    set first [lindex [split [libtest::text $path] \n] 0]
    if {![string match "/\\* Written by char/liberty.tcl*" $first]} {
        error "first line is '$first'"
    }
}

passes "liberty at ss takes the corner's conditions" {
    set folder [libtest::folder]
    set results {}
    foreach cell [list $libtest::aoi $libtest::dff] {
        lappend results [libtest::variant $folder $cell {dict set result corner ss; dict set result vdd 1.6; dict set result temp 100}]
    }
    set library [libread::read [libtest::build $results ss]]
    expect_equal "library name" [lindex $library 2 0] sky130_bl_sc_t16__ss_100C_1v60
    set conditions [lindex [libread::groups $library operating_conditions] 0]
    expect_equal "conditions name" [lindex $conditions 2 0] ss_100C_1v60
    expect_equal voltage [libread::attribute $conditions voltage] 1.60
    expect_equal temperature [libread::attribute $conditions temperature] 100.0
    expect_equal "VDD voltage_map" [libread::attribute $library voltage_map] {VDD 1.60}
}

passes "liberty rebuilt from results in either order is the same file" {
    set first [libtest::text [libtest::build [libtest::both]]]
    set second [libtest::text [libtest::build [lreverse [libtest::both]]]]
    expect_equal "second build" [string equal $first $second] 1
}

passes "liberty figures are printed at their fixed precision" {
    set folder [libtest::folder]
    set path [libtest::variant $folder $libtest::aoi {
        libtest::set_entry result 0 cell_rise 0 0 0.123456789
        libtest::set_entry result 0 rise_power 0 0 -0.0000001
        dict set result pins A capacitance 0.0012345678
        dict set result cell_leakage 0.12345678
    }]
    set library [libread::read [libtest::build [list $path]]]
    set cell [libread::named $library cell $libtest::aoi]
    expect_equal capacitance [libread::attribute [libread::named $cell pin A] capacitance] 0.001235
    expect_equal cell_leakage_power [libread::attribute $cell cell_leakage_power] 0.123457
    set output [libread::named $cell pin Y]
    set timing [lindex [libread::groups $output timing] 0]
    set table [libread::table $library [lindex [libread::groups $timing cell_rise] 0] cell_rise]
    expect_equal "cell_rise" [lindex [dict get $table values] 0 0] 0.12346
    set power [lindex [libread::groups $output internal_power] 0]
    set table [libread::table $library [lindex [libread::groups $power rise_power] 0] rise_power]
    expect_equal "tiny negative energy" [lindex [dict get $table values] 0 0] 0.000000
}

# Negative internal energy is legal, and so is a negative delay after the
# start of the input ramp. A negative transition is not.
passes "liberty accepts a delay and a transition of 0" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        libtest::set_entry result 0 cell_rise 0 0 0
        libtest::set_entry result 0 fall_transition 0 0 0.0
    }]]
}

passes "liberty accepts a negative energy" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {libtest::set_entry result 2 fall_power 6 6 -0.0042}]]
}

# TABLES

# Library of the made-up AOI with one entry of its second arc's TABLE set
proc libtest::with_entry {table row column value} {
    set folder [folder]
    return [build [list [variant $folder $libtest::aoi [list libtest::set_entry result 1 $table $row $column $value]]]]
}

foreach {table row column value} {
    rise_transition 3 4 -0.00001
    fall_transition 0 6 -0.00001
} {
    refuses "liberty $table of -0.00001" "*$table is -0.00001, below 0" \
        [list libtest::with_entry $table $row $column $value]
}

# The made-up grid starts at 0.01 ns and ends at 1.5 ns, so the ramps start
# 0.005 and 0.75 ns before their middle
foreach {table row column value} {
    cell_rise 0 0 -0.005
    cell_fall 6 6 -0.75
    cell_fall 0 3 -0.0051
} {
    refuses "liberty $table of $value at row $row" "*$table is $value at an input transition of *, not after the start of the ramp" \
        [list libtest::with_entry $table $row $column $value]
}

foreach {table row column value} {
    cell_rise 0 0 -0.00499
    cell_fall 6 6 -0.74999
    cell_fall 6 0 -0.00001
} {
    passes "liberty $table of $value at row $row" [list apply {{table row column value} {
        set path [libtest::with_entry $table $row $column $value]
        set library [libread::read $path]
        set timing [lindex [libread::groups [libread::named [libread::named $library cell $libtest::aoi] pin Y] timing] 1]
        set read [libread::table $library [lindex [libread::groups $timing $table] 0] $table]
        expect_near "$table entry" [lindex [dict get $read values] $row $column] $value 1e-9
    }} $table $row $column $value]
}

refuses "liberty delay that is no number" {*cell_rise is not a number: 'fast'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {libtest::set_entry result 1 cell_rise 2 2 fast}]]
}

foreach {name value pattern} {
    "text" 0.1x "*not a number: '0.1x'"
    "NaN" NaN "*not a number: 'NaN'"
    "Inf" Inf "*not a number: 'Inf'"
    "hexadecimal" 0x10 "*not a number: '0x10'"
    "empty" {} "*not a number: ''"
} {
    refuses "liberty cell_rise entry $name" $pattern [list apply {{value} {
        set folder [libtest::folder]
        libtest::build [list [libtest::variant $folder $libtest::aoi [list libtest::set_entry result 0 cell_rise 3 3 $value]]]
    }} $value]
}

refuses "liberty energy entry text" {*rise_power is not a number*} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {libtest::set_entry result 0 rise_power 2 2 high}]]
}

refuses "liberty table of 6 rows" {*cell_fall has 6 rows, expected 7} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        lset arcs 0 [dict replace [lindex $arcs 0] cell_fall [lrange [dict get [lindex $arcs 0] cell_fall] 0 5]]
        dict set result arcs $arcs
    }]]
}

refuses "liberty table of 8 rows" {*rise_power has 8 rows, expected 7} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        set rows [dict get [lindex $arcs 5] rise_power]
        lset arcs 5 [dict replace [lindex $arcs 5] rise_power [linsert $rows end [lindex $rows end]]]
        dict set result arcs $arcs
    }]]
}

refuses "liberty row of 8 columns" {*rise_transition row 7 has 8 columns, expected 7} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        libtest::set_entry result 0 rise_transition 6 7 0.9
    }]]
}

refuses "liberty row of 6 columns" {*cell_rise row 1 has 6 columns, expected 7} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        set rows [dict get [lindex $arcs 0] cell_rise]
        lset rows 0 [lrange [lindex $rows 0] 0 5]
        lset arcs 0 [dict replace [lindex $arcs 0] cell_rise $rows]
        dict set result arcs $arcs
    }]]
}

refuses "liberty index_1 of 8 entries" {*index_1 must hold 7 values} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict lappend result index_1 2.0}]]
}

refuses "liberty index_2 of 6 entries" {*index_2 must hold 7 values} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result index_2 [lrange [dict get $result index_2] 0 5]}]]
}

refuses "liberty index_1 not increasing" {*index_1 is not increasing (0.2 then 0.2)} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result index_1 {0.01 0.03 0.08 0.2 0.2 1.0 1.5}}]]
}

refuses "liberty index_2 starting at 0" {*index_2 entry is 0, it must be positive} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result index_2 {0 0.002 0.005 0.012 0.03 0.07 0.15}}]]
}

refuses "liberty constraint table of 2 rows" {*setup_rising CLK -> D fall_constraint has 2 rows, expected 3} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        libtest::set_constraint result 0 fall_constraint {{0.05 0.07 0.13} {0.05 0.06 0.12}}
    }]]
}

refuses "liberty constraint row of 4 columns" {*hold_rising CLK -> D rise_constraint row 2 has 4 columns, expected 3} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        libtest::set_constraint result 1 rise_constraint {{0.01 0.02 0.03} {0.01 0.02 0.03 0.04} {0.01 0.02 0.03}}
    }]]
}

refuses "liberty constraint index of 4 entries" {*hold_rising CLK -> D index_2 must hold 3 values} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        libtest::set_constraint result 1 index_2 {0.03 0.2 0.8 1.2}
    }]]
}

refuses "liberty constraint entry text" {*setup_rising CLK -> D rise_constraint is not a number: 'x'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        libtest::set_constraint result 0 rise_constraint {{0.01 0.02 0.03} {0.01 x 0.03} {0.01 0.02 0.03}}
    }]]
}

refuses "liberty cells on two delay grids" {*demo_dff_1 has another delay grid than sky130_bl_sc_t16__demo_aoi_1} {
    set folder [libtest::folder]
    set dff [libtest::variant $folder $libtest::dff {dict set result index_2 {0.0005 0.002 0.005 0.012 0.03 0.07 0.16}}]
    libtest::build [list [libtest::case $libtest::aoi] $dff]
}

passes "liberty grids equal in value but written otherwise are one grid" {
    set folder [libtest::folder]
    set dff [libtest::variant $folder $libtest::dff {dict set result index_1 {0.010 0.03 0.08 0.20 0.5 1 1.50}}]
    libtest::build [list [libtest::case $libtest::aoi] $dff]
}

# PIN FIGURES

passes "liberty capacitance of 0.000001 pF" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins B fall_capacitance 0.000001}]]
}

refuses "liberty capacitance of 0" {*pin B fall_capacitance is 0, it must be positive} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins B fall_capacitance 0}]]
}

refuses "liberty max_capacitance of 0" {*pin Y max_capacitance is 0, it must be positive} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins Y max_capacitance 0}]]
}

passes "liberty leakage of 0" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result cell_leakage 0}]]
}

refuses "liberty leakage of -0.000001" {*leakage 'A & B & C' is -0.000001, below 0} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set states [dict get $result leakage]
        lset states 7 {when "A & B & C" value -0.000001}
        dict set result leakage $states
    }]]
}

refuses "liberty min_pulse_width of 0" {*min_pulse_width high of CLK is 0, it must be positive} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {dict set result min_pulse_width CLK high 0}]]
}

refuses "liberty lowest clock frequency of 0" {*lowest_clock_mhz is 0, it must be positive} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {dict set result lowest_clock_mhz 0}]]
}

refuses "liberty function naming no pin" {*pin Y function names 'D', which is not one of: A, B, C} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins Y function "!(A | (B & D))"}]]
}

refuses "liberty function with an open parenthesis" {*function has an unmatched '('*} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins Y function "!(A | (B & C)"}]]
}

refuses "liberty leakage state of a combinational cell naming its output" {*leakage when names 'Y', which is not one of: A, B, C} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set states [dict get $result leakage]
        lset states 0 {when "!A & !B & !C & Y" value 0.8421}
        dict set result leakage $states
    }]]
}

refuses "liberty when naming the output" {*arc A -> Y when names 'Y'*} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        lset arcs 1 [dict replace [lindex $arcs 1] when "!B & Y"]
        dict set result arcs $arcs
    }]]
}

# ARCS

refuses "liberty side states without a default arc" {*arc A -> Y has no arc with an empty when} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        dict set result arcs [lreplace [dict get $result arcs] 3 3]
    }]]
}

refuses "liberty arc given twice" {*arc A -> Y when B & !C is given twice} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        dict set result arcs [linsert $arcs 3 [lindex $arcs 2]]
    }]]
}

refuses "liberty arc of unknown sense" {*arc A -> Y: unknown sense 'negative'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        lset arcs 3 [dict replace [lindex $arcs 3] sense negative]
        dict set result arcs $arcs
    }]]
}

refuses "liberty rising_edge arc from a data pin" {*arc D -> Q: a rising_edge arc must start at a clock pin} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        set arcs [dict get $result arcs]
        lset arcs 0 [dict replace [lindex $arcs 0] related_pin D]
        dict set result arcs $arcs
    }]]
}

refuses "liberty flip-flop without hold" {*demo_dff_1.tcl has no hold_rising constraint of D against CLK} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {
        dict set result constraints [lrange [dict get $result constraints] 0 0]
    }]]
}

# NON-UNATE ARCS

# A made-up XOR2 (Y = A ^ B) in the format of char/char.tcl, its tables
# borrowed from the made-up AOI. ARCS gives the related pin, when and sense
# of each arc, by default each state's and one empty-when arc per sense.
proc libtest::xor_result {{arcs {
        A !B positive_unate A B negative_unate A {} positive_unate A {} negative_unate
        B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}}} {
    variable aoi
    set aoi_result [load $aoi]
    set tables [lmap arc [dict get $aoi_result arcs] {
        dict remove $arc pin related_pin sense type when
    }]
    set result [dict create cell sky130_bl_sc_t16__demo_xor_1 corner tt vdd 1.8 temp 25 \
        index_1 [dict get $aoi_result index_1] index_2 [dict get $aoi_result index_2]]
    dict set result pins [dict create \
        A {direction input capacitance 0.00412 rise_capacitance 0.00418 fall_capacitance 0.00406} \
        B {direction input capacitance 0.00397 rise_capacitance 0.00401 fall_capacitance 0.00393} \
        Y {direction output function "A ^ B" max_capacitance 0.15}]
    dict set result leakage {
        {when "!A & !B" value 0.7312} {when "!A & B" value 0.9104}
        {when "A & !B" value 0.8816} {when "A & B" value 0.6521}
    }
    dict set result cell_leakage 0.793825
    set written {}
    set number 0
    foreach {related when sense} $arcs {
        lappend written [dict merge [dict create pin Y related_pin $related sense $sense \
            type combinational when $when] [lindex $tables [expr {$number % [llength $tables]}]]]
        incr number
    }
    dict set result arcs $written
    return $result
}

proc libtest::build_xor {arcs} {
    return [build [list [save [folder] [xor_result $arcs]]]]
}

passes "liberty non-unate pair has an empty-when arc of each sense" {
    set path [libtest::build [list [libtest::save [libtest::folder] [libtest::xor_result]]]]
    set library [libread::read $path]
    set output [libread::named [libread::named $library cell sky130_bl_sc_t16__demo_xor_1] pin Y]
    expect_equal "function" [libread::attribute $output function] "A ^ B"
    set found [lmap timing [libread::groups $output timing] {
        list [libread::attribute $timing related_pin] [libread::attribute $timing when {}] \
            [libread::attribute $timing timing_sense]
    }]
    expect_equal "timing groups" $found [list {*}{
        {A !B positive_unate} {A B negative_unate} {A {} positive_unate} {A {} negative_unate}
        {B !A positive_unate} {B A negative_unate} {B {} positive_unate} {B {} negative_unate}
    }]
    set found [lmap power [libread::groups $output internal_power] {
        list [libread::attribute $power related_pin] [libread::attribute $power when {}]
    }]
    expect_equal "internal_power groups" $found [list {*}{
        {A !B} {A B} {A {}} {A {}} {B !A} {B A} {B {}} {B {}}
    }]
}

passes "liberty non-unate pair with its negative arcs first" {
    libtest::build_xor {
        A B negative_unate A !B positive_unate A {} negative_unate A {} positive_unate
        B A negative_unate B !A positive_unate B {} negative_unate B {} positive_unate
    }
}

foreach {name arcs pattern} {
    "only its positive_unate empty-when arc"
    {A !B positive_unate A B negative_unate A {} positive_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has states of sense negative_unate and positive_unate, so its arcs with an empty when must be negative_unate and positive_unate, not positive_unate}
    "only its negative_unate empty-when arc"
    {A !B positive_unate A B negative_unate A {} negative_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has states of sense negative_unate and positive_unate, so its arcs with an empty when must be negative_unate and positive_unate, not negative_unate}
    "a non_unate empty-when arc"
    {A !B positive_unate A B negative_unate A {} non_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has states of sense negative_unate and positive_unate, so its arcs with an empty when must be negative_unate and positive_unate, not non_unate}
    "a non_unate empty-when arc beside its two"
    {A !B positive_unate A B negative_unate A {} positive_unate A {} non_unate A {} negative_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has states of sense negative_unate and positive_unate, so its arcs with an empty when must be negative_unate and positive_unate, not negative_unate and non_unate and positive_unate}
    "its positive_unate empty-when arc given twice"
    {A !B positive_unate A B negative_unate A {} positive_unate A {} negative_unate A {} positive_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y with an empty when, positive_unate, is given twice}
    "its negative_unate empty-when arc given twice"
    {A !B positive_unate A B negative_unate A {} negative_unate A {} positive_unate A {} negative_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y with an empty when, negative_unate, is given twice}
    "no empty-when arc"
    {A !B positive_unate A B negative_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has no arc with an empty when}
    "both states of one sense"
    {A !B positive_unate A B positive_unate A {} positive_unate A {} negative_unate B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate}
    {*demo_xor_1.tcl arc A -> Y has states of sense positive_unate, so its arcs with an empty when must be positive_unate, not negative_unate and positive_unate}
} {
    refuses "liberty non-unate pair with $name" $pattern [list libtest::build_xor $arcs]
}

refuses "liberty unate pair whose empty-when arc is non_unate" \
    {*demo_aoi_1.tcl arc A -> Y has states of sense negative_unate, so its arcs with an empty when must be negative_unate, not non_unate} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        lset arcs 3 [dict replace [lindex $arcs 3] sense non_unate]
        dict set result arcs $arcs
    }]]
}

refuses "liberty unate pair with a second empty-when arc of the other sense" \
    {*demo_aoi_1.tcl arc A -> Y has states of sense negative_unate, so its arcs with an empty when must be negative_unate, not negative_unate and positive_unate} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        dict set result arcs [linsert $arcs 4 [dict replace [lindex $arcs 3] sense positive_unate]]
    }]]
}

refuses "liberty state of another sense than its unate pair's empty-when arc" \
    {*demo_aoi_1.tcl arc A -> Y has states of sense negative_unate and positive_unate, so its arcs with an empty when must be negative_unate and positive_unate, not negative_unate} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        lset arcs 1 [dict replace [lindex $arcs 1] sense positive_unate]
        dict set result arcs $arcs
    }]]
}

refuses "liberty pair without side states given two empty-when arcs" \
    {*demo_aoi_1.tcl arc B -> Y has no side-state arcs, so it takes one arc with an empty when, not negative_unate and positive_unate} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {
        set arcs [dict get $result arcs]
        dict set result arcs [linsert $arcs 5 [dict replace [lindex $arcs 4] sense positive_unate]]
    }]]
}

passes "liberty non-unate pair read by OpenSTA and Yosys without a warning" {
    foreach tool {sta yosys} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on the PATH"
        }
    }
    set path [libtest::build [list [libtest::save [libtest::folder] [libtest::xor_result]]]]
    set script [file join [file dirname $path] read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $path]"
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "OpenSTA: $line"
    }
    if {![string match "*cells 1*" $output]} {
        error "OpenSTA did not read one cell: $output"
    }
    set output [exec yosys -q -p "read_liberty -lib [list $path]" 2>@1]
    if {[string trim $output] ne {}} {
        error "Yosys: $output"
    }
}

# RESULT FILES

refuses "liberty missing result file" {result file */nothing_here.tcl does not exist} {
    libtest::build [list [file join [libtest::folder] nothing_here.tcl]]
}

refuses "liberty result with unbalanced braces" {*demo_aoi_1.tcl is garbled: it is not a Tcl list} {
    set path [file join [libtest::folder] $libtest::aoi.tcl]
    set text [libtest::text [libtest::case $libtest::aoi]]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-400]
    close $channel
    libtest::build [list $path]
}

refuses "liberty result of an odd number of words" {*demo_aoi_1.tcl is not a dict} {
    libtest::build [list [libtest::save [libtest::folder] "[libtest::load $libtest::aoi] stray" $libtest::aoi]]
}

refuses "liberty result without its comment line" {*the first line is not a comment naming its writer} {
    set path [file join [libtest::folder] $libtest::aoi.tcl]
    set channel [open $path w]
    puts $channel [libtest::load $libtest::aoi]
    close $channel
    libtest::build [list $path]
}

refuses "liberty result without arcs" {*demo_aoi_1.tcl has no 'arcs'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict unset result arcs}]]
}

refuses "liberty result with an unknown key" {*demo_aoi_1.tcl has an unknown key 'max_transition'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result max_transition 1.5}]]
}

refuses "liberty result of another cell's name" {*holds cell sky130_bl_sc_t16__demo_aoi_1, but the file is named after another cell} {
    set result [libtest::load $libtest::aoi]
    libtest::build [list [libtest::save [libtest::folder] $result sky130_bl_sc_t16__demo_aoi_2]]
}

refuses "liberty two results for one cell" {two results for sky130_bl_sc_t16__demo_aoi_1:*} {
    set copy [libtest::save [libtest::folder] [libtest::load $libtest::aoi]]
    libtest::build [list [libtest::case $libtest::aoi] [libtest::case $libtest::dff] $copy]
}

refuses "liberty cell without a LEF" {no LEF for sky130_bl_sc_t16__demo_nor_1:*} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result cell sky130_bl_sc_t16__demo_nor_1}]]
}

refuses "liberty without result files" {no result file given} {
    libtest::build {}
}

# CORNERS

refuses "liberty result of ss in the tt library" {*is of corner 'ss', not tt} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result corner ss; dict set result vdd 1.6; dict set result temp 100}]]
}

refuses "liberty tt library named as ss" {sky130_bl_sc_t16__ss_100C_1v60.lib does not match corner tt, *} {
    liberty::write tt [file join [libtest::folder] sky130_bl_sc_t16__ss_100C_1v60.lib] [libtest::both] $libtest::lef
}

refuses "liberty unknown corner" {unknown corner 'nokit', expected one of: tt, ss, ff, ff_hot} {
    liberty::write nokit [file join [libtest::folder] sky130_bl_sc_t16__nokit.lib] [libtest::both] $libtest::lef
}

refuses "liberty vdd 1.800002 at tt" {*vdd 1.800002 V is not the 1.80 V of corner tt} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result vdd 1.800002}]]
}

passes "liberty vdd 1.8000005 at tt" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result vdd 1.8000005}]]
}

refuses "liberty temp 24.999998 at tt" {*temp 24.999998 C is not the 25 C of corner tt} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result temp 24.999998}]]
}

passes "liberty at ff_hot takes the corner's conditions" {
    set folder [libtest::folder]
    set results {}
    foreach cell [list $libtest::aoi $libtest::dff] {
        set result [libtest::at_corner [libtest::load $cell] ff_hot]
        lappend results [libtest::save $folder $result]
    }
    set library [libread::read [libtest::build $results ff_hot]]
    expect_equal "library name" [lindex $library 2 0] sky130_bl_sc_t16__ff_100C_1v95
    set conditions [lindex [libread::groups $library operating_conditions] 0]
    expect_equal voltage [libread::attribute $conditions voltage] 1.95
    expect_equal temperature [libread::attribute $conditions temperature] 100.0
}

passes "liberty at ff is at -40 C" {
    set folder [libtest::folder]
    set path [libtest::save $folder [libtest::at_corner [libtest::load $libtest::aoi] ff]]
    set library [libread::read [libtest::build [list $path] ff]]
    expect_equal "library name" [lindex $library 2 0] sky130_bl_sc_t16__ff_n40C_1v95
    expect_equal nom_temperature [libread::attribute $library nom_temperature] -40.0
}

# LOWEST CLOCK FREQUENCY OVER THE CORNERS

# The comment line of the made-up flip-flop in the library of CORNER, built
# with the retention results of FIGURES
proc libtest::lowest_line {figures corner} {
    set retention [retention $figures]
    set own [lsearch -inline $retention */$corner/*]
    set aoi [save [folder] [at_corner [load $libtest::aoi] $corner]]
    set path [build [list $own $aoi] $corner $retention]
    set lines [lsearch -all -inline [split [text $path] \n] "*lowest clock frequency*"]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines state the lowest clock frequency"
    }
    return [string trim [lindex $lines 0]]
}

foreach {name figures corner expected} {
    "ss above ff_hot"   {tt 0.25 ss 0.5 ff 0.25 ff_hot 0.4} ss     "0.500 MHz, set by corner ss"
    "ff_hot above ss"   {tt 0.25 ss 0.4 ff 0.25 ff_hot 0.5} ss     "0.500 MHz, set by corner ff_hot"
    "tt above ff"       {tt 0.6 ss 0.25 ff 0.5 ff_hot 0.25} ff     "0.600 MHz, set by corner tt"
    "ff above tt"       {tt 0.5 ss 0.25 ff 0.6 ff_hot 0.25} tt     "0.600 MHz, set by corner ff"
    "ff_hot just above" {tt 0.25 ss 0.339 ff 0.25 ff_hot 0.3391} ff_hot "0.339 MHz, set by corner ff_hot"
    "ss just above"     {tt 0.25 ss 0.3391 ff 0.25 ff_hot 0.339} tt "0.339 MHz, set by corner ss"
    "all equal"         {tt 0.25 ss 0.25 ff 0.25 ff_hot 0.25} ff_hot "0.250 MHz, set by corner tt"
} {
    passes "liberty lowest clock frequency, $name, in the $corner library" [list apply {{figures corner expected} {
        set line [libtest::lowest_line $figures $corner]
        if {![string match "/\\* lowest clock frequency $expected as the highest over tt, ss, ff and ff_hot, *" $line]} {
            error "the line is '$line'"
        }
    }} $figures $corner $expected]
}

passes "liberty lowest clock frequency is the same in every corner's library" {
    set figures {tt 0.25 ss 0.339 ff 0.25 ff_hot 17.241}
    set lines [lmap corner {tt ss ff ff_hot} {libtest::lowest_line $figures $corner}]
    expect_equal "distinct lines" [llength [lsort -unique $lines]] 1
    if {![string match "*17.241 MHz, set by corner ff_hot*" [lindex $lines 0]]} {
        error "the line is '[lindex $lines 0]'"
    }
}

refuses "liberty lowest clock frequency with the ff_hot result missing" \
        {no retention result of sky130_bl_sc_t16__demo_dff_1 at ff_hot, *} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25}]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty lowest clock frequency without retention results" \
        {no retention result of sky130_bl_sc_t16__demo_dff_1 at tt, *} {
    libtest::build [libtest::both] tt {}
}

refuses "liberty lowest clock frequency from a garbled retention result" {retention result *demo_dff_1.tcl is garbled: *} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.2}]
    set channel [open [lindex $retention 3] w]
    puts $channel "# Test variant of a result of char/char.tcl\ncell \{unbalanced"
    close $channel
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty lowest clock frequency that is not a number at one corner" {*lowest_clock_mhz is not a number: 'fast'} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff fast ff_hot 17.2}]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty retention result missing on disk" {retention result */missing.tcl does not exist} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25}]
    lappend retention [file join [libtest::folder] missing.tcl]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty retention result of an unknown corner" {retention result *demo_dff_1.tcl is of unknown corner 'nokit'} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.2}]
    set folder [libtest::folder]
    set result [liberty::read_result [lindex $retention 0] tt]
    dict set result corner nokit
    lappend retention [libtest::save $folder $result]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty two retention results at one corner" {two retention results of sky130_bl_sc_t16__demo_dff_1 at ss} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.2}]
    lappend retention {*}[libtest::retention {ss 0.4}]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty retention result without a lowest clock frequency" {retention result *demo_aoi_1.tcl gives no lowest_clock_mhz} {
    set retention [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.2}]
    lappend retention [libtest::case $libtest::aoi]
    libtest::build [list [lindex $retention 0]] tt $retention
}

refuses "liberty retention result disagreeing with the library's own" \
        {sky130_bl_sc_t16__demo_dff_1 gives 0.333 MHz at tt, but its retention result there 0.3331 MHz} {
    set retention [libtest::retention {tt 0.3331 ss 0.339 ff 0.25 ff_hot 17.2}]
    libtest::build [libtest::both] tt $retention
}

refuses "liberty retention results of a cell not in the library" \
        {retention results of sky130_bl_sc_t16__demo_dff_1, which the library has no lowest clock frequency for} {
    libtest::build [list [libtest::case $libtest::aoi]] tt [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.2}]
}

# LOAD LIMITS OVER THE CORNERS

# Writes a result of CELL at each corner of FIGURES (corner to pF), with that
# max_capacitance on its output PIN, each in a folder of its own, and returns
# their paths
proc libtest::limits {cell figures {pin Y}} {
    set folder [folder]
    set paths {}
    dict for {corner value} $figures {
        set result [at_corner [load $cell] $corner]
        dict set result pins $pin max_capacitance $value
        file mkdir [file join $folder $corner]
        lappend paths [save [file join $folder $corner] $result]
    }
    return $paths
}

# The max_capacitance of PIN of CELL in the library of CORNER, built from
# the limits results of FIGURES
proc libtest::stated_limit {cell figures corner {pin Y}} {
    set limits [limits $cell $figures $pin]
    set own [lsearch -inline $limits */$corner/*]
    set path [build [list $own] $corner auto $limits]
    set library [libread::read $path]
    expect_equal default_max_transition [libread::attribute $library default_max_transition] 1.50000
    return [libread::attribute [libread::named [libread::named $library cell $cell] pin $pin] max_capacitance]
}

foreach {name figures corner expected} {
    "ss below ff_hot"     {tt 0.15 ss 0.1 ff 0.14 ff_hot 0.12} ff     0.100000
    "ff_hot below ss"     {tt 0.15 ss 0.12 ff 0.14 ff_hot 0.1} ss     0.100000
    "tt below ff"         {tt 0.09 ss 0.12 ff 0.095 ff_hot 0.13} ff_hot 0.090000
    "ff below tt"         {tt 0.095 ss 0.12 ff 0.09 ff_hot 0.13} tt   0.090000
    "ff_hot just below"   {tt 0.15 ss 0.100002 ff 0.15 ff_hot 0.100001} tt 0.100001
    "ss just below"       {tt 0.15 ss 0.100001 ff 0.15 ff_hot 0.100002} ff 0.100001
    "all at the top load" {tt 0.15 ss 0.15 ff 0.15 ff_hot 0.15} ss    0.150000
} {
    passes "liberty max_capacitance, $name, in the $corner library" [list apply {{figures corner expected} {
        expect_equal "Y max_capacitance" [libtest::stated_limit $libtest::aoi $figures $corner] $expected
    }} $figures $corner $expected]
}

passes "liberty max_capacitance is the same in every corner's library" {
    set figures {tt 0.15 ss 0.131072 ff 0.14 ff_hot 0.149}
    set stated [lmap corner {tt ss ff ff_hot} {libtest::stated_limit $libtest::aoi $figures $corner}]
    expect_equal "stated" $stated {0.131072 0.131072 0.131072 0.131072}
}

foreach {name figures} {
    "ss below ff"  {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.15}
    "ff below ss"  {tt 0.15 ss 0.12 ff 0.1 ff_hot 0.15}
} {
    passes "liberty flip-flop max_capacitance, $name" [list apply {{figures} {
        expect_equal "Q max_capacitance" [libtest::stated_limit $libtest::dff $figures tt Q] 0.100000
    }} $figures]
}

passes "liberty limits results of a cell without logic are accepted" {
    set tap [libtest::every_corner [libtest::case $libtest::tap] tt {expr 1}]
    set aoi [libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]
    libtest::build [list [libtest::case $libtest::aoi] [libtest::case $libtest::tap]] tt auto [list {*}$aoi {*}$tap]
}

passes "liberty cell without logic needs no limits result" {
    set aoi [libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]
    libtest::build [list [libtest::case $libtest::aoi] [libtest::case $libtest::tap]] tt auto $aoi
}

refuses "liberty max_capacitance with the ff_hot limits result missing" \
        {no limits result of sky130_bl_sc_t16__demo_aoi_1 at ff_hot, so the max_capacitance of its outputs cannot be taken over every corner} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12}]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty max_capacitance without limits results" {no limits result of sky130_bl_sc_t16__demo_aoi_1 at tt, *} {
    libtest::build [list [libtest::case $libtest::aoi]] tt auto {}
}

refuses "liberty flip-flop without limits results" {no limits result of sky130_bl_sc_t16__demo_dff_1 at tt, *} {
    set aoi [libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]
    libtest::build [libtest::both] tt auto $aoi
}

refuses "liberty limits result missing on disk" {limits result */missing.tcl does not exist} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13}]
    lappend limits [file join [libtest::folder] missing.tcl]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty garbled limits result" {limits result *demo_aoi_1.tcl is garbled: it names no corner} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13}]
    set channel [open [lindex $limits 2] w]
    puts $channel "# Test variant of a result of char/char.tcl\ncell \{unbalanced"
    close $channel
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty limits result whose max_capacitance is not a number" {*demo_aoi_1.tcl pin Y max_capacitance is not a number: 'wide'} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff wide ff_hot 0.13}]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty limits result of an unknown corner" {limits result *demo_aoi_1.tcl is of unknown corner 'nokit'} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13}]
    set result [liberty::read_result [lindex $limits 0] tt]
    dict set result corner nokit
    lappend limits [libtest::save [libtest::folder] $result]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty two limits results at one corner" {two limits results of sky130_bl_sc_t16__demo_aoi_1 at ss} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13}]
    lappend limits {*}[libtest::limits $libtest::aoi {ss 0.11}]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty limits results of a cell not in the library" \
        {limits results of sky130_bl_sc_t16__demo_dff_1, which the library does not hold} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13}]
    lappend limits {*}[libtest::limits $libtest::dff {tt 0.15 ss 0.1 ff 0.12 ff_hot 0.13} Q]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty limits result disagreeing with the library's own" \
        {sky130_bl_sc_t16__demo_aoi_1 gives Y a max_capacitance of 0.15 pF at tt, but its limits result there 0.149999 pF} {
    set limits [libtest::limits $libtest::aoi {tt 0.149999 ss 0.1 ff 0.12 ff_hot 0.13}]
    libtest::build [list [libtest::case $libtest::aoi]] tt auto $limits
}

refuses "liberty max_capacitance above the largest load of its grid" \
        {*demo_aoi_1.tcl pin Y max_capacitance is 0.150001, above the largest load of index_2 (0.15)} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins Y max_capacitance 0.150001}]]
}

refuses "liberty limits result above the largest load of its grid" \
        {*demo_aoi_1.tcl pin Y max_capacitance is 0.16, above the largest load of index_2 (0.15)} {
    set limits [libtest::limits $libtest::aoi {tt 0.15 ss 0.16 ff 0.12 ff_hot 0.13}]
    libtest::build [list [lindex $limits 0]] tt auto $limits
}

refuses "liberty flip-flop max_capacitance above the largest load of its grid" \
        {*demo_dff_1.tcl pin Q max_capacitance is 0.2, above the largest load of index_2 (0.15)} {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::dff {dict set result pins Q max_capacitance 0.2}]]
}

passes "liberty max_capacitance at the largest load of its grid" {
    set folder [libtest::folder]
    libtest::build [list [libtest::variant $folder $libtest::aoi {dict set result pins Y max_capacitance 0.150000}]]
}

# COMMAND LINE

passes "liberty command refuses with a message and no library" {
    set folder [libtest::folder]
    set out [file join $folder $libtest::tt_lib]
    set output [libtest::refused_by_cli [list -lef $libtest::lef tt $out [libtest::case $libtest::aoi] [file join $folder missing.tcl]]]
    if {![string match "liberty.tcl: result file *missing.tcl does not exist*" $output]} {
        error "message is '$output'"
    }
    if {[file exists $out]} {
        error "a refused run left $out"
    }
}

passes "liberty command writes a library" {
    set out [file join [libtest::folder] $libtest::tt_lib]
    set retention [lmap path [libtest::retention {tt 0.333 ss 0.339 ff 0.25 ff_hot 17.241}] {list -retention $path}]
    set limits [lmap path [list {*}[libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}] \
        {*}[lmap option $retention {lindex $option 1}]] {list -limits $path}]
    exec [info nameofexecutable] [file join $::root char liberty.tcl] -lef $libtest::lef \
        {*}[join $retention] {*}[join $limits] tt $out [libtest::case $libtest::aoi] [lindex $retention 0 1]
    if {![string match "*lowest clock frequency 17.241 MHz, set by corner ff_hot*" [libtest::text $out]]} {
        error "the lowest clock frequency is not stated from ff_hot"
    }
}

passes "liberty command refuses a missing corner's retention result" {
    set folder [libtest::folder]
    set out [file join $folder $libtest::tt_lib]
    set retention [lmap path [libtest::retention {tt 0.333 ss 0.339 ff 0.25}] {list -retention $path}]
    set output [libtest::refused_by_cli [list -lef $libtest::lef {*}[join $retention] tt $out \
        [libtest::case $libtest::aoi] [lindex $retention 0 1]]]
    if {![string match "liberty.tcl: no retention result of * at ff_hot*" $output]} {
        error "message is '$output'"
    }
    if {[file exists $out]} {
        error "a refused run left $out"
    }
}

passes "liberty command refuses a missing corner's limits result" {
    set folder [libtest::folder]
    set out [file join $folder $libtest::tt_lib]
    set limits [lmap path [libtest::limits $libtest::aoi {tt 0.15 ss 0.1 ff 0.12}] {list -limits $path}]
    set output [libtest::refused_by_cli [list -lef $libtest::lef {*}[join $limits] tt $out [lindex $limits 0 1]]]
    if {![string match "liberty.tcl: no limits result of * at ff_hot*" $output]} {
        error "message is '$output'"
    }
    if {[file exists $out]} {
        error "a refused run left $out"
    }
}

# TOOLS

# Our own reading of the written library, not signoff's liberty check
passes "liberty read by OpenSTA and Yosys without a warning" {
    foreach tool {sta yosys} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on the PATH"
        }
    }
    set path [libtest::build [libtest::all]]
    set script [file join [file dirname $path] read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $path]"
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "OpenSTA: $line"
    }
    if {![string match "*cells 3*" $output]} {
        error "OpenSTA did not read three cells: $output"
    }
    set output [exec yosys -q -p "read_liberty -lib [list $path]" 2>@1]
    if {[string trim $output] ne {}} {
        error "Yosys: $output"
    }
}

# TIE CELLS

namespace eval libtest {
    variable tie sky130_bl_sc_t16__demo_tie_1
}

passes "liberty tie cell has constant outputs and its leakage only" {
    set path [libtest::build [list {*}[libtest::both] [libtest::case $libtest::tie]]]
    set library [libread::read $path]
    set tie [libread::named $library cell $libtest::tie]
    expect_equal "tie items" [lmap item [lindex $tie 3] {lrange $item 0 1}] \
        {{attribute area} {attribute cell_leakage_power} {group pg_pin} {group pg_pin} {group pin} {group pin}}
    expect_equal "tie leakage" [libread::attribute $tie cell_leakage_power] 0.012500
    expect_equal "tie area" [libread::attribute $tie area] 10.009600
    foreach pin {HI LO} function {1 0} {
        set group [libread::named $tie pin $pin]
        expect_equal "$pin function" [libread::attribute $group function] $function
        expect_equal "$pin direction" [libread::attribute $group direction] output
        expect_equal "$pin timing groups" [llength [libread::groups $group timing]] 0
    }
}

passes "liberty tie leakage of 0" {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict set result cell_leakage 0}]]
}

refuses "liberty tie leakage of -0.000001" {*demo_tie_1.tcl cell_leakage is -0.000001, below 0} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict set result cell_leakage -0.000001}]]
}

refuses "liberty tie without its leakage" {*demo_tie_1.tcl has no 'cell_leakage'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict unset result cell_leakage}]]
}

refuses "liberty tie output of a function that is no constant" \
    {*demo_tie_1.tcl has no inputs, so its pin HI needs the function 0 or 1, not 'LO'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict set result pins HI function LO}]]
}

refuses "liberty tie output of function 10" {*its pin LO needs the function 0 or 1, not '10'} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict set result pins LO function 10}]]
}

refuses "liberty tie with a leakage state" {*demo_tie_1.tcl has no inputs, but leakage} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict lappend result leakage {when {} value 0.1}}]]
}

refuses "liberty tie with an arc" {*demo_tie_1.tcl has no inputs, but arcs} {
    set folder [libtest::folder]
    set arc [lindex [dict get [libtest::load $libtest::aoi] arcs] 3]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie [list dict set result arcs [list [dict replace $arc pin HI related_pin A]]]]]
}

refuses "liberty tie with an ff group" {*demo_tie_1.tcl has no inputs, but ff} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] \
        [libtest::variant $folder $libtest::tie {dict set result ff {clocked_on CLK next_state D}}]]
}

refuses "liberty cell with an input and no output" {*demo_tie_1.tcl has inputs but no outputs} {
    set folder [libtest::folder]
    libtest::build [list [libtest::case $libtest::aoi] [libtest::variant $folder $libtest::tie {
        dict set result pins [dict create A [dict get [libtest::load $libtest::aoi] pins A]]
    }]]
}

refuses "liberty tie result garbled" {*demo_tie_1.tcl is garbled: it is not a Tcl list} {
    set folder [libtest::folder]
    set path [libtest::save $folder [libtest::load $libtest::tie]]
    set channel [open $path a]
    puts $channel "pins \{HI"
    close $channel
    libtest::build [list [libtest::case $libtest::aoi] $path]
}

passes "liberty tie read by OpenSTA and Yosys without a warning" {
    set path [libtest::build [list {*}[libtest::both] [libtest::case $libtest::tie]]]
    set script [file join [file dirname $path] read.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $path]"
    puts $channel {puts "cells [llength [get_lib_cells */*]]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase -line {^.*(warning|error).*$} $output line]} {
        error "OpenSTA: $line"
    }
    if {![string match "*cells 3*" $output]} {
        error "OpenSTA did not read three cells: $output"
    }
    set output [exec yosys -q -p "read_liberty -lib [list $path]" 2>@1]
    if {[string trim $output] ne {}} {
        error "Yosys: $output"
    }
}

passes "liberty tie max_capacitance is the least over the corners" {
    set limits [libtest::limits $libtest::tie {tt 0.2 ss 0.2 ff 0.17 ff_hot 0.2} HI]
    set path [libtest::build [list [libtest::case $libtest::aoi] [lindex $limits 0]] tt auto \
        [list {*}$limits {*}[libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]]]
    set tie [libread::named [libread::read $path] cell $libtest::tie]
    expect_equal "HI" [libread::attribute [libread::named $tie pin HI] max_capacitance] 0.170000
    expect_equal "LO" [libread::attribute [libread::named $tie pin LO] max_capacitance] 0.200000
}

refuses "liberty tie without its ss limits result" {no limits result of sky130_bl_sc_t16__demo_tie_1 at ss, *} {
    set limits [libtest::limits $libtest::tie {tt 0.2 ff 0.2 ff_hot 0.2} HI]
    set aoi [libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]
    libtest::build [list [libtest::case $libtest::aoi] [lindex $limits 0]] tt auto [list {*}$aoi {*}$limits]
}

refuses "liberty limits result of other outputs" \
        {the limits result of sky130_bl_sc_t16__demo_tie_1 at ff gives the outputs 'HI', not 'HI LO'} {
    set limits [libtest::limits $libtest::tie {tt 0.2 ss 0.2 ff 0.2 ff_hot 0.2} HI]
    set result [libtest::at_corner [libtest::load $libtest::tie] ff]
    dict unset result pins LO
    lset limits 2 [libtest::save [file dirname [lindex $limits 2]] $result]
    set aoi [libtest::every_corner [libtest::case $libtest::aoi] tt {expr 1}]
    libtest::build [list [libtest::case $libtest::aoi] [lindex $limits 0]] tt auto [list {*}$aoi {*}$limits]
}

file delete -force $libtest::scratch
