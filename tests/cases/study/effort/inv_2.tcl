# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__inv_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output Y edge rise state {} delays_ps {39.60 56.90 74.60 91.90 109.60 126.90 144.60 161.90} slope_ps 17.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input A output Y edge fall state {} delays_ps {46.10 65.90 86.10 105.90 126.10 145.90 166.10 185.90} slope_ps 20.0 intercept_ps 26.0 worst_residual_ps 0.1}
}
