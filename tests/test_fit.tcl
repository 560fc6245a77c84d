# LEAST-SQUARES LINE

source [file join $::root study fit.tcl]

namespace eval fittest {
    # 10 x + 10 plus a pattern that no line can take up, so the fit is the
    # line and the residuals are the pattern, unequal and largest at x = 2
    variable xs {1 2 3 4 5}
    variable bent {20.3 29.6 39.9 50.2 60}
}

passes "fit of an exact line" {
    set line [fit::line {1 2 3 4 5 6 7 8} {5 8 11 14 17 20 23 26}]
    expect_near "slope" [dict get $line slope] 3 1e-12
    expect_near "intercept" [dict get $line intercept] 2 1e-12
    expect_near "worst residual" [dict get $line worst_residual] 0 1e-12
}

passes "fit of an exact falling line" {
    set line [fit::line {2 4 6} {16 12 8}]
    expect_near "slope" [dict get $line slope] -2 1e-12
    expect_near "intercept" [dict get $line intercept] 20 1e-12
}

passes "fit of three points" {
    set line [fit::line {1 2 3} {40 50.5 61}]
    expect_near "slope" [dict get $line slope] 10.5 1e-12
    expect_near "intercept" [dict get $line intercept] 29.5 1e-12
}

passes "fit residuals of a bent line" {
    set line [fit::line $fittest::xs $fittest::bent]
    expect_near "slope" [dict get $line slope] 10 1e-9
    expect_near "intercept" [dict get $line intercept] 10 1e-9
    expect_near "worst residual" [dict get $line worst_residual] 0.4 1e-9
}

passes "fit gives the same result in any order" {
    set ys {40.238 50.567 59.644 68.707 77.814 86.886 95.969 105.07}
    set forward [fit::line {1 2 3 4 5 6 7 8} $ys]
    expect_equal "reversed" [fit::line {8 7 6 5 4 3 2 1} [lreverse $ys]] $forward
    expect_equal "shuffled" [fit::line {3 8 1 6 2 7 5 4} \
        [lmap index {2 7 0 5 1 6 4 3} {lindex $ys $index}]] $forward
}

passes "fit worst residual with the largest last" {
    set line [fit::line [lreverse $fittest::xs] [lreverse $fittest::bent]]
    expect_near "worst residual" [dict get $line worst_residual] 0.4 1e-9
}

# Residuals of 4.76 and 4.77 about a flat line at 100: the share is taken
# of the point's own y, so the low points (95.24 and 95.23) set it
passes "fit residual just under the limit" {
    set line [fit::line {1 2 3 4} {104.76 95.24 95.24 104.76}]
    expect_near "worst residual" [dict get $line worst_residual] 4.76 1e-9
}

refuses "fit residual just past the limit" {fit: the line misses the point (2, 95.23) by 4.77, 5.009% of its y, more than 5%} {
    fit::line {1 2 3 4} {104.77 95.23 95.23 104.77}
}

# Residuals 1.2, -1.6, -0.4, 0.8 and 0: the largest share is at x = 1
# (5.66%), although the largest residual is at x = 2 (5.63%)
refuses "fit past the limit names the worst share, low x first" {fit: the line misses the point (1, 21.2) by 1.2, 5.66% of its y*} {
    fit::line $fittest::xs {21.2 28.4 39.6 50.8 60}
}

refuses "fit past the limit names the worst share, low x last" {fit: the line misses the point (1, 21.2) by 1.2, 5.66% of its y*} {
    fit::line [lreverse $fittest::xs] [lreverse {21.2 28.4 39.6 50.8 60}]
}

refuses "fit missing a point at y = 0" {fit: the line misses the point (4, 0) by 0.3, inf% of its y*} {
    fit::line {1 2 3 4} {1 1 1 0}
}

refuses "fit of two points" {fit: 2 points, a line needs at least 3} {
    fit::line {1 2} {3 5}
}

refuses "fit of no points" {fit: 0 points, a line needs at least 3} {
    fit::line {} {}
}

refuses "fit with two distinct x values" {fit: 2 distinct x values, a line needs at least 3} {
    fit::line {1 2 2} {3 5 5}
}

refuses "fit with one x value" {fit: 1 distinct x values, a line needs at least 3} {
    fit::line {4 4.0 4e0} {3 5 7}
}

refuses "fit of unequal lengths" {fit: 4 x values but 3 y values} {
    fit::line {1 2 3 4} {3 5 7}
}

refuses "fit with a garbled y" {fit: '5.0.1' is not a number} {
    fit::line {1 2 3} {3 5.0.1 7}
}

refuses "fit with nan" {fit: 'nan' is not a number} {
    fit::line {1 2 3} {3 nan 7}
}

refuses "fit with an empty x" {fit: '' is not a number} {
    fit::line {1 {} 3} {3 5 7}
}
