# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__inv_1
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output Y edge rise state {} delays_ps {26.10 37.90 50.10 61.90 74.10 85.90 98.10 109.90} slope_ps 12.0 intercept_ps 14.0 worst_residual_ps 0.1}
    {input A output Y edge fall state {} delays_ps {18.10 25.90 34.10 41.90 50.10 57.90 66.10 73.90} slope_ps 8.0 intercept_ps 10.0 worst_residual_ps 0.1}
}
