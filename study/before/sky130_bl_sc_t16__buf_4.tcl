# Written by study/sweep.tcl for sky130_bl_sc_t16__buf_4 at tt
cell sky130_bl_sc_t16__buf_4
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
        delays_ps {75.749 80.606 84.811 88.624 92.174 95.534 98.744 101.85}
        slope_ps 3.68
        intercept_ps 73.202
        worst_residual_ps 1.1327
    }
    {
        input A
        output X
        edge fall
        state {}
        delays_ps {81.322 85.95 90.051 93.77 97.239 100.53 103.67 106.66}
        slope_ps 3.5818
        intercept_ps 78.781
        worst_residual_ps 1.0407
    }
}
