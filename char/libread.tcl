namespace eval libread {}

# An item of a parsed file is one of
#   {group TYPE ARGS ITEMS}, {attribute NAME VALUE} or {complex NAME ARGS}.

# TOKENS

# Returns {LINE TOKEN} pairs. Comments are dropped, and any text that is no
# token, whitespace or line continuation stops the read.
proc libread::tokens {text what} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+}
    set tokens {}
    set line 1
    set position 0
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        set gap [string range $text $position [expr {$first - 1}]]
        check_gap $gap $line $what
        incr line [regexp -all {\n} $gap]
        set token [string range $text $first $last]
        if {[string match "/\\**" $token]} {
            if {![string match "*\\*/" $token] || [string length $token] < 4} {
                error "$what line $line: unterminated comment"
            }
        } else {
            lappend tokens $line $token
        }
        incr line [regexp -all {\n} $token]
        set position [expr {$last + 1}]
    }
    check_gap [string range $text $position end] $line $what
    return $tokens
}

# Text between tokens may hold only whitespace and line continuations.
proc libread::check_gap {gap line what} {
    regexp {^(?:\s|\\[ \t]*\r?\n)*} $gap blank
    if {[string length $blank] < [string length $gap]} {
        incr line [regexp -all {\n} $blank]
        error "$what line $line: cannot read '[string trim [string range $gap [string length $blank] end]]'"
    }
}

proc libread::word {token} {
    if {[string index $token 0] eq "\""} {
        regsub -all {\\\r?\n} [string range $token 1 end-1] {} token
    }
    return $token
}

# PARSER

proc libread::statements {tokens_name index_name what closing} {
    upvar 1 $tokens_name tokens $index_name index
    set items {}
    set count [llength $tokens]
    while 1 {
        if {$index >= $count} {
            if {$closing} {
                error "$what ends inside a group"
            }
            return $items
        }
        lassign [lrange $tokens $index [expr {$index + 1}]] line token
        if {$token eq "\}"} {
            if {!$closing} {
                error "$what line $line: '\}' closes no group"
            }
            incr index 2
            return $items
        }
        if {[string first $token "(){}:;,"] >= 0 || [string index $token 0] eq "\""} {
            error "$what line $line: expected a name, found '$token'"
        }
        set name $token
        incr index 2
        set next [lindex $tokens [expr {$index + 1}]]
        if {$next eq ":"} {
            incr index 2
            set value [lindex $tokens [expr {$index + 1}]]
            if {$index >= $count || [string first $value "(){}:;,"] >= 0} {
                error "$what line $line: '$name' has no value"
            }
            incr index 2
            if {[lindex $tokens [expr {$index + 1}]] eq ";"} {
                incr index 2
            }
            lappend items [list attribute $name [word $value]]
        } elseif {$next eq "("} {
            incr index 2
            set arguments {}
            set expect_value 1
            while 1 {
                if {$index >= $count} {
                    error "$what line $line: '$name (' is not closed"
                }
                set token [lindex $tokens [expr {$index + 1}]]
                incr index 2
                if {$token eq ")"} {
                    break
                } elseif {$token eq ","} {
                    if {$expect_value} {
                        error "$what line $line: empty argument of '$name'"
                    }
                    set expect_value 1
                } elseif {[string first $token "(){}:;"] >= 0} {
                    error "$what line $line: '$token' inside the arguments of '$name'"
                } else {
                    if {!$expect_value} {
                        error "$what line $line: arguments of '$name' need commas"
                    }
                    lappend arguments [word $token]
                    set expect_value 0
                }
            }
            if {[lindex $tokens [expr {$index + 1}]] eq "\{"} {
                incr index 2
                set body [statements tokens index $what 1]
                lappend items [list group $name $arguments $body]
            } else {
                if {[lindex $tokens [expr {$index + 1}]] eq ";"} {
                    incr index 2
                }
                lappend items [list complex $name $arguments]
            }
        } else {
            error "$what line $line: '$name' is followed by '$next', not ':' or '('"
        }
    }
}

# Returns the library group of a Liberty file.
proc libread::read {path} {
    set what [file tail $path]
    if {![file isfile $path]} {
        error "Liberty file $path does not exist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set tokens [tokens $text $what]
    set index 0
    set items [statements tokens index $what 0]
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        error "$what does not hold exactly one library group"
    }
    return [lindex $items 0]
}

# QUERIES

proc libread::groups {group type} {
    set found {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend found $item
        }
    }
    return $found
}

proc libread::named {group type name} {
    foreach item [groups $group $type] {
        if {[lindex $item 2 0] eq $name} {
            return $item
        }
    }
    error "no $type '$name' in [lindex $group 1] [lindex $group 2 0]"
}

proc libread::has {group name} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] ne "group" && [lindex $item 1] eq $name} {
            return 1
        }
    }
    return 0
}

# Value of a simple attribute, or the argument list of a complex one.
proc libread::attribute {group name args} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] ne "group" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "[lindex $group 1] [lindex $group 2 0] has no $name"
}

proc libread::numbers {text what} {
    set values {}
    foreach value [split $text ,] {
        set value [string trim $value]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$what holds '$value', which is not a number"
        }
        lappend values $value
    }
    return $values
}

# Returns {index_1 LIST index_2 LIST values ROWS} of a table group, taking a
# missing index from the template in LIBRARY. Values keep their printed text.
proc libread::table {library table what} {
    set template [lindex $table 2 0]
    foreach key {index_1 index_2} {
        if {[has $table $key]} {
            set text [attribute $table $key]
        } else {
            if {[catch {named $library lu_table_template $template} found]
                && [catch {named $library power_lut_template $template} found]} {
                error "$what has no $key and no template '$template'"
            }
            set text [attribute $found $key]
        }
        if {[llength $text] != 1} {
            error "$what: $key must be one quoted list"
        }
        dict set result $key [numbers [lindex $text 0] "$what $key"]
    }
    set rows [lmap row [attribute $table values] {numbers $row "$what values"}]
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "$what has [llength $rows] rows for [llength [dict get $result index_1]] entries of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "$what has a row of [llength $row] values for [llength [dict get $result index_2]] entries of index_2"
        }
    }
    dict set result values $rows
    return $result
}
