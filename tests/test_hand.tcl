# HAND CALCULATION OF THE INVERTER

source [file join $::root study hand.tcl]

namespace eval handtest {
    variable cases [file join $::root tests cases study hand]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hand_test_[pid]]
    variable resistance {nfet 1000 pfet 3000}
}

proc handtest::path {name} {
    variable cases
    return [file join $cases $name]
}

proc handtest::estimate {netlist {library kit.lib}} {
    variable resistance
    return [hand::estimate [handtest::path $netlist] tt \
        [dict create library [handtest::path $library] resistance $resistance]]
}

# The verdicts of compare, by quantity
proc handtest::verdicts {hand fitted} {
    set rows [hand::compare $hand $fitted]
    return [lmap row $rows {list [lindex $row 0] [lindex $row 4]}]
}

# COMPARE

passes "hand compare fitted above hand, just inside the most ratio" {
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 14.99 p_inv 1.499}] \
        {{tau_ps pass} {p_inv pass}}
}

passes "hand compare fitted above hand, just past the most ratio" {
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 15.01 p_inv 1}] \
        {{tau_ps fail} {p_inv pass}}
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 10 p_inv 1.501}] \
        {{tau_ps pass} {p_inv fail}}
}

passes "hand compare fitted below hand, just inside the least ratio" {
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 6.71 p_inv 0.671}] \
        {{tau_ps pass} {p_inv pass}}
}

passes "hand compare fitted below hand, just past the least ratio" {
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 6.69 p_inv 1}] \
        {{tau_ps fail} {p_inv pass}}
    expect_equal verdicts [handtest::verdicts {tau_ps 10 p_inv 1} {tau_ps 10 p_inv 0.669}] \
        {{tau_ps pass} {p_inv fail}}
}

passes "hand compare limits themselves pass" {
    expect_equal verdicts [handtest::verdicts {tau_ps 2 p_inv 100} {tau_ps 3 p_inv 67}] \
        {{tau_ps pass} {p_inv pass}}
}

passes "hand compare rows" {
    set rows [hand::compare {tau_ps 12.5 p_inv 0.5 c_in_ff 5} {tau_ps 10 p_inv 1.0}]
    expect_equal "row count" [llength $rows] 2
    lassign [lindex $rows 0] quantity hand fitted ratio verdict
    expect_equal quantity $quantity tau_ps
    expect_near hand $hand 12.5
    expect_near fitted $fitted 10
    expect_near ratio $ratio 0.8
    expect_equal verdict $verdict pass
    lassign [lindex $rows 1] quantity hand fitted ratio verdict
    expect_equal quantity $quantity p_inv
    expect_near ratio $ratio 2.0
    expect_equal verdict $verdict fail
}

refuses "hand compare without a fitted p_inv" {*fitted values have no p_inv*} {
    hand::compare {tau_ps 10 p_inv 1} {tau_ps 10}
}

refuses "hand compare without a hand tau" {*hand values have no tau_ps*} {
    hand::compare {p_inv 1} {tau_ps 10 p_inv 1}
}

refuses "hand compare with a word for tau" {*fitted tau_ps is 'fast', not a number*} {
    hand::compare {tau_ps 10 p_inv 1} {tau_ps fast p_inv 1}
}

refuses "hand compare with nan for p_inv" {*hand p_inv is 'nan', not a number*} {
    hand::compare {tau_ps 10 p_inv nan} {tau_ps 10 p_inv 1}
}

refuses "hand compare with a zero hand tau" {*must be positive*} {
    hand::compare {tau_ps 0 p_inv 1} {tau_ps 10 p_inv 1}
}

# ESTIMATE

# By hand, with Cox = 3.9 * 8.8541878e-12 / 3.9e-9 = 8.8541878 fF/um^2:
#   nfet (bin nmodel.2, L = 0.2 - 2 * 0.01 = 0.18 um)
#     gate 8.8541878 * 1 * 0.18 = 1.5937538 fF
#     overlap per side (0.2 + 0.01) fF/um * 1 um = 0.21 fF
#     channel xpart 0, drain share 0.4, (0.5 + 0.4) / 2 * 1.5937538 = 0.7171892 fF
#     junction at 25 C against tnom 35 C:
#       area cj 1 * (1 - 0.1) = 0.9 fF/um^2, pb 0.9 + 0.1 = 1.0,
#         share 1.0 / (0.5 * 1.8) * (2.8^0.5 - 1) = 0.7481334, 0.5 * 0.9 * 0.7481334 = 0.3366600
#       sidewall (3 - 1) um * 0.1 fF/um = 0.2
#       gate edge 1 um * 0.2 fF/um * ln 2 (mj = 1, pb = swing) = 0.1386294
#       sum 0.6752894 fF
#   pfet drawn with its source on Y, so its source side faces the output
#     gate 8.8541878 * 2 * 0.2 = 3.5416751 fF
#     overlap on Y cgso 0.1 * 2 = 0.2 fF, on VDD cgdo 0.3 * 2 = 0.6 fF
#     channel xpart 0.5, drain share 0.5, (0.5 + 0.5) / 2 * 3.5416751 = 1.7708376 fF
#     junction as 1 um^2 * cjs 0.5 fF/um^2 (mj 0, tnom 25) = 0.5 fF, cjd unused
#   wires A-VSS 0.1 fF, A-Y 0.05 fF, Y-VDD 0.3 fF, VDD-VSS left out
#   c_in  = 1.5937538 + 3.5416751 + 0.21 + 0.6 + 0.1 + 2 * (0.21 + 0.2 + 0.05) = 6.9654289 fF
#   c_out = 0.7171892 + 1.7708376 + 0.6752894 + 0.5 + 0.3 + 2 * (0.21 + 0.2 + 0.05)
#         = 4.8833162 fF
#   p_inv = 4.8833162 / 6.9654289 = 0.7010790
#   tau   = ln 2 * (1000 + 3000) / 2 * 6.9654289 fF = 9.6561349 ps
passes "hand estimate of the small inverter" {
    set estimate [handtest::estimate inverter.spice]
    expect_near c_gate_ff [dict get $estimate c_gate_ff] 5.1354289 1e-6
    expect_near c_junction_ff [dict get $estimate c_junction_ff] 1.1752894 1e-6
    expect_near c_channel_ff [dict get $estimate c_channel_ff] 2.4880268 1e-6
    expect_near c_in_ff [dict get $estimate c_in_ff] 6.9654289 1e-6
    expect_near c_out_ff [dict get $estimate c_out_ff] 4.8833162 1e-6
    expect_near p_inv [dict get $estimate p_inv] 0.7010790 1e-6
    expect_near r_eff_ohm [dict get $estimate r_eff_ohm] 2000 1e-9
    expect_near tau_ps [dict get $estimate tau_ps] 9.6561349 1e-6
    expect_equal bins [dict get $estimate bins] {x0 nmodel.2 x1 pmodel.1}
    expect_equal "drain shares" [dict get $estimate drain_shares] {x0 0.4 x1 0.5}
    expect_equal "resistance from" [dict get $estimate resistance_from] given
}

passes "hand estimate with the nfet resistance above the pfet" {
    set estimate [hand::estimate [handtest::path inverter.spice] tt \
        [dict create library [handtest::path kit.lib] resistance {nfet 3000 pfet 1000}]]
    expect_near r_eff_ohm [dict get $estimate r_eff_ohm] 2000 1e-9
}

passes "hand estimate takes the bin whose lower edge it meets" {
    set estimate [handtest::estimate bin_edges.spice]
    expect_equal bins [dict get $estimate bins] {x0 nmodel.1 x1 pmodel.1}
}

refuses "hand estimate of a pfet just narrower than every bin" {*0 bins of pmodel fit W = 9.9e-7 m*} {
    handtest::estimate narrow_pfet.spice
}

refuses "hand estimate of a netlist with no nfet" {*holds no nfet*} {
    handtest::estimate no_nfet.spice
}

refuses "hand estimate of a garbled device line" {*unparsed device line*as has no value*} {
    handtest::estimate garbled.spice
}

refuses "hand estimate with a wire outside the inverter" {*cw0 joins a and floating*} {
    handtest::estimate stray_wire.spice
}

refuses "hand estimate of a missing netlist" {*the netlist *absent.spice is missing*} {
    handtest::estimate absent.spice
}

refuses "hand estimate with a model bin missing cgso" {*the model pmodel.1 gives no cgso*} {
    handtest::estimate inverter.spice missing.lib
}

refuses "hand estimate with a model bin missing xpart" {*the model nmodel.2 gives no xpart*} {
    handtest::estimate inverter.spice no_xpart.lib
}

refuses "hand estimate with a missing model library" {*the model library *absent.lib is missing*} {
    handtest::estimate inverter.spice absent.lib
}

refuses "hand estimate at an unknown corner" {*unknown corner 'typical'*} {
    hand::estimate [handtest::path inverter.spice] typical \
        [dict create library [handtest::path kit.lib] resistance {nfet 1 pfet 1}]
}

refuses "hand estimate with a resistance that is not a number" {*no pfet resistance*} {
    hand::estimate [handtest::path inverter.spice] tt \
        [dict create library [handtest::path kit.lib] resistance {nfet 1000 pfet low}]
}

# SPICE PARAMETERS

passes "hand parameters through braces, quotes and nesting" {
    set pairs [hand::assignments {a = 1 b = {a*2} c = '3 + b' d = {min(a, 5e-1)}}]
    expect_equal names [dict keys $pairs] {a b c d}
    expect_near b [hand::parameter b [list $pairs]] 2
    expect_near c [hand::parameter c [list $pairs]] 5
    expect_near d [hand::parameter d [list $pairs]] 0.5
    expect_near "integer division" [hand::evaluate {1/2} {}] 0.5
}

refuses "hand parameter with a unit suffix" {*parameter u is not defined*} {
    hand::evaluate {1.5u} {}
}

refuses "hand parameters that refer to themselves" {*nest deeper than*} {
    hand::parameter a [list {a {a+1}}]
}

# JUNCTION SHARE

passes "hand junction share at the grading limits" {
    expect_near "ungraded" [hand::junction_share 0 0.7 1.8] 1.0
    expect_near "graded 1" [hand::junction_share 1 1.8 1.8] [expr {log(2)}]
    expect_near "graded 0.5" [hand::junction_share 0.5 1.0 1.8] 0.7481334 1e-7
}

# CHANNEL PARTITION

passes "hand drain share on each side of 50/50" {
    expect_near "40/60 at 0" [hand::drain_share 0] 0.4
    expect_near "40/60 just below 0.5" [hand::drain_share 0.49] 0.4
    expect_near "50/50" [hand::drain_share 0.5] 0.5
    expect_near "0/100 just above 0.5" [hand::drain_share 0.51] 0.0
    expect_near "0/100 at 1" [hand::drain_share 1] 0.0
}

refuses "hand drain share just below zero" {*xpart is -0.01, so the model has no channel charge*} {
    hand::drain_share -0.01
}

refuses "hand drain share of a word" {*xpart is 'zero', not a number*} {
    hand::drain_share zero
}

# ON-CURRENT

# A constant 1 mA takes 0.9 V / 1 mA = 900 s/F from VDD to VDD/2, so
# R = 900 / ln 2 = 1298.4255 ohm
passes "hand resistance of a constant current" {
    set points [lmap index {0 1 2 3} {list [expr {0.9 + 0.3 * $index}] 1e-3}]
    expect_near resistance [hand::resistance $points] 1298.4255 1e-4
}

refuses "hand resistance of points out of order" {*not in rising order*} {
    hand::resistance {{0.9 1e-3} {1.2 1e-3} {1.1 1e-3}}
}

proc handtest::records {{skip {}} {change {}}} {
    set lines {}
    foreach type {nfet pfet} sign {- {}} {
        for {set index 0} {$index <= $hand::steps} {incr index} {
            set line "HAND $type [expr {0.9 + 0.05 * $index}] ${sign}1e-3"
            if {"$type $index" eq $skip} {
                continue
            }
            if {"$type $index" eq [lindex $change 0]} {
                set line [lindex $change 1]
            }
            lappend lines $line
        }
    }
    return [join [list "Circuit: on-current" {*}$lines "HAND done" ""] \n]
}

passes "hand currents read back" {
    set points [hand::currents [handtest::records]]
    expect_equal "nfet count" [llength [dict get $points nfet]] [expr {$hand::steps + 1}]
    expect_near "nfet current" [lindex [dict get $points nfet] 0 1] 1e-3
    expect_near "pfet current" [lindex [dict get $points pfet] end 1] 1e-3
}

refuses "hand currents with a point missing" {*gave 18 pfet points, expected 19*} {
    hand::currents [handtest::records {pfet 4}]
}

refuses "hand currents with an empty measure" {*unparsed ngspice line 'HAND nfet 1.2'*} {
    hand::currents [handtest::records {} {{nfet 6} {HAND nfet 1.2}}]
}

refuses "hand currents with the nfet pushing current" {*nfet carries 1e-3 A*the wrong way*} {
    hand::currents [handtest::records {} {{nfet 3} {HAND nfet 1.05 1e-3}}]
}

refuses "hand currents without the last record" {*ends before its last record*} {
    hand::currents [string map {"HAND done" ""} [handtest::records]]
}

# Level-1 stand-ins with Vgs - Vt = 1.35 V and lambda = 0.05, integrated
# from 0.9 V to 1.8 V finely: nfet (beta 60u * 5 = 300 uA/V^2) 4539.74 ohm,
# pfet (beta 20u * 10 = 200 uA/V^2) 6809.61 ohm. The run's trapezoids over
# 0.05 V come within 0.02% of these.
passes "hand on-current run on level-1 stand-ins" {
    set folder [file join $handtest::scratch on_current]
    try {
        set resistance [hand::on_resistance [handtest::path inverter.spice] tt \
            [dict create models [list ".include \"[handtest::path stand_ins.sp]\""] folder $folder]]
    } finally {
        file delete -force $handtest::scratch
    }
    expect_near nfet [dict get $resistance nfet] 4539.74 2.0
    expect_near pfet [dict get $resistance pfet] 6809.61 2.0
}

passes "hand estimate with its own on-current run" {
    set folder [file join $handtest::scratch estimate]
    try {
        set estimate [hand::estimate [handtest::path inverter.spice] tt [dict create \
            library [handtest::path kit.lib] folder $folder \
            models [list ".include \"[handtest::path stand_ins.sp]\""]]]
    } finally {
        file delete -force $handtest::scratch
    }
    expect_equal "resistance from" [dict get $estimate resistance_from] "ngspice on-current"
    expect_near r_eff_ohm [dict get $estimate r_eff_ohm] [expr {(4539.74 + 6809.61) / 2}] 2.0
    expect_near c_in_ff [dict get $estimate c_in_ff] 6.9654289 1e-6
}

# COMMAND

refuses "hand command with a missing netlist" {exit 1:*hand: the netlist *absent.spice is missing*} {
    if {[catch {exec tclsh [file join $::root study hand.tcl] [handtest::path absent.spice] tt 2>@1} output options]} {
        error "exit [lindex [dict get $options -errorcode] 2]: $output"
    }
    set output
}
