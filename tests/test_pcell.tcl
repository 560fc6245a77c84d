proc fet {type args} {
    return [pcell::fet -type $type -w 0.42 -fingers 1 -x 0.28 -y 0.40 {*}$args]
}

proc pin {args} {
    return [pcell::pin -name A -layer li1 -box {0 0 0.17 0.17} -class input {*}$args]
}

proc rect_width {rect} {
    return [expr {[lindex $rect 2] - [lindex $rect 0]}]
}

proc rect_height {rect} {
    return [expr {[lindex $rect 3] - [lindex $rect 1]}]
}

# Magic reads met1 and metal1 as one layer, and pcell.tcl paints both names
proc magic_layers {} {
    set aliases {met1 metal1 met2 metal2}
    return [lsort -unique [lmap layer [stub::layers] {
        expr {[dict exists $aliases $layer] ? [dict get $aliases $layer] : $layer}
    }]]
}

proc centre_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}

# TRANSISTOR LIMITS

foreach type {nfet_01v8 pfet_01v8} {
    refuses "$type W 0.415" {*W * um is outside*} {fet $type -w 0.415}
    passes "$type W 0.42" {fet $type -w 0.42}
    passes "$type W 100" {fet $type -w 100}
    refuses "$type W 100.005" {*W * um is outside*} {fet $type -w 100.005}
    refuses "$type W off grid" {*W 0.423 um is off the 0.005 um grid} {fet $type -w 0.423}

    refuses "$type L 0.145" {*L * um is outside*} {fet $type -l 0.145}
    passes "$type L 0.15" {fet $type -l 0.15}
    passes "$type L 20" {fet $type -l 20}
    refuses "$type L 20.005" {*L * um is outside*} {fet $type -l 20.005}

    refuses "$type fingers 0" {*fingers must be a whole number from 1 to 64*} {fet $type -fingers 0}
    passes "$type fingers 1" {fet $type -fingers 1}
    passes "$type fingers 64" {fet $type -fingers 64}
    refuses "$type fingers 65" {*fingers must be a whole number from 1 to 64*} {fet $type -fingers 65}
}

refuses "unknown device nokit_nfet" {*unknown device 'nokit_nfet'*} {fet nokit_nfet}

# OPTIONS

refuses "fet without -type" {*missing option -type} {pcell::fet -w 0.42 -fingers 1 -x 0.28 -y 0.40}
refuses "fet without -w" {*missing option -w} {pcell::fet -type nfet_01v8 -fingers 1 -x 0.28 -y 0.40}
refuses "fet without options" {*missing option*} {pcell::fet}
refuses "fet unknown option -m" {*unknown option -m} {fet nfet_01v8 -m 2}
refuses "fet odd number of option words" {*-key value pairs} {fet nfet_01v8 -w}
refuses "fet option word without a dash" {*option*} {
    pcell::fet type nfet_01v8 -w 0.42 -fingers 1 -x 0.28 -y 0.40
}

# GARBLED INPUT

refuses "fet W not a number" {*W 'abc' is not a number} {fet nfet_01v8 -w abc}
refuses "fet W empty" {*W '' is not a number} {fet nfet_01v8 -w {}}
refuses "fet x not a number" {*x '0.28u' is not a number} {fet nfet_01v8 -x 0.28u}
refuses "fet fingers not a number" {*fingers must be*} {fet nfet_01v8 -fingers two}
refuses "fet fingers 2.0" {*fingers must be*} {fet nfet_01v8 -fingers 2.0}

# Tcl reads a leading zero as octal, so 010 would draw 8 fingers
refuses "fet fingers 010" {*fingers*} {fet nfet_01v8 -fingers 010}

refuses "fet two flags for 2 fingers" {*-contacts needs 3 flags, got 2} {
    fet nfet_01v8 -fingers 2 -contacts {1 1}
}
refuses "fet four flags for 2 fingers" {*-contacts needs 3 flags, got 4} {
    fet nfet_01v8 -fingers 2 -contacts {1 1 1 1}
}
refuses "fet contact flag 2" {*contact flag '2' is neither 0 nor 1} {
    fet nfet_01v8 -fingers 2 -contacts {1 2 1}
}
refuses "fet bare first column" {*outer columns must be contacted} {fet nfet_01v8 -fingers 2 -contacts {0 1 1}}
refuses "fet bare last column" {*outer columns must be contacted} {fet nfet_01v8 -fingers 2 -contacts {1 1 0}}

# GATE POLY

# Diffusion of the default fet runs from y = 0.40 to 0.82
passes "fet poly_bottom 0.27" {fet nfet_01v8 -poly_bottom 0.27}
refuses "fet poly_bottom 0.275" {*gate poly must reach 0.13 um past the diffusion} {fet nfet_01v8 -poly_bottom 0.275}
passes "fet poly_top 0.95" {fet nfet_01v8 -poly_top 0.95}
refuses "fet poly_top 0.945" {*gate poly must reach 0.13 um past the diffusion} {fet nfet_01v8 -poly_top 0.945}
refuses "fet poly_top off grid" {*off the 0.005 um grid} {fet nfet_01v8 -poly_top 0.953}

# SHORT CUTS

# Diffusion of the default fet runs from y = 0.40 to 0.82, so a full cut runs
# from 0.44 to 0.78
passes "fet short cut on one column" {
    set f [fet nfet_01v8 -fingers 2 -cuts {{} {0.60 0.78} {}}]
    set cuts [stub::rects ndc]
    expect_equal "cuts" [llength $cuts] 3
    expect_near "short cut bottom" [lindex $cuts 1 1] 0.60
    expect_near "short cut top" [lindex $cuts 1 3] 0.78
    expect_near "full cut bottom" [lindex $cuts 0 1] 0.44
    expect_equal "column li" [dict get $f column_li] {{0.36 0.86} {0.52 0.86} {0.36 0.86}}
}
passes "fet cut span of 0.17" {fet nfet_01v8 -fingers 1 -cuts {{0.44 0.61} {}}}
refuses "fet cut span of 0.165" {*at least 0.17 um*} {fet nfet_01v8 -fingers 1 -cuts {{0.44 0.605} {}}}
refuses "fet cut span below the diffusion" {*lie within 0.44 to 0.78} {fet nfet_01v8 -fingers 1 -cuts {{0.435 0.78} {}}}
refuses "fet cut span above the diffusion" {*lie within 0.44 to 0.78} {fet nfet_01v8 -fingers 1 -cuts {{} {0.44 0.785}}}
refuses "fet two cut spans for 2 fingers" {*-cuts needs 3 entries, got 2} {fet nfet_01v8 -fingers 2 -cuts {{} {}}}
refuses "fet cut span of one number" {*cut span '0.5' is not {y1 y2}} {fet nfet_01v8 -fingers 1 -cuts {0.5 {}}}
refuses "fet cut span not a number" {*cut span 'a' is not a number} {fet nfet_01v8 -fingers 1 -cuts {{a 0.7} {}}}
refuses "fet cut span on a bare column" {*uncontacted column cannot take a cut span} {
    fet nfet_01v8 -fingers 2 -contacts {1 0 1} -cuts {{} {0.5 0.7} {}}
}

# POLY CONTACT

passes "polycon horizontal" {pcell::polycon -x 1.0 -y 2.21}
passes "polycon vertical" {pcell::polycon -x 1.0 -y 2.21 -direction v}
refuses "polycon direction d" {*direction must be h or v} {pcell::polycon -x 1.0 -y 2.21 -direction d}
passes "polycon vertical with a horizontal li1 pad" {
    set pad [pcell::polycon -x 1.0 -y 2.21 -direction v -li h]
    foreach what {x1 y1 x2 y2} value $pad expected {0.835 2.125 1.165 2.295} {
        expect_near "li1 $what" $value $expected
    }
    set poly [lindex [stub::rects poly] 0]
    foreach what {x1 y1 x2 y2} value $poly expected {0.865 2.045 1.135 2.375} {
        expect_near "poly $what" $value $expected
    }
}
refuses "polycon li d" {*li must be h or v} {pcell::polycon -x 1.0 -y 2.21 -li d}
refuses "polycon x off grid" {*x 1.002 um is off the 0.005 um grid} {pcell::polycon -x 1.002 -y 2.21}
refuses "polycon without -y" {*missing option -y} {pcell::polycon -x 1.0}

# TAPS

passes "ptap 0.41 x 0.41" {pcell::ptap -w 0.41 -x 0 -y 0}
passes "ptap 0.41 x 0.19" {pcell::ptap -w 0.41 -h 0.19 -x 0 -y 0}
refuses "ptap 0.41 x 0.185" {*cannot hold a contact*} {pcell::ptap -w 0.41 -h 0.185 -x 0 -y 0}
passes "ptap 0.19 x 0.41" {pcell::ptap -w 0.19 -h 0.41 -x 0 -y 0}
refuses "ptap 0.185 x 0.41" {*cannot hold a contact*} {pcell::ptap -w 0.185 -h 0.41 -x 0 -y 0}
refuses "ptap 0.405 x 0.405" {*cannot hold a contact*} {pcell::ptap -w 0.405 -h 0.405 -x 0 -y 0}
refuses "ntap 0.405 x 0.405" {*cannot hold a contact*} {pcell::ntap -w 0.405 -h 0.405 -x 0 -y 0}
refuses "ntap without -w" {*missing option -w} {pcell::ntap -x 0 -y 0}

passes "ptap layers" {
    pcell::ptap -w 0.41 -x 0 -y 0
    expect_equal "layers" [stub::layers] {li psc psd}
}
passes "ntap layers" {
    pcell::ntap -w 0.41 -x 0 -y 0
    expect_equal "layers" [stub::layers] {li nsc nsd}
}

# GUARD RING

passes "guard ring width 0.41" {pcell::guard_ring -box {0 0 2 1} -type ptap -width 0.41}
refuses "guard ring width 0.405" {*width * um is under 0.41 um} {pcell::guard_ring -box {0 0 2 1} -type ptap -width 0.405}
refuses "guard ring of nwell" {*type must be ptap or ntap*} {pcell::guard_ring -box {0 0 2 1} -type nwell}
refuses "guard ring box of three numbers" {*-box needs four numbers} {pcell::guard_ring -box {0 0 2} -type ntap}

passes "guard ring outline" {
    set ring [pcell::guard_ring -box {0 0 2 1} -type ptap]
    foreach what {x1 y1 x2 y2} value [dict get $ring outer] expected {-0.68 -0.68 2.68 1.68} {
        expect_near "outer $what" $value $expected
    }
    expect_equal "psd bars" [llength [stub::rects psd]] 4
}

# The bars' straps must meet at every corner, or li.3 fails between them
passes "guard ring li1 closed at the corners" {
    pcell::guard_ring -box {0 0 2 1} -type ntap
    foreach corner {{-0.475 -0.31} {2.475 -0.31} {-0.475 1.31} {2.475 1.31}} {
        lassign $corner x y
        set covered 0
        foreach rect [stub::rects li] {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} { set covered 1 }
        }
        expect_equal "li1 at corner $x $y" $covered 1
    }
}

# VIA STACKS

passes "via stack li1 to met1" {pcell::via_stack -from li1 -to met1 -box {0 0 0.17 0.17}}
passes "via stack li1 to met2" {pcell::via_stack -from li1 -to met2 -box {0 0 0.17 0.17}}
passes "via stack met1 to met2" {pcell::via_stack -from met1 -to met2 -box {0 0 0.15 0.15}}
refuses "via stack met1 down to li1" {*cannot stack from 'met1' to 'li1'*} {pcell::via_stack -from met1 -to li1 -box {0 0 0.17 0.17}}
refuses "via stack met2 down to met1" {*cannot stack from 'met2' to 'met1'*} {pcell::via_stack -from met2 -to met1 -box {0 0 0.15 0.15}}
refuses "via stack met1 to met1" {*cannot stack*} {pcell::via_stack -from met1 -to met1 -box {0 0 0.15 0.15}}
refuses "via stack to met3" {*cannot stack from 'met2' to 'met3'*} {pcell::via_stack -from met2 -to met3 -box {0 0 0.15 0.15}}
refuses "via stack from poly" {*cannot stack from 'poly'*} {pcell::via_stack -from poly -to met1 -box {0 0 0.17 0.17}}
refuses "via stack mcon box 0.165" {*smaller than one mcon cut*} {pcell::via_stack -from li1 -to met1 -box {0 0 0.165 0.17}}
refuses "via stack via box 0.145" {*smaller than one via cut*} {pcell::via_stack -from met1 -to met2 -box {0 0 0.15 0.145}}
refuses "via stack box of five numbers" {*-box needs four numbers} {pcell::via_stack -from li1 -to met1 -box {0 0 0.17 0.17 0}}
refuses "via stack box off grid" {*off the 0.005 um grid} {pcell::via_stack -from li1 -to met1 -box {0 0 0.171 0.17}}

# Magic cuts via1 only where its via area leaves 0.055 um of metal round the cut
passes "via stack via area grown round the cut" {
    pcell::via_stack -from met1 -to met2 -box {0 0 0.15 0.15}
    set area [lindex [stub::rects via] 0]
    foreach what {x1 y1 x2 y2} value $area expected {-0.055 -0.055 0.205 0.205} {
        expect_near "via $what" $value $expected
    }
}

passes "via stack li1 to met2 layers" {
    set top [pcell::via_stack -from li1 -to met2 -box {0 0 0.17 0.17}]
    expect_equal "layers" [magic_layers] {li mcon metal1 metal2 via}
    foreach what {x1 y1 x2 y2} value $top expected {-0.055 -0.085 0.225 0.255} {
        expect_near "met2 $what" $value $expected
    }
}

# PINS

passes "pin on li1" {
    pin
    expect_equal "label" $stub::labels {{A li 0.000 0.000 0.170 0.170}}
    expect_equal "port calls" $stub::calls {{port make} {port class input} {port use signal}}
}
passes "pin on met1 with index" {
    pin -layer met1 -class output -index 2
    expect_equal "label layer" [lindex $stub::labels 0 1] metal1
    expect_equal "port make" [lindex $stub::calls 0] {port make 2}
}
refuses "pin on met3" {*layer 'met3' is not one of*} {pin -layer met3}
refuses "pin on poly" {*layer 'poly' is not one of*} {pin -layer poly}
refuses "pin class in" {*class 'in' is not*} {pin -class in}
refuses "pin use analog" {*use 'analog' is not*} {pin -use analog}
refuses "pin name 1A" {*'1A' is not a port name} {pin -name 1A}
refuses "pin box of three numbers" {*-box needs four numbers} {pin -box {0 0 0.17}}
refuses "pin empty box" {*empty box*} {pin -box {0 0 0 0.17}}
refuses "pin box off grid" {*off the 0.005 um grid} {pin -box {0 0 0.171 0.17}}
refuses "pin without -name" {*missing option -name} {pcell::pin -layer li1 -box {0 0 0.17 0.17}}

# GEOMETRY

passes "4-finger nfet diffusion" {
    fet nfet_01v8 -w 0.84 -fingers 4
    set diff [stub::rects ndiff]
    expect_equal "ndiff count" [llength $diff] 1
    set diff [lindex $diff 0]

    # Contacted gate pitch 0.43 and 0.06 of diffusion past each end contact
    expect_near "ndiff width" [rect_width $diff] [expr {4 * 0.43 + 2 * (0.085 + 0.06)}]
    expect_near "ndiff height" [rect_height $diff] 0.84
    set contacts [stub::rects ndc]
    expect_equal "ndc count" [llength $contacts] 5
    for {set i 1} {$i < 5} {incr i} {
        set step [expr {[centre_x [lindex $contacts $i]] - [centre_x [lindex $contacts $i-1]]}]
        expect_near "ndc pitch $i" $step 0.43
    }
    expect_near "ndiff past first ndc" [expr {[lindex $contacts 0 0] - [lindex $diff 0]}] 0.06
    expect_near "ndiff past last ndc" [expr {[lindex $diff 2] - [lindex $contacts end 2]}] 0.06
}

foreach length {0.15 0.18} {
    passes "4-finger nfet gates L $length" {
        fet nfet_01v8 -w 0.84 -fingers 4 -l $length
        set gates [stub::rects nfet]
        expect_equal "gate count" [llength $gates] 4
        foreach gate $gates poly [stub::rects poly] {
            expect_near "gate width" [rect_width $gate] $length
            expect_near "gate height" [rect_height $gate] 0.84
            expect_near "poly width" [rect_width $poly] $length
            expect_near "poly below diffusion" [expr {[lindex $gate 1] - [lindex $poly 1]}] 0.13
            expect_near "poly above diffusion" [expr {[lindex $poly 3] - [lindex $gate 3]}] 0.13
        }
    }
}

passes "pfet paints p layers only" {
    fet pfet_01v8 -fingers 2
    expect_equal "layers" [stub::layers] {li pdc pdiff pfet poly}
}

passes "2-finger nfet with bare middle column" {
    set device [fet nfet_01v8 -fingers 2 -contacts {1 0 1}]
    set gates [stub::rects nfet]
    expect_equal "gate count" [llength $gates] 2
    expect_near "gate spacing" [expr {[lindex $gates 1 0] - [lindex $gates 0 2]}] 0.21
    expect_equal "ndc count" [llength [stub::rects ndc]] 2
    expect_equal "li count" [llength [stub::rects li]] 2
    expect_equal "contacted" [dict get $device contacted] {1 0 1}
}

# HORIZONTAL GATES

passes "fet orient v draws the default device" {
    fet nfet_01v8 -fingers 2 -l 0.6
    set default $stub::painted
    stub::reset
    fet nfet_01v8 -fingers 2 -l 0.6 -orient v
    expect_equal "painted" $stub::painted $default
}

# Left edge at x = 0.235 and lowest column centred on y = 0.425
passes "fet orient h runs its gate across the diffusion" {
    set device [pcell::fet -type nfet_01v8 -w 0.42 -l 0.6 -fingers 1 -x 0.235 -y 0.425 -orient h]
    foreach layer {ndiff nfet poly} expected {
        {0.235 0.28 0.655 1.45} {0.235 0.565 0.655 1.165} {0.105 0.565 0.785 1.165}
    } {
        set rect [lindex [stub::rects $layer] 0]
        foreach what {x1 y1 x2 y2} value $rect number $expected {
            expect_near "$layer $what" $value $number
        }
    }
    set cuts [stub::rects ndc]
    expect_equal "ndc count" [llength $cuts] 2
    expect_near "lower cut bottom" [lindex $cuts 0 1] 0.34
    expect_near "upper cut top" [lindex $cuts 1 3] 1.39
    expect_near "cut left" [lindex $cuts 0 0] 0.275
    foreach what {x1 y1 x2 y2} value [dict get $device diff] number {0.235 0.28 0.655 1.45} {
        expect_near "diff $what" $value $number
    }
    foreach y [dict get $device columns] expected {0.425 1.305} {
        expect_near "column" $y $expected
    }
}

passes "fet orient h stacks two gates on a bare column" {
    pcell::fet -type nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -contacts {1 0 1} -x 0 -y 0.285 -orient h
    set gates [stub::rects nfet]
    expect_equal "gate count" [llength $gates] 2
    expect_near "gate spacing" [expr {[lindex $gates 1 1] - [lindex $gates 0 3]}] 0.21
    expect_near "gate width" [rect_width [lindex $gates 0]] 0.42
}

passes "fet with a length per finger" {
    set device [fet nfet_01v8 -fingers 2 -contacts {1 0 1} -l {0.15 1.0}]
    set gates [stub::rects nfet]
    expect_near "first gate length" [rect_width [lindex $gates 0]] 0.15
    expect_near "second gate length" [rect_width [lindex $gates 1]] 1.0
    expect_near "gate spacing" [expr {[lindex $gates 1 0] - [lindex $gates 0 2]}] 0.21
    expect_equal "lengths" [dict get $device l] {0.15 1.0}
}
passes "fet with one length for two fingers" {
    set device [fet nfet_01v8 -fingers 2 -l 0.5]
    expect_near "length" [dict get $device l] 0.5
    expect_equal "gate count" [llength [stub::rects nfet]] 2
}
refuses "fet two lengths for three fingers" {*-l needs one length or 3, got 2} {fet nfet_01v8 -fingers 3 -l {0.15 1.0}}
refuses "fet without a length" {*-l needs one length or 1, got 0} {fet nfet_01v8 -l {}}
refuses "fet second length 0.145" {*L 0.145 um is outside*} {fet nfet_01v8 -fingers 2 -l {0.15 0.145}}
refuses "fet second length 20.005" {*L 20.005 um is outside*} {fet nfet_01v8 -fingers 2 -l {0.15 20.005}}
refuses "fet second length not a number" {*L 'x' is not a number} {fet nfet_01v8 -fingers 2 -l {0.15 x}}

refuses "fet orient d" {*orient must be v or h, not 'd'} {fet nfet_01v8 -orient d}
refuses "fet orient empty" {*orient must be v or h, not ''} {fet nfet_01v8 -orient {}}

refuses "paint empty box" {*empty box*} {pcell::paint li 0 0 0 0.17}
