source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval inv {}

# Leftmost column x such that the input's poly contact, over source column
# pad_column, lands within 0.08 um of an li1 track column. The contact keeps
# 0.32 um from the left edge, so that its NPC stays 0.27 um from the NPC of a
# mirrored neighbour's contact.
proc inv::origin {pad_column} {
    set x0 0.28
    while {1} {
        set pad_x [expr {$x0 + 0.43 * $pad_column}]
        set i [expr {round(($pad_x - $template::first_x) / $template::pitch_x)}]
        if {$pad_x >= 0.32 - 1e-9 && $i >= 0 && abs([template::grid_x $i] - $pad_x) <= 0.08 + 1e-9} {
            return [list $x0 $i]
        }
        set x0 [expr {$x0 + 0.005}]
    }
}

proc inv::draw {drive fingers wn wp} {
    set pad_column [expr {2 * int(round($fingers / 4.0))}]
    lassign [origin $pad_column] x0 pad_track
    set last [expr {$x0 + 0.43 * $fingers}]
    set sites [expr {int(ceil(($last + 0.145 + $template::side_margin) / $template::site_w - 1e-9))}]
    set cell [template::begin inv_$drive $sites]

    # DEVICES
    lassign [template::stage $x0 $fingers $wn $wp] n
    lassign [dict get $n li] nl1 nl2

    # INPUT
    set gates [dict get $n gates]
    set pad_x [lindex [dict get $n columns] $pad_column]
    set gy $template::gate_y
    set left [expr {min([lindex $gates 0] - 0.075, $pad_x - 0.165)}]
    set right [expr {max([lindex $gates end] + 0.075, $pad_x + 0.165)}]
    pcell::paint poly $left [expr {$gy - 0.075}] $right [expr {$gy + 0.075}]
    pcell::polycon -x $pad_x -y $gy
    set landing [template::access $pad_track 6]
    template::pin A input $landing

    # OUTPUT
    # Drain columns meet in one li1 bar just above the NMOS sources
    set drains {}
    foreach {source drain} [dict get $n columns] {
        if {$drain ne {}} { lappend drains $drain }
    }
    if {[llength $drains] > 1} {
        set bar [expr {$nl2 + 0.17}]
        if {$bar + 0.17 > $template::gate_y - 0.085 - 0.17 + 1e-9} {
            error "inv::draw: NMOS W $wn um leaves no room for the drain bar"
        }
        pcell::paint li [expr {[lindex $drains 0] - 0.085}] $bar [expr {[lindex $drains end] + 0.085}] [expr {$bar + 0.17}]
    }
    set drain_x [lindex [dict get $n columns] 1]
    set y_track [expr {round(($drain_x - $template::first_x) / $template::pitch_x)}]
    set landing [template::access $y_track 3]
    template::pin Y output $landing

    template::finish
}

# DRIVES
inv::draw 1 1 0.84 2.20
inv::draw 2 2 0.84 2.20
inv::draw 4 4 0.84 2.20
