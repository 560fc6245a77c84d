# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__buf_8
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output X edge rise state {} delays_ps {41.10 55.90 71.10 85.90 101.10 115.90 131.10 145.90} slope_ps 15.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input A output X edge fall state {} delays_ps {27.60 44.90 62.60 79.90 97.60 114.90 132.60 149.90} slope_ps 17.5 intercept_ps 10.0 worst_residual_ps 0.1}
}
