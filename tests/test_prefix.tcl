# PREFIX ADDER GENERATOR

source [file join $::root block prefix.tcl]
source [file join $::root block simulate.tcl]

namespace eval prefixtest {
    variable cases [file join $::root tests cases prefix]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] prefix_test_[pid]]
    variable folders 0
    variable block_graph [file join $::root block sklansky8.graph]
    variable kit sky130_fd_sc_hd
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

proc prefixtest::clocked {network vectors} {
    set result [simulate::block [dict get $network block_path] [dict get $network network_path] -folder [folder]]
    expect_equal "vectors" [dict get $result vectors] $vectors
    expect_equal "mismatches" [dict get $result mismatches] 0
}

proc prefixtest::contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc prefixtest::edit {path from to} {
    set text [contents $path]
    if {[string first $from $text] < 0} {
        error "[file tail $path] holds no '$from'"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc prefixtest::drivers {network} {
    return [lmap cell [prefix::block_cells $network] {
        if {![string match port_* [dict get $cell instance]]} continue
        string cat [dict get $cell instance] " " [dict get $cell cell]
    }]
}

proc prefixtest::places {network pairs} {
    return [lsort [lmap pair $pairs {
        lassign $pair name role
        string cat [dict get $network levels $name] : [dict get $network nodes $name column] " " $role
    }]]
}

# Copy of the stand-in Liberty file with each CELL/PIN group of CHANGES
# passed through regsub EXPRESSION REPLACEMENT
proc prefixtest::liberty {changes} {
    variable cases
    set text [contents [file join $cases cells.lib]]
    foreach {name expression replacement} $changes {
        lassign [split $name /] cell pin
        set first [string first "cell (\"sky130_bl_sc_t16__$cell\")" $text]
        if {$first < 0} {
            error "cells.lib has no cell $cell"
        }
        set next [string first "cell (" $text [expr {$first + 1}]]
        set first [string first "pin (\"$pin\")" $text $first]
        set last [string first "\}" $text $first]
        if {$first < 0 || $last < 0 || ($next >= 0 && $first > $next)} {
            error "cells.lib has no pin $name"
        }
        set group [string range $text $first $last]
        if {![regsub $expression $group $replacement group]} {
            error "cells.lib: '$expression' is not in $name"
        }
        set text [string replace $text $first $last $group]
    }
    set path [file join [folder] cells.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc prefixtest::capacitances {pairs} {
    set changes {}
    foreach {name value} $pairs {
        lappend changes $name {capacitance : [^;]*;} "capacitance : $value;"
    }
    return [liberty $changes]
}

# Inverters without their loads, which are compared apart
proc prefixtest::inverters {network} {
    return [lmap inverter [dict get $network inverters] {dict remove $inverter load}]
}

proc prefixtest::loads {network} {
    return [lmap inverter [dict get $network inverters] {list [dict get $inverter net] [dict get $inverter load]}]
}

proc prefixtest::expect_loads {network expected} {
    set loads [loads $network]
    expect_equal "inverters" [lmap pair $loads {lindex $pair 0}] [dict keys $expected]
    foreach pair $loads {
        lassign $pair net load
        expect_near "load of inv_$net" $load [dict get $expected $net] 1e-9
    }
}

# Runs BODY with PROC replaced by a stand-in of ARGUMENTS and STAND_IN
proc prefixtest::with_stand_in {name arguments stand_in body} {
    set name ::[string trimleft $name :]
    rename $name ${name}_saved
    proc $name $arguments $stand_in
    try {
        return [uplevel 1 $body]
    } finally {
        rename $name {}
        rename ${name}_saved $name
    }
}

# The registered block flattened as the flow writes it: one module without
# power pins, the network's own nets and instances under escaped names, and
# a hold buffer ahead of the register of a[0]
proc prefixtest::flat {network} {
    set width [dict get $network width]
    set top [expr {$width - 1}]
    set outer [dict create cin_n cin_n_q [dict get $network cout net] cout_d]
    set wires [dict create clk_root 1 cout_d 1 cout_q 1 cin_n_d 1 cin_n_q 1 hold_a0 1]
    set lines [list "module [dict get $network name] (clk, a, b, cin, sum, cout);" \
        " input clk;" " input \[$top:0\] a;" " input \[$top:0\] b;" " input cin;" \
        " output \[$top:0\] sum;" " output cout;"]
    set instances {}
    foreach cell [dict get $network cells] {
        set pins {}
        foreach {port net} [dict get $cell pins] {
            if {[regexp {^(a|b|sum_n)\[([0-9]+)\]$} $net -> name bit]} {
                set net [dict get {a a_q b b_q sum_n sum_n_d} $name]\[$bit\]
            } elseif {[dict exists $outer $net]} {
                set net [dict get $outer $net]
            } else {
                set net "\\network/$net "
                dict set wires $net 1
            }
            lappend pins $port $net
        }
        lappend instances [dict create cell [dict get $cell cell] instance "\\network/[dict get $cell instance] " pins $pins]
    }
    foreach cell [prefix::block_cells $network] {
        if {[dict get $cell instance] eq "in_a0"} {
            dict set cell pins D hold_a0
            lappend instances [dict create cell sky130_bl_sc_t16__buf_4 instance hold1 pins {A a[0] X hold_a0}]
        }
        lappend instances $cell
    }
    foreach wire [lsort [dict keys $wires]] {
        lappend lines " wire $wire;"
    }
    foreach vector {a_q b_q sum_n_d sum_n_q} {
        lappend lines " wire \[$top:0\] $vector;"
    }
    lappend lines ""
    foreach cell $instances {
        set connections [lmap {port net} [dict get $cell pins] {string cat . $port ( $net )}]
        lappend lines " [dict get $cell cell] [dict get $cell instance] ([join $connections ",\n    "]);"
    }
    lappend lines endmodule
    set path [file join [folder] 6_final.v]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Port names of every declaration of MODULE in the kit's Verilog, power pins
# left out
proc prefixtest::kit_verilog_pins {text module} {
    set found [regexp -all -inline "\\mmodule\\s+$module\\s*\\((\[^)\]*)\\)" $text]
    if {$found eq {}} {
        error "the kit's Verilog has no module $module"
    }
    set declarations {}
    foreach {match ports} $found {
        lappend declarations [lsort [lmap port [split [regsub -all {\s+} $ports {}] ,] {
            if {$port in {VPWR VGND VPB VNB}} continue
            set port
        }]]
    }
    return [lsort -unique $declarations]
}

proc prefixtest::kit_lef_pins {text macro} {
    if {![regexp "MACRO $macro\\n(.*?)\\nEND $macro\\n" $text -> body]} {
        error "the kit's LEF has no macro $macro"
    }
    return [lsort [lmap {match pin} [regexp -all -line -inline {^\s+PIN\s+(\S+)} $body] {
        if {$pin in {VPWR VGND VPB VNB}} continue
        set pin
    }]]
}

# EXHAUSTIVE SIMULATION

passes "prefix sklansky8 adder matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case sklansky8] 65536
}

passes "prefix kogge_stone8 adder matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case kogge_stone8] 65536
}

passes "prefix brent_kung8 adder matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::case brent_kung8] 65536
}

passes "prefix adder with shared inv_2 inverters matches the reference on every vector" {
    set network [prefixtest::exhaustive [prefixtest::case shared_inverter6] 4096]
    expect_equal "inverters" [prefixtest::inverters $network] [list \
        {net in2_g fanout 2 drive 2 pins {u_a2/GU u_x4/GL}} {net in2_p fanout 2 drive 2 pins {u_a2/PU u_x4/PL}} \
        {net a1_g_n fanout 2 drive 2 pins {u_y4/GLN u_y5/GLN}}]
    prefixtest::expect_loads $network {in2_g 0.029898 in2_p 0.029764 a1_g_n 0.033290}
}

passes "prefix block adder with its carry-in matches the reference on every vector" {
    prefixtest::exhaustive $prefixtest::block_graph 131072
}

passes "prefix width 2, the least, matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::graph {{width 2} {node a 1 in1 in0}}] 16
}

passes "prefix width 2 with a carry-in matches the reference on every vector" {
    prefixtest::exhaustive [prefixtest::graph {{width 2} carry_in {node a 1 in1 in0}}] 32
}

passes "prefix inverted carry-out matches the reference on every vector" {
    set network [prefixtest::exhaustive [prefixtest::graph {{width 3} {node a 1 in1 in0} {node b 2 in2 a}}] 64]
    expect_equal "carry-out" [dict get $network cout] {net b_g_n polarity inverted port cout_n}
}

passes "prefix registered sklansky8 adder matches the reference on a running clock" {
    prefixtest::clocked [prefixtest::generate $prefixtest::block_graph] 131072
}

passes "prefix registered adder drives an inverted carry-out through inv_4" {
    set network [prefixtest::generate [prefixtest::graph {{width 3} carry_in {node a 1 in1 in0} {node b 2 in2 a}}]]
    expect_equal "port drivers" [prefixtest::drivers $network] [list "port_sum0 sky130_bl_sc_t16__inv_4" \
        "port_sum1 sky130_bl_sc_t16__inv_4" "port_sum2 sky130_bl_sc_t16__inv_4" "port_cout sky130_bl_sc_t16__inv_4"]
    expect_equal "unused" [dict get $network unused] {black_aoi_2 black_oai_2 buf_4 inv_2 tie_1}
    prefixtest::clocked $network 128
}

passes "prefix registered sklansky8 drives the inverted sums through inv_4 and the true carry-out through buf_4" {
    set network [prefixtest::generate $prefixtest::block_graph]
    set drivers {}
    for {set column 0} {$column < 8} {incr column} {
        lappend drivers "port_sum$column sky130_bl_sc_t16__inv_4"
    }
    expect_equal "port drivers" [prefixtest::drivers $network] [concat $drivers [list "port_cout sky130_bl_sc_t16__buf_4"]]
    set text [prefixtest::contents [dict get $network block_path]]
    foreach expected {".sum_n(sum_n_d)" ".D(sum_n_d\[3\]), .CLK(clk_root), .Q(sum_n_q\[3\])" ".A(sum_n_q\[3\]), .Y(sum\[3\])"} {
        if {[string first $expected $text] < 0} {
            error "[file tail [dict get $network block_path]] holds no '$expected'"
        }
    }
}

passes "prefix flat netlist in the flow's form matches the reference through the routed testbench" {
    set network [prefix::build [prefix::read_graph $prefixtest::block_graph]]
    set result [simulate::routed [prefixtest::flat $network] sklansky8 8 -folder [prefixtest::folder]]
    expect_equal "vectors" [dict get $result vectors] 131072
    expect_equal "mismatches" [dict get $result mismatches] 0
}

# POLARITY AND CELL CHOICE

passes "prefix sklansky8 inverts the skipped upper operands at 2:2, 2:6 and 3:5" {
    set network [prefix::build [prefix::read_graph [prefixtest::case sklansky8]]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{2:2 upper} {2:6 upper} {3:5 upper}}
    expect_equal "inverter outputs" [lsort [lmap inverter [dict get $network inverters] {dict get $inverter net}]] \
        {in2_g in2_p in6_g in6_p s1_5_g_n s1_5_p_n}
    foreach inverter [dict get $network inverters] {
        set net [dict get $inverter net]
        expect_equal "fanout and drive of $net" [list [dict get $inverter fanout] [dict get $inverter drive]] \
            [list 1 [expr {$net eq "in6_p" ? 2 : 1}]]
    }
}

passes "prefix kogge_stone8 inverts the lower operand where it comes from the lower level" {
    set network [prefix::build [prefix::read_graph [prefixtest::case kogge_stone8]]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{2:2 lower} {3:5 lower}}
}

passes "prefix level-0 signals come inverted from pg_2" {
    set network [prefix::build [prefix::read_graph [prefixtest::case sklansky8]]]
    set pg [lindex [dict get $network cells] 3]
    expect_equal "pg cell" [dict get $pg cell] sky130_bl_sc_t16__pg_2
    expect_equal "pg pins" [dict get $pg pins] [list A {a[3]} B {b[3]} GN {gn[3]} PN {pn[3]} H {h[3]}]
    set first [lindex [dict get $network cells] 8]
    expect_equal "s1_1" [list [dict get $first cell] [dict get $first pins]] \
        [list sky130_bl_sc_t16__gray_oai_2 [list GUN {gn[1]} PUN {pn[1]} GLN {gn[0]} G s1_1_g]]
}

passes "prefix carry-in enters column 0 through gray_oai_2 on the inverted carry-in" {
    set network [prefix::build [prefix::read_graph $prefixtest::block_graph]]
    expect_equal "inverted operands" [prefixtest::places $network [dict get $network inverted_operands]] \
        {{1:1 lower} {2:2 upper} {2:6 upper} {3:5 upper}}
    set carry [lindex [dict get $network cells] 8]
    expect_equal "carry cell" [dict get $carry cell] sky130_bl_sc_t16__gray_oai_2
    expect_equal "carry pins" [dict get $carry pins] [list GUN {gn[0]} PUN {pn[0]} GLN cin_n G in0_g]
    foreach inverter [dict get $network inverters] {
        expect_equal "fanout of [dict get $inverter net]" [dict get $inverter fanout] 1
    }
}

passes "prefix block inverts the carry-in ahead of its register" {
    set network [prefixtest::generate $prefixtest::block_graph]
    set carry [lmap cell [prefix::block_cells $network] {
        if {[dict get $cell group] ne "carry"} continue
        list [dict get $cell instance] [dict get $cell cell] [dict get $cell pins]
    }]
    expect_equal "carry-in cells" $carry [list \
        {carry_inverter sky130_bl_sc_t16__inv_1 {A cin Y cin_n_d}} \
        {in_cin sky130_bl_sc_t16__dff_tspc_2 {D cin_n_d CLK clk_root Q cin_n_q}}]
    if {[string first ".cin_n(cin_n_q)" [prefixtest::contents [dict get $network block_path]]] < 0} {
        error "the network does not take the registered inverted carry-in"
    }
}

passes "prefix sum cell follows the polarity of its carry and gives the inverted sum" {
    expect_equal "true carry" [prefix::sum_cell true] xnor2_2
    expect_equal "inverted carry" [prefix::sum_cell inverted] xor2_2
    set network [prefix::build [prefix::read_graph $prefixtest::block_graph]]
    expect_equal "sums" [lmap sum [dict get $network sums] {
        list [dict get $sum column] [dict get $sum cell] [dict get $sum carry] [dict get $sum polarity]
    }] [list {0 xor2_2 cin_n inverted} {1 xnor2_2 in0_g true} {2 xnor2_2 s1_1_g true} {3 xor2_2 s2_2_g_n inverted} \
        {4 xor2_2 s2_3_g_n inverted} {5 xnor2_2 s3_4_g true} {6 xnor2_2 s3_5_g true} {7 xnor2_2 s3_6_g true}]
    expect_equal "sum output" [dict get $network sum_output] {polarity inverted port sum_n}
    set sum [lsearch -inline -index 1 [dict get $network cells] u_sum3]
    expect_equal "sum cell of bit 3" [list [dict get $sum cell] [dict get $sum pins]] \
        [list sky130_bl_sc_t16__xor2_2 [list H {h[3]} C s2_2_g_n S {sum_n[3]}]]
    set sum [lsearch -inline -index 1 [dict get $network cells] u_sum5]
    expect_equal "sum cell of bit 5" [list [dict get $sum cell] [dict get $sum pins]] \
        [list sky130_bl_sc_t16__xnor2_2 [list H {h[5]} C s3_4_g S {sum_n[5]}]]
}

passes "prefix bit 0 without a carry-in inverts its half sum and bit 1 takes the inverted G of bit 0" {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    expect_equal "bits 0 and 1" [lmap sum [lrange [dict get $network sums] 0 1] {
        list [dict get $sum cell] [dict get $sum carry]
    }] [list {inv_1 {}} [list xor2_2 {gn[0]}]]
    if {[string first "sky130_bl_sc_t16__inv_1 u_sum0 (.A(h\[0\]), .Y(sum_n\[0\])" \
            [prefixtest::contents [dict get $network network_path]]] < 0} {
        error "sum_n\[0\] is not h\[0\] through inv_1"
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

passes "prefix sklansky8 block cell count and unused row cells" {
    set network [prefixtest::generate $prefixtest::block_graph]
    expect_equal "cells" [dict get $network block_counts] [list \
        sky130_bl_sc_t16__black_aoi_2 2 sky130_bl_sc_t16__black_oai_2 3 sky130_bl_sc_t16__buf_4 1 \
        sky130_bl_sc_t16__buf_8 1 sky130_bl_sc_t16__dff_tspc_2 26 sky130_bl_sc_t16__gray_aoi_2 2 \
        sky130_bl_sc_t16__gray_oai_2 6 sky130_bl_sc_t16__inv_1 7 sky130_bl_sc_t16__inv_2 1 \
        sky130_bl_sc_t16__inv_4 8 sky130_bl_sc_t16__pg_2 8 sky130_bl_sc_t16__xnor2_2 5 sky130_bl_sc_t16__xor2_2 3]
    expect_equal "unused" [dict get $network unused] {tie_1}
}

passes "prefix generated files name their generator on the first line" {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    set kit [prefix::write_kit [prefixtest::case sklansky8] [prefixtest::folder] $prefixtest::kit]
    foreach path [list [dict get $network network_path] [dict get $network block_path] [dict get $kit kit_path]] {
        set channel [open $path]
        set first [gets $channel]
        close $channel
        expect_equal "first line of [file tail $path]" $first "// Written by block/prefix.tcl from sklansky8.graph"
    }
}

# INVERTER SIZING

passes "prefix block inverters are sized on the tt Liberty capacitance of their pins" {
    set network [prefix::build [prefix::read_graph $prefixtest::block_graph]]
    expect_equal "inverters" [prefixtest::inverters $network] [list \
        {net in0_g_n fanout 1 drive 1 pins u_s1_1/GLN} {net in2_g fanout 1 drive 1 pins u_s2_2/GU} \
        {net in2_p fanout 1 drive 1 pins u_s2_2/PU} {net in6_g fanout 1 drive 1 pins u_s2_6/GU} \
        {net in6_p fanout 1 drive 2 pins u_s2_6/PU} {net s1_5_g_n fanout 1 drive 1 pins u_s3_5/GUN} \
        {net s1_5_p_n fanout 1 drive 1 pins u_s3_5/PUN}]
    prefixtest::expect_loads $network {in0_g_n 0.016645 in2_g 0.013701 in2_p 0.016650 in6_g 0.013714
        in6_p 0.028622 s1_5_g_n 0.012281 s1_5_p_n 0.017070}
}

# The graph's two inverters drive GU and PU of one gray_aoi_2, and the
# stand-in inverters take 4, 8 and 16 fF, so the limits are 16, 32 and 64 fF
proc prefixtest::limit_drives {upper_generate upper_propagate} {
    set graph [graph {{width 3} {node a 1 in1 in0} {node b 2 in2 a}}]
    set liberty [capacitances [list gray_aoi_2/GU $upper_generate gray_aoi_2/PU $upper_propagate]]
    set network [prefix::build [prefix::read_graph $graph] $liberty]
    return [lmap inverter [dict get $network inverters] {list [dict get $inverter net] [dict get $inverter drive]}]
}

passes "prefix inverter load of exactly 4 times inv_1's input is inv_1, and a little more inv_2" {
    expect_equal "drives" [prefixtest::limit_drives 0.016 0.01601] {{in2_g 1} {in2_p 2}}
}

passes "prefix inverter load of exactly 4 times inv_2's input is inv_2, and a little more inv_4" {
    expect_equal "drives" [prefixtest::limit_drives 0.032 0.03201] {{in2_g 2} {in2_p 4}}
}

passes "prefix inverter load of exactly 4 times inv_4's input is inv_4, and a little more still inv_4" {
    expect_equal "drives" [prefixtest::limit_drives 0.064 0.06401] {{in2_g 4} {in2_p 4}}
}

passes "prefix inverter load just above zero is inv_1" {
    expect_equal "drives" [prefixtest::limit_drives 1e-9 0.004] {{in2_g 1} {in2_p 1}}
}

# in2_g drives GU of u_a2 (gray_aoi_2) and GL of u_x4 (black_aoi_2). Either
# pin alone fits inv_1, and only their sum needs inv_2.
passes "prefix inverter of two pins takes their sum, small pin first" {
    set liberty [prefixtest::capacitances {gray_aoi_2/GU 0.004 black_aoi_2/GL 0.014}]
    set network [prefix::build [prefix::read_graph [prefixtest::case shared_inverter6]] $liberty]
    set inverter [lindex [dict get $network inverters] 0]
    expect_equal "pins" [dict get $inverter pins] {u_a2/GU u_x4/GL}
    expect_near "load" [dict get $inverter load] 0.018 1e-12
    expect_equal "drive" [dict get $inverter drive] 2
}

passes "prefix inverter of two pins takes their sum, large pin first" {
    set liberty [prefixtest::capacitances {gray_aoi_2/GU 0.014 black_aoi_2/GL 0.004}]
    set network [prefix::build [prefix::read_graph [prefixtest::case shared_inverter6]] $liberty]
    set inverter [lindex [dict get $network inverters] 0]
    expect_equal "pins" [dict get $inverter pins] {u_a2/GU u_x4/GL}
    expect_near "load" [dict get $inverter load] 0.018 1e-12
    expect_equal "drive" [dict get $inverter drive] 2
}

passes "prefix printout lists each inverter with its load and drive" {
    set graph [prefixtest::graph {{width 3} {node a 1 in1 in0} {node b 2 in2 a}}]
    set liberty [prefixtest::capacitances {gray_aoi_2/GU 0.016 gray_aoi_2/PU 0.0161}]
    set output [exec [info nameofexecutable] [file join $::root block prefix.tcl] -liberty $liberty \
        $graph [prefixtest::folder]]
    expect_equal "inverter lines" [lsearch -all -inline [split $output \n] inv_*] \
        {{inv_in2_g drives 16.00 fF (u_b/GU): inv_1} {inv_in2_p drives 16.10 fF (u_b/PU): inv_2}}
}

refuses "prefix generator with a missing Liberty file" {prefix.tcl: Liberty file */none.lib does not exist*} {
    set graph [prefixtest::graph {{width 3} {node a 1 in1 in0} {node b 2 in2 a}}]
    exec [info nameofexecutable] [file join $::root block prefix.tcl] -liberty [file join [prefixtest::folder] none.lib] \
        $graph [prefixtest::folder]
}

refuses "prefix kit netlist with a missing Liberty file" {Liberty file */none.lib does not exist} {
    prefix::write_kit $prefixtest::block_graph [prefixtest::folder] $prefixtest::kit [file join [prefixtest::folder] none.lib]
}

refuses "prefix Liberty file without an inverter cell" {cells.lib has no cell sky130_bl_sc_t16__inv_2} {
    set liberty [prefixtest::capacitances {}]
    prefixtest::edit $liberty {sky130_bl_sc_t16__inv_2"} {sky130_bl_sc_t16__inv_3"}
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] $liberty
}

refuses "prefix Liberty cell without a driven pin" {cells.lib has no pin PU in sky130_bl_sc_t16__black_aoi_2} {
    set liberty [prefixtest::liberty {black_aoi_2/PU {pin \("PU"\)} {pin ("PX")}}]
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] $liberty
}

refuses "prefix Liberty pin without a capacitance" {cells.lib gives no capacitance for sky130_bl_sc_t16__gray_oai_2/PUN} {
    set liberty [prefixtest::liberty {gray_oai_2/PUN {\s*capacitance : [^;]*;} {}}]
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] $liberty
}

refuses "prefix Liberty pin with a garbled capacitance" {cells.lib: capacitance '0.0l66' of sky130_bl_sc_t16__gray_aoi_2/PU is not a positive number} {
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] [prefixtest::capacitances {gray_aoi_2/PU 0.0l66}]
}

refuses "prefix Liberty pin with a zero capacitance" {cells.lib: capacitance '0' of sky130_bl_sc_t16__gray_aoi_2/PU is not a positive number} {
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] [prefixtest::capacitances {gray_aoi_2/PU 0}]
}

refuses "prefix Liberty pin with a negative capacitance" {cells.lib: capacitance '-0.0166' of sky130_bl_sc_t16__gray_aoi_2/PU is not a positive number} {
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] [prefixtest::capacitances {gray_aoi_2/PU -0.0166}]
}

refuses "prefix inverter input with a zero capacitance" {cells.lib: capacitance '0.0' of sky130_bl_sc_t16__inv_1/A is not a positive number} {
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] [prefixtest::capacitances {inv_1/A 0.0}]
}

refuses "prefix Liberty file in femtofarads" {cells.lib: capacitive_load_unit is '1 ff', not 1 pf} {
    set liberty [prefixtest::capacitances {}]
    prefixtest::edit $liberty {capacitive_load_unit (1, pf)} {capacitive_load_unit (1, ff)}
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] $liberty
}

refuses "prefix Liberty file cut short" {cells.lib ends inside a group} {
    set liberty [prefixtest::capacitances {}]
    prefixtest::edit $liberty "    \}\n\}\n" "    \}\n"
    prefix::build [prefix::read_graph [prefixtest::case sklansky8]] $liberty
}

# KIT MAP

passes "prefix kit adder matches the reference on a running clock" {
    set kit [prefix::write_kit $prefixtest::block_graph [prefixtest::folder] $prefixtest::kit]
    expect_equal "file" [file tail [dict get $kit kit_path]] sklansky8_hd.v
    expect_equal "cells" [dict get $kit kit_counts] [list \
        sky130_fd_sc_hd__a21oi_2 4 sky130_fd_sc_hd__buf_4 1 sky130_fd_sc_hd__buf_8 1 sky130_fd_sc_hd__dfxtp_1 26 \
        sky130_fd_sc_hd__inv_1 7 sky130_fd_sc_hd__inv_2 1 sky130_fd_sc_hd__inv_4 8 sky130_fd_sc_hd__nand2_2 10 \
        sky130_fd_sc_hd__nor2_2 11 sky130_fd_sc_hd__o21ai_2 9 sky130_fd_sc_hd__xnor2_2 5 sky130_fd_sc_hd__xor2_2 11]
    set result [simulate::block [dict get $kit kit_path] -folder [prefixtest::folder]]
    expect_equal "module" [dict get $result module] sklansky8_hd
    expect_equal "vectors" [dict get $result vectors] 131072
    expect_equal "mismatches" [dict get $result mismatches] 0
}

passes "prefix kit network with an inverted carry-out matches the reference on every vector" {
    set graph [prefixtest::graph {{width 3} carry_in {node a 1 in1 in0} {node b 2 in2 a}}]
    set kit [prefix::write_kit $graph [prefixtest::folder] $prefixtest::kit]
    set result [simulate::network [dict get $kit kit_path] -folder [prefixtest::folder]]
    expect_equal "module" [dict get $result module] test_hd_network
    expect_equal "vectors" [dict get $result vectors] 128
    expect_equal "mismatches" [dict get $result mismatches] 0
}

passes "prefix kit map names pins of the kit's Verilog and LEF and of our models" {
    set folder [file join $::env(PDK_ROOT) sky130A libs.ref $prefixtest::kit]
    set verilog [prefixtest::contents [file join $folder verilog $prefixtest::kit.v]]
    set lef [prefixtest::contents [file join $folder lef $prefixtest::kit.lef]]
    dict for {cell parts} [dict get $prefix::kits $prefixtest::kit cells] {
        set model [lindex [dict get [simulate::models sky130_bl_sc_t16__$cell] files] 0]
        set our_pins [lmap pin [dict keys [dict get [simulate::modules $model] sky130_bl_sc_t16__$cell]] {
            if {$pin in {VDD VSS}} continue
            set pin
        }]
        set used {}
        foreach part $parts {
            lassign $part suffix kit_cell pins
            set module ${prefixtest::kit}__$kit_cell
            expect_equal "pins of $module in Verilog" [prefixtest::kit_verilog_pins $verilog $module] \
                [list [lsort [dict keys $pins]]]
            expect_equal "pins of $module in LEF" [prefixtest::kit_lef_pins $lef $module] [lsort [dict keys $pins]]
            foreach pin [dict values $pins] {
                if {$pin ni $our_pins} {
                    error "$cell has no pin $pin"
                }
                dict set used $pin 1
            }
        }
        expect_equal "pins of $cell used" [lsort [dict keys $used]] [lsort $our_pins]
    }
}

refuses "prefix kit map of a cell it has no entry for" {sky130_fd_sc_hd has no cell mapped for sky130_bl_sc_t16__tie_1} {
    prefix::kit_cells [list {instance carry_tie cell sky130_bl_sc_t16__tie_1 group carry pins {HI {} LO cin_d}}] sky130_fd_sc_hd
}

refuses "prefix kit map of a cell from another library" {sky130_fd_sc_hd has no cell mapped for sky130_fd_sc_hd__inv_1} {
    prefix::kit_cells [list {instance x cell sky130_fd_sc_hd__inv_1 group inverter pins {A a Y y}}] sky130_fd_sc_hd
}

refuses "prefix kit map of a cell that lacks a mapped pin" {the sky130_fd_sc_hd map of inv_1 names pin A, which x does not have} {
    prefix::kit_cells [list {instance x cell sky130_bl_sc_t16__inv_1 group inverter pins {Y y}}] sky130_fd_sc_hd
}

refuses "prefix kit with no cell map" {no cell map for kit nokit} {
    prefix::write_kit $prefixtest::block_graph [prefixtest::folder] nokit
}

# FAULTS THE SIMULATION MUST CATCH

# The stand-in picks the form from the node's level alone and inverts
# nothing. Level-0 signals are inverted, so level 1 is OAI, level 2 AOI and
# so on, which is right wherever no operand skips a level.
refuses "prefix form by level alone is caught by the simulation" {sklansky8_network: 64096 of 65536 vectors mismatch*} {
    set network [prefixtest::with_stand_in prefix::form {upper lower} {
        set level [expr {max([dict get $upper level], [dict get $lower level]) + 1}]
        return [list [expr {$level % 2 ? "oai" : "aoi"}] {}]
    } {
        prefixtest::generate [prefixtest::case sklansky8]
    }]
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix form by level alone on the block graph is caught by the simulation" {sklansky8_network: 129152 of 131072 vectors mismatch*} {
    set network [prefixtest::with_stand_in prefix::form {upper lower} {
        set level [expr {max([dict get $upper level], [dict get $lower level]) + 1}]
        return [list [expr {$level % 2 ? "oai" : "aoi"}] {}]
    } {
        prefixtest::generate $prefixtest::block_graph
    }]
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

# The stand-ins flip the choice at one bit, counted in calls from bit 0
refuses "prefix xnor2_2 on an inverted carry is caught by the simulation" {sklansky8_network: * of 131072 vectors mismatch*} {
    set ::prefixtest::calls 0
    set network [prefixtest::with_stand_in prefix::sum_cell {polarity} {
        set cell [expr {$polarity eq "true" ? "xnor2_2" : "xor2_2"}]
        if {[incr ::prefixtest::calls] == 4} {
            set cell [expr {$cell eq "xnor2_2" ? "xor2_2" : "xnor2_2"}]
        }
        return $cell
    } {
        prefixtest::generate $prefixtest::block_graph
    }]
    expect_equal "bit 3" [dict get [lindex [dict get $network sums] 3] cell] xnor2_2
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix xor2_2 on a true carry is caught by the simulation" {sklansky8_network: * of 131072 vectors mismatch*} {
    set ::prefixtest::calls 0
    set network [prefixtest::with_stand_in prefix::sum_cell {polarity} {
        set cell [expr {$polarity eq "true" ? "xnor2_2" : "xor2_2"}]
        if {[incr ::prefixtest::calls] == 8} {
            set cell [expr {$cell eq "xnor2_2" ? "xor2_2" : "xnor2_2"}]
        }
        return $cell
    } {
        prefixtest::generate $prefixtest::block_graph
    }]
    expect_equal "bit 7" [dict get [lindex [dict get $network sums] 7] cell] xor2_2
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix block without its carry-in inverter is caught by the simulation" {sklansky8: * of 131072 vectors mismatch*} {
    set network [prefixtest::generate $prefixtest::block_graph]
    prefixtest::edit [dict get $network block_path] {__inv_1 carry_inverter (.A(cin), .Y(} {__buf_4 carry_inverter (.A(cin), .X(}
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix block with a port driver of the wrong sense is caught by the simulation" {sklansky8: * of 131072 vectors mismatch*} {
    set network [prefixtest::generate $prefixtest::block_graph]
    prefixtest::edit [dict get $network block_path] {__buf_4 port_cout (.A(cout_q), .X(} {__inv_4 port_cout (.A(cout_q), .Y(}
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix block with a sum port driven through buf_4 is caught by the simulation" {sklansky8: * of 131072 vectors mismatch*} {
    set network [prefixtest::generate $prefixtest::block_graph]
    prefixtest::edit [dict get $network block_path] {__inv_4 port_sum3 (.A(sum_n_q[3]), .Y(} {__buf_4 port_sum3 (.A(sum_n_q[3]), .X(}
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with its half sum of bit 0 not inverted is caught by the simulation" {sklansky8_network: 65536 of 65536 vectors mismatch*} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] {__inv_1 u_sum0 (.A(h[0]), .Y(} {__buf_4 u_sum0 (.A(h[0]), .X(}
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with sums of the wrong polarity is caught by the simulation" {sklansky8_network: 131072 of 131072 vectors mismatch*} {
    set network [prefixtest::generate $prefixtest::block_graph]
    prefixtest::edit [dict get $network network_path] sum_n sum
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with a carry-out of the wrong polarity is caught by the simulation" {sklansky8_network: * of 131072 vectors mismatch*} {
    set network [prefixtest::generate $prefixtest::block_graph]
    prefixtest::edit [dict get $network network_path] "output        cout" "output        cout_n"
    prefixtest::edit [dict get $network network_path] "assign cout =" "assign cout_n ="
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix kit map with GU and PU swapped is caught by the simulation" {sklansky8_hd_network: * of 131072 vectors mismatch*} {
    set saved $prefix::kits
    dict set prefix::kits sky130_fd_sc_hd cells gray_aoi_2 {{{} a21oi_2 {A1 GU A2 GL B1 PU Y GN}}}
    try {
        set kit [prefix::write_kit $prefixtest::block_graph [prefixtest::folder] $prefixtest::kit]
    } finally {
        set prefix::kits $saved
    }
    simulate::network [dict get $kit kit_path] -folder [prefixtest::folder]
}

refuses "prefix flat netlist with a sum cell swapped is caught by the routed testbench" {sklansky8: * of 131072 vectors mismatch*} {
    set network [prefix::build [prefix::read_graph $prefixtest::block_graph]]
    set path [prefixtest::flat $network]
    prefixtest::edit $path {sky130_bl_sc_t16__xnor2_2 \network/u_sum5 } {sky130_bl_sc_t16__xor2_2 \network/u_sum5 }
    simulate::routed $path sklansky8 8 -folder [prefixtest::folder]
}

refuses "prefix simulation of a cell with no model" {no model for sky130_bl_sc_t16__inv_3 in cells/} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] sky130_bl_sc_t16__inv_1 sky130_bl_sc_t16__inv_3
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of a kit cell with no model" {no model for sky130_fd_sc_hd__inv_3 in sky130_fd_sc_hd.v} {
    set kit [prefix::write_kit [prefixtest::case sklansky8] [prefixtest::folder] $prefixtest::kit]
    prefixtest::edit [dict get $kit kit_path] sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_3
    simulate::network [dict get $kit kit_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of a kit netlist without PDK_ROOT" {PDK_ROOT is not set, so the models of sky130_fd_sc_hd cannot be found} {
    set kit [prefix::write_kit [prefixtest::case sklansky8] [prefixtest::folder] $prefixtest::kit]
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        simulate::network [dict get $kit kit_path] -folder [prefixtest::folder]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

refuses "prefix simulation of a kit netlist with the kit missing" {*/nokit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v does not exist} {
    set kit [prefix::write_kit [prefixtest::case sklansky8] [prefixtest::folder] $prefixtest::kit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [prefixtest::folder] nokit]
    try {
        simulate::network [dict get $kit kit_path] -folder [prefixtest::folder]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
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

refuses "prefix simulation of a netlist with no module" {empty.v holds no module} {
    set path [file join [prefixtest::folder] empty.v]
    close [open $path w]
    simulate::network $path -folder [prefixtest::folder]
}

refuses "prefix network simulation of a block netlist alone" {no network module (without clk) in sklansky8.v} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    simulate::network [dict get $network block_path] -folder [prefixtest::folder]
}

refuses "prefix block simulation of two registered modules" {more than one registered module (with clk) in sklansky8.v, sklansky8_hd.v} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    set kit [prefix::write_kit [prefixtest::case sklansky8] [prefixtest::folder] $prefixtest::kit]
    simulate::block [dict get $network block_path] [dict get $kit kit_path] -folder [prefixtest::folder]
}

refuses "prefix network with operands of two widths" {sklansky8_network.v: sklansky8_network does not have a, b and sum_n of one width} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "input  \[7:0\]  b" "input  \[6:0\]  b"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with a sum narrower than its operands" {sklansky8_network.v: sklansky8_network does not have a, b and sum_n of one width} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "output \[7:0\]  sum_n" "output \[6:0\]  sum_n"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with no sum" {sklansky8_network.v: sklansky8_network has no output sum or sum_n} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "output \[7:0\]  sum_n" "output \[7:0\]  total"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix registered block with an inverted sum port" {sklansky8.v: sklansky8 has no output sum} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network block_path] "output \[7:0\]  sum," "output \[7:0\]  sum_n,"
    simulate::block [dict get $network block_path] [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with no carry-out" {sklansky8_network.v: sklansky8_network has no output cout or cout_n} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "output        cout" "output        carry"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix network with no power ports" {sklansky8_network.v: sklansky8_network has no power ports} {
    set network [prefixtest::generate [prefixtest::case sklansky8]]
    prefixtest::edit [dict get $network network_path] "inout         VDD" "inout         VCC"
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

passes "prefix simulation judges the vector count and the mismatches" {
    simulate::judge x {vectors 65536 mismatches 0 first {}} 65536
}

refuses "prefix simulation with one vector short" {x: 65535 vectors ran, expected 65536} {
    simulate::judge x {vectors 65535 mismatches 0 first {}} 65536
}

refuses "prefix simulation with one vector too many" {x: 65537 vectors ran, expected 65536} {
    simulate::judge x {vectors 65537 mismatches 0 first {}} 65536
}

refuses "prefix simulation with one mismatch" {x: 1 of 65536 vectors mismatch (MISMATCH a)} {
    simulate::judge x {vectors 65536 mismatches 1 first {MISMATCH a}} 65536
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

# EXHAUSTIVE WIDTH

refuses "prefix network simulation of width 9" {width '9' must be a whole number from 2 to 8 for every vector to run} {
    set network [prefixtest::generate [prefixtest::graph {{width 9} {node a 1 in1 in0} {node b 2 in2 a} {node c 3 in3 b}
        {node d 4 in4 c} {node e 5 in5 d} {node f 6 in6 e} {node g 7 in7 f} {node h 8 in8 g}}]]
    simulate::network [dict get $network network_path] -folder [prefixtest::folder]
}

refuses "prefix simulation of width 1" {width '1' must be a whole number from 2 to 8 for every vector to run} {
    simulate::vector_count 1 0
}

passes "prefix simulation of width 8, the most, with a carry-in" {
    expect_equal "vectors" [simulate::vector_count 8 1] 131072
}

# ROUTED NETLIST

refuses "routed simulation of width 9" {*width '9' must be a whole number from 2 to 8*} {
    simulate::routed [file join $::root tests cases prefix nokit_routed.v] sklansky8 9
}

refuses "routed simulation of a missing netlist" {*does not exist} {
    simulate::routed [file join $::root tests cases prefix nokit_routed.v] sklansky8 8 -folder [prefixtest::folder]
}

file delete -force $prefixtest::scratch

refuses "prefix operand input with a leading zero" {test.graph line 2: upper operand 'in01' is not defined} {
    prefix::check_graph [prefix::read_graph [prefixtest::graph {{width 2} {node a 1 in01 in0}}]]
}

refuses "prefix simulation option without its value" {option '-folder' has no value} {
    simulate::options {-folder}
}
