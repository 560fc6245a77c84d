# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__pg_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input A output GN edge rise state {B 1} delays_ps {38.10 57.90 78.10 97.90 118.10 137.90 158.10 177.90} slope_ps 20.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input A output GN edge fall state {B 1} delays_ps {47.10 71.90 97.10 121.90 147.10 171.90 197.10 221.90} slope_ps 25.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input B output GN edge rise state {A 1} delays_ps {36.10 55.90 76.10 95.90 116.10 135.90 156.10 175.90} slope_ps 20.0 intercept_ps 16.0 worst_residual_ps 0.1}
    {input B output GN edge fall state {A 1} delays_ps {40.60 62.90 85.60 107.90 130.60 152.90 175.60 197.90} slope_ps 22.5 intercept_ps 18.0 worst_residual_ps 0.1}
    {input A output PN edge rise state {B 0} delays_ps {52.10 81.90 112.10 141.90 172.10 201.90 232.10 261.90} slope_ps 30.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input A output PN edge fall state {B 0} delays_ps {31.60 48.90 66.60 83.90 101.60 118.90 136.60 153.90} slope_ps 17.5 intercept_ps 14.0 worst_residual_ps 0.1}
    {input B output PN edge rise state {A 0} delays_ps {47.60 74.90 102.60 129.90 157.60 184.90 212.60 239.90} slope_ps 27.5 intercept_ps 20.0 worst_residual_ps 0.1}
    {input B output PN edge fall state {A 0} delays_ps {27.10 41.90 57.10 71.90 87.10 101.90 117.10 131.90} slope_ps 15.0 intercept_ps 12.0 worst_residual_ps 0.1}
    {input A output H edge rise state {B 0} delays_ps {62.60 84.90 107.60 129.90 152.60 174.90 197.60 219.90} slope_ps 22.5 intercept_ps 40.0 worst_residual_ps 0.1}
    {input A output H edge fall state {B 0} delays_ps {56.10 75.90 96.10 115.90 136.10 155.90 176.10 195.90} slope_ps 20.0 intercept_ps 36.0 worst_residual_ps 0.1}
    {input A output H edge rise state {B 1} delays_ps {51.10 75.90 101.10 125.90 151.10 175.90 201.10 225.90} slope_ps 25.0 intercept_ps 26.0 worst_residual_ps 0.1}
    {input A output H edge fall state {B 1} delays_ps {44.10 63.90 84.10 103.90 124.10 143.90 164.10 183.90} slope_ps 20.0 intercept_ps 24.0 worst_residual_ps 0.1}
    {input B output H edge rise state {A 0} delays_ps {60.60 82.90 105.60 127.90 150.60 172.90 195.60 217.90} slope_ps 22.5 intercept_ps 38.0 worst_residual_ps 0.1}
    {input B output H edge fall state {A 0} delays_ps {54.10 73.90 94.10 113.90 134.10 153.90 174.10 193.90} slope_ps 20.0 intercept_ps 34.0 worst_residual_ps 0.1}
    {input B output H edge rise state {A 1} delays_ps {49.10 73.90 99.10 123.90 149.10 173.90 199.10 223.90} slope_ps 25.0 intercept_ps 24.0 worst_residual_ps 0.1}
    {input B output H edge fall state {A 1} delays_ps {39.60 56.90 74.60 91.90 109.60 126.90 144.60 161.90} slope_ps 17.5 intercept_ps 22.0 worst_residual_ps 0.1}
}
