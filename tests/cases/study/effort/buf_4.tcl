# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__buf_4
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output X edge rise state {} delays_ps {28.10 37.90 48.10 57.90 68.10 77.90 88.10 97.90} slope_ps 10.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input A output X edge fall state {} delays_ps {34.60 46.90 59.60 71.90 84.60 96.90 109.60 121.90} slope_ps 12.5 intercept_ps 22.0 worst_residual_ps 0.1}
}
