# Written by study/sweep.tcl for sky130_bl_sc_t16__inv_2 at tt
cell sky130_bl_sc_t16__inv_2
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load copies
arcs {
    {
        input A
        output Y
        edge rise
        state {}
        delays_ps {19.111 29.351 39.729 50.292 60.89 71.526 82.275 93.062}
        slope_ps 10.575
        intercept_ps 8.1938
        worst_residual_ps 0.34258
    }
    {
        input A
        output Y
        edge fall
        state {}
        delays_ps {19.545 28.389 37.168 45.94 54.717 63.508 72.32 81.148}
        slope_ps 8.7937
        intercept_ps 10.77
        worst_residual_ps 0.03144
    }
}
