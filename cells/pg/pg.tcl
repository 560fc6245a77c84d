source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval pg {}

# A NAND2 for GN on the left, then the AOI21 and NOR2 of the half sum, whose
# NOR2 also gives PN. The AOI21 takes wn and wp, the NAND2 wn and wq, the
# NOR2 wm and wr. gu_nmos lists the AOI21's GU gates that carry an NMOS
# finger.
proc pg::draw {drive wn wp wq wm wr gu_nmos} {
    set x0 0.28
    set core_x [band::beside $x0 [expr {4 * $drive}]]
    set right [band::pair2_right [band::beside $core_x [expr {6 * $drive}]] $drive]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin pg_$drive $sites

    set nand [band::pair2 -x $x0 -units $drive -wn $wn -wp $wq -form nand]
    set sum [band::xor21 -x $core_x -form xor -units $drive -wn $wn -wp $wp -upper $gu_nmos \
        -pair_units $drive -pair_wn $wm -pair_wp $wr]

    # A AND B TO THE NAND2
    # The NAND2's output strap stands between the cores on rows 4 to 7, so
    # A is linked on track row 5 and B on track row 6, their mcons staggered.
    band::link 5 [list [lindex [dict get $nand upper] 1] [lindex [dict get $sum h] 0]]
    band::link 6 [list [lindex [dict get $nand lower] 1] [lindex [dict get $sum c] 0]]

    # PINS
    template::pin A input [band::landing [band::middle [dict get $sum h]] 5]
    template::pin B input [band::landing [band::middle [dict get $sum c]] 6]
    template::pin GN output [band::landing [band::middle [dict get $nand out]] 4]
    template::pin PN output [band::landing [band::middle [dict get $sum pair_out]] 4]
    template::pin H output [band::landing [band::middle [dict get $sum out]] 4]

    template::finish
}

# DRIVES
pg::draw 2 0.80 2.16 1.3 0.50 2.16 {1 12}
