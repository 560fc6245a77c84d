# PARTS SHARED BY THE TABLE CHECKS

source [file join $::root char checks.tcl]
source [file join $::root tests check_cases.tcl]

namespace eval checkstest {
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] checks_test_[pid]]
    variable table {index_1 {0.01000 0.10000} index_2 {0.002 0.025 0.2} values {{1.1 1.2 1.3} {2.1 2.2 2.3}}}
}

# A small library with one template, whose variables are VARIABLES, and one
# timing group holding the cell_rise tables TABLES, read back
proc checkstest::library {variables tables} {
    variable scratch
    set path [file join [checkcase::folder $scratch] small.lib]
    set lines [list "library (small) \{" "  lu_table_template (delay_2x3) \{"]
    foreach variable $variables key {variable_1 variable_2} {
        lappend lines "    $key : $variable ;"
    }
    lappend lines {    index_1 ("0.01, 0.1");} {    index_2 ("0.002, 0.025, 0.2");} "  \}" \
        "  cell (small_cell) \{" "    pin (X) \{" "      timing () \{" "        related_pin : \"A\" ;"
    foreach template $tables {
        lappend lines "        cell_rise ($template) \{" \
            {          values ("1.1, 1.2, 1.3", "2.1, 2.2, 2.3");} "        \}"
    }
    lappend lines "      \}" "    \}" "  \}" "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set library [libread::read $path]
    set timing [lindex [libread::groups [libread::named [libread::named $library cell small_cell] pin X] timing] 0]
    return [list $library $timing]
}

proc checkstest::table {variables tables} {
    lassign [library $variables $tables] library timing
    return [checks::table $library $timing cell_rise {input_net_transition total_output_net_capacitance} small]
}

# TOLERANCE

foreach {name value expected} {
    "200 ps entry" 0.2 0.01
    "-200 ps entry" -0.2 0.01
    "100 ps entry" 0.1 0.005
    "-100 ps entry" -0.1 0.005
    "entry just under 40 ps" 0.0399 0.002
    "entry just past 40 ps" 0.0401 0.002005
    "entry just under -40 ps" -0.0399 0.002
    "entry just past -40 ps" -0.0401 0.002005
    "zero entry" 0 0.002
} {
    passes "checks tolerance of the $name" [list expect_near "tolerance" [checks::tolerance $value] $expected 1e-12]
}

# VERDICT

foreach {name verdict expected} {
    "every figure holding" {{a 1 1 1} {b 2 2 1}} 0
    "the first figure missing" {{a 1 2 0} {b 2 2 1}} 1
    "the last figure missing" {{a 1 1 1} {b 2 3 0}} 1
} {
    passes "checks verdict with $name" [list expect_equal "failed" [checks::failed $verdict] $expected]
}

refuses "checks verdict with no figure" {no figure was compared} {
    checks::failed {}
}

# EXIT STATUS

# Exit status of BODY and what the check printed
proc checkstest::status {body} {
    variable scratch
    set path [file join [checkcase::folder $scratch] printed.txt]
    set channel [open $path w]
    try {
        set status [checks::exit_status test $body $channel]
    } finally {
        close $channel
    }
    set channel [open $path]
    set printed [string trim [read $channel]]
    close $channel
    return [list $status $printed]
}

foreach {name body expected} {
    "a check that holds" {expr {0}} {0 {}}
    "a check that fails" {expr {1}} {1 {}}
    "a check that stops on an error" {error "no netlist"} {1 {test: no netlist}}
    "a check that ends with nothing" {list} {1 {test: the check ended with '', not 0 or 1}}
    "a check that ends with a word" {list holds} {1 {test: the check ended with 'holds', not 0 or 1}}
} {
    passes "checks exit status of $name" "expect_equal status \[checkstest::status [list $body]\] [list $expected]"
}

# Exit status and standard error of a check run from the command line
proc checkstest::command {script arguments} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root char $script] {*}$arguments} printed options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "tclsh $script did not run: $printed"
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim $printed]]
}

foreach {name arguments} {
    "one word too few" {CELL CORNER}
    "one word too many" {CELL CORNER FOLDER MORE}
} {
    passes "checks command line with $name" "expect_equal status \[checkstest::command step_check.tcl [list $arguments]\] \
        {2 {usage: tclsh char/step_check.tcl CELL CORNER FOLDER}}"
}

# TABLES

passes "checks entry on the index" {
    expect_equal "0.1 ns, 0.025 pF" [checks::entry $checkstest::table 0.1 0.025 table] 2.2
    expect_equal "0.01 ns, 0.2 pF" [checks::entry $checkstest::table 0.01 0.2 table] 1.3
}

refuses "checks entry off index_1" {table: 0.05 is not on index_1 (0.01000, 0.10000)} {
    checks::entry $checkstest::table 0.05 0.025 table
}

refuses "checks entry off index_2" {table: 0.02 is not on index_2 (0.002, 0.025, 0.2)} {
    checks::entry $checkstest::table 0.1 0.02 table
}

passes "checks table of the template's variables" {
    set values [checkstest::table {input_net_transition total_output_net_capacitance} delay_2x3]
    expect_equal "0.1 ns, 0.2 pF" [checks::entry $values 0.1 0.2 small] 2.3
}

refuses "checks table whose template swaps its variables" {small: template 'delay_2x3' has variables total_output_net_capacitance, input_net_transition, not input_net_transition, total_output_net_capacitance} {
    checkstest::table {total_output_net_capacitance input_net_transition} delay_2x3
}

refuses "checks table of no template" {small: no lu_table_template 'delay_3x3'} {
    checkstest::table {input_net_transition total_output_net_capacitance} delay_3x3
}

refuses "checks table given twice" {small: 2 tables, not 1} {
    checkstest::table {input_net_transition total_output_net_capacitance} {delay_2x3 delay_2x3}
}

refuses "checks table missing" {small: 0 tables, not 1} {
    checkstest::table {input_net_transition total_output_net_capacitance} {}
}

# CORNERS

refuses "checks Liberty file of no corner" {nokit.lib is not the Liberty file of any corner} {
    checks::corner [file join $checkstest::scratch nokit.lib]
}

passes "checks Liberty files of every corner" {
    foreach {corner name} {tt tt_025C_1v80 ss ss_100C_1v60 ff ff_n40C_1v95 ff_hot ff_100C_1v95} {
        expect_equal $corner [checks::corner sky130_bl_sc_t16__$name.lib] $corner
    }
}

# RUN

proc checkstest::deck {netlist} {
    return "* empty\n.include $netlist\n.end\n"
}

refuses "checks netlist missing" {the netlist */missing.spice is missing*} {
    set folder [checkcase::folder $checkstest::scratch]
    checks::simulate tt [file join $folder missing.spice] $folder checkstest::deck
}

refuses "checks run without ngspice on the PATH" {ngspice failed at tt*} {
    set folder [checkcase::folder $checkstest::scratch]
    set netlist [file join $folder cell.spice]
    close [open $netlist w]
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        checks::simulate tt $netlist $folder checkstest::deck
    } finally {
        set ::env(PATH) $path
    }
}

# READING

passes "checks records of one tag" {
    set text "ngspice 42\nTAG 1 2\nOTHER 3\nTAGGED 4\nTAG done\nbye"
    expect_equal "records" [checks::records $text TAG] {{TAG 1 2} {TAGGED 4}}
}

refuses "checks records of empty output" {ngspice output ends before its last record} {
    checks::records "" TAG
}

refuses "checks records without TAG done" {ngspice output ends before its last record} {
    checks::records "TAG 1 2\nTAG 3 4" TAG
}

refuses "checks records with a record after TAG done" {ngspice printed after its last record: 'TAG 3 4'} {
    checks::records "TAG 1 2\nTAG done\nTAG 3 4" TAG
}

refuses "checks records with TAG done twice" {ngspice printed after its last record: 'TAG done'} {
    checks::records "TAG 1 2\nTAG done\nTAG done" TAG
}

file delete -force $checkstest::scratch
