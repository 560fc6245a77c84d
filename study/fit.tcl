source [file join [file dirname [file dirname [file normalize [info script]]]] char results.tcl]

namespace eval fit {
    variable most_residual_pct 5            ;# of each point's own y
}

# Least-squares line y = slope * x + intercept. Returns slope, intercept and
# the largest absolute residual (unit of y), and refuses a fit that misses any
# point by more than most_residual_pct of that point's y.
proc fit::line {xs ys} {
    variable most_residual_pct
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < 3} {
        error "fit: [llength $xs] points, a line needs at least 3"
    }
    foreach x $xs y $ys {
        foreach value [list $x $y] {
            if {![results::is_number $value]} {
                error "fit: '$value' is not a number"
            }
        }
    }
    set distinct [llength [lsort -real -unique $xs]]
    if {$distinct < 3} {
        error "fit: $distinct distinct x values, a line needs at least 3"
    }

    # Sums run over the points in sorted order, so the result does not hang
    # on the order in which they came by as much as a rounding
    set points [lsort -real -index 0 [lsort -real -index 1 [lmap x $xs y $ys {list $x $y}]]]
    set count [llength $points]
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point x y
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$product / $spread}]
    set intercept [expr {$mean_y - $slope * $mean_x}]

    # residuals
    set worst 0.0
    set worst_share 0.0
    foreach point $points {
        lassign $point x y
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        set worst [expr {max($worst, $residual)}]
        if {$residual == 0} {
            continue
        }
        set share [expr {$y == 0 ? Inf : 100.0 * $residual / abs($y)}]
        if {$share > $worst_share} {
            set worst_share $share
            set missed [list $x $y $residual]
        }
    }
    if {$worst_share > $most_residual_pct} {
        lassign $missed x y residual
        error [format "fit: the line misses the point (%g, %g) by %.4g, %.4g%% of its y, more than %g%%" \
            $x $y $residual $worst_share $most_residual_pct]
    }
    return [dict create slope $slope intercept $intercept worst_residual $worst]
}
