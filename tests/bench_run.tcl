# BENCH RUNS ON STAND-INS

# char::program finds ngspice on the PATH
source [file join $::root char char.tcl]

namespace eval bench {
    variable runs 0
}

# Runs benches/BENCH.sp with its cells replaced by those of STAND_INS, whose
# parameters DEFAULTS lists and SETTINGS may change, at the supply and
# temperature of CONDITIONS. Returns the printed figures, which must include
# REQUIRED.
proc bench::run {bench stand_ins defaults settings required {conditions {vdd 1.8 temp 27}}} {
    variable runs

    set ngspice [char::program ngspice]

    set values $defaults
    dict for {name value} $settings {
        if {![dict exists $defaults $name]} {
            error "unknown stand-in parameter '$name'"
        }
        dict set values $name $value
    }

    set channel [open [file join $::root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set params [join [dict map {name value} $values {string cat $name = $value}]]
    set deck [join [list [lindex $lines 0] \
        ".param vdd=[dict get $conditions vdd]" \
        ".temp [dict get $conditions temp]" \
        ".param $params" \
        ".include \"$stand_ins\"" \
        {*}[lrange $lines 1 end]] \n]

    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary bench_[pid]_[incr runs]]
    file mkdir $folder
    set here [pwd]
    try {
        set channel [open [file join $folder run.sp] w]
        puts $channel $deck
        close $channel

        # signoff runs sky130 decks in HSPICE compatibility mode
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset num_threads=1"
        close $channel

        cd $folder
        set status 0
        if {[catch {exec env SPICE_USERINIT_DIR=$folder $ngspice -b run.sp 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "ngspice did not run: $output"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
        file delete -force $folder
    }

    set errors [regexp -all -inline -line {^\s*Error.*$} $output]
    if {$status != 0 || $errors ne {}} {
        set printed [expr {[regexp -line "^$required =" $output] ? ", after printing $required" : ""}]
        error "ngspice failed on $bench (exit $status)$printed: [join [lmap line $errors {string trim $line}] {; }]"
    }

    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$bench printed '$line', which is not a number"
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures $required]} {
        error "$bench printed no $required"
    }
    return $figures
}
