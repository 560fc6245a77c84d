# Stand-in earlier sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__gray_aoi_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input GU output GN edge rise state {PU 0 GL 0} delays_ps {34.10 53.90 74.10 93.90 114.10 133.90 154.10 173.90} slope_ps 20.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 0 GL 0} delays_ps {40.60 62.90 85.60 107.90 130.60 152.90 175.60 197.90} slope_ps 22.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GU output GN edge rise state {PU 0 GL 1} delays_ps {47.10 71.90 97.10 121.90 147.10 171.90 197.10 221.90} slope_ps 25.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 0 GL 1} delays_ps {36.10 45.90 56.10 65.90 76.10 85.90 96.10 105.90} slope_ps 10.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input GU output GN edge rise state {PU 1 GL 0} delays_ps {22.60 34.90 47.60 59.90 72.60 84.90 97.60 109.90} slope_ps 12.5 intercept_ps 10.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 1 GL 0} delays_ps {29.10 43.90 59.10 73.90 89.10 103.90 119.10 133.90} slope_ps 15.0 intercept_ps 14.0 worst_residual_ps 0.1}
    {input PU output GN edge rise state {GU 0 GL 1} delays_ps {35.60 52.90 70.60 87.90 105.60 122.90 140.60 157.90} slope_ps 17.5 intercept_ps 18.0 worst_residual_ps 0.1}
    {input PU output GN edge fall state {GU 0 GL 1} delays_ps {42.10 61.90 82.10 101.90 122.10 141.90 162.10 181.90} slope_ps 20.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GL output GN edge rise state {GU 0 PU 1} delays_ps {48.60 70.90 93.60 115.90 138.60 160.90 183.60 205.90} slope_ps 22.5 intercept_ps 20.0 worst_residual_ps 0.1}
    {input GL output GN edge fall state {GU 0 PU 1} delays_ps {35.10 59.90 85.10 109.90 135.10 159.90 185.10 209.90} slope_ps 25.0 intercept_ps 8.0 worst_residual_ps 0.1}
}
