# ENERGY BENCH HARNESS

source [file join $::root tests bench_run.tcl]

namespace eval energy {
    variable stand_ins [file join $::root tests cases energy stand_ins.sp]
    variable defaults {q_gain 1 q_offset 0 rleak 1Meg cclk 10f cq 20f}
}

proc energy::run {settings {stand_ins {}}} {
    variable defaults
    if {$stand_ins eq {}} {
        set stand_ins $energy::stand_ins
    }
    return [bench::run energy_dff_tspc_2 $stand_ins $defaults $settings steady1_fj]
}

# Each case's energy per cycle from the stand-in's leak and charges at 1.8 V
proc energy::expect {figures steady toggling} {
    foreach name {steady0_fj steady1_fj toggling_fj} expected [list $steady $steady $toggling] {
        if {![dict exists $figures $name]} {
            error "$name is not printed"
        }
        expect_near $name [dict get $figures $name] $expected [expr {0.005 * $expected}]
    }
}

# SUPPLY CHARGE

passes "energy of leak, clock and Q charges" {
    # 3.24 (2 + 10) fJ steady, and 3.24 x 20 / 2 fJ more toggling
    energy::expect [energy::run {}] 38.88 71.28
}

passes "energy of a larger Q charge moves only the toggling case" {
    energy::expect [energy::run {cq 40f}] 38.88 103.68
}

passes "energy of a larger clock charge moves every case" {
    energy::expect [energy::run {cclk 20f}] 71.28 103.68
}

passes "energy of a leak alone" {
    energy::expect [energy::run {cclk 0 cq 0}] 6.48 6.48
}

# OUTPUT LEVELS

refuses "energy with Q moving 79% of the supply" \
    {ngspice failed on energy_dff_tspc_2 (exit 1): *case toggling does not move Q on every edge*} {
    energy::run {q_gain 0.79}
}

# At 81% the toggling case passes, and the steady case with D high is next
refuses "energy with Q moving 81% of the supply" \
    {ngspice failed on energy_dff_tspc_2 (exit 1): *case steady1 does not hold Q at the level of D*} {
    energy::run {q_gain 0.81}
}

refuses "energy with Q 11% of the supply above D" \
    {ngspice failed on energy_dff_tspc_2 (exit 1): *case steady0 does not hold Q at the level of D*} {
    energy::run {q_offset 0.11}
}

passes "energy with Q 9% of the supply above D" {
    energy::expect [energy::run {q_offset 0.09}] 38.88 71.28
}

# MISSING CELL

refuses "energy bench with no flop" {ngspice failed on energy_dff_tspc_2 (exit 1)*} {
    energy::run {} [file join $::root tests cases energy no_flop.sp]
}
