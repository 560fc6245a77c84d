set root [file dirname [file dirname [file normalize [info script]]]]

# Failing cases accepted for now, name followed by the reason
set known_miss {}

set passed 0
set failed 0
set unlisted 0
set load_errors 0
set seen {}
set failing {}

proc report_failure {name reason} {
    global failed unlisted known_miss failing
    incr failed
    lappend failing $name
    if {[dict exists $known_miss $name]} {
        puts "FAIL $name: $reason (known miss: [dict get $known_miss $name])"
    } else {
        incr unlisted
        puts "FAIL $name: $reason"
    }
}

proc start_case {name} {
    global seen
    if {$name in $seen} {
        error "case name '$name' is used twice"
    }
    lappend seen $name
    stub::reset
}

# CASES

# The body runs in the caller's scope and passes when it raises no error
proc passes {name body} {
    global passed
    start_case $name
    if {[catch {uplevel 1 $body} message]} {
        report_failure $name $message
    } else {
        incr passed
    }
}

# The body must raise an error whose message matches the glob pattern
proc refuses {name pattern body} {
    global passed
    start_case $name
    if {![catch {uplevel 1 $body} message]} {
        report_failure $name "accepted, expected an error matching '$pattern'"
    } elseif {![string match $pattern $message]} {
        report_failure $name "wrong error: $message"
    } else {
        incr passed
    }
}

# ASSERTIONS

proc expect_near {what actual expected {tolerance 1e-6}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected"
    }
}

proc expect_equal {what actual expected} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

# LOAD AND RUN

proc load_file {path} {
    global root load_errors failed
    if {[catch {uplevel #0 [list source $path]} message]} {
        incr load_errors
        incr failed
        puts "FAIL [file tail $path]: does not load: $message"
        return 0
    }
    return 1
}

if {[load_file [file join $root tests stub_magic.tcl]] && [load_file [file join $root tech template.tcl]]} {
    set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
    if {$files eq {}} {
        incr load_errors
        incr failed
        puts "FAIL tests: no test_*.tcl file found"
    }
    foreach path $files {
        load_file $path
    }
}

foreach name [dict keys $known_miss] {
    if {$name ni $seen} {
        puts "NOTE known miss '$name' did not run"
    } elseif {$name ni $failing} {
        puts "NOTE known miss '$name' now passes"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0 || $load_errors > 0}]
