# Written by study/sweep.tcl for sky130_bl_sc_t16__black_aoi_2 at tt
cell sky130_bl_sc_t16__black_aoi_2
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load mirrored
arcs {
    {
        input GU
        output GN
        edge rise
        state {PU 0 GL 0 PL 0}
        delays_ps {29.119 43.281 57.743 72.376 87.102 101.89 116.72 131.6}
        slope_ps 14.663
        intercept_ps 13.993
        worst_residual_ps 0.46217
    }
    {
        input GU
        output GN
        edge fall
        state {PU 0 GL 0 PL 0}
        delays_ps {38.061 52.842 67.563 82.292 97.026 111.77 126.53 141.3}
        slope_ps 14.744
        intercept_ps 23.326
        worst_residual_ps 0.028167
    }
    {
        input GU
        output GN
        edge rise
        state {PU 0 GL 1 PL 0}
        delays_ps {37.544 56.97 76.893 97.08 117.39 137.81 158.29 178.87}
        slope_ps 20.226
        intercept_ps 16.591
        worst_residual_ps 0.72742
    }
    {
        input GU
        output GN
        edge fall
        state {PU 0 GL 1 PL 0}
        delays_ps {38.056 52.66 67.204 81.751 96.297 110.85 125.41 139.98}
        slope_ps 14.556
        intercept_ps 23.524
        worst_residual_ps 0.024083
    }
    {
        input GU
        output GN
        edge rise
        state {PU 1 GL 0 PL 0}
        delays_ps {47.28 66.942 86.968 107.19 127.53 147.97 168.46 189.08}
        slope_ps 20.28
        intercept_ps 26.417
        worst_residual_ps 0.58317
    }
    {
        input GU
        output GN
        edge fall
        state {PU 1 GL 0 PL 0}
        delays_ps {38.53 53.09 67.601 82.082 96.562 111.04 125.53 140.03}
        slope_ps 14.494
        intercept_ps 24.085
        worst_residual_ps 0.049083
    }
    {
        input PU
        output GN
        edge rise
        state {GU 0 GL 1 PL 0}
        delays_ps {74.984 113 151.15 189.42 227.85 266.44 305.13 343.9}
        slope_ps 38.421
        intercept_ps 36.09
        worst_residual_ps 0.47317
    }
    {
        input PU
        output GN
        edge fall
        state {GU 0 GL 1 PL 0}
        delays_ps {61.147 85.536 109.49 133.28 156.98 180.62 204.24 227.83}
        slope_ps 23.778
        intercept_ps 37.887
        worst_residual_ps 0.51875
    }
    {
        input GL
        output GN
        edge rise
        state {GU 0 PU 1 PL 0}
        delays_ps {66.303 88.339 110.58 133.05 155.73 178.57 201.54 224.57}
        slope_ps 22.625
        intercept_ps 43.021
        worst_residual_ps 0.65625
    }
    {
        input GL
        output GN
        edge fall
        state {GU 0 PU 1 PL 0}
        delays_ps {55.258 70.454 85.266 99.896 114.44 128.94 143.41 157.87}
        slope_ps 14.627
        intercept_ps 41.122
        worst_residual_ps 0.49083
    }
    {
        input PU
        output PN
        edge rise
        state {GU 0 GL 0 PL 1}
        delays_ps {47.22 78.104 109.12 140.3 171.6 202.97 234.38 265.83}
        slope_ps 31.244
        intercept_ps 15.592
        worst_residual_ps 0.38367
    }
    {
        input PU
        output PN
        edge fall
        state {GU 0 GL 0 PL 1}
        delays_ps {40.089 63.631 87.247 110.93 134.66 158.43 182.22 206.05}
        slope_ps 23.714
        intercept_ps 16.195
        worst_residual_ps 0.17983
    }
    {
        input PL
        output PN
        edge rise
        state {GU 0 PU 1 GL 0}
        delays_ps {35.367 47.956 60.652 73.456 86.381 99.437 112.63 125.91}
        slope_ps 12.934
        intercept_ps 22.021
        worst_residual_ps 0.41758
    }
    {
        input PL
        output PN
        edge fall
        state {GU 0 PU 1 GL 0}
        delays_ps {32.15 43.388 54.651 65.926 77.222 88.548 99.895 111.28}
        slope_ps 11.303
        intercept_ps 20.77
        worst_residual_ps 0.087833
    }
}
