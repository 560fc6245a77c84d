# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__xor2_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input H output S edge rise state {C 0} delays_ps {55.10 79.90 105.10 129.90 155.10 179.90 205.10 229.90} slope_ps 25.0 intercept_ps 30.0 worst_residual_ps 0.1}
    {input H output S edge fall state {C 0} delays_ps {46.10 65.90 86.10 105.90 126.10 145.90 166.10 185.90} slope_ps 20.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input H output S edge rise state {C 1} delays_ps {66.10 95.90 126.10 155.90 186.10 215.90 246.10 275.90} slope_ps 30.0 intercept_ps 36.0 worst_residual_ps 0.1}
    {input H output S edge fall state {C 1} delays_ps {50.60 72.90 95.60 117.90 140.60 162.90 185.60 207.90} slope_ps 22.5 intercept_ps 28.0 worst_residual_ps 0.1}
    {input C output S edge rise state {H 0} delays_ps {61.60 88.90 116.60 143.90 171.60 198.90 226.60 253.90} slope_ps 27.5 intercept_ps 34.0 worst_residual_ps 0.1}
    {input C output S edge fall state {H 0} delays_ps {55.10 79.90 105.10 129.90 155.10 179.90 205.10 229.90} slope_ps 25.0 intercept_ps 30.0 worst_residual_ps 0.1}
    {input C output S edge rise state {H 1} delays_ps {39.60 56.90 74.60 91.90 109.60 126.90 144.60 161.90} slope_ps 17.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input C output S edge fall state {H 1} delays_ps {33.10 47.90 63.10 77.90 93.10 107.90 123.10 137.90} slope_ps 15.0 intercept_ps 18.0 worst_residual_ps 0.1}
}
