namespace eval hand {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable least_ratio 0.67               ;# fitted over hand, both ends pass
    variable most_ratio 1.5
    variable miller 2                       ;# on every A-Y capacitance
    variable steps 18                       ;# trapezoids from VDD/2 to VDD
    variable epsilon0 8.8541878128e-12      ;# F/m
    variable deepest 40                     ;# nested parameter references
    variable devices {
        sky130_fd_pr__nfet_01v8 nfet
        sky130_fd_pr__pfet_01v8 pfet
    }
}

source [file join $hand::root study common.tcl]

# Nominal values of the kit's statistical functions
namespace eval hand::tcl::mathfunc {
    proc agauss {nominal args} {return $nominal}
    proc gauss {nominal args} {return $nominal}
    proc aunif {nominal args} {return $nominal}
    proc unif {nominal args} {return $nominal}
}

# SPICE TEXT

# Lower case, comments dropped and continuations joined, as ngspice reads it
proc hand::lines {text} {
    set text [string tolower [string map {\r {}} $text]]
    regsub -all -line {^\s*\*.*$} $text {} text
    regsub -all -line {;.*$} $text {} text
    regsub -all -line {\s\$.*$} $text {} text
    regsub -all {\n(\s*\n)*\+} $text { } text
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne {}} {
            lappend lines $line
        }
    }
    return $lines
}

# Splits "a = 1 b = {2*a}" into a list of names and expressions. An equals
# sign inside braces or quotes belongs to an expression.
proc hand::assignments {text} {
    set starts {}
    set depth 0
    set quotes 0
    set from 0
    foreach match [regexp -all -inline -indices {\m[a-z_][a-z0-9_]*\s*=(?!=)} $text] {
        lassign $match first last
        set between [string range $text $from [expr {$first - 1}]]
        incr depth [expr {[regexp -all {\{} $between] - [regexp -all {\}} $between]}]
        incr quotes [regexp -all {'} $between]
        set from $first
        if {$depth == 0 && $quotes % 2 == 0} {
            lappend starts $first $last
        }
    }
    set leading [string trim [string range $text 0 [expr {[llength $starts] ? [lindex $starts 0] - 1 : "end"}]]]
    if {$leading ne {}} {
        error "unparsed parameters '$leading'"
    }

    set pairs {}
    foreach {first last} $starts {next_first next_last} [lrange $starts 2 end] {
        set name [string trim [string range $text $first [expr {$last - 1}]]]
        set end [expr {$next_first eq {} ? "end" : $next_first - 1}]
        set value [string trim [string range $text [expr {$last + 1}] $end]]
        if {$value eq {}} {
            error "the parameter $name has no value"
        }
        lappend pairs $name $value
    }
    return $pairs
}

# Evaluates a SPICE expression. SCOPES is a list of dicts of name to
# expression, searched in order, the instance's first.
proc hand::evaluate {text scopes {depth 0}} {
    variable deepest
    if {$depth > $deepest} {
        error "parameters nest deeper than $deepest in '$text'"
    }
    set tokens [regexp -all -inline {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?|[a-z_][a-z0-9_]*|\S} $text]
    set program {}
    foreach token $tokens next [lrange $tokens 1 end] {
        if {[regexp {^[0-9.]} $token]} {
            append program " ([scan $token %g])"
        } elseif {[regexp {^[a-z_]} $token]} {
            if {$next eq "("} {
                if {$token ni {agauss gauss aunif unif exp sqrt abs min max pow}} {
                    error "unknown function $token in '$text'"
                }
                append program " $token"
            } else {
                append program " ([hand::parameter $token $scopes [expr {$depth + 1}]])"
            }
        } elseif {$token in {+ - * / ( ) ,}} {
            append program " $token"
        } elseif {$token ni {\{ \} '}} {
            error "unparsed expression '$text'"
        }
    }
    if {[string trim $program] eq {}} {
        error "empty expression '$text'"
    }
    if {[catch {namespace eval ::hand [list expr $program]} value]} {
        error "cannot evaluate '$text': $value"
    }
    return [expr {double($value)}]
}

proc hand::parameter {name scopes {depth 0}} {
    for {set index 0} {$index < [llength $scopes]} {incr index} {
        set scope [lindex $scopes $index]
        if {[dict exists $scope $name]} {
            return [hand::evaluate [dict get $scope $name] [lrange $scopes $index end] $depth]
        }
    }
    error "the parameter $name is not defined"
}

# NETLIST

proc hand::netlist {path} {
    variable devices
    set name {}
    set ports {}
    set parts {}
    set wires {}
    set ended 0
    foreach line [hand::lines [study::read $path netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            if {$name ne {}} {
                error "$path holds more than one subcircuit"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$name eq {} || $ended} {
            error "$path has '$line' outside its subcircuit"
        }
        switch -glob -- $line {
            .ends* {
                set ended 1
            }
            x* {
                if {[llength $words] < 6} {
                    error "$path: unparsed device line '$line'"
                }
                if {![dict exists $devices [lindex $words 5]]} {
                    error "$path: [lindex $words 0] is a [lindex $words 5], which the hand calculation does not take"
                }
                lassign $words device drain gate source bulk model
                if {[catch {hand::assignments [join [lrange $words 6 end]]} size]} {
                    error "$path: unparsed device line '$line': $size"
                }
                foreach key {w l ad as pd ps} {
                    if {![dict exists $size $key] || ![results::is_number [dict get $size $key]]} {
                        error "$path: the device $device has no number for $key in '$line'"
                    }
                }
                foreach key {m mult} {
                    if {[dict exists $size $key] && [dict get $size $key] != 1} {
                        error "$path: the device $device has $key=[dict get $size $key], and the hand calculation takes one"
                    }
                }
                lappend parts [dict create name $device type [dict get $devices $model] model $model \
                    d $drain g $gate s $source b $bulk size $size]
            }
            c* {
                if {[llength $words] != 4 || ![results::is_number [lindex $words 3]] || [lindex $words 3] < 0} {
                    error "$path: unparsed capacitor line '$line'"
                }
                lappend wires [lrange $words 0 3]
            }
            default {
                error "$path: unparsed line '$line'"
            }
        }
    }
    if {$name eq {} || !$ended} {
        error "$path holds no whole subcircuit"
    }
    return [dict create path $path name $name ports $ports devices $parts wires $wires]
}

# Finds the inverter's nets and the output side of every device
proc hand::inverter {netlist} {
    set path [dict get $netlist path]
    set types [lmap device [dict get $netlist devices] {dict get $device type}]
    foreach type {nfet pfet} {
        if {$type ni $types} {
            error "$path holds no $type"
        }
    }

    set rails {}
    set inputs {}
    set outputs {}
    set devices {}
    foreach device [dict get $netlist devices] {
        set type [dict get $device type]
        dict lappend rails $type [dict get $device b]
        lappend inputs [dict get $device g]
        set rail [dict get $device b]
        if {[dict get $device s] eq $rail} {
            dict set device side d
        } elseif {[dict get $device d] eq $rail} {
            dict set device side s
        } else {
            error "$path: [dict get $device name] has neither side on its body net $rail"
        }
        lappend outputs [dict get $device [dict get $device side]]
        lappend devices $device
    }
    set ground [lsort -unique [dict get $rails nfet]]
    set supply [lsort -unique [dict get $rails pfet]]
    set input [lsort -unique $inputs]
    set output [lsort -unique $outputs]
    foreach {what nets} [list "nfet body" $ground "pfet body" $supply gate $input output $output] {
        if {[llength $nets] != 1} {
            error "$path: the devices disagree on the $what net ([join $nets {, }])"
        }
    }
    set nets [list $input $output $supply $ground]
    if {[llength [lsort -unique $nets]] != 4 || [lsort $nets] ne [lsort [dict get $netlist ports]]} {
        error "$path: ports '[dict get $netlist ports]' are not one input, one output and two rails"
    }
    return [dict create input $input output $output supply $supply ground $ground devices $devices]
}

# Sums the wire capacitance (F) into input to rail, output to rail and input
# to output. A wire to any other net has no place in the model.
proc hand::wires {netlist nets} {
    set rails [list [dict get $nets supply] [dict get $nets ground]]
    set signals [list [dict get $nets input] [dict get $nets output]]
    set sums {input 0.0 output 0.0 coupling 0.0}
    foreach wire [dict get $netlist wires] {
        lassign $wire name first second value
        if {$first in $rails && $second in $rails} {
            continue
        }
        if {[lsort [list $first $second]] eq [lsort $signals]} {
            set group coupling
        } elseif {$first in $signals && $second in $rails} {
            set group [expr {$first eq [dict get $nets input] ? "input" : "output"}]
        } elseif {$second in $signals && $first in $rails} {
            set group [expr {$second eq [dict get $nets input] ? "input" : "output"}]
        } else {
            error "[dict get $netlist path]: $name joins $first and $second, outside the inverter's nets"
        }
        dict set sums $group [expr {[dict get $sums $group] + $value}]
    }
    return $sums
}

# MODEL LIBRARY

# Reads the library section for PROCESS and the files it includes directly,
# keeping the global parameters, the scale and the lines of each device
# subcircuit named in hand::devices
proc hand::kit {library process} {
    variable devices
    set lines [hand::lines [study::read $library "model library"]]
    set first [lsearch -exact $lines ".lib $process"]
    if {$first < 0} {
        error "$library has no section $process"
    }
    set last [lsearch -exact -start $first $lines ".endl $process"]
    if {$last < 0} {
        set last [lsearch -glob -start $first $lines ".endl*"]
    }
    if {$last < 0} {
        error "$library: the section $process has no end"
    }

    set globals {}
    set scale {}
    set subckts {}
    set sources [list $library [lrange $lines $first+1 $last-1]]
    foreach line [lrange $lines $first+1 $last-1] {
        if {[regexp {^\.include\s+"?([^"]+)"?$} $line -> name]} {
            set path [file join [file dirname $library] $name]
            lappend sources $path [hand::lines [study::read $path "model file"]]
        }
    }
    foreach {path body} $sources {
        set inside {}
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                .subckt {
                    set inside [lindex $words 1]
                    if {[dict exists $devices $inside]} {
                        if {[dict exists $subckts $inside]} {
                            error "$path defines $inside a second time"
                        }
                        dict set subckts $inside [list $line]
                    }
                    continue
                }
                .ends {
                    set inside {}
                    continue
                }
            }
            if {$inside ne {}} {
                if {[dict exists $subckts $inside]} {
                    dict lappend subckts $inside $line
                }
            } elseif {[regexp {^\.param\s+(.*)$} $line -> text]} {
                set globals [dict merge $globals [hand::assignments $text]]
            } elseif {[regexp {^\.options?\s+(?:parser\s+)?scale\s*=\s*(\S+)$} $line -> text]} {
                set scale [hand::scaled $text]
            }
        }
    }
    if {$scale eq {}} {
        error "$library ($process) sets no scale for device sizes"
    }
    return [dict create library $library globals $globals scale $scale subckts $subckts]
}

proc hand::scaled {text} {
    if {![regexp {^([-+0-9.e]+)(f|p|n|u|m)?$} $text -> number suffix] || ![results::is_number $number]} {
        error "unparsed scale '$text'"
    }
    set factor [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $suffix]
    return [expr {$number * $factor}]
}

# The values of one device's model bin in SI units, with its geometry in m
# and m^2. The bin is the one whose lmin <= L < lmax and wmin <= W < wmax.
proc hand::device {kit device names} {
    set model [dict get $device model]
    set library [dict get $kit library]
    if {![dict exists $kit subckts $model]} {
        error "$library defines no subcircuit $model"
    }
    set body [dict get $kit subckts $model]
    set header [regexp -all -inline {\S+} [lindex $body 0]]
    set local {}
    set at [lsearch -glob $header *=*]
    if {$at >= 0} {
        set local [hand::assignments [join [lrange $header $at end]]]
    }
    set bins {}
    set call {}
    foreach line [lrange $body 1 end] {
        if {[regexp {^\.param\s+(.*)$} $line -> text]} {
            set local [dict merge $local [hand::assignments $text]]
        } elseif {[regexp {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s*(.*)$} $line -> base text]} {
            set call [list $base [hand::assignments $text]]
        } elseif {[regexp {^\.model\s+(\S+)\s+[np]mos\s*(.*)$} $line -> name text]} {
            lappend bins $name [hand::assignments $text]
        }
    }
    if {$call eq {}} {
        error "$library: $model holds no transistor"
    }
    lassign $call base passed

    # Geometry as the transistor line passes it on
    set instance [dict get $device size]
    set scopes [list $instance $local [dict get $kit globals]]
    set scale [dict get $kit scale]
    set geometry {}
    foreach {key power} {w 1 l 1 ad 2 as 2 pd 1 ps 1 nf 0} {
        if {![dict exists $passed $key]} {
            error "$library: $model passes no $key to $base"
        }
        dict set geometry $key [expr {[hand::evaluate [dict get $passed $key] $scopes] * $scale ** $power}]
    }
    if {[dict get $geometry nf] != 1} {
        error "[dict get $device name] has [dict get $geometry nf] fingers, and the hand calculation takes one"
    }

    set width [dict get $geometry w]
    set length [dict get $geometry l]
    set chosen {}
    foreach {name values} $bins {
        if {$name ne $base && ![string match $base.* $name]} {
            continue
        }
        if {[dict exists $values lmin]} {
            set limits [lmap key {lmin lmax wmin wmax} {hand::evaluate [dict get $values $key] $scopes}]
            lassign $limits lmin lmax wmin wmax
            set slack 1e-9
            if {$length < $lmin * (1 - $slack) || $length >= $lmax * (1 - $slack)
                    || $width < $wmin * (1 - $slack) || $width >= $wmax * (1 - $slack)} {
                continue
            }
        }
        lappend chosen $name $values
    }
    if {[llength $chosen] != 2} {
        error "$library: [expr {[llength $chosen] / 2}] bins of $base fit W = $width m, L = $length m"
    }
    lassign $chosen bin values

    set result [dict create bin $bin geometry $geometry]
    foreach name $names {
        set key [lindex $name 0]
        foreach fallback $name {
            if {[dict exists $values $fallback]} {
                set key $fallback
                break
            }
        }
        if {![dict exists $values $key]} {
            error "$library: the model $bin gives no $key"
        }
        foreach prefix {l w p} {
            if {[dict exists $values $prefix$key]} {
                error "$library: the model $bin bins $key by size ($prefix$key), which the hand calculation does not take"
            }
        }
        dict set result [lindex $name 0] [hand::evaluate [dict get $values $key] $scopes]
    }
    return $result
}

# CAPACITANCE

# Charge over swing of a junction reverse biased from 0 to SWING, over its
# zero-bias capacitance
proc hand::junction_share {grading built_in swing} {
    if {$grading == 0} {
        return 1.0
    }
    set reach [expr {1 + $swing / $built_in}]
    if {abs($grading - 1) < 1e-9} {
        return [expr {$built_in / $swing * log($reach)}]
    }
    return [expr {$built_in / ((1 - $grading) * $swing) * ($reach ** (1 - $grading) - 1)}]
}

# Drain share of the channel charge of a saturated device under the BSIM4
# partition that XPART selects (40/60, 50/50 or 0/100)
proc hand::drain_share {xpart} {
    if {![results::is_number $xpart]} {
        error "xpart is '$xpart', not a number"
    }
    if {$xpart < 0} {
        error "xpart is $xpart, so the model has no channel charge, and the hand calculation takes none"
    }
    if {$xpart < 0.5} {
        return 0.4
    }
    if {$xpart == 0.5} {
        return 0.5
    }
    return 0.0
}

# Gate, overlap, channel and output-side junction capacitance of one device
# (F). In the kit these come from combined/continuous/models_fet.spice,
# subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 with the
# bins nshort_model.N and pshort_model.N chosen by W and L (toxe, epsrox, dlc,
# dwc, cgso, cgdo, cf, xpart, permod, cjs, mjs, pbs, cjsws, mjsws, pbsws,
# cjswgs, mjswgs, pbswgs, tcj, tcjsw, tcjswg, tpb, tpbsw, tpbswg, tnom), and
# their sw_ factors from continuous/parameters_fet_CORNER.spice and
# continuous/models_global.spice.
proc hand::device_capacitance {kit device temperature vdd} {
    variable epsilon0
    set side [dict get $device side]

    # Drain-side junction values fall back to the source side, as in BSIM4
    set names {epsrox toxe dlc dwc cgso cgdo cf xpart permod tnom}
    foreach kind {"" sw swg} {
        foreach quantity {cj mj pb} {
            lappend names [list ${quantity}${kind}$side ${quantity}${kind}$side ${quantity}${kind}s]
        }
        lappend names tcj$kind tpb$kind
    }
    set model [hand::device $kit $device $names]
    set geometry [dict get $model geometry]

    set oxide [expr {[dict get $model epsrox] * $epsilon0 / [dict get $model toxe]}]
    set width [expr {[dict get $geometry w] - 2 * [dict get $model dwc]}]
    set length [expr {[dict get $geometry l] - 2 * [dict get $model dlc]}]
    set gate [expr {$oxide * $width * $length}]
    set drain_overlap [expr {([dict get $model cgdo] + [dict get $model cf]) * $width}]
    set source_overlap [expr {([dict get $model cgso] + [dict get $model cf]) * $width}]
    if {$side eq "s"} {
        lassign [list $source_overlap $drain_overlap] drain_overlap source_overlap
    }

    # Channel charge at Y. A device turning off empties half its channel into
    # Y, and one turning on draws its drain share (by xpart) from Y, so over a
    # rise and a fall each device gives (1/2 + share) / 2 of Cox W L. The
    # channel is taken as Cox W L over the full swing, threshold neglected.
    set drain_share [hand::drain_share [dict get $model xpart]]
    set channel [expr {(0.5 + $drain_share) / 2 * $gate}]

    # Junction at the corner temperature, averaged over the full swing. A rise
    # and a fall together move each drain over the whole swing, so with equal
    # pull-up and pull-down resistance this suits the mean of the two delays.
    set rise [expr {$temperature - [dict get $model tnom]}]
    set area [dict get $geometry a$side]
    set perimeter [dict get $geometry p$side]
    if {[dict get $model permod] == 1} {
        set perimeter [expr {$perimeter - $width}]
    }
    if {$perimeter < 0} {
        error "[dict get $device name] has a junction perimeter shorter than its gate edge"
    }
    set junction 0.0
    foreach kind {"" sw swg} extent [list $area $perimeter $width] {
        set zero_bias [expr {[dict get $model cj$kind$side] * (1 + [dict get $model tcj$kind] * $rise)}]
        set built_in [expr {[dict get $model pb$kind$side] - [dict get $model tpb$kind] * $rise}]
        set share [hand::junction_share [dict get $model mj$kind$side] $built_in $vdd]
        set junction [expr {$junction + $zero_bias * $extent * $share}]
    }
    return [dict create bin [dict get $model bin] share $drain_share gate $gate \
        source_overlap $source_overlap drain_overlap $drain_overlap \
        channel $channel junction $junction]
}

proc hand::capacitance {netlist_path corner_name {options {}}} {
    variable miller
    set corner [corners::lookup $corner_name]
    set library [expr {[dict exists $options library] ? [dict get $options library] : [char::model_library]}]
    set netlist [hand::netlist $netlist_path]
    set nets [hand::inverter $netlist]
    set wires [hand::wires $netlist $nets]
    set kit [hand::kit $library [dict get $corner process]]

    set parts {gate 0.0 source_overlap 0.0 drain_overlap 0.0 channel 0.0 junction 0.0}
    set bins {}
    set shares {}
    foreach device [dict get $nets devices] {
        set values [hand::device_capacitance $kit $device [dict get $corner temp] [dict get $corner vdd]]
        foreach key [dict keys $parts] {
            dict set parts $key [expr {[dict get $parts $key] + [dict get $values $key]}]
        }
        lappend bins [dict get $device name] [dict get $values bin]
        lappend shares [dict get $device name] [dict get $values share]
    }

    # Every A-Y capacitance, drawn or overlap, sees both nets move apart
    set coupling [expr {[dict get $parts drain_overlap] + [dict get $wires coupling]}]
    set in [expr {[dict get $parts gate] + [dict get $parts source_overlap]
        + [dict get $wires input] + $miller * $coupling}]
    set out [expr {[dict get $parts channel] + [dict get $parts junction]
        + [dict get $wires output] + $miller * $coupling}]
    return [dict create c_in_ff [expr {$in * 1e15}] c_out_ff [expr {$out * 1e15}] \
        c_gate_ff [expr {[dict get $parts gate] * 1e15}] \
        c_source_overlap_ff [expr {[dict get $parts source_overlap] * 1e15}] \
        c_drain_overlap_ff [expr {[dict get $parts drain_overlap] * 1e15}] \
        c_wire_in_ff [expr {[dict get $wires input] * 1e15}] \
        c_wire_out_ff [expr {[dict get $wires output] * 1e15}] \
        c_wire_coupling_ff [expr {[dict get $wires coupling] * 1e15}] \
        c_channel_ff [expr {[dict get $parts channel] * 1e15}] \
        c_junction_ff [expr {[dict get $parts junction] * 1e15}] \
        miller $miller bins $bins drain_shares $shares]
}

# RESISTANCE

# The output is held by a source swept over the supply while the input holds
# one device on, and the source's current is measured from VDD/2 to VDD
# across that device. The nfet case runs first, then the input is altered.
proc hand::on_deck {netlist nets corner_name corner models} {
    variable steps
    set vdd [dict get $corner vdd]
    set step [expr {$vdd / 2 / $steps}]
    set wiring [lmap port [dict get $netlist ports] {
        dict get [dict create [dict get $nets input] a [dict get $nets output] y \
            [dict get $nets supply] vdd [dict get $nets ground] 0] $port
    }]
    set lines [list \
        "* on-current of [dict get $netlist name] at $corner_name, written by study/hand.tcl" \
        {*}$models \
        ".include \"[file normalize [dict get $netlist path]]\"" \
        ".temp [dict get $corner temp]" \
        "" \
        "VDD vdd 0 $vdd" \
        "VA a 0 $vdd" \
        "VY y 0 0" \
        "XDUT $wiring [dict get $netlist name]" \
        "" \
        ".control" \
        "set num_threads=1"]
    foreach type {nfet pfet} level [list $vdd 0] {
        lappend lines "" "alter va = $level" \
            "dc vy [deck::number [expr {-$step}]] [deck::number [expr {$vdd + $step}]] [deck::number $step]"
        for {set index 0} {$index <= $steps} {incr index} {
            set across [expr {$vdd / 2 + $index * $step}]
            set at [expr {$type eq "nfet" ? $across : $vdd - $across}]
            lappend lines "meas dc ${type}_$index find i(vy) at=[deck::number $at]" \
                "echo HAND $type [deck::number $across] \$&${type}_$index"
        }
    }
    lappend lines "" "echo HAND done" ".endc" ".end"
    return [join $lines \n]\n
}

# Returns nfet and pfet lists of {volts amperes} from the HAND records. The
# nfet pulls current out of the output source and the pfet pushes it in.
proc hand::currents {output} {
    variable steps
    set points {nfet {} pfet {}}
    set records [results::parse $output HAND {nfet {1 1} pfet {1 1}}]
    dict for {type readings} $records {
        dict for {volts amperes} $readings {
            set current [expr {$type eq "nfet" ? -$amperes : $amperes}]
            if {$current <= 0} {
                error "the $type carries $amperes A at $volts V, the wrong way or none"
            }
            dict lappend points $type [list $volts $current]
        }
    }
    dict for {type list} $points {
        if {[llength $list] != $steps + 1} {
            error "ngspice gave [llength $list] $type points, expected [expr {$steps + 1}]"
        }
    }
    return $points
}

# R such that ln 2 * R * C is the time for C to fall from VDD to VDD/2 with
# the current of POINTS, by the trapezoid rule
proc hand::resistance {points} {
    set sum 0.0
    foreach here [lrange $points 0 end-1] there [lrange $points 1 end] {
        lassign $here volts current
        lassign $there next_volts next_current
        if {$next_volts <= $volts} {
            error "the points are not in rising order at $volts V"
        }
        set sum [expr {$sum + ($next_volts - $volts) * (1 / $current + 1 / $next_current) / 2}]
    }
    return [expr {$sum / log(2)}]
}

proc hand::on_resistance {netlist_path corner_name {options {}}} {
    variable root
    set corner [corners::lookup $corner_name]
    set netlist [hand::netlist $netlist_path]
    set nets [hand::inverter $netlist]
    set models [expr {[dict exists $options models]
        ? [dict get $options models] : [char::models [dict get $corner process]]}]
    set folder [expr {[dict exists $options folder] ? [dict get $options folder]
        : [file join $root build study hand $corner_name [dict get $netlist name]]}]
    set deck [hand::on_deck $netlist $nets $corner_name $corner $models]
    set points [hand::currents [char::run_ngspice $folder $deck]]
    return [dict create nfet [hand::resistance [dict get $points nfet]] \
        pfet [hand::resistance [dict get $points pfet]]]
}

# ESTIMATE

# OPTIONS may give library (the model library read for capacitance), models
# (deck lines), folder (for the ngspice run) and resistance (a dict of nfet
# and pfet in ohms, in place of the run)
proc hand::estimate {netlist_path corner_name {options {}}} {
    set estimate [hand::capacitance $netlist_path $corner_name $options]
    if {[dict exists $options resistance]} {
        set resistance [dict get $options resistance]
        dict set estimate resistance_from given
    } else {
        set resistance [hand::on_resistance $netlist_path $corner_name $options]
        dict set estimate resistance_from "ngspice on-current"
    }
    foreach type {nfet pfet} {
        if {![dict exists $resistance $type] || ![results::is_number [dict get $resistance $type]]
                || [dict get $resistance $type] <= 0} {
            error "no $type resistance in '$resistance'"
        }
    }

    # The fitted tau is the mean of the rise and fall slopes, and each slope
    # goes as its own resistance. A step input gives the 50% delay
    # ln 2 * R * C by the definition of R in hand::resistance.
    set r_eff [expr {([dict get $resistance nfet] + [dict get $resistance pfet]) / 2}]
    set c_in [dict get $estimate c_in_ff]
    dict set estimate r_nfet_ohm [dict get $resistance nfet]
    dict set estimate r_pfet_ohm [dict get $resistance pfet]
    dict set estimate r_eff_ohm $r_eff
    dict set estimate p_inv [expr {[dict get $estimate c_out_ff] / $c_in}]
    dict set estimate tau_ps [expr {log(2) * $r_eff * $c_in * 1e-3}]
    return $estimate
}

# COMPARISON

proc hand::compare {estimate fitted} {
    variable least_ratio
    variable most_ratio
    set rows {}
    foreach quantity {tau_ps p_inv} {
        foreach {what values} [list hand $estimate fitted $fitted] {
            if {![dict exists $values $quantity]} {
                error "the $what values have no $quantity"
            }
            if {![results::is_number [dict get $values $quantity]]} {
                error "the $what $quantity is '[dict get $values $quantity]', not a number"
            }
        }
        set hand [dict get $estimate $quantity]
        set other [dict get $fitted $quantity]
        if {$hand <= 0} {
            error "the hand $quantity is $hand, and must be positive"
        }
        set ratio [expr {double($other) / $hand}]
        set verdict [expr {$ratio >= $least_ratio && $ratio <= $most_ratio ? "pass" : "fail"}]
        lappend rows [list $quantity $hand $other $ratio $verdict]
    }
    return $rows
}

# COMMAND

proc hand::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh study/hand.tcl NETLIST CORNER"
        exit 2
    }
    lassign $arguments path corner_name
    if {[catch {hand::estimate $path $corner_name} estimate]} {
        puts stderr "hand: $estimate"
        exit 1
    }
    set miller [dict get $estimate miller]
    set notes [list \
        c_gate_ff "Cox W L of both devices, L less 2 dlc" \
        c_source_overlap_ff "overlap on the rail side" \
        c_drain_overlap_ff "overlap on the Y side, x $miller in both c_in and c_out" \
        c_wire_in_ff "A to the rails" \
        c_wire_coupling_ff "A to Y, x $miller in both c_in and c_out" \
        c_channel_ff "channel charge passed to Y, (1/2 + drain share) / 2 of Cox W L" \
        c_junction_ff "Y-side junctions over the full swing" \
        c_wire_out_ff "Y to the rails" \
        c_in_ff "" \
        c_out_ff "" \
        p_inv "c_out / c_in" \
        r_nfet_ohm "" \
        r_pfet_ohm "" \
        r_eff_ohm "mean of nfet and pfet, [dict get $estimate resistance_from]" \
        tau_ps "ln 2 * r_eff * c_in"]
    puts "hand estimate of [file tail $path] at $corner_name"
    dict for {key note} $notes {
        puts [string trimright [format "%-20s %10.4f   %s" $key [dict get $estimate $key] $note]]
    }
    puts [format "%-20s %s" bins [join [lmap {device bin} [dict get $estimate bins] {string cat "$device $bin"}] {, }]]
    puts [format "%-20s %s" "drain shares" [join [lmap {device share} [dict get $estimate drain_shares] {string cat "$device $share"}] {, }]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    hand::main $argv
}
