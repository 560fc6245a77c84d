# Helpers shared by the tests of the checks of our Liberty tables

namespace eval checkcase {
    variable folders {}                     ;# scratch folder to the count made in it
}

# A new folder under SCRATCH
proc checkcase::folder {scratch} {
    variable folders
    dict incr folders $scratch
    set folder [file join $scratch [dict get $folders $scratch]]
    file mkdir $folder
    return $folder
}

# A copy of LIBERTY in FOLDER, its text (the variable text) changed by SCRIPT
proc checkcase::library {liberty folder script} {
    set path [file join $folder [file tail $liberty]]
    set channel [open $liberty]
    set text [read $channel]
    close $channel
    eval $script
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# TEXT with OLD replaced by NEW, which must be there; TAG names the test
proc checkcase::replace {text old new tag} {
    if {[string first $old $text] < 0} {
        error "$tag: '$old' is not in the library"
    }
    return [string map [list $old $new] $text]
}

# The verdict line named WHAT; TAG names the test
proc checkcase::line {verdict what tag} {
    set index [lsearch -exact -index 0 $verdict $what]
    if {$index < 0} {
        error "$tag: no verdict on '$what'"
    }
    return [lindex $verdict $index]
}

# The names of the verdict lines that miss, but EXCEPT
proc checkcase::misses {verdict {except {}}} {
    set names {}
    foreach line $verdict {
        if {![lindex $line 3] && [lindex $line 0] ne $except} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}
