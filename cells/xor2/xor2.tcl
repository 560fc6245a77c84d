source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval xor2 {}

# The AOI21 takes wn and wp, the NOR2 that feeds its GU input wm and wq.
# gu_nmos lists the GU gates that carry an NMOS finger.
proc xor2::draw {drive wn wp wm wq gu_nmos} {
    set x0 0.28
    set right [band::pair2_right [band::beside $x0 [expr {6 * $drive}]] 1]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin xor2_$drive $sites

    set core [band::xor21 -x $x0 -form xor -units $drive -wn $wn -wp $wp -upper $gu_nmos \
        -pair_units 1 -pair_wn $wm -pair_wp $wq]

    # PINS
    template::pin H input [band::landing [band::middle [dict get $core h]] 5]
    template::pin C input [band::landing [band::middle [dict get $core c]] 6]
    template::pin S output [band::landing [band::middle [dict get $core out]] 4]

    template::finish
}

# DRIVES
xor2::draw 2 0.76 2.16 0.64 2.16 {1 6 7 12}
