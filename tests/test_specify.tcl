# SPECIFY WRITER

source [file join $::root char liberty.tcl]
source [file join $::root char specify.tcl]

namespace eval spectest {
    variable cases [file join $::root tests cases char]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] specify_test_[pid]]
    variable folders 0
    variable aoi sky130_bl_sc_t16__demo_aoi_1
    variable dff sky130_bl_sc_t16__demo_dff_1
    variable tap sky130_bl_sc_t16__demo_tap_1
}

proc spectest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

proc spectest::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spectest::save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc spectest::models {} {
    variable cases
    variable aoi
    variable dff
    return [list [file join $cases verilog $aoi.v] [file join $cases verilog $dff.v]]
}

# The tt result at PATH and its copies at each other corner, with the same
# figures, as the Liberty writer needs the flip-flop's lowest clock frequency
# and every cell's max_capacitance at every corner
proc spectest::every_corner {path} {
    set folder [folder]
    set result [join [lrange [split [text $path] \n] 1 end] \n]
    set paths [list $path]
    foreach corner {ss ff ff_hot} {
        set conditions [dict get $liberty::corners $corner]
        dict set result corner $corner
        dict set result vdd [dict get $conditions voltage]
        dict set result temp [dict get $conditions temperature]
        file mkdir [file join $folder $corner]
        lappend paths [save [file join $folder $corner [file tail $path]] "# Test variant\n$result\n"]
    }
    return $paths
}

# The tt library of RESULTS, whose second is the flip-flop's
proc spectest::write {folder results} {
    variable cases
    set limits [concat {*}[lmap path $results {every_corner $path}]]
    return [liberty::write tt [file join $folder sky130_bl_sc_t16__tt_025C_1v80.lib] $results \
        [file join $cases lef] [every_corner [lindex $results 1]] $limits]
}

# Liberty of the made-up cells, from the result files changed by SCRIPT,
# which sees each result as the variable result.
proc spectest::library {{script {}}} {
    variable cases
    variable aoi
    variable dff
    set folder [folder]
    set results {}
    foreach cell [list $aoi $dff] {
        set path [file join $cases tt $cell.tcl]
        if {$script ne {}} {
            set lines [split [text $path] \n]
            set result [join [lrange $lines 1 end] \n]
            eval $script
            set path [save [file join $folder $cell.tcl] "# Test variant\n$result\n"]
        }
        lappend results $path
    }
    return [write $folder $results]
}

proc spectest::expect_line {path line} {
    set lines [lmap each [split [text $path] \n] {string trim $each}]
    if {$line ni $lines} {
        error "[file tail $path] has no line '$line'"
    }
}

# WRITTEN MODELS

passes "specify delays are the middle entries of the tables" {
    set written [specify::write [spectest::library] [spectest::folder] [spectest::models]]
    set aoi [lindex $written 0]
    spectest::expect_line $aoi {if (!B & !C) (A => Y) = (0.15200, 0.12000);}
    spectest::expect_line $aoi {if (!B & C) (A => Y) = (0.15510, 0.12310);}
    spectest::expect_line $aoi {if (B & !C) (A => Y) = (0.15370, 0.12170);}
    spectest::expect_line $aoi {(A => Y) = (0.15510, 0.12310);}
    spectest::expect_line $aoi {(C => Y) = (0.15840, 0.12640);}
    spectest::expect_line $aoi "// Path delays: Liberty entries at 0.20000 ns input transition (index_1 entry 4 of 7)"
    spectest::expect_line $aoi "// and 0.012000 pF load (index_2 entry 4 of 7)"
}

# One entry is made unlike every other, so a neighbour taken instead shows
passes "specify takes row 4 and column 4 of a 7 x 7 table" {
    set lib [spectest::library {
        if {[dict get $result cell] eq $spectest::aoi} {
            set arcs [dict get $result arcs]
            set arc [lindex $arcs 4]
            foreach {table value} {cell_rise 0.43210 cell_fall 0.34560} {
                set rows [dict get $arc $table]
                lset rows 3 3 $value
                dict set arc $table $rows
            }
            lset arcs 4 $arc
            dict set result arcs $arcs
        }
    }]
    set written [specify::write $lib [spectest::folder] [spectest::models]]
    spectest::expect_line [lindex $written 0] {(B => Y) = (0.43210, 0.34560);}
}

passes "specify flip-flop path, setup and hold" {
    set written [specify::write [spectest::library] [spectest::folder] [spectest::models]]
    set dff [lindex $written 1]
    spectest::expect_line $dff {(posedge CLK => (Q : D)) = (0.21300, 0.18100);}
    spectest::expect_line $dff {$setup(posedge D, posedge CLK, 0.05433);}
    spectest::expect_line $dff {$setup(negedge D, posedge CLK, 0.06598);}
    spectest::expect_line $dff {$hold(posedge CLK, posedge D, -0.02201);}
    spectest::expect_line $dff {$hold(posedge CLK, negedge D, 0.02367);}
    spectest::expect_line $dff "// Setup and hold: entries at 0.20000 ns clock transition (index_1 entry 2 of 3)"
    spectest::expect_line $dff "// and 0.20000 ns data transition (index_2 entry 2 of 3)"
}

passes "specify model keeps its source below the writer's line" {
    set lib [spectest::library]
    set written [specify::write $lib [spectest::folder] [spectest::models]]
    foreach path $written model [spectest::models] {
        set lines [split [spectest::text $path] \n]
        expect_equal "first line" [lindex $lines 0] "// Written by char/specify.tcl from [file tail $lib]"
        set text [join [lrange $lines 1 end] \n]
        regsub {\n[^\n]*// Path delays.*endspecify} $text {} text
        expect_equal "[file tail $path] without its specify block" $text [spectest::text $model]
    }
}

passes "specify model without logic is written without a specify block" {
    set folder [spectest::folder]
    set results [lmap cell [list $spectest::aoi $spectest::dff $spectest::tap] {file join $spectest::cases tt $cell.tcl}]
    set lib [spectest::write $folder $results]
    set model [file join $spectest::cases verilog $spectest::tap.v]
    set written [specify::write $lib $folder [list $model]]
    expect_equal "tap model" [spectest::text [lindex $written 0]] \
        "// Written by char/specify.tcl from [file tail $lib]\n[spectest::text $model]"
}

passes "specify expressions in Verilog" {
    set inputs {A B C}
    expect_equal "implied AND" [specify::expression "A B" $inputs test] "A & B"
    expect_equal "star and plus" [specify::expression "A*!B+C" $inputs test] "A & !B | C"
    expect_equal "parentheses" [specify::expression "!(A | B) C" $inputs test] "!(A | B) & C"
    expect_equal "constant" [specify::expression "A & 1" $inputs test] "A & 1'b1"
}

refuses "specify expression with a postfix NOT" {*cannot be written in Verilog: 'A' & B'} {
    specify::expression "A' & B" {A B} test
}

refuses "specify expression naming no input" {*names 'Y', which is no input of the model} {
    specify::expression "!A & Y" {A B} test
}

# Icarus Verilog takes path delays only with -gspecify, and prints a warning
# for each timing check, which it does not support.
passes "specify models simulate in Icarus Verilog with their table delays" {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on the PATH"
        }
    }
    set folder [spectest::folder]
    set written [specify::write [spectest::library] $folder [spectest::models]]
    set testbench [file join $spectest::cases specify_testbench.v]
    foreach defines {{} -DUSE_POWER_PINS} {
        set program [file join $folder testbench.vvp]
        set output [exec iverilog -gspecify {*}$defines -o $program $testbench {*}$written 2>@1]
        foreach line [split $output \n] {
            if {$line ne {} && ![string match "*warning: Timing checks are not supported.*" $line]} {
                error "iverilog: $line"
            }
        }
        set output [exec vvp -n $program]
        foreach {name delay} {
            A_Y_fall_B0_C0 0.120
            A_Y_rise_B0_C1 0.155
            A_Y_fall_B1_C0 0.122
            C_Y_rise 0.158
            CLK_Q_rise 0.213
            CLK_Q_fall 0.181
        } {
            if {![regexp -line "^$name (\\S+)$" $output -> measured]} {
                error "the testbench printed no $name: $output"
            }
            expect_near "$name ($defines)" $measured $delay 0.0005
        }
    }
}

# NON-UNATE PATHS

# Liberty of a made-up XOR2 (Y = A ^ B) and the made-up flip-flop. The XOR
# borrows the made-up AOI's arc tables, and each pin has an empty-when arc
# of each sense, with its state's tables. SCRIPT may change the XOR's arcs,
# which it sees as the variable arcs.
proc spectest::xor_library {{script {}}} {
    variable cases
    variable aoi
    variable dff
    set folder [folder]
    set aoi_result [join [lrange [split [text [file join $cases tt $aoi.tcl]] \n] 1 end] \n]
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
    set arcs {}
    foreach {related when sense} {
        A !B positive_unate A B negative_unate A {} positive_unate A {} negative_unate
        B !A positive_unate B A negative_unate B {} positive_unate B {} negative_unate
    } table {0 1 0 1 2 3 2 3} {
        lappend arcs [dict merge [dict create pin Y related_pin $related sense $sense \
            type combinational when $when] [lindex $tables $table]]
    }
    eval $script
    dict set result arcs $arcs
    set path [save [file join $folder sky130_bl_sc_t16__demo_xor_1.tcl] "# Test variant\n$result\n"]
    return [write $folder [list $path [file join $cases tt $dff.tcl]]]
}

proc spectest::xor_model {} {
    variable cases
    return [file join $cases verilog sky130_bl_sc_t16__demo_xor_1.v]
}

# Lines of PATH that start with TEXT
proc spectest::lines_with {path text} {
    return [lmap line [split [text $path] \n] {
        expr {[string match "$text*" [string trim $line]] ? [string trim $line] : [continue]}
    }]
}

passes "specify non-unate pair has a path for each state and one without a condition" {
    set written [specify::write [spectest::xor_library] [spectest::folder] [list [spectest::xor_model]]]
    set model [lindex $written 0]
    spectest::expect_line $model {if (!B) (A => Y) = (0.15200, 0.12000);}
    spectest::expect_line $model {if (B) (A => Y) = (0.15510, 0.12310);}
    spectest::expect_line $model {if (!A) (B => Y) = (0.15370, 0.12170);}
    spectest::expect_line $model {if (A) (B => Y) = (0.15510, 0.12310);}
    expect_equal "A paths" [spectest::lines_with $model "(A => Y)"] {{(A => Y) = (0.15510, 0.12310);}}
    expect_equal "B paths" [spectest::lines_with $model "(B => Y)"] {{(B => Y) = (0.15510, 0.12310);}}
}

# The positive arc is made slower on the falling output and the negative
# arc stays slower on the rising one, so the path takes an edge of each
foreach {order first second} {"positive arc first" 2 3 "negative arc first" 3 2} {
    passes "specify non-unate pair takes the larger delay of each output edge, $order" [list apply {{first second} {
        set lib [spectest::xor_library [string map [list FIRST $first SECOND $second] {
            set rows [dict get [lindex $arcs 2] cell_fall]
            lset rows 3 3 0.13000
            lset arcs 2 [dict replace [lindex $arcs 2] cell_fall $rows]
            set arcs [lreplace $arcs 2 3 [lindex $arcs FIRST] [lindex $arcs SECOND]]
        }]]
        set model [lindex [specify::write $lib [spectest::folder] [list [spectest::xor_model]]] 0]
        expect_equal "A paths" [spectest::lines_with $model "(A => Y)"] {{(A => Y) = (0.15510, 0.13000);}}
    }} $first $second]
}

passes "specify non-unate model read by Yosys with each path" {
    if {[auto_execok yosys] eq {}} {
        error "yosys is not on the PATH"
    }
    set model [lindex [specify::write [spectest::xor_library] [spectest::folder] [list [spectest::xor_model]]] 0]
    exec yosys -q -p "read_verilog -specify [list $model]; select -assert-count 6 t:\$specify2" 2>@1
}

# Each state's own path is the faster of the active ones, so an edge takes
# its state's delay whichever way the output moves. Icarus rounds each delay
# to the 1 ps precision of the timescale.
passes "specify non-unate model simulates with each state's delay" {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not on the PATH"
        }
    }
    set folder [spectest::folder]
    set written [specify::write [spectest::xor_library] $folder [list [spectest::xor_model]]]
    set program [file join $folder testbench.vvp]
    set output [exec iverilog -gspecify -o $program [file join $spectest::cases specify_xor_testbench.v] {*}$written 2>@1]
    if {[string trim $output] ne {}} {
        error "iverilog: $output"
    }
    set output [exec vvp -n $program]
    foreach {name delay} {
        A_Y_rise_B0 0.152
        A_Y_fall_B0 0.120
        B_Y_rise_A0 0.154
        A_Y_fall_B1 0.123
        B_Y_rise_A1 0.155
    } {
        if {![regexp -line "^$name (\\S+)$" $output -> measured]} {
            error "the testbench printed no $name: $output"
        }
        expect_near $name $measured $delay 0.0004
    }
}

# INPUTS

refuses "specify missing Liberty file" {Liberty file */none.lib does not exist} {
    specify::write [file join [spectest::folder] none.lib] [spectest::folder] [spectest::models]
}

refuses "specify truncated Liberty file" {*.lib ends inside a group} {
    set text [spectest::text [spectest::library]]
    set end [string first "    cell (\"$spectest::dff\")" $text]
    set path [spectest::save [file join [spectest::folder] cut.lib] [string range $text 0 [expr {$end - 1}]]]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify Liberty with a stray word" {*.lib line 5: '#' is followed by 'time_unit', not ':' or '('} {
    set lines [split [spectest::text [spectest::library]] \n]
    set lines [linsert $lines 4 "    # time_unit"]
    set path [spectest::save [file join [spectest::folder] stray.lib] [join $lines \n]]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify Liberty with a table value that is no number" {*cell_rise values holds '0.1x5', which is not a number} {
    set text [spectest::text [spectest::library]]
    regsub {0\.15200} $text {0.1x5} text
    set path [spectest::save [file join [spectest::folder] bad.lib] $text]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify Liberty with an unmatched quote" {*.lib line 5: cannot read '"'} {
    set lines [split [spectest::text [spectest::library]] \n]
    set lines [linsert $lines 4 "    \"time_unit : 1ns;"]
    set path [spectest::save [file join [spectest::folder] quote.lib] [join $lines \n]]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify Liberty with a short row" {*cell_rise has a row of 6 values for 7 entries of index_2} {
    set text [spectest::text [spectest::library]]
    regsub {0\.15200, } $text {} text
    set path [spectest::save [file join [spectest::folder] short.lib] $text]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify negative delay at the chosen entry" {*cell_fall has a negative delay (-0.12000) at the chosen entry} {
    set text [spectest::text [spectest::library]]
    regsub {0\.12000} $text {-0.12000} text
    set path [spectest::save [file join [spectest::folder] negative.lib] $text]
    specify::write $path [spectest::folder] [spectest::models]
}

refuses "specify model of a cell not in the library" {sky130_bl_sc_t16__inv_4 is not a cell of *} {
    specify::write [spectest::library] [spectest::folder] \
        [list [file join $::root cells inv sky130_bl_sc_t16__inv_4.v]]
}

refuses "specify model without a pin of the Liberty" {*demo_aoi_1 pin C is no port of the Verilog model} {
    set text [spectest::text [lindex [spectest::models] 0]]
    regsub {,\n    input  C} $text {} text
    regsub {and \(carry, B, C\)} $text {and (carry, B, 1'b1)} text
    set model [spectest::save [file join [spectest::folder] $spectest::aoi.v] $text]
    specify::write [spectest::library] [spectest::folder] [list $model]
}

refuses "specify missing model" {Verilog model */none.v does not exist} {
    specify::write [spectest::library] [spectest::folder] [list [file join [spectest::folder] none.v]]
}

refuses "specify two models of one cell" {two models of sky130_bl_sc_t16__demo_aoi_1} {
    set model [lindex [spectest::models] 0]
    specify::write [spectest::library] [spectest::folder] [list $model $model]
}

passes "specify command refuses a missing Liberty file with a message" {
    set folder [spectest::folder]
    set command [list [info nameofexecutable] [file join $::root char specify.tcl] \
        [file join $folder none.lib] $folder {*}[spectest::models]]
    if {![catch {exec {*}$command 2>@1} output]} {
        error "specify.tcl exited 0: $output"
    }
    if {![string match "specify.tcl: Liberty file *none.lib does not exist*" $output]} {
        error "message is '$output'"
    }
    if {[glob -nocomplain -directory $folder *.v] ne {}} {
        error "a refused run wrote a model"
    }
}

file delete -force $spectest::scratch
