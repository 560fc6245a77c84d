source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval gray_oai {}

# gun_pmos lists the GUN gates that also carry a PMOS finger, gun_nmos those
# that carry an NMOS finger (all by default)
proc gray_oai::draw {drive wn wp gun_pmos {gun_nmos all}} {
    set x0 0.28
    set gates [expr {6 * $drive}]
    set sites [expr {int(ceil(($x0 + $gates * $band::pitch + 0.145 + $template::side_margin) / $template::site_w - 1e-9))}]
    template::begin gray_oai_$drive $sites

    set core [band::oai21 -x $x0 -units $drive -wn $wn -wp $wp -gun_pmos $gun_pmos -gun_nmos $gun_nmos]

    # PINS
    template::pin GUN input [template::access [dict get $core gun_track] 6]
    template::pin PUN input [band::landing [band::middle [dict get $core pun]] 5]
    template::pin GLN input [band::landing [band::middle [dict get $core gln]] 6]
    template::pin G output [band::landing [band::middle [dict get $core g]] 7]

    template::finish
}

# DRIVES
gray_oai::draw 2 0.76 2.16 {1 12}
