# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__xnor2_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input H output S edge rise state {C 0} delays_ps {44.10 63.90 84.10 103.90 124.10 143.90 164.10 183.90} slope_ps 20.0 intercept_ps 24.0 worst_residual_ps 0.1}
    {input H output S edge fall state {C 0} delays_ps {39.60 56.90 74.60 91.90 109.60 126.90 144.60 161.90} slope_ps 17.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input H output S edge rise state {C 1} delays_ps {57.10 81.90 107.10 131.90 157.10 181.90 207.10 231.90} slope_ps 25.0 intercept_ps 32.0 worst_residual_ps 0.1}
    {input H output S edge fall state {C 1} delays_ps {57.60 84.90 112.60 139.90 167.60 194.90 222.60 249.90} slope_ps 27.5 intercept_ps 30.0 worst_residual_ps 0.1}
    {input C output S edge rise state {H 0} delays_ps {35.10 49.90 65.10 79.90 95.10 109.90 125.10 139.90} slope_ps 15.0 intercept_ps 20.0 worst_residual_ps 0.1}
    {input C output S edge fall state {H 0} delays_ps {35.60 52.90 70.60 87.90 105.60 122.90 140.60 157.90} slope_ps 17.5 intercept_ps 18.0 worst_residual_ps 0.1}
    {input C output S edge rise state {H 1} delays_ps {59.10 83.90 109.10 133.90 159.10 183.90 209.10 233.90} slope_ps 25.0 intercept_ps 34.0 worst_residual_ps 0.1}
    {input C output S edge fall state {H 1} delays_ps {58.60 80.90 103.60 125.90 148.60 170.90 193.60 215.90} slope_ps 22.5 intercept_ps 36.0 worst_residual_ps 0.1}
}
