# WORST PATH AGAINST NGSPICE

source [file join $::root block path.tcl]

namespace eval pathtest {
    variable cases [file join $::root tests cases path]
    variable fixtures [file join $::root tests fixtures path]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] path_test_[pid]]
    variable folders 0
    variable report [file join $fixtures sklansky8_tt.txt]  ;# the earlier prefix-network block
    variable adder [file join $fixtures adder8_tt.txt]
    variable adder_pins [file join $fixtures adder8_pins.lib]
    variable cells [file join $cases cells.lib]
    variable spef [file join $cases two_nets.spef]
}

proc pathtest::folder {} {
    variable scratch
    variable folders
    set folder [file join $scratch [incr folders]]
    file mkdir $folder
    return $folder
}

proc pathtest::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc pathtest::save {text name} {
    set path [file join [pathtest::folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The saved printout with every line equal to LINE dropped, or with FROM
# replaced by TO
proc pathtest::without {line} {
    variable report
    return [join [lsearch -all -inline -exact -not [split [pathtest::text $report] \n] $line] \n]
}

proc pathtest::with {from to} {
    variable report
    set text [pathtest::text $report]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the saved report"
    }
    return [string map [list $from $to] $text]
}

proc pathtest::path {{text {}}} {
    variable report
    if {$text eq {}} {
        set text [pathtest::text $report]
    }
    return [worst::parse_report [dict get [worst::sections $text] report]]
}

proc pathtest::nets {} {
    variable report
    return [worst::parse_nets [dict get [worst::sections [pathtest::text $report]] nets]]
}

proc pathtest::library {} {
    variable cells
    return [libread::read $cells]
}

# Wire of each path net chosen so that wire and pins of the stand-in Liberty
# file give the report's Cap, plus EXTRA pF on NET
proc pathtest::wires {chain {net {}} {extra 0}} {
    set library [pathtest::library]
    set nets [pathtest::nets]
    set wires {}
    foreach stage [dict get $chain stages] {
        set pins 0.0
        foreach load [dict get $nets [dict get $stage net] loads] {
            lassign $load pin name
            regexp {/([^/]+)$} $pin -> port
            set pins [expr {$pins + [worst::pin_capacitance $library $name $port [dict get $stage output_edge]]}]
        }
        set wire [expr {[dict get $stage load] - $pins}]
        if {[dict get $stage net] eq $net} {
            set wire [expr {$wire + $extra}]
        }
        dict set wires [dict get $stage net] $wire
    }
    return $wires
}

proc pathtest::chain {} {
    set chain [worst::stages [pathtest::path]]
    return [worst::loads $chain [pathtest::nets] [pathtest::wires $chain] [pathtest::library]]
}

# Each stage after the flop takes its first sensitising arc, which is its
# only one on the saved path
proc pathtest::with_arcs {chain} {
    set stages [lrange [dict get $chain stages] 0 0]
    foreach stage [lrange [dict get $chain stages] 1 end] {
        set arcs [worst::sensitising [cells::lookup [dict get $stage cell]] [dict get $stage input] \
            [dict get $stage output] [dict get $stage input_edge] [dict get $stage output_edge]]
        lappend stages [dict merge $stage [dict create arc [lindex $arcs 0]]]
    }
    dict set chain stages $stages
    return $chain
}

# REPORT

passes "path report of the prefix-network block" {
    set path [pathtest::path]
    expect_equal "startpoint" [dict get $path startpoint] in_p0
    expect_equal "endpoint" [dict get $path endpoint] out_6
    expect_near "clock arrival" [dict get $path clock_arrival] 0.3178
    expect_near "data arrival" [dict get $path arrival] 0.9571
    expect_equal "pins" [lmap point [dict get $path points] {dict get $point pin}] [list {*}{in_p0/CLK in_p0/Q
        network/u_carry/PU network/u_carry/GN network/inv_in0_g/A network/inv_in0_g/Y
        network/u_s1_1/GL network/u_s1_1/GN network/u_s2_3/GLN network/u_s2_3/G
        network/u_s3_6/GL network/u_s3_6/GN out_6/D}]
    set point [lindex [dict get $path points] 9]
    expect_equal "G of u_s2_3" $point \
        {pin network/u_s2_3/G instance network/u_s2_3 port G cell sky130_bl_sc_t16__gray_oai_2 edge rise slew 0.2969 delay 0.1588 time 0.8654 direction output cap 0.0756 net {group_d[3]}}
}

passes "path stages of the prefix-network block" {
    set chain [worst::stages [pathtest::path]]
    set stages [dict get $chain stages]
    expect_equal "instances" [lmap stage $stages {dict get $stage instance}] \
        {in_p0 network/u_carry network/inv_in0_g network/u_s1_1 network/u_s2_3 network/u_s3_6}
    expect_equal "edges" [lmap stage $stages {list [dict get $stage input_edge] [dict get $stage output_edge]}] \
        {{rise rise} {rise fall} {fall rise} {rise fall} {fall rise} {rise fall}}
    expect_near "CLK to Q and its wire" [dict get [lindex $stages 0] delay] 0.1701
    expect_near "last stage" [dict get [lindex $stages end] delay] 0.0859
    expect_near "sum" [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage delay}]] 0.6393
    expect_equal "capture" [dict get $chain capture pin] out_6/D
}

passes "path nets of the prefix-network block" {
    set nets [pathtest::nets]
    expect_equal "driver" [dict get $nets {group_d[3]} driver] network/u_s2_3/G
    expect_equal "loads" [lmap load [dict get $nets {group_d[3]} loads] {lindex $load 0}] \
        {out_3/D network/u_s3_7/GL network/u_s3_6/GL network/u_s3_5/GL network/u_s3_4/GL}
    expect_equal "ports" [dict get $nets {group_d[3]} ports] {}
}

foreach {name line pattern} {
    "without its nets section" "== nets" "*section 'end' where 'nets' was due*"
    "without its end" "== end" "*has no 'end' section*"
    "without its report section" "== report" "*section 'nets' where 'report' was due*"
    "without an endpoint" "Endpoint: out_6 (rising edge-triggered flip-flop clocked by clk)" "*names no endpoint*"
    "without a net line" "                                                 network/in0_g_n (net)" "*names no net on network/u_carry/GN*"
    "without its arrival line" "                                        0.9571   data arrival time" "*unparsed report line ''*"
    "without a startpoint" "Startpoint: in_p0 (rising edge-triggered flip-flop clocked by clk)" "*names no startpoint*"
} {
    refuses "path report $name" $pattern [list pathtest::path [pathtest::without $line]]
}

foreach {name from to pattern} {
    "with a garbled delay" " 0.0712 " " 0.07l2 " "*unparsed report line*0.07l2*"
    "with a garbled slew" "0.2974    0.0058" "0.29,4    0.0058" "*unparsed report line*0.29,4*"
    "with a stray line among the pins" "                    0.0758    0.0002    0.5593 v network/inv_in0_g/A" \
        "  time borrowed from endpoint\n                    0.0758    0.0002    0.5593 v network/inv_in0_g/A" \
        "*unparsed report line '  time borrowed from endpoint'*"
    "of a hold path" "Path Type: max" "Path Type: min" "*not a setup (max) path*"
    "from an input port" "Startpoint: in_p0 (rising edge-triggered flip-flop clocked by clk)" \
        "Startpoint: in_p0 (input port clocked by clk)" "*startpoint in_p0 is 'input port clocked by clk', not a flip-flop*"
    "with an arrival off its last pin" "0.9571   data arrival time" "0.9581   data arrival time" \
        "*data arrival time 0.9581 is not the time of out_6/D*"
    "with an OpenSTA error" "== end" "\[ERROR STA-0001\] made up\n== end" "*OpenSTA: ?ERROR STA-0001? made up*"
    "with a column missing" "Fanout       Cap      Slew" "Fanout       Slew" "*no column header*"
    "with a startpoint it does not list" "Startpoint: in_p0 (" "Startpoint: in_p9 (" "*lists no pin of the startpoint in_p9"
    "with a net line after an input pin" "network/u_carry/PU (sky130_bl_sc_t16__gray_aoi_2)" \
        "network/u_carry/PU (sky130_bl_sc_t16__gray_aoi_2)\n                                                 p_q\[0\] (net)" \
        "*report line '*p_q?0? (net)' follows no output pin"
    "with two net lines on one output" "                                                 p_q\[0\] (net)" \
        "                                                 p_q\[0\] (net)\n                                                 p_q\[0\] (net)" \
        "*report line '*p_q?0? (net)' follows no output pin"
    "with a net line before every pin" "                              0.0000    0.0000   clock clk (rise edge)" \
        "                                                 clk (net)\n                              0.0000    0.0000   clock clk (rise edge)" \
        "*report line '*clk (net)' follows no output pin"
} {
    refuses "path report $name" $pattern [list pathtest::path [pathtest::with $from $to]]
}

refuses "path nets with a garbled line" {unparsed net line 'load p_q?0? network/u_carry/PU'} {
    worst::parse_nets [list "net p_q\[0\] in_p0/Q" "load p_q\[0\] network/u_carry/PU"]
}

refuses "path nets with a load before its net" {OpenSTA listed a load of x before the net} {
    worst::parse_nets [list "load x u1/A sky130_bl_sc_t16__inv_2"]
}

refuses "path nets with a net listed twice" {OpenSTA listed the net x twice} {
    worst::parse_nets [list "net x u1/Y" "load x u2/A sky130_bl_sc_t16__inv_2" "net x u3/Y"]
}

# STAGES

# The saved path with KEY of point INDEX set to VALUE, for each triple in ARGS
proc pathtest::edited {args} {
    set path [pathtest::path]
    set points [dict get $path points]
    foreach {index key value} $args {
        lset points $index [dict replace [lindex $points $index] $key $value]
    }
    dict set path points $points
    return $path
}

refuses "path stages out of order" {the path does not go input, output, input at network/u_carry/PU} {
    worst::stages [pathtest::edited 3 direction input]
}

refuses "path stages ending on an output" {the path does not go input, output, input at network/u_s3_6/GL} {
    set path [pathtest::path]
    dict set path points [lrange [dict get $path points] 0 end-1]
    worst::stages $path
}

refuses "path stages launched by a cell that is no flop" {the launching cell in_p0 is a sky130_bl_sc_t16__buf_8, not a flip-flop of the cell table} {
    worst::stages [pathtest::edited 0 cell sky130_bl_sc_t16__buf_8]
}

refuses "path stages captured by a cell of no cell table" {the capturing cell out_6 is a sky130_bl_sc_t16__nocell, not a flip-flop of the cell table} {
    worst::stages [pathtest::edited end cell sky130_bl_sc_t16__nocell]
}

refuses "path stages launched from the data pin" {the path meets the launching flop in_p0 at D, not at its clock pin} {
    worst::stages [pathtest::edited 0 port D 0 pin in_p0/D]
}

refuses "path stages captured at the clock pin" {the path meets the capturing flop out_6 at CLK, not at its data pin} {
    worst::stages [pathtest::edited end port CLK end pin out_6/CLK]
}

refuses "path stages launched on a falling clock" {the launching flop's clock pin falls on the path*} {
    worst::stages [pathtest::edited 0 edge fall]
}

# SPEF

passes "path SPEF wires" {
    set wires [worst::spef_wires $pathtest::spef]
    expect_equal "nets" [lsort [dict keys $wires]] {a_net {b[0]}}
    expect_near "a_net" [dict get $wires a_net] 0.003 1e-12
    expect_near "b\[0\]" [dict get $wires {b[0]}] 0.0005 1e-12
}

passes "path SPEF wires in femtofarads" {
    set path [pathtest::save [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} [pathtest::text $pathtest::spef]] ff.spef]
    expect_near "a_net" [dict get [worst::spef_wires $path] a_net] 3e-6 1e-15
}

foreach {name from to pattern} {
    "with a garbled capacitance" "1 *3:Y 0.001" "1 *3:Y 0.0o1" "*unparsed *CAP line '1 \\*3:Y 0.0o1' of a_net*"
    "whose total is off its entries" "*D_NET *1 0.003" "*D_NET *1 0.0031" "*entries of a_net add up to 0.003, its *D_NET line says 0.0031*"
    "without a capacitance unit" "*C_UNIT 1 PF" "" "*states no *C_UNIT*"
    "with a net not in its name map" "*D_NET *2 0.0005" "*D_NET *9 0.0005" "**9 is not in the name map*"
    "cut short" "1 *2:2 0.0005\n*END" "1 *2:2 0.0005" "*ends inside a net*"
} {
    refuses "path SPEF $name" $pattern [list worst::spef_wires [pathtest::save \
        [string map [list $from $to] [pathtest::text $pathtest::spef]] case.spef]]
}

refuses "path SPEF missing" {the SPEF file */nothing.spef is missing} {
    worst::spef_wires [file join [pathtest::folder] nothing.spef]
}

# LOADS

passes "path loads lump the wire and every pin off the path" {
    set stages [dict get [pathtest::chain] stages]
    set stage [lindex $stages 4]
    expect_equal "net" [dict get $stage net] {group_d[3]}
    # rises, so D 0.0040 and three GL at 0.0160
    expect_near "others" [dict get $stage others] 0.052
    expect_near "lumped" [dict get $stage lumped] [expr {0.0756 - 0.0160}]
    expect_near "u_s1_1 falls" [dict get [lindex $stages 3] others] [expr {0.0044 + 0.0165}]
    expect_near "last net" [dict get [lindex $stages end] others] 0.0
}

foreach {name extra} {"just inside above" 0.00019 "just inside below" -0.00019} {
    passes "path net capacitance $name the report's" [list apply {{extra} {
        set chain [worst::stages [pathtest::path]]
        worst::loads $chain [pathtest::nets] [pathtest::wires $chain {group_d[1]} $extra] [pathtest::library]
    }} $extra]
}

foreach {name extra} {"just past above" 0.00021 "just past below" -0.00021} {
    refuses "path net capacitance $name the report's" {the net group_d?1? carries * of wire and * of pins, the report 0.0423 pF} \
        [list apply {{extra} {
            set chain [worst::stages [pathtest::path]]
            worst::loads $chain [pathtest::nets] [pathtest::wires $chain {group_d[1]} $extra] [pathtest::library]
        }} $extra]
}

refuses "path net that drives a port" {the net group_d?0? also drives the port group_g?0?, whose load is not taken} {
    set chain [worst::stages [pathtest::path]]
    set nets [pathtest::nets]
    dict set nets {group_d[0]} ports {group_g[0]}
    worst::loads $chain $nets [pathtest::wires $chain] [pathtest::library]
}

refuses "path net missing from the SPEF file" {the SPEF file has no net group_d?6?} {
    set chain [worst::stages [pathtest::path]]
    worst::loads $chain [pathtest::nets] [dict remove [pathtest::wires $chain] {group_d[6]}] [pathtest::library]
}

refuses "path net whose next pin OpenSTA does not list" {OpenSTA lists no load network/u_s3_6/GL on the net group_d?3?} {
    set chain [worst::stages [pathtest::path]]
    set nets [pathtest::nets]
    dict set nets {group_d[3]} loads [lrange [dict get $nets {group_d[3]} loads] 0 1]
    worst::loads $chain $nets [pathtest::wires $chain] [pathtest::library]
}

refuses "path net of another driver" {OpenSTA gives the net p_q?0? the driver in_p1/Q, the report in_p0/Q} {
    set chain [worst::stages [pathtest::path]]
    set nets [pathtest::nets]
    dict set nets {p_q[0]} driver in_p1/Q
    worst::loads $chain $nets [pathtest::wires $chain] [pathtest::library]
}

refuses "path load of a pin the Liberty file lacks" {the Liberty cell sky130_bl_sc_t16__inv_2 has no pin B} {
    worst::pin_capacitance [pathtest::library] sky130_bl_sc_t16__inv_2 B rise
}

# ADDER

proc pathtest::adder_sections {} {
    variable adder
    return [worst::sections [pathtest::text $adder]]
}

proc pathtest::adder_stages {} {
    return [worst::stages [worst::parse_report [dict get [pathtest::adder_sections] report]]]
}

passes "path report of the adder" {
    set path [worst::parse_report [dict get [pathtest::adder_sections] report]]
    expect_equal "startpoint" [dict get $path startpoint] in_a0
    expect_equal "endpoint" [dict get $path endpoint] out_sum7
    expect_near "clock arrival" [dict get $path clock_arrival] 0.3236
    expect_near "data arrival" [dict get $path arrival] 1.3997
    expect_equal "pins" [lmap point [dict get $path points] {dict get $point pin}] [list {*}{in_a0/CLK in_a0/Q
        network/u_pg0/A network/u_pg0/PN network/u_carry/PUN network/u_carry/G
        network/inv_in0_g_n/A network/inv_in0_g_n/Y network/u_s1_1/GLN network/u_s1_1/G
        network/u_s2_3/GL network/u_s2_3/GN network/u_s3_6/GLN network/u_s3_6/G
        network/u_sum7/C network/u_sum7/S out_sum7/D}]
}

passes "path stages of the adder" {
    set chain [pathtest::adder_stages]
    set stages [dict get $chain stages]
    expect_equal "stages" [lmap stage $stages {
        list [dict get $stage instance] [regsub {^sky130_bl_sc_t16__} [dict get $stage cell] {}] \
            [dict get $stage input] [dict get $stage input_edge] [dict get $stage output] [dict get $stage output_edge]
    }] [list {*}{{in_a0 dff_tspc_2 CLK rise Q fall} {network/u_pg0 pg_2 A fall PN rise}
        {network/u_carry gray_oai_2 PUN rise G fall} {network/inv_in0_g_n inv_1 A fall Y rise}
        {network/u_s1_1 gray_oai_2 GLN rise G fall} {network/u_s2_3 gray_aoi_2 GL fall GN rise}
        {network/u_s3_6 gray_oai_2 GLN rise G fall} {network/u_sum7 xnor2_2 C fall S fall}}]
    foreach stage $stages delay {0.2324 0.1001 0.1019 0.0806 0.1185 0.2165 0.1109 0.1152} {
        expect_near "delay of [dict get $stage instance]" [dict get $stage delay] $delay
    }
    expect_near "CLK to D" [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage delay}]] 1.0761
    expect_equal "nets" [lmap stage $stages {dict get $stage net}] \
        {{a_q[0]} {network/pn[0]} network/in0_g network/in0_g_n network/s1_1_g network/s2_3_g_n network/s3_6_g {sum_n_d[7]}}
    expect_equal "capture" [dict get $chain capture pin] out_sum7/D
}

# Wire (fF) and pins off the path (fF) of each stage, as `make worst-path`
# printed them from the same report. Only the PN net of pg_2 is on the
# path, and its GN and H nets are not read.
passes "path loads of the adder" {
    set wires {a_q[0] 1.07 network/pn[0] 0.35 network/in0_g 2.87 network/in0_g_n 0.50
        network/s1_1_g 4.20 network/s2_3_g_n 9.01 network/s3_6_g 1.68 sum_n_d[7] 1.13}
    set wires [dict map {net wire} $wires {expr {$wire * 1e-3}}]
    set nets [worst::parse_nets [dict get [pathtest::adder_sections] nets]]
    expect_equal "pg_2 outputs listed" [lsearch -all -inline [lmap net [dict keys $nets] {dict get $nets $net driver}] network/u_pg0/*] \
        network/u_pg0/PN
    set chain [worst::loads [pathtest::adder_stages] $nets $wires [libread::read $pathtest::adder_pins]]
    foreach stage [dict get $chain stages] others {0.0 0.0 21.94 0.0 38.21 70.64 0.0 0.0} {
        set what [dict get $stage instance]
        expect_near "pins off the path of $what" [expr {[dict get $stage others] * 1e3}] $others 0.005
        expect_near "lumped load of $what" [dict get $stage lumped] \
            [expr {[dict get $wires [dict get $stage net]] + [dict get $stage others]}]
    }
}

# SIDE STATES

passes "path side state slowest in either order" {
    set fast [dict create arc {when A} delay 0.05]
    set slow [dict create arc {when B} delay 0.07]
    expect_equal "slow second" [dict get [worst::slowest [list $fast $slow]] arc when] B
    expect_equal "slow first" [dict get [worst::slowest [list $slow $fast]] arc when] B
    set same [dict create arc {when C} delay 0.05]
    expect_equal "tie takes the first" [dict get [worst::slowest [list $fast $same]] arc when] A
}

# The stand-in GU tables cross: !PU & GL is the slowest at 0.01 pF and
# !PU & !GL at 0.1 pF, and the table without `when` is never taken
foreach {load when side} {0.01 "!PU & GL" {PU 0 GL 1} 0.1 "!PU & !GL" {PU 0 GL 0}} {
    passes "path side state of gray_aoi_2 GU at $load pF" [list apply {{load when side} {
        set choice [worst::side_state [pathtest::library] sky130_bl_sc_t16__gray_aoi_2 GU GN rise fall 0.01 $load]
        expect_equal "when" [dict get $choice chosen arc when] $when
        expect_equal "side" [dict get $choice chosen arc side] $side
        expect_equal "candidates" [lmap candidate [dict get $choice candidates] {dict get $candidate arc when}] \
            {{!PU & !GL} {!PU & GL} {PU & !GL}}
    }} $load $when $side]
}

refuses "path side state without its Liberty table" {the Liberty file has no cell_rise table of sky130_bl_sc_t16__gray_aoi_2 GU to GN when !PU & !GL} {
    worst::side_state [pathtest::library] sky130_bl_sc_t16__gray_aoi_2 GU GN fall rise 0.01 0.01
}

refuses "path side state of an edge the cell cannot give" {no side state of sky130_bl_sc_t16__gray_aoi_2 turns GU rise into GN rise} {
    worst::side_state [pathtest::library] sky130_bl_sc_t16__gray_aoi_2 GU GN rise rise 0.01 0.01
}

passes "path sensitising arcs of the prefix cells" {
    expect_equal "gray_oai_2 GLN" [lmap arc [worst::sensitising [cells::lookup sky130_bl_sc_t16__gray_oai_2] GLN G fall rise] {dict get $arc side}] \
        {{GUN 1 PUN 0}}
    expect_equal "black_aoi_2 GU" [lmap arc [worst::sensitising [cells::lookup sky130_bl_sc_t16__black_aoi_2] GU GN rise fall] {dict get $arc held}] \
        {{PL 0} {PL 0} {PL 0}}
}

passes "path table lookup between and beyond the index" {
    set table {index_1 {0.01 0.1} index_2 {0.01 0.1} values {{0.020 0.080} {0.030 0.090}}}
    expect_near "corner" [worst::lookup $table 0.01 0.01] 0.02
    expect_near "middle" [worst::lookup $table 0.055 0.055] 0.055
    expect_near "past the load index" [worst::lookup $table 0.01 0.19] 0.14
    expect_near "below the slew index" [worst::lookup $table 0.0 0.01] [expr {0.02 - 0.01 / 0.09 * 0.01}]
    set table {index_1 {0.01 0.1 0.2} index_2 {0.01 0.1 0.2} values {{0.1 0.2 0.4} {0.2 0.3 0.5} {0.4 0.5 0.9}}}
    expect_near "second slew interval" [worst::lookup $table 0.15 0.01] 0.3
    expect_near "second intervals of both" [worst::lookup $table 0.15 0.15] 0.55
    expect_near "past the last load" [worst::lookup $table 0.01 0.3] 0.6
}

# LIBERTY HEADER

passes "path thresholds of the Liberty header" {
    expect_equal "thresholds" [worst::thresholds [pathtest::library]] {delay 0.5 lower 0.2 upper 0.8 derate 0.6}
}

foreach {name from to pattern} {
    "with unequal delay thresholds" "output_threshold_pct_fall : 50.0" "output_threshold_pct_fall : 40.0" "*delay thresholds differ (40.0, 50.0 %)*"
    "without a delay threshold" "    input_threshold_pct_rise : 50.0;\n" "" "*has no input_threshold_pct_rise*"
    "with unequal slew thresholds" "slew_upper_threshold_pct_fall : 80.0" "slew_upper_threshold_pct_fall : 90.0" "*slew thresholds differ*"
    "with a slew derate of zero" "slew_derate_from_library : 0.6" "slew_derate_from_library : 0.0" \
        "*slew_derate_from_library '0.0' is not a positive number"
    "with a garbled slew derate" "slew_derate_from_library : 0.6" "slew_derate_from_library : 0.6x" \
        "*slew_derate_from_library '0.6x' is not a positive number"
} {
    refuses "path Liberty header $name" $pattern [list apply {{from to} {
        set text [string map [list $from $to] [pathtest::text $pathtest::cells]]
        worst::thresholds [libread::read [pathtest::save $text case.lib]]
    }} $from $to]
}

passes "path thresholds without a slew derate take 1.0" {
    set text [string map [list "    slew_derate_from_library : 0.6;\n" ""] [pathtest::text $pathtest::cells]]
    expect_equal "derate" [dict get [worst::thresholds [libread::read [pathtest::save $text case.lib]]] derate] 1.0
}

proc pathtest::supply {from to corner} {
    variable cells
    set text [pathtest::text $cells]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the stand-in Liberty file"
    }
    set text [string map [list $from $to] $text]
    worst::supply [libread::read [pathtest::save $text case.lib]] $corner [corners::lookup $corner]
}

foreach {name voltage} {"equal to" 1.80 "just inside above" 1.8000009 "just inside below" 1.7999991} {
    passes "path Liberty supply $name the corner's" [list pathtest::supply "nom_voltage : 1.80" "nom_voltage : $voltage" tt]
}

foreach {name voltage} {"just past above" 1.8000011 "just past below" 1.7999989} {
    refuses "path Liberty supply $name the corner's" "the Liberty file's nom_voltage '$voltage' is not the tt supply 1.80" \
        [list pathtest::supply "nom_voltage : 1.80" "nom_voltage : $voltage" tt]
}

refuses "path Liberty supply of another corner" {the Liberty file's nom_voltage '1.80' is not the ss supply 1.60} {
    worst::supply [pathtest::library] ss [corners::lookup ss]
}

refuses "path Liberty supply missing" {the Liberty file's nom_voltage '' is not the tt supply 1.80} {
    pathtest::supply "    nom_voltage : 1.80;\n" "" tt
}

# JUDGING

foreach {name spice pass} {
    "just inside above" 1.1499 1
    "just past above" 1.1501 0
    "just inside below" 0.8501 1
    "just past below" 0.8499 0
    "twice" 2.0 0
    "half" 0.5 0
} {
    passes "path comparison $name the tolerance" [list apply {{spice pass} {
        set verdict [worst::judge 1.0 $spice $worst::tolerance]
        expect_equal "pass" [dict get $verdict pass] $pass
        expect_near "difference" [dict get $verdict difference] [expr {$spice - 1.0}]
    }} $spice $pass]
}

passes "path comparison tolerance is 15%" {
    expect_equal "tolerance" $worst::tolerance 0.15
}

refuses "path comparison without an ngspice figure" {ngspice's CLK to D delay '' is not a positive number} {
    worst::judge 0.6393 {} $worst::tolerance
}

refuses "path comparison with no OpenSTA delay" {OpenSTA's CLK to D delay '0' is not a positive number} {
    worst::judge 0 0.6 $worst::tolerance
}

# NGSPICE

proc pathtest::crossings {} {
    return [join {
        "WORST node 0 2e-10 1.7e-10 2.3e-10"
        "WORST node 1 3e-10 2.7e-10 3.3e-10"
        "WORST node 2 4e-10 3.7e-10 4.3e-10"
        "WORST done"
    } \n]
}

passes "path crossings" {
    set nodes [worst::crossings [pathtest::crossings] 3]
    expect_near "node 2" [lindex [dict get $nodes 2] 0] 4e-10 1e-18
}

foreach {name from to pattern} {
    "with a measure that found nothing" "WORST node 1 3e-10" "WORST node 1 failed" "ngspice measured no crossing of node 1*"
    "with a field missing" "WORST node 1 3e-10 2.7e-10 3.3e-10" "WORST node 1 3e-10 2.7e-10" "unparsed ngspice line*"
    "without a node" "WORST node 1 3e-10 2.7e-10 3.3e-10\n" "" "ngspice printed no crossing of node 1"
    "cut short" "\nWORST done" "" "ngspice output ends before its last record"
    "with a node printed twice" "WORST done" "WORST node 0 2e-10 1.7e-10 2.3e-10\nWORST done" "ngspice printed node 0 twice"
    "with a record after the last" "WORST done" "WORST done\nWORST node 0 2e-10 1.7e-10 2.3e-10" \
        "ngspice printed after its last record: 'WORST node 0 2e-10 1.7e-10 2.3e-10'"
} {
    refuses "path crossings $name" $pattern [list worst::crossings [string map [list $from $to] [pathtest::crossings]] 3]
}

# DECK

passes "path deck of the prefix-network block" {
    set chain [pathtest::with_arcs [pathtest::chain]]
    set deck [worst::deck $chain tt [corners::lookup tt] {{.lib "models" tt}} /netlists \
        [worst::thresholds [pathtest::library]] 2e-9]
    set lines [split [dict get $deck text] \n]
    expect_equal "title" [lindex $lines 0] "* worst path at tt, written by block/path.tcl"
    foreach line {
        {vclk clk 0 PULSE(0 1.80 1e-10 1.447e-10 1.447e-10 1 2)}
        {x1 vdd clk n1 vdd 0 sky130_bl_sc_t16__dff_tspc_2}
        {x2 0 n1 vdd n2 vdd 0 sky130_bl_sc_t16__gray_aoi_2}
        {x3 n2 n3 vdd 0 sky130_bl_sc_t16__inv_2}
        {x5 vdd 0 n4 n5 vdd 0 sky130_bl_sc_t16__gray_oai_2}
        {xc n6 clk xc_q vdd 0 sky130_bl_sc_t16__dff_tspc_2}
        {.include "/netlists/sky130_bl_sc_t16__gray_oai_2.spice"}
        {meas tran mid_6 when v(n6)=0.9 fall=1 td=1e-10}
        {meas tran high_3 when v(n3)=1.44 rise=1 td=1e-10}
    } {
        if {$line ni $lines} {
            error "the deck has no line '$line'"
        }
    }
    expect_equal "includes" [llength [lsearch -all $lines ".include *"]] 4
    expect_equal "flop states" [lsearch -inline $lines ".ic *"] \
        ".ic v(x1.qn)=1.8 v(x1.x)=0 v(x1.y)=1.8 v(x1.b)=0 v(xc.qn)=0 v(xc.x)=0 v(xc.y)=1.8 v(xc.b)=0"
    expect_equal "measured" [dict get $deck measured] {{clk rise} {n1 rise} {n2 fall} {n3 rise} {n4 fall} {n5 rise} {n6 fall}}
    # group_d[3] rises: 0.0756 pF less the pin of u_s3_6/GL
    expect_equal "load of n5" [lsearch -inline $lines "cn5 *"] "cn5 n5 0 5.96e-14"
}

passes "path flop state storing 1" {
    set cell [cells::lookup sky130_bl_sc_t16__dff_tspc_2]
    expect_equal "nodes" [worst::storage x1 $cell {D 0 CLK 0 Q 1} 1.8] \
        {v(x1.qn)=0 v(x1.x)=1.8 v(x1.y)=1.8 v(x1.b)=1.8}
}

# DEVICES AND INPUTS

passes "path deck of exactly the device limit" {
    expect_equal "total" [worst::device_total {17 22 4 22 22 22 17 174}] 300
}

refuses "path deck one device over the limit" {the path's deck would hold 301 devices, more than the 300 that one deck may take} {
    worst::device_total {17 22 4 22 22 22 17 175}
}

refuses "path netlist missing" {the netlist */sky130_bl_sc_t16__dff_tspc_2.spice is missing*} {
    worst::devices [pathtest::chain] [pathtest::folder]
}

refuses "path without the routed block" {*/6_final.odb is missing (make block writes it)} {
    set folder [pathtest::folder]
    file copy $pathtest::cells [file join $folder sky130_bl_sc_t16__tt_025C_1v80.lib]
    worst::compare [worst::options [list -results [file join $folder none] \
        -liberty [file join $folder sky130_bl_sc_t16__tt_025C_1v80.lib] -folder [file join $folder run]]]
}

refuses "path without its Liberty file" {the Liberty file */sky130_bl_sc_t16__tt_025C_1v80.lib is missing} {
    set folder [pathtest::folder]
    worst::compare [worst::options [list -liberty [file join $folder sky130_bl_sc_t16__tt_025C_1v80.lib] \
        -folder [file join $folder run]]]
}

refuses "path Liberty file of no corner" {nokit.lib is not the Liberty file of any corner} {
    worst::compare [worst::options [list -liberty nokit.lib]]
}

refuses "path option unknown" {unknown option '-corner'*} {
    worst::options {-corner tt}
}

passes "path options default to the build" {
    set options [worst::options {}]
    expect_equal "results" [dict get $options -results] \
        [file join $::root build block flow results sky130_bl_sc_t16 sklansky8 base]
    expect_equal "liberty" [dict get $options -liberty] [file join $::root lib sky130_bl_sc_t16__tt_025C_1v80.lib]
    expect_equal "netlists" [dict get $options -netlists] [file join $::root build extracted]
}

file delete -force $pathtest::scratch
