# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__inv_4
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output Y edge rise state {} delays_ps {32.60 54.90 77.60 99.90 122.60 144.90 167.60 189.90} slope_ps 22.5 intercept_ps 10.0 worst_residual_ps 0.1}
    {input A output Y edge fall state {} delays_ps {39.10 63.90 89.10 113.90 139.10 163.90 189.10 213.90} slope_ps 25.0 intercept_ps 14.0 worst_residual_ps 0.1}
}
