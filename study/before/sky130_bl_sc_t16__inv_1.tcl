# Written by study/sweep.tcl for sky130_bl_sc_t16__inv_1 at tt
cell sky130_bl_sc_t16__inv_1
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
        delays_ps {21.492 31.944 42.497 53.106 63.866 74.663 85.487 96.437}
        slope_ps 10.709
        intercept_ps 10.494
        worst_residual_ps 0.28833
    }
    {
        input A
        output Y
        edge fall
        state {}
        delays_ps {21.893 30.883 39.839 48.791 57.769 66.767 75.781 84.81}
        slope_ps 8.9842
        intercept_ps 12.888
        worst_residual_ps 0.04875
    }
}
