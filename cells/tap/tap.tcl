source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval tap {}

# Substrate tap under VSS and n-well tap under VDD, each on a one-site column.
# The implants swap locally, PSDM round the substrate tap and NSDM round the
# well tap, and reach both side edges so that they meet the neighbours'
# implants without a gap.
proc tap::draw {drive} {
    set cell [template::begin tap_$drive 1]
    set w [template::width]
    set h $template::height
    set x1 $template::side_margin
    set x2 [expr {$w - $template::side_margin}]
    set length 0.87

    # The rail edges keep the implant of the neighbouring cells, NSDM under
    # VSS and PSDM under VDD, in strips 0.38 um deep, so that two taps meeting
    # corner to corner across a shared rail leave no checkerboard of implant.
    set strip 0.38
    set enclosure 0.125
    set tap_y [expr {$strip + $enclosure}]

    set ptap [pcell::ptap -x $x1 -y $tap_y -w [expr {$x2 - $x1}] -h $length]
    set ntap [pcell::ntap -x $x1 -y [expr {$h - $tap_y - $length}] -w [expr {$x2 - $x1}] -h $length]

    # Straps into the rails' li1
    lassign [dict get $ptap li] lx1 ly1 lx2 ly2
    pcell::paint li $lx1 0 $lx2 $ly2
    lassign [dict get $ntap li] lx1 ly1 lx2 ly2
    pcell::paint li $lx1 $ly1 $lx2 $h

    # The band between the taps is left without implant, which is legal as
    # it holds no diffusion.
    set swap [expr {$tap_y + $length + 0.13}]
    template::hint nsdm 0 0 $w $strip
    template::hint psdm 0 $strip $w $swap
    template::hint nsdm 0 [expr {$h - $swap}] $w [expr {$h - $strip}]
    template::hint psdm 0 [expr {$h - $strip}] $w $h

    template::finish -class "CORE WELLTAP"
}

# DRIVES
tap::draw 1
