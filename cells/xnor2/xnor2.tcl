source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval xnor2 {}

# The OAI21 takes wn and wp, the NAND2 that feeds its GUN input wm and wq.
# gun_pmos lists the GUN gates that carry a PMOS finger.
proc xnor2::draw {drive wn wp wm wq gun_pmos} {
    set x0 0.28
    set right [band::pair2_right [band::beside $x0 [expr {6 * $drive}]] 1]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin xnor2_$drive $sites

    set core [band::xor21 -x $x0 -form xnor -units $drive -wn $wn -wp $wp -upper $gun_pmos \
        -pair_units 1 -pair_wn $wm -pair_wp $wq]

    # PINS
    template::pin H input [band::landing [band::middle [dict get $core h]] 5]
    template::pin C input [band::landing [band::middle [dict get $core c]] 6]
    template::pin S output [band::landing [band::middle [dict get $core out]] 7]

    template::finish
}

# DRIVES
xnor2::draw 2 0.78 2.16 0.84 1.3 {1 12}
