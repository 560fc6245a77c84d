namespace eval corners {
    variable table {
        tt {process tt vdd 1.80 temp 25}
        ss {process ss vdd 1.60 temp 100}
        ff {process ff vdd 1.95 temp -40}
        ff_hot {process ff vdd 1.95 temp 100}
    }
}

proc corners::lookup {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}
