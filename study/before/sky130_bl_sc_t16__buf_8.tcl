# Written by study/sweep.tcl for sky130_bl_sc_t16__buf_8 at tt
cell sky130_bl_sc_t16__buf_8
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load copies
arcs {
    {
        input A
        output X
        edge rise
        state {}
        delays_ps {72.758 77.413 81.473 85.154 88.577 91.827 94.937 97.946}
        slope_ps 3.5526
        intercept_ps 70.274
        worst_residual_ps 1.0684
    }
    {
        input A
        output X
        edge fall
        state {}
        delays_ps {78.401 82.838 86.778 90.381 93.715 96.87 99.893 102.79}
        slope_ps 3.4477
        intercept_ps 75.944
        worst_residual_ps 0.99025
    }
}
