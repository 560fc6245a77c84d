# Stand-in sweep result with made-up numbers, for tests/test_effort.tcl only
cell sky130_bl_sc_t16__gray_oai_2
corner tt
vdd 1.8
temp 25
transition_ns 0.05
fanouts {1 2 3 4 5 6 7 8}
arcs {
    {input GUN output G edge rise state {PUN 0 GLN 1} delays_ps {24.10 33.90 44.10 53.90 64.10 73.90 84.10 93.90} slope_ps 10.0 intercept_ps 14.0 worst_residual_ps 0.1}
    {input GUN output G edge fall state {PUN 0 GLN 1} delays_ps {30.60 42.90 55.60 67.90 80.60 92.90 105.60 117.90} slope_ps 12.5 intercept_ps 18.0 worst_residual_ps 0.1}
    {input GUN output G edge rise state {PUN 1 GLN 0} delays_ps {37.10 51.90 67.10 81.90 97.10 111.90 127.10 141.90} slope_ps 15.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GUN output G edge fall state {PUN 1 GLN 0} delays_ps {43.60 60.90 78.60 95.90 113.60 130.90 148.60 165.90} slope_ps 17.5 intercept_ps 26.0 worst_residual_ps 0.1}
    {input GUN output G edge rise state {PUN 1 GLN 1} delays_ps {30.10 49.90 70.10 89.90 110.10 129.90 150.10 169.90} slope_ps 20.0 intercept_ps 10.0 worst_residual_ps 0.1}
    {input GUN output G edge fall state {PUN 1 GLN 1} delays_ps {36.60 58.90 81.60 103.90 126.60 148.90 171.60 193.90} slope_ps 22.5 intercept_ps 14.0 worst_residual_ps 0.1}
    {input PUN output G edge rise state {GUN 1 GLN 0} delays_ps {43.10 67.90 93.10 117.90 143.10 167.90 193.10 217.90} slope_ps 25.0 intercept_ps 18.0 worst_residual_ps 0.1}
    {input PUN output G edge fall state {GUN 1 GLN 0} delays_ps {32.10 41.90 52.10 61.90 72.10 81.90 92.10 101.90} slope_ps 10.0 intercept_ps 22.0 worst_residual_ps 0.1}
    {input GLN output G edge rise state {GUN 1 PUN 0} delays_ps {38.60 50.90 63.60 75.90 88.60 100.90 113.60 125.90} slope_ps 12.5 intercept_ps 26.0 worst_residual_ps 0.1}
    {input GLN output G edge fall state {GUN 1 PUN 0} delays_ps {25.10 39.90 55.10 69.90 85.10 99.90 115.10 129.90} slope_ps 15.0 intercept_ps 10.0 worst_residual_ps 0.1}
}
