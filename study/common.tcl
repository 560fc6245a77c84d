source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval study {}

# WHAT names the file in the message, such as "netlist"
proc study::read {path {what {}}} {
    if {![file isfile $path]} {
        error "[expr {$what eq {} ? {} : "the $what "}]$path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# The commit that a generated note is written from. Changes under doc/ are left
# out, because the notes themselves are written there and no figure reads them.
proc study::revision {root} {
    set git [char::program git]
    if {[catch {exec $git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "no git commit for $root: $commit"
    }
    if {[catch {exec $git -C $root status --porcelain -- . :!doc 2>@1} status]} {
        error "git status failed in $root: $status"
    }
    if {[string trim $status] ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}
