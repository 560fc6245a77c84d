# Written by study/sweep.tcl for sky130_bl_sc_t16__inv_4 at tt
cell sky130_bl_sc_t16__inv_4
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
        delays_ps {19.001 29.121 39.358 49.791 60.285 70.819 81.412 92.1}
        slope_ps 10.453
        intercept_ps 8.1988
        worst_residual_ps 0.3495
    }
    {
        input A
        output Y
        edge fall
        state {}
        delays_ps {19.46 28.186 36.847 45.5 54.156 62.828 71.53 80.259}
        slope_ps 8.6775
        intercept_ps 10.797
        worst_residual_ps 0.041917
    }
}
