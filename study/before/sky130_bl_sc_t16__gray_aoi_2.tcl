# Written by study/sweep.tcl for sky130_bl_sc_t16__gray_aoi_2 at tt
cell sky130_bl_sc_t16__gray_aoi_2
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load copies
arcs {
    {
        input GU
        output GN
        edge rise
        state {PU 0 GL 0}
        delays_ps {29.031 43.153 57.575 72.162 86.849 101.6 116.39 131.23}
        slope_ps 14.623
        intercept_ps 13.945
        worst_residual_ps 0.46308
    }
    {
        input GU
        output GN
        edge fall
        state {PU 0 GL 0}
        delays_ps {37.951 52.684 67.353 82.033 96.718 111.41 126.12 140.84}
        slope_ps 14.694
        intercept_ps 23.268
        worst_residual_ps 0.029274
    }
    {
        input GU
        output GN
        edge rise
        state {PU 0 GL 1}
        delays_ps {37.421 56.793 76.654 96.79 117.05 137.42 157.85 178.36}
        slope_ps 20.172
        intercept_ps 16.52
        worst_residual_ps 0.72942
    }
    {
        input GU
        output GN
        edge fall
        state {PU 0 GL 1}
        delays_ps {37.946 52.502 66.995 81.492 95.989 110.49 125 139.52}
        slope_ps 14.506
        intercept_ps 23.465
        worst_residual_ps 0.025333
    }
    {
        input GU
        output GN
        edge rise
        state {PU 1 GL 0}
        delays_ps {47.158 66.765 86.733 106.9 127.19 147.57 168.01 188.57}
        slope_ps 20.225
        intercept_ps 26.349
        worst_residual_ps 0.58392
    }
    {
        input GU
        output GN
        edge fall
        state {PU 1 GL 0}
        delays_ps {38.424 52.934 67.387 81.821 96.252 110.68 125.12 139.57}
        slope_ps 14.444
        intercept_ps 24.027
        worst_residual_ps 0.046917
    }
    {
        input PU
        output GN
        edge rise
        state {GU 0 GL 1}
        delays_ps {59.236 81.677 104.23 126.91 149.71 172.6 195.59 218.73}
        slope_ps 22.785
        intercept_ps 36.053
        worst_residual_ps 0.39783
    }
    {
        input PU
        output GN
        edge fall
        state {GU 0 GL 1}
        delays_ps {51.717 67.38 82.642 97.74 112.75 127.69 142.6 157.49}
        slope_ps 15.079
        intercept_ps 37.144
        worst_residual_ps 0.50642
    }
    {
        input GL
        output GN
        edge rise
        state {GU 0 PU 1}
        delays_ps {66.234 88.27 110.51 132.98 155.66 178.51 201.47 224.5}
        slope_ps 22.626
        intercept_ps 42.952
        worst_residual_ps 0.6565
    }
    {
        input GL
        output GN
        edge fall
        state {GU 0 PU 1}
        delays_ps {55.204 70.401 85.213 99.845 114.39 128.89 143.36 157.82}
        slope_ps 14.627
        intercept_ps 41.068
        worst_residual_ps 0.49125
    }
}
