source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech band.tcl]

namespace eval pg {}

# A NAND2 for GN on the left, then the AOI21 and NOR2 of the half sum, and
# a NOR2 for PN on the right. The half sum's NOR2 feeds the AOI21 alone and
# keeps H clear of the load on PN. The AOI21 takes wn and wp, the NAND2 wn
# and wq, the PN NOR2 wm and wr, and the half sum's NOR2 inner_units,
# inner_wn and inner_wp. gu_nmos lists the AOI21's GU gates that carry an
# NMOS finger.
proc pg::draw {drive wn wp wq wm wr gu_nmos inner_units inner_wn inner_wp} {
    set x0 0.28
    set core_x [band::beside $x0 [expr {4 * $drive}]]
    set inner_x [band::beside $core_x [expr {6 * $drive}]]
    set nor_x [band::beside $inner_x [expr {4 * $inner_units}]]
    set right [band::pair2_right $nor_x $drive]
    set sites [expr {int(ceil(($right + 0.085) / $template::site_w - 1e-9))}]
    template::begin pg_$drive $sites

    set nand [band::pair2 -x $x0 -units $drive -wn $wn -wp $wq -form nand]
    set sum [band::xor21 -x $core_x -form xor -units $drive -wn $wn -wp $wp -upper $gu_nmos \
        -pair_units $inner_units -pair_wn $inner_wn -pair_wp $inner_wp]
    set nor [band::pair2 -x $nor_x -units $drive -wn $wm -wp $wr -form nor]

    # A AND B TO BOTH PAIRS
    # The output straps of the NAND2 and of the half sum's NOR2 stand on
    # rows 4 to 7, so A is linked on track row 5 and B on track row 6, their
    # mcons staggered. The row 6 link runs over the one that band::xor21
    # draws from the AOI21 to its NOR2.
    band::link 5 [list [lindex [dict get $nand upper] 1] [lindex [dict get $sum h] 0] \
        [lindex [dict get $nor upper] 1]]
    band::link 6 [list [lindex [dict get $nand lower] 1] [lindex [dict get $sum c] 0] \
        [lindex [dict get $nor lower] 1]]

    # PINS
    template::pin A input [band::landing [band::middle [dict get $sum h]] 5]
    template::pin B input [band::landing [band::middle [dict get $sum c]] 6]
    template::pin GN output [band::landing [band::middle [dict get $nand out]] 4]
    template::pin PN output [band::landing [band::middle [dict get $nor out]] 4]
    template::pin H output [band::landing [band::middle [dict get $sum out]] 4]

    template::finish
}

# DRIVES
pg::draw 2 0.80 2.16 1.3 0.54 2.16 {1 12} 2 0.50 2.16
