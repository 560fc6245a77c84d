namespace eval stub {
    variable box {}
    variable painted {}
    variable erased {}
    variable labels {}
    variable calls {}
}

proc stub::reset {} {
    variable box {}
    variable painted {}
    variable erased {}
    variable labels {}
    variable calls {}
}

# The procedures always pass "um" values, so any other unit is refused here
# rather than silently read in Magic's internal units.
proc stub::microns {value} {
    if {![regexp {^(-?[0-9.]+)um$} $value -> number] || ![string is double -strict $number]} {
        error "stub: box coordinate '$value' is not in microns"
    }
    return $number
}

proc stub::need_box {command} {
    variable box
    if {$box eq {}} {
        error "stub: magic::$command before any box was set"
    }
    return $box
}

# Rectangles painted on a layer, each {x1 y1 x2 y2}
proc stub::rects {layer} {
    variable painted
    set result {}
    foreach entry $painted {
        if {[lindex $entry 0] eq $layer} {
            lappend result [lrange $entry 1 end]
        }
    }
    return $result
}

proc stub::layers {} {
    variable painted
    return [lsort -unique [lmap entry $painted {lindex $entry 0}]]
}

# MAGIC COMMANDS

namespace eval magic {}

proc magic::box {args} {
    if {[lindex $args 0] ne "values"} {
        error "stub: magic::box $args is not supported"
    }
    if {[llength $args] == 1} {
        return [stub::need_box box]
    }
    if {[llength $args] != 5} {
        error "stub: magic::box values needs four coordinates"
    }
    set stub::box [lmap value [lrange $args 1 end] {stub::microns $value}]
    return
}

proc magic::paint {layer} {
    lappend stub::painted [list $layer {*}[stub::need_box paint]]
    return
}

proc magic::erase {layer} {
    lappend stub::erased [list $layer {*}[stub::need_box erase]]
    return
}

proc magic::label {text position layer} {
    lappend stub::labels [list $text $layer {*}[stub::need_box label]]
    return
}

foreach command {port property load cellname units snap save gds} {
    proc magic::$command {args} [format {
        lappend stub::calls [list %s {*}$args]
        return
    } $command]
}
unset command
