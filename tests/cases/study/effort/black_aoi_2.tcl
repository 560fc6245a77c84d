# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__black_aoi_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input GU output GN edge rise state {PU 0 GL 0 PL 0} delays_ps {31.60 48.90 66.60 83.90 101.60 118.90 136.60 153.90} slope_ps 17.5 intercept_ps 14.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 0 GL 0 PL 0} delays_ps {38.10 57.90 78.10 97.90 118.10 137.90 158.10 177.90} slope_ps 20.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input GU output GN edge rise state {PU 0 GL 1 PL 0} delays_ps {44.60 66.90 89.60 111.90 134.60 156.90 179.60 201.90} slope_ps 22.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 0 GL 1 PL 0} delays_ps {51.10 75.90 101.10 125.90 151.10 175.90 201.10 225.90} slope_ps 25.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input GU output GN edge rise state {PU 1 GL 0 PL 0} delays_ps {20.10 29.90 40.10 49.90 60.10 69.90 80.10 89.90} slope_ps 10.0 intercept_ps 10.0 worst_residual_ps 0.1}
    {input GU output GN edge fall state {PU 1 GL 0 PL 0} delays_ps {26.60 38.90 51.60 63.90 76.60 88.90 101.60 113.90} slope_ps 12.5 intercept_ps 14.0 worst_residual_ps 0.1}
    {input PU output GN edge rise state {GU 0 GL 1 PL 0} delays_ps {33.10 47.90 63.10 77.90 93.10 107.90 123.10 137.90} slope_ps 15.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input PU output GN edge fall state {GU 0 GL 1 PL 0} delays_ps {39.60 56.90 74.60 91.90 109.60 126.90 144.60 161.90} slope_ps 17.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GL output GN edge rise state {GU 0 PU 1 PL 0} delays_ps {46.10 65.90 86.10 105.90 126.10 145.90 166.10 185.90} slope_ps 20.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input GL output GN edge fall state {GU 0 PU 1 PL 0} delays_ps {32.60 54.90 77.60 99.90 122.60 144.90 167.60 189.90} slope_ps 22.5 intercept_ps 10.0 worst_residual_ps 0.1}
    {input PU output PN edge rise state {PL 1 GU 0 GL 0} delays_ps {39.10 63.90 89.10 113.90 139.10 163.90 189.10 213.90} slope_ps 25.0 intercept_ps 14.0 worst_residual_ps 0.1}
    {input PU output PN edge fall state {PL 1 GU 0 GL 0} delays_ps {28.10 37.90 48.10 57.90 68.10 77.90 88.10 97.90} slope_ps 10.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input PL output PN edge rise state {PU 1 GU 0 GL 0} delays_ps {34.60 46.90 59.60 71.90 84.60 96.90 109.60 121.90} slope_ps 12.5 intercept_ps 22.0 worst_residual_ps 0.1}
    {input PL output PN edge fall state {PU 1 GU 0 GL 0} delays_ps {41.10 55.90 71.10 85.90 101.10 115.90 131.10 145.90} slope_ps 15.0 intercept_ps 26.0 worst_residual_ps 0.1}
}
