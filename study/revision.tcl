source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval revision {}

# The commit that a generated note is written from. Changes under doc/ are left
# out, because the notes themselves are written there and no figure reads them.
proc revision::of {root} {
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
