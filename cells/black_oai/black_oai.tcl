source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval black_oai {}

# The OAI21 core on the left and the NOR2 core on the right share the PUN
# wire. gun_pmos lists the GUN gates of the OAI21 that carry a PMOS finger,
# gun_nmos those that carry an NMOS finger (all by default).
proc black_oai::draw {drive wn wp wm gun_pmos {gun_nmos all}} {
    set x0 0.28
    set oai_gates [expr {6 * $drive}]

    set nor_x [band::beside $x0 $oai_gates]
    set right [band::pair2_right $nor_x $drive]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin black_oai_$drive $sites

    set oai [band::oai21 -x $x0 -units $drive -wn $wn -wp $wp -gun_pmos $gun_pmos -gun_nmos $gun_nmos]
    set nor [band::pair2 -x $nor_x -units $drive -wn $wm -wp $wp -form nor]
    band::wire low [lindex [dict get $oai pun] 1] [lindex [dict get $nor upper] 0]

    # PINS
    template::pin GUN input [template::access [dict get $oai gun_track] 6]
    template::pin PUN input [band::landing [band::middle [dict get $oai pun]] 5]
    template::pin GLN input [band::landing [band::middle [dict get $oai gln]] 6]
    template::pin PLN input [band::landing [band::middle [dict get $nor lower]] 6]
    template::pin G output [band::landing [band::middle [dict get $oai g]] 7]
    template::pin P output [band::landing [band::middle [dict get $nor out]] 4]

    template::finish
}

# DRIVES
black_oai::draw 2 0.76 2.16 0.52 {1 12}
