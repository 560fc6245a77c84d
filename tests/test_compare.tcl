# KIT COMPARISON

source [file join $::root block compare_table.tcl]

namespace eval comparetest {
    variable fixtures [file join $::root tests fixtures compare]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] compare_test_[pid]]
}

proc comparetest::text {name} {
    variable fixtures
    set channel [open [file join $fixtures $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

proc comparetest::report {name} {
    return [compare::parse [text $name] $name.txt]
}

# Replaces text that must occur exactly once, so that no edit is silently lost
proc comparetest::edit {text old new} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        error "test edit: '$old' does not occur exactly once"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

proc comparetest::parse_edited {name old new} {
    return [compare::parse [edit [text $name] $old $new] $name.txt]
}

# Drops a section from its marker to the next one
proc comparetest::drop_section {text name} {
    set start [string first "== $name\n" $text]
    if {$start < 0} {
        error "test edit: no section $name"
    }
    set end [string first "\n==" $text $start]
    return [string replace $text $start $end]
}

proc comparetest::section_lines {text name} {
    set start [expr {[string first "== $name\n" $text] + [string length "== $name\n"]}]
    set end [string first "\n==" $text $start]
    return [string range $text $start $end]
}

# Runs block/compare.tcl in OpenROAD with the given environment and returns
# its exit status and output
proc comparetest::run_script {settings} {
    variable scratch
    file mkdir $scratch
    set here [pwd]
    cd $scratch
    try {
        set status [catch {exec env -u COMPARE_DESIGN -u COMPARE_CORNER -u COMPARE_RESULTS -u COMPARE_LIBERTY \
                               -u COMPARE_OUTPUT {*}$settings openroad -exit -no_init \
                               [file join $::root block compare.tcl] 2>@1} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "openroad did not run: $output"
    }
    return [list $status $output]
}

# REPORTS

passes "compare report of the routed RTL adder at tt" {
    set report [comparetest::report sklansky8_rtl_tt]
    expect_equal "design" [dict get $report design] sklansky8_rtl
    expect_near "least clock period" [dict get $report least_period] 1.5577
    expect_near "core area" [dict get $report core_area] 1726.656
    expect_near "cell area" [dict get $report cell_area] 1247.4464
    expect_equal "cells" [dict get $report cells] 110
    expect_near "power" [dict get $report power] 2.108487e-03 1e-12
    expect_near "energy" [dict get $report energy] 4.216974
}

passes "compare report of the routed RTL adder at ss" {
    set report [comparetest::report sklansky8_rtl_ss]
    expect_near "least clock period" [dict get $report least_period] 3.0642
    expect_equal "cells" [dict get $report cells] 110
}

foreach section $compare::sections {
    refuses "compare report without its $section section" "*section '$section' is missing" [list apply {{section} {
        compare::parse [comparetest::drop_section [comparetest::text sklansky8_rtl_tt] $section] test.txt
    }} $section]
}

refuses "compare report cut short before its end marker" {*no end marker*} {
    comparetest::parse_edited sklansky8_rtl_tt "== end" ""
}

refuses "compare report with a section twice" {*section 'core' appears twice} {
    comparetest::parse_edited sklansky8_rtl_tt "== core\n42.32 40.8\n" "== core\n42.32 40.8\n== core\n42.32 40.8\n"
}

refuses "compare report with an unknown section" {*unknown section 'hold'} {
    comparetest::parse_edited sklansky8_rtl_tt "== core\n" "== hold\n0.1\n== core\n"
}

refuses "compare report with text after its end marker" {*text after the end marker} {
    compare::parse "[comparetest::text sklansky8_rtl_tt]worst slack max 1.0\n" test.txt
}

foreach key $compare::header_keys {
    refuses "compare report without its $key header" "*header '$key' is missing" [list apply {{key} {
        set text [comparetest::text sklansky8_rtl_tt]
        regsub -line "^$key .*\$" $text {} text
        compare::parse $text test.txt
    }} $key]
}

refuses "compare report with a header twice" {*'corner' is given twice} {
    comparetest::parse_edited sklansky8_rtl_tt "corner tt\n" "corner tt\ncorner ss\n"
}

refuses "compare report with an unparsed header line" {*unparsed header line 'seed 1 2'} {
    comparetest::parse_edited sklansky8_rtl_tt "corner tt\n" "corner tt\nseed 1 2\n"
}

refuses "compare report at no activity" {*activity '0' is not a positive number} {
    comparetest::parse_edited sklansky8_rtl_tt "activity 0.5" "activity 0"
}

refuses "compare report with a garbled activity" {*activity '0.5x' is not a positive number} {
    comparetest::parse_edited sklansky8_rtl_tt "activity 0.5" "activity 0.5x"
}

# TIMING

refuses "compare report with a garbled worst slack" {*unparsed worst slack line 'worst slack max 0.44x3'} {
    comparetest::parse_edited sklansky8_rtl_tt "0.4423" "0.44x3"
}

refuses "compare report with an infinite worst slack" {*unparsed worst slack line 'worst slack max INF'} {
    comparetest::parse_edited sklansky8_rtl_tt "worst slack max 0.4423" "worst slack max INF"
}

refuses "compare report with an empty worst slack section" {*expected one worst slack line, found 0} {
    comparetest::parse_edited sklansky8_rtl_tt "worst slack max 0.4423\n" ""
}

refuses "compare report with a zero clock period" {*clock clk has period 0.0} {
    comparetest::parse_edited sklansky8_rtl_tt "clk 2.000000" "clk 0.0"
}

refuses "compare report with a negative clock period" {*clock clk has period -2.0} {
    comparetest::parse_edited sklansky8_rtl_tt "clk 2.000000" "clk -2.0"
}

passes "compare report with a clock period just above zero" {
    set text [comparetest::edit [comparetest::text sklansky8_rtl_tt] "clk 2.000000" "clk 0.000001"]
    set report [compare::parse [comparetest::edit $text "worst slack max 0.4423" "worst slack max -0.5"] test.txt]
    expect_near "least clock period" [dict get $report least_period] 0.500001
}

refuses "compare report with a slack as large as the period" {*least clock period 0.0 ns is not positive} {
    comparetest::parse_edited sklansky8_rtl_tt "worst slack max 0.4423" "worst slack max 2.0000"
}

passes "compare report with a slack just under the period" {
    set report [comparetest::parse_edited sklansky8_rtl_tt "worst slack max 0.4423" "worst slack max 1.9999"]
    expect_near "least clock period" [dict get $report least_period] 0.0001
}

refuses "compare report with two clocks" {*expected one clock, found 2} {
    comparetest::parse_edited sklansky8_rtl_tt "clk 2.000000\n" "clk 2.000000\nclk_fast 1.000000\n"
}

refuses "compare report with times in ps" {*time must be in ns} {
    comparetest::parse_edited sklansky8_rtl_tt " time 1ns" " time 1ps"
}

refuses "compare report without its distance unit" {*distance must be in um} {
    comparetest::parse_edited sklansky8_rtl_tt " distance 1um\n" ""
}

refuses "compare report with a garbled unit" {*unparsed unit line ' time 1 ns'} {
    comparetest::parse_edited sklansky8_rtl_tt " time 1ns" " time 1 ns"
}

# AREA

refuses "compare report with a core of no width" {*core is 0 by 40.8 um} {
    comparetest::parse_edited sklansky8_rtl_tt "42.32 40.8" "0 40.8"
}

refuses "compare report with a garbled core" {*unparsed core size '42.32 4o.8'} {
    comparetest::parse_edited sklansky8_rtl_tt "42.32 40.8" "42.32 4o.8"
}

refuses "compare report with cells just over the core" {*1247.44* um2 of cells exceed the 1247.44 um2 core} {
    comparetest::parse_edited sklansky8_rtl_tt "42.32 40.8" "1247.44 1"
}

passes "compare report with cells just inside the core" {
    set report [comparetest::parse_edited sklansky8_rtl_tt "42.32 40.8" "1247.45 1"]
    expect_near "core area" [dict get $report core_area] 1247.45
}

refuses "compare report with a logic cell that has no Liberty cell" {*sky130_fd_sc_hd__nand2_1 has no Liberty cell} {
    comparetest::parse_edited sklansky8_rtl_tt "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5" "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 0 5"
}

passes "compare report leaves out taps and fill" {
    set text [comparetest::text sklansky8_rtl_tt]
    set report [compare::parse [comparetest::edit $text "sky130_fd_sc_hd__fill_8 3.68 2.72 0 0 21" "sky130_fd_sc_hd__fill_8 3.68 2.72 0 0 2100"] test.txt]
    expect_equal "cells" [dict get $report cells] 110
    expect_near "cell area" [dict get $report cell_area] 1247.4464
}

passes "compare report counts a tie cell" {
    set text [comparetest::text sklansky8_rtl_tt]
    set report [compare::parse [comparetest::edit $text "== dangling drivers" "sky130_fd_sc_hd__conb_1 1.38 2.72 2 1 1\n== dangling drivers"] test.txt]
    expect_equal "cells" [dict get $report cells] 111
}

refuses "compare report with a master of no instances" {*master sky130_fd_sc_hd__nand2_1 has size 1.38 by 2.72 and 0 instances} {
    comparetest::parse_edited sklansky8_rtl_tt "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5" "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 0"
}

refuses "compare report with a garbled master width" {*unparsed master line 'sky130_fd_sc_hd__nand2_1 1,38 2.72 3 1 5'} {
    comparetest::parse_edited sklansky8_rtl_tt "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5" "sky130_fd_sc_hd__nand2_1 1,38 2.72 3 1 5"
}

refuses "compare report with a master listed twice" {*master sky130_fd_sc_hd__nand2_1 is listed twice} {
    comparetest::parse_edited sklansky8_rtl_tt "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5\n" "sky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5\nsky130_fd_sc_hd__nand2_1 1.38 2.72 3 1 5\n"
}

refuses "compare report of fill alone" {*no cell with a signal pin} {
    set text [comparetest::text sklansky8_rtl_tt]
    set masters [comparetest::section_lines $text masters]
    set fill [join [lsearch -all -inline [split $masters \n] "* 0 0 *"] \n]
    compare::parse [comparetest::edit $text $masters "$fill\n"] test.txt
}

# PARASITICS

refuses "compare report with an unannotated driver that has a load" {*clkload0/X drives a load and has no parasitics} {
    comparetest::parse_edited sklansky8_rtl_tt "clkload0/X\n== annotation" "== annotation"
}

refuses "compare report with a partially annotated driver" {*_42_/Y is partially annotated} {
    comparetest::parse_edited sklansky8_rtl_tt "Found 0 partially unannotated drivers." "Found 1 partially unannotated drivers.\n _42_/Y"
}

refuses "compare report announcing more unannotated drivers than it lists" {*2 unannotated drivers announced, 'Found 0 partially unannotated drivers.' is not one} {
    comparetest::parse_edited sklansky8_rtl_tt "Found 1 unannotated drivers." "Found 2 unannotated drivers."
}

refuses "compare report announcing fewer unannotated drivers than it lists" {*unparsed annotation line ' clkload0/X'} {
    comparetest::parse_edited sklansky8_rtl_tt "Found 1 unannotated drivers." "Found 0 unannotated drivers."
}

passes "compare report with an escaped dangling name" {
    set text [comparetest::edit [comparetest::text sklansky8_rtl_tt] " clkload0/X\n" " a_q\\\[4\\\]/Q\n"]
    compare::parse [comparetest::edit $text "clkload0/X\n== annotation" "a_q\[4\]/Q\n== annotation"] test.txt
}

# POWER

refuses "compare report at no power" {*total power is 0.000000e+00 W} {
    comparetest::parse_edited sklansky8_rtl_tt "Total                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03" \
        "Total                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00"
}

passes "compare report at the least power above zero" {
    set report [comparetest::parse_edited sklansky8_rtl_tt "Total                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03" \
        "Total                0.000000e+00 0.000000e+00 1.000000e-15 1.000000e-15"]
    expect_near "power" [dict get $report power] 1e-15 1e-20
}

refuses "compare report whose total power is just past the sum of its parts" {*total power 2.108530e-03 W is not the sum of its parts} {
    comparetest::parse_edited sklansky8_rtl_tt "2.108487e-03 100.0%" "2.108530e-03 100.0%"
}

passes "compare report whose total power is just inside the sum of its parts" {
    comparetest::parse_edited sklansky8_rtl_tt "2.108487e-03 100.0%" "2.108497e-03 100.0%"
}

refuses "compare report with a garbled total power" {*unparsed power line 'Total * 2.10x487e-03 100.0%'} {
    comparetest::parse_edited sklansky8_rtl_tt "2.108487e-03 100.0%" "2.10x487e-03 100.0%"
}

refuses "compare report without a total power line" {*the power report has no Total line} {
    comparetest::parse_edited sklansky8_rtl_tt "Total                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03 100.0%\n" ""
}

refuses "compare report with two total power lines" {*two Total lines in the power report} {
    comparetest::parse_edited sklansky8_rtl_tt "Total                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03 100.0%\n" \
        "Total                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03 100.0%\nTotal                1.381927e-03 7.265597e-04 4.951708e-10 2.108487e-03 100.0%\n"
}

refuses "compare report with power in mW" {*unparsed power line 'Power * Power (mW)'} {
    comparetest::parse_edited sklansky8_rtl_tt "Power (Watts)" "Power (mW)"
}

refuses "compare report without the unit of its power" {*the power report does not give its unit as Watts once} {
    set text [comparetest::text sklansky8_rtl_tt]
    regsub -line {^ +Power +Power +Power +Power \(Watts\)$} $text {} text
    compare::parse $text test.txt
}

refuses "compare report with an unknown power group" {*unparsed power line 'Memory *'} {
    comparetest::parse_edited sklansky8_rtl_tt "Pad  " "Memory  "
}

# TABLE

passes "compare table of two designs at tt and ss" {
    set reports {}
    foreach name {sklansky8_hd_tt sklansky8_rtl_tt sklansky8_rtl_ss sklansky8_hd_ss} {
        lappend reports [comparetest::report $name]
    }
    set lines [split [compare::table $reports] \n]
    expect_equal "lines" [llength $lines] 4
    expect_equal "heading" [lindex $lines 0] "| design | library | least clock period, tt | least clock period, ss | energy per addition, tt | energy per addition, ss | standard-cell area | core area | cells |"
    expect_equal "first row" [lindex $lines 2] "| sklansky8_hd | sky130_fd_sc_hd | 1.245 ns | 2.417 ns | 5.07 pJ | 4.04 pJ | 1492.7 um2 | 2190.9 um2 | 121 |"
    expect_equal "second row" [lindex $lines 3] "| sklansky8_rtl | sky130_fd_sc_hd | 1.558 ns | 3.064 ns | 4.22 pJ | 3.34 pJ | 1247.4 um2 | 1726.7 um2 | 110 |"
}

refuses "compare table without the ss report of a design" {sklansky8_rtl: no report at ss} {
    compare::table [list [comparetest::report sklansky8_rtl_tt]]
}

refuses "compare table with a corner twice" {sklansky8_rtl: corner tt is given twice} {
    compare::table [list [comparetest::report sklansky8_rtl_tt] [comparetest::report sklansky8_rtl_tt]]
}

refuses "compare table at a corner it does not show" {sklansky8_rtl: corner ff is not one of tt ss} {
    compare::table [list [comparetest::parse_edited sklansky8_rtl_tt "corner tt" "corner ff"]]
}

foreach changed {tt ss} {
    refuses "compare table whose $changed cell count differs from the other corner" {sklansky8_rtl: cells differs between corners} [list apply {{changed} {
        set reports {}
        foreach corner {tt ss} {
            set report [comparetest::report sklansky8_rtl_$corner]
            if {$corner eq $changed} {
                dict incr report cells
            }
            lappend reports $report
        }
        compare::table $reports
    }} $changed]
}

refuses "compare table at two activities" {sklansky8_rtl at ss: activity 0.25 differs from 0.5} {
    compare::table [list [comparetest::report sklansky8_rtl_tt] [comparetest::parse_edited sklansky8_rtl_ss "activity 0.5" "activity 0.25"]]
}

refuses "compare table with an ss Liberty file read as tt" {sklansky8_rtl: sky130_fd_sc_hd__ss_100C_1v60.lib is not the Liberty file of corner tt} {
    compare::table [list [comparetest::parse_edited sklansky8_rtl_ss "corner ss" "corner tt"]]
}

refuses "compare table with a tt Liberty file read as ss" {sklansky8_rtl: sky130_fd_sc_hd__tt_025C_1v80.lib is not the Liberty file of corner ss} {
    compare::table [list [comparetest::parse_edited sklansky8_rtl_tt "corner tt" "corner ss"]]
}

refuses "compare table of no report" {no report to tabulate} {
    compare::table {}
}

refuses "compare report file that does not exist" {report */missing.txt does not exist} {
    compare::read_report [file join $comparetest::fixtures missing.txt]
}

passes "compare table file names its writer" {
    file mkdir $comparetest::scratch
    set output [file join $comparetest::scratch table.md]
    set inputs {}
    foreach corner {tt ss} {
        lappend inputs [file join $comparetest::fixtures sklansky8_rtl_$corner.txt]
    }
    exec tclsh [file join $::root block compare_table.tcl] $output {*}$inputs
    set channel [open $output]
    set first [gets $channel]
    close $channel
    expect_equal "first line" $first "<!-- Written by block/compare_table.tcl at activity 0.5 -->"
}

refuses "compare table command with no report" {*usage: tclsh block/compare_table.tcl OUTPUT REPORT...*} {
    exec tclsh [file join $::root block compare_table.tcl] [file join $comparetest::scratch none.md]
}

# OPENROAD SCRIPT

refuses "compare script with no design named" {*compare.tcl: set COMPARE_DESIGN*} {
    lassign [comparetest::run_script {}] status output
    if {$status} {
        error $output
    }
}

refuses "compare script on a missing routed design" {*compare.tcl: */nokit/6_final.odb is missing*} {
    lassign [comparetest::run_script [list COMPARE_DESIGN=sklansky8 COMPARE_CORNER=tt \
        COMPARE_RESULTS=[file join $comparetest::scratch nokit] \
        COMPARE_LIBERTY=[file join $::root lib sky130_bl_sc_t16__tt_025C_1v80.lib] \
        COMPARE_OUTPUT=[file join $comparetest::scratch nokit.txt]]] status output
    if {$status} {
        error $output
    }
}

file delete -force $comparetest::scratch
