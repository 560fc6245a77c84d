# Written by study/sweep.tcl for sky130_bl_sc_t16__gray_oai_2 at tt
cell sky130_bl_sc_t16__gray_oai_2
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load copies
arcs {
    {
        input GUN
        output G
        edge rise
        state {PUN 0 GLN 1}
        delays_ps {36.281 50.543 64.75 78.974 93.235 107.54 121.88 136.3}
        slope_ps 14.279
        intercept_ps 21.932
        worst_residual_ps 0.13508
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 0 GLN 1}
        delays_ps {47.063 59.889 72.513 85.036 97.516 109.98 122.42 134.87}
        slope_ps 12.526
        intercept_ps 34.794
        worst_residual_ps 0.25683
    }
    {
        input GUN
        output G
        edge rise
        state {PUN 1 GLN 0}
        delays_ps {34.671 48.933 63.294 77.744 92.282 106.91 121.64 136.45}
        slope_ps 14.54
        intercept_ps 19.81
        worst_residual_ps 0.32108
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 1 GLN 0}
        delays_ps {31.362 43.447 55.614 67.807 80.039 92.307 104.59 116.9}
        slope_ps 12.224
        intercept_ps 19.002
        worst_residual_ps 0.13675
    }
    {
        input GUN
        output G
        edge rise
        state {PUN 1 GLN 1}
        delays_ps {34.493 48.818 63.275 77.829 92.489 107.25 122.12 137.07}
        slope_ps 14.656
        intercept_ps 19.464
        worst_residual_ps 0.37225
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 1 GLN 1}
        delays_ps {25.49 35 44.553 54.127 63.721 73.331 82.96 92.605}
        slope_ps 9.5897
        intercept_ps 15.82
        worst_residual_ps 0.0805
    }
    {
        input PUN
        output G
        edge rise
        state {GUN 1 GLN 0}
        delays_ps {55.162 77.269 99.693 122.38 145.3 168.44 191.77 215.26}
        slope_ps 22.885
        intercept_ps 31.426
        worst_residual_ps 0.85075
    }
    {
        input PUN
        output G
        edge fall
        state {GUN 1 GLN 0}
        delays_ps {46.979 63.08 79.165 95.25 111.37 127.51 143.69 159.89}
        slope_ps 16.126
        intercept_ps 30.8
        worst_residual_ps 0.082333
    }
    {
        input GLN
        output G
        edge rise
        state {GUN 1 PUN 0}
        delays_ps {64.977 86.606 108.28 130.07 151.97 174 196.13 218.38}
        slope_ps 21.911
        intercept_ps 42.703
        worst_residual_ps 0.39083
    }
    {
        input GLN
        output G
        edge fall
        state {GUN 1 PUN 0}
        delays_ps {61.097 77.23 93.073 108.8 124.45 140.07 155.66 171.23}
        slope_ps 15.711
        intercept_ps 45.752
        worst_residual_ps 0.36583
    }
}
