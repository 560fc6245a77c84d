source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval black_aoi {}

# The AOI21 core on the left and the NAND2 core on the right share the PU
# wire. gu_nmos lists the GU gates of the AOI21 that carry an NMOS finger,
# gu_pmos those that carry a PMOS finger (all by default).
proc black_aoi::draw {drive wn wp wq gu_nmos {gu_pmos all}} {
    set x0 0.28
    set aoi_gates [expr {6 * $drive}]

    set nand_x [band::beside $x0 $aoi_gates]
    set right [band::pair2_right $nand_x $drive]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin black_aoi_$drive $sites

    set aoi [band::aoi21 -x $x0 -units $drive -wn $wn -wp $wp -gu_nmos $gu_nmos -gu_pmos $gu_pmos]
    set nand [band::pair2 -x $nand_x -units $drive -wn $wn -wp $wq -form nand]
    band::wire low [lindex [dict get $aoi pu] 1] [lindex [dict get $nand upper] 0]

    # PINS
    template::pin GU input [template::access [dict get $aoi gu_track] 6]
    template::pin PU input [band::landing [band::middle [dict get $aoi pu]] 5]
    template::pin GL input [band::landing [band::middle [dict get $aoi gl]] 6]
    template::pin PL input [band::landing [band::middle [dict get $nand lower]] 6]
    template::pin GN output [band::landing [band::middle [dict get $aoi gn]] 4]
    template::pin PN output [band::landing [band::middle [dict get $nand out]] 4]

    template::finish
}

# DRIVES
black_aoi::draw 2 0.84 1.96 1.3 {1 12}
