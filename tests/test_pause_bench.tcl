# CLOCK-PAUSE BENCH HARNESS

source [file join $::root tests bench_run.tcl]

namespace eval pause {
    variable stand_ins [file join $::root tests cases pause stand_ins.sp]
    variable defaults {
        pause_high0 1 pause_high1 1 pause_low0 1 pause_low1 1
        q_low_from 1 q_mid_from 1
    }
    variable cases {hold0_clk_high hold1_clk_high hold0_clk_low hold1_clk_low}
}

proc pause::run {settings {conditions {vdd 1.8 temp 27}}} {
    variable stand_ins
    variable defaults
    return [bench::run pause_dff_tspc_2 $stand_ins $defaults $settings pause_ns $conditions]
}

# EXPECTED is a list of case and pause in ns, and every other case must
# print the window
proc pause::expect_cases {figures expected} {
    variable cases
    foreach case $cases {
        if {[dict exists $expected $case]} {
            set name ${case}_pause_ns
            set other ${case}_window_ns
            set value [dict get $expected $case]
            set tolerance 0.5
        } else {
            set name ${case}_window_ns
            set other ${case}_pause_ns
            set value 2000
            set tolerance 1e-6
        }
        if {![dict exists $figures $name]} {
            error "$name is not printed"
        }
        if {[dict exists $figures $other]} {
            error "$other is printed as well as $name"
        }
        expect_near $name [dict get $figures $name] $value $tolerance
    }
}

# LIMIT

passes "pause just over 200 ns" {
    set figures [pause::run {pause_high1 201n}]
    pause::expect_cases $figures {hold1_clk_high 201}
    expect_near pause_ns [dict get $figures pause_ns] 201 0.5
}

passes "pause just under 200 ns" {
    set figures [pause::run {pause_low0 199n}]
    pause::expect_cases $figures {hold0_clk_low 199}
    expect_near pause_ns [dict get $figures pause_ns] 199 0.5
}

# At ff_hot (1.95 V, 100 C), where leakage is highest
passes "pause just over 200 ns at ff_hot" {
    set figures [pause::run {pause_high1 201n} {vdd 1.95 temp 100}]
    pause::expect_cases $figures {hold1_clk_high 201}
    expect_near pause_ns [dict get $figures pause_ns] 201 0.5
}

passes "pause just under 200 ns at ff_hot" {
    set figures [pause::run {pause_low1 199n} {vdd 1.95 temp 100}]
    pause::expect_cases $figures {hold1_clk_low 199}
    expect_near pause_ns [dict get $figures pause_ns] 199 0.5
}

# PHASES

passes "pause shorter with the clock low" {
    set figures [pause::run {pause_high1 300n pause_low1 250n}]
    pause::expect_cases $figures {hold1_clk_high 300 hold1_clk_low 250}
    expect_near pause_ns [dict get $figures pause_ns] 250 0.5
}

passes "pause shorter with the clock high" {
    set figures [pause::run {pause_high0 250n pause_low0 300n}]
    pause::expect_cases $figures {hold0_clk_high 250 hold0_clk_low 300}
    expect_near pause_ns [dict get $figures pause_ns] 250 0.5
}

passes "Q never flips" {
    set figures [pause::run {}]
    pause::expect_cases $figures {}
    expect_near pause_ns [dict get $figures pause_ns] 2000
}

passes "flips at both ends of the window" {
    set figures [pause::run {pause_high0 1995n pause_low1 2003n}]
    pause::expect_cases $figures {hold0_clk_high 1995}
    expect_near pause_ns [dict get $figures pause_ns] 1995 0.5
}

# BROKEN OUTPUT

refuses "Q at half the supply" \
    {ngspice failed on pause_dff_tspc_2 (exit 1): *case hold0_clk_high does not hold Q at its level*} {
    pause::run {q_mid_from 0}
}

refuses "Q never stores a 1" \
    {ngspice failed on pause_dff_tspc_2 (exit 1): *case hold1_clk_high does not hold Q at its level*} {
    pause::run {q_low_from 0}
}
