source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval gray_aoi {}

# gu_nmos lists the GU gates that also carry an NMOS finger, gu_pmos those
# that carry a PMOS finger (all by default)
proc gray_aoi::draw {drive wn wp gu_nmos {gu_pmos all}} {
    set x0 0.28
    set gates [expr {6 * $drive}]
    set sites [expr {int(ceil(($x0 + $gates * $band::pitch + 0.145 + $template::side_margin) / $template::site_w - 1e-9))}]
    template::begin gray_aoi_$drive $sites

    set core [band::aoi21 -x $x0 -units $drive -wn $wn -wp $wp -gu_nmos $gu_nmos -gu_pmos $gu_pmos]

    # PINS
    template::pin GU input [template::access [dict get $core gu_track] 6]
    template::pin PU input [band::landing [band::middle [dict get $core pu]] 5]
    template::pin GL input [band::landing [band::middle [dict get $core gl]] 6]
    template::pin GN output [band::landing [band::middle [dict get $core gn]] 4]

    template::finish
}

# DRIVES
gray_aoi::draw 2 0.84 1.96 {1 12}
