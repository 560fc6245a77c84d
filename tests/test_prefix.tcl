# PREFIX NETWORK GENERATOR

source [file join $::root block prefix.tcl]
source [file join $::root block simulate.tcl]

namespace eval prefixtest {
    variable cases [file join $::root tests cases prefix]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] prefix_test_[pid]]
    variable folders 0
}

proc prefixtest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

proc prefixtest::generate {graph} {
    return [prefix::write $graph [folder]]
}

proc prefixtest::case {name} {
    variable cases
    return [file join $cases $name.graph]
}

# Writes a graph from lines of text, with a fixed file name so that every
# message names the same file
proc prefixtest::graph {lines} {
    set path [file join [folder] test.graph]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc prefixtest::sklansky_lines {} {
    set channel [open [case sklansky8]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return $lines
}

proc prefixtest::exhaustive {graph vectors} {
    set network [generate $graph]
    set result [simulate::network [dict get $network network_path] -folder [folder]]
    expect_equal "vectors" [dict get $result vectors] $vectors
    expect_equal "mismatches" [dict get $result mismatches] 0
    return $network
}

proc prefixtest::edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "[file tail $path] holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc prefixtest::places {network pairs} {
    return [lsort [lmap pair $pairs {
        lassign $pair name role
        string cat [dict get $network levels $name] : [dict get $network nodes $name column] " " $role
    }]]
}

# EXHAUSTIVE SIMULATION

passes "prefix sklansky8 matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case sklansky8] 65536
}

passes "prefix kogge_stone8 matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case kogge_stone8] 65536
}

passes "prefix brent_kung8 matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case brent_kung8] 65536
}

passes "prefix block network with its carry-in matches the reference on every vector" {
    prefixtest::exhaustive [file join $::root block sklansky8.graph] 131072
}

passes "prefix width 2, the least, matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::graph {{width 2} {node a 1 in1 in0}}] 16
}

passes "prefix registered sklansky8 block matches the reference on a running clock" {
    set network [prefixtest::generate [file join $::root block sklansky8.graph]]
    set result [simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]]
    expect_equal "vectors" [dict get $result vectors] 4096
    expect_equal "mismatches" [dict get $result mismatches] 0
}

# POLARITY AND CELL CHOICE

passes "prefix sklansky8 inverts the skipped upper operands at 2:2, 2:6 and 3:5" {
    set network [prefix::build [prefix::read_graph [prefixtest::case sklansky8]]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{2:2 upper} {2:6 upper} {3:5 upper}}
    expect_equal "inverter outputs" [lsort [lmap inverter [dict get $network inverters] {dict get $inverter net}]] \
        {in2_g_n in2_p_n in6_g_n in6_p_n s1_5_g s1_5_p}
    foreach inverter [dict get $network inverters] {
        expect_equal "drive of [dict get $inverter net]" [dict get $inverter drive] 1
    }
}

passes "prefix kogge_stone8 inverts the lower operand where it comes from the lower level" {
    set network [prefix::build [prefix::read_graph [prefixtest::case kogge_stone8]]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{2:2 lower} {3:5 lower}}
}

passes "prefix carry-in enters column 0 and its inverter is inv_2 for two loads" {
    set network [prefix::build [prefix::read_graph [file join $::root block sklansky8.graph]]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{1:1 lower} {2:2 upper} {2:6 upper} {3:5 upper}}
    set carry [lindex [dict get $network cells] 0]
    expect_equal "carry cell" [dict get $carry cell] sky130_bl_sc_t16__gray_aoi_2
    expect_equal "carry pins" [dict get $carry pins] [list GU {g[0]} PU {p[0]} GL cin GN in0_g_n]
    foreach inverter [dict get $network inverters] {
        set expected [expr {[dict get $inverter net] eq "in0_g" ? {2 2} : {1 1}}]
        expect_equal "fanout and drive of [dict get $inverter net]" \
            [list [dict get $inverter fanout] [dict get $inverter drive]] $expected
    }
}

passes "prefix form keeps the later operand and inverts the lower one on a tie" {
    set true0 {level 0 polarity true}
    set inverted1 {level 1 polarity inverted}
    set inverted0 {level 0 polarity inverted}
    set true2 {level 2 polarity true}
    expect_equal "upper earlier" [prefix::form $true0 $inverted1] {oai upper}
    expect_equal "lower earlier" [prefix::form $inverted1 $true0] {oai lower}
    expect_equal "upper later, true" [prefix::form $true2 $inverted1] {aoi lower}
    expect_equal "tie" [prefix::form $true0 $inverted0] {aoi lower}
    expect_equal "both true" [prefix::form $true2 $true0] {aoi {}}
    expect_equal "both inverted" [prefix::form $inverted0 $inverted1] {oai {}}
}

passes "prefix levels follow the deeper operand in either position" {
    set network [prefix::build [prefix::read_graph [prefixtest::case kogge_stone8]]]
    expect_equal "k3_4, deeper upper" [dict get $network levels k3_4] 3
    set network [prefix::build [prefix::read_graph [prefixtest::case brent_kung8]]]
    expect_equal "b4_2, deeper lower" [dict get $network levels b4_2] 2
    expect_equal "b5_6" [dict get $network levels b5_6] 4
}

passes "prefix sklansky8 uses black cells only where P is needed further on" {
    set network [prefix::build [prefix::read_graph [prefixtest::case sklansky8]]]
    set black [lsort [lmap {name kind} [dict get $network kinds] {
        if {$kind ne "black"} continue
        set name
    }]]
    expect_equal "black nodes" $black {s1_3 s1_5 s1_7 s2_6 s2_7}
}

passes "prefix sklansky8 block cell count" {
    set network [prefixtest::generate [file join $::root block sklansky8.graph]]
    expect_equal "cells" [dict get $network block_counts] [list \
        sky130_bl_sc_t16__black_aoi_2 3 sky130_bl_sc_t16__black_oai_2 2 sky130_bl_sc_t16__buf_4 3 \
        sky130_bl_sc_t16__buf_8 1 sky130_bl_sc_t16__dff_tspc_2 25 sky130_bl_sc_t16__gray_aoi_2 6 \
        sky130_bl_sc_t16__gray_oai_2 2 sky130_bl_sc_t16__inv_1 6 sky130_bl_sc_t16__inv_2 1 \
        sky130_bl_sc_t16__inv_4 5 sky130_bl_sc_t16__tie_1 1]
}

passes "prefix block registers inverted outputs and drives their ports with inv_4" {
    set network [prefix::build [prefix::read_graph [file join $::root block sklansky8.graph]]]
    expect_equal "output nets" [lmap output [dict get $network outputs] {dict get $output net}] \
        {in0_g s1_1_g_n s2_2_g s2_3_g s3_4_g_n s3_5_g_n s3_6_g_n s3_7_g_n}
    expect_equal "mask" [prefix::inverted_mask $network] 11110010
    set drivers [lmap cell [prefix::block_cells $network] {
        if {![string match port_* [dict get $cell instance]]} continue
        string cat [dict get $cell instance] " " [dict get $cell cell]
    }]
    expect_equal "port drivers" $drivers [lmap {column cell} {0 buf_4 1 inv_4 2 buf_4 3 buf_4 4 inv_4 5 inv_4 6 inv_4 7 inv_4} {
        string cat port_$column " " sky130_bl_sc_t16__$cell
    }]
}

passes "prefix generated files name their generator on the first line" {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    foreach path [list [dict get $network network_path] [dict get $network block_path]] {
        set channel [open $path]
        set first [gets $channel]
        close $channel
        expect_equal "first line of [file tail $path]" $first "// Written by block/prefix.tcl from sklansky8.graph"
    }
}

# FAULTS THE SIMULATION MUST CATCH

# The stand-in picks the form from the node's level alone, AOI on odd levels
# and OAI on even ones, and inverts nothing.
refuses "prefix form by level alone is caught by the simulation" {sklansky8_network: * of 65536 vectors mismatch*} {
    rename prefix::form prefixtest::saved_form
    proc prefix::form {upper lower} {
        set level [expr {max([dict get $upper level], [dict get $lower level]) + 1}]
        return [list [expr {$level % 2 ? "aoi" : "oai"}] {}]
    }
    try {
        set network [prefixtest::generate [prefixtest::case sklansky8]]
    } finally {
        rename prefix::form {}
        rename prefixtest::saved_form prefix::form
    }
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix block with its carry-in tied high is caught by the simulation" {sklansky8: * of 4096 vectors mismatch*} {
    set network [prefixtest::generate [file join $::root block sklansky8.graph]]
    prefixtest::edit [dict get $network block_path] {.HI(), .LO(cin_d)} {.HI(cin_d), .LO()}
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix block with a port driver of the wrong sense is caught by the simulation" {sklansky8: * of 4096 vectors mismatch*} {
    set network [prefixtest::generate [file join $::root block sklansky8.graph]]
    prefixtest::edit [dict get $network block_path] {__inv_4 port_7 (.A(group_q[7]), .Y(} {__buf_4 port_7 (.A(group_q[7]), .X(}
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with a wrong INVERTED bit is caught by the simulation" {sklansky8_network: * of 65536 vectors mismatch*} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "8'b11110010" "8'b11110011"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with a mask one bit short" {sklansky8_network.v states no 8-bit mask of inverted outputs} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "8'b11110010" "8'b1111001"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of a cell with no model" {no model for sky130_bl_sc_t16__inv_3 in cells/} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] sky130_bl_sc_t16__inv_1 sky130_bl_sc_t16__inv_3
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of a netlist that does not compile" {iverilog: *} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] endmodule {}
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation that prints no result" {the testbench printed no single result line*} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] endmodule "initial \$finish;\nendmodule"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of a missing netlist" {*/none_network.v does not exist} {
    simulate::network [file join [prefixtest::folder] none_network.v] -folder [prefixtest::folder]
}

# GARBLED GRAPHS

refuses "prefix missing graph" {graph */none.graph does not exist} {
    prefix::read_graph [file join [prefixtest::folder] none.graph]
}

refuses "prefix node with a missing operand" {test.graph line 2: a node takes NAME COLUMN UPPER LOWER} {
    prefix::read_graph [prefixtest::graph {{width 8} {node s1_1 1 in1}}]
}

refuses "prefix node with an undefined operand" {test.graph line 5: lower operand 's9_9' is not defined} {
    prefix::build [prefix::read_graph [prefixtest::graph [lreplace [prefixtest::sklansky_lines] 4 4 {node s1_3 3 in3 s9_9}]]]
}

refuses "prefix column just past the top" {test.graph line 2: column 8 is outside 0 to 7} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 8} {node x 8 in7 in6}}]]
}

refuses "prefix column below 0" {test.graph line 2: column -1 is outside 0 to 7} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 8} {node x -1 in0 in0}}]]
}

refuses "prefix input just past the top" {test.graph line 2: upper operand in8 is outside the 8 inputs} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 8} {node x 7 in8 in6}}]]
}

refuses "prefix nodes in a cycle" {test.graph: nodes form a cycle: a -> b -> a} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 4} {node a 3 b in2} {node b 3 a in1}}]]
}

refuses "prefix width just below the least" {test.graph line 1: width 1 is outside 2 to 64} {
    prefix::read_graph [prefixtest::graph {{width 1} {node a 0 in0 in0}}]
}

refuses "prefix width just past the most" {test.graph line 1: width 65 is outside 2 to 64} {
    prefix::read_graph [prefixtest::graph {{width 65} {node a 1 in1 in0}}]
}

refuses "prefix graph with no width" {test.graph has no width line} {
    prefix::read_graph [prefixtest::graph {{node a 1 in1 in0}}]
}

refuses "prefix unknown keyword" {test.graph line 2: unknown keyword 'nodes'} {
    prefix::read_graph [prefixtest::graph {{width 2} {nodes a 1 in1 in0}}]
}

refuses "prefix node defined twice" {test.graph line 3: node a is defined twice} {
    prefix::read_graph [prefixtest::graph {{width 2} {node a 1 in1 in0} {node a 1 in1 in0}}]
}

refuses "prefix upper operand from another column" {test.graph line 2: upper operand in2 is in column 2, not 3} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 4} {node a 3 in2 in1}}]]
}

refuses "prefix lower operand from a column above" {test.graph line 2: lower operand in3 is in column 3, not below 2} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 4} {node a 2 in2 in3}}]]
}

refuses "prefix column taken twice as an upper operand" {test.graph line 3: in1 is already the upper operand of a} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 2} {node a 1 in1 in0} {node b 1 in1 in0}}]]
}

refuses "prefix operands with a column missing between them" {test.graph line 2: column 1 is missing between the operands} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 3} {node a 2 in2 in0}}]]
}

refuses "prefix node that adds no column" {test.graph line 4: the lower operand adds no column to 2:0} {
    prefix::build [prefix::read_graph [prefixtest::graph {{width 3} {node a 1 in1 in0} {node b 2 in2 a} {node c 2 b in1}}]]
}

refuses "prefix column that does not reach column 0" {test.graph: column 7 ends at s2_7, which covers 7:4, not 7:0} {
    prefix::build [prefix::read_graph [prefixtest::graph [lrange [prefixtest::sklansky_lines] 0 end-1]]]
}

file delete -force $prefixtest::scratch

# ROUTED NETLIST

refuses "routed simulation of width 9" {*width '9' must be a whole number from 2 to 8*} {
    simulate::routed [file join $::root tests cases prefix nokit_routed.v] sklansky8 9
}
refuses "routed simulation of a missing netlist" {*does not exist} {
    simulate::routed [file join $::root tests cases prefix nokit_routed.v] sklansky8 8
}
