proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SITE or MACRO blocks of one LEF, each up to its own END line
proc lef_blocks {path keyword} {
    set blocks {}
    set inside {}
    foreach line [split [read_text $path] \n] {
        if {$inside eq {} && [regexp "^\\s*$keyword\\s+(\\S+)" $line -> name]} {
            set inside $name
            set block [list $line]
            continue
        }
        if {$inside ne {}} {
            lappend block $line
            if {[regexp {^\s*END\s+(\S+)\s*$} $line -> closed] && $closed eq $inside} {
                lappend blocks [join $block \n]
                set inside {}
            }
        }
    }
    if {$inside ne {}} {
        error "$path: $keyword $inside has no END"
    }
    if {$blocks eq {}} {
        error "$path: no $keyword found"
    }
    return $blocks
}

lassign $argv output site_lef
set cell_lefs [lrange $argv 2 end]
if {$output eq {} || $site_lef eq {} || $cell_lefs eq {}} {
    error "usage: tclsh merge_lef.tcl OUTPUT SITE_LEF CELL_LEF ..."
}

set text "# Written by block/platform/merge_lef.tcl\n"
append text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
foreach block [lef_blocks $site_lef SITE] {
    append text $block \n\n
}
foreach path $cell_lefs {
    foreach block [lef_blocks $path MACRO] {
        append text $block \n\n
    }
}
append text "END LIBRARY\n"

set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
