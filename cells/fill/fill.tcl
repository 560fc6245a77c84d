source [file join [file dirname [info script]] .. .. tech template.tcl]

namespace eval fill {}

# Rails, n-well and the default implant halves only
proc fill::draw {sites} {
    template::begin fill_$sites $sites
    template::finish -class "CORE SPACER"
}

# DRIVES
foreach sites {1 2 4 8} {
    fill::draw $sites
}
