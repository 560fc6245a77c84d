# Written by study/sweep.tcl for sky130_bl_sc_t16__black_oai_2 at tt
cell sky130_bl_sc_t16__black_oai_2
corner tt
vdd 1.80
temp 25
transition_ns 0.01
fanouts {1 2 3 4 5 6 7 8}
load mirrored
arcs {
    {
        input GUN
        output G
        edge rise
        state {PUN 0 GLN 1 PLN 0}
        delays_ps {36.357 50.668 64.925 79.2 93.511 107.86 122.25 136.74}
        slope_ps 14.33
        intercept_ps 21.955
        worst_residual_ps 0.14667
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 0 GLN 1 PLN 0}
        delays_ps {47.13 60 72.668 85.238 97.761 110.26 122.76 135.24}
        slope_ps 12.57
        intercept_ps 34.818
        worst_residual_ps 0.25758
    }
    {
        input GUN
        output G
        edge rise
        state {PUN 1 GLN 0 PLN 0}
        delays_ps {34.744 49.064 63.476 77.976 92.562 107.24 122.02 136.88}
        slope_ps 14.591
        intercept_ps 19.838
        worst_residual_ps 0.31767
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 1 GLN 0 PLN 0}
        delays_ps {31.425 43.554 55.766 68.006 80.28 92.594 104.92 117.28}
        slope_ps 12.269
        intercept_ps 19.019
        worst_residual_ps 0.13742
    }
    {
        input GUN
        output G
        edge rise
        state {PUN 1 GLN 1 PLN 0}
        delays_ps {34.566 48.95 63.457 78.059 92.769 107.58 122.5 137.5}
        slope_ps 14.707
        intercept_ps 19.492
        worst_residual_ps 0.367
    }
    {
        input GUN
        output G
        edge fall
        state {PUN 1 GLN 1 PLN 0}
        delays_ps {25.539 35.086 44.675 54.284 63.912 73.558 83.222 92.901}
        slope_ps 9.6249
        intercept_ps 15.835
        worst_residual_ps 0.079
    }
    {
        input PUN
        output G
        edge rise
        state {GUN 1 GLN 0 PLN 1}
        delays_ps {67.454 101.57 135.97 170.67 205.61 240.77 276.13 311.75}
        slope_ps 34.907
        intercept_ps 31.658
        worst_residual_ps 0.889
    }
    {
        input PUN
        output G
        edge fall
        state {GUN 1 GLN 0 PLN 1}
        delays_ps {59.63 88.038 116.41 144.81 173.23 201.67 230.13 258.6}
        slope_ps 28.422
        intercept_ps 31.166
        worst_residual_ps 0.058167
    }
    {
        input GLN
        output G
        edge rise
        state {GUN 1 PUN 0 PLN 0}
        delays_ps {65.018 86.65 108.32 130.11 152.02 174.04 196.17 218.42}
        slope_ps 21.911
        intercept_ps 42.746
        worst_residual_ps 0.38967
    }
    {
        input GLN
        output G
        edge fall
        state {GUN 1 PUN 0 PLN 0}
        delays_ps {61.133 77.263 93.107 108.83 124.49 140.1 155.69 171.26}
        slope_ps 15.71
        intercept_ps 45.788
        worst_residual_ps 0.36517
    }
    {
        input PUN
        output P
        edge rise
        state {GUN 0 GLN 0 PLN 0}
        delays_ps {60.935 104.08 147.69 191.6 235.83 280.21 324.67 369.12}
        slope_ps 44.072
        intercept_ps 15.944
        worst_residual_ps 0.91958
    }
    {
        input PUN
        output P
        edge fall
        state {GUN 0 GLN 0 PLN 0}
        delays_ps {48.154 76.227 104.33 132.49 160.69 188.92 217.19 245.5}
        slope_ps 28.193
        intercept_ps 19.819
        worst_residual_ps 0.14167
    }
    {
        input PLN
        output P
        edge rise
        state {GUN 0 PUN 0 GLN 0}
        delays_ps {48.911 68.622 88.479 108.45 128.53 148.68 168.89 189.16}
        slope_ps 20.045
        intercept_ps 28.513
        worst_residual_ps 0.35267
    }
    {
        input PLN
        output P
        edge fall
        state {GUN 0 PUN 0 GLN 0}
        delays_ps {46.581 60.095 73.309 86.386 99.389 112.34 125.27 138.18}
        slope_ps 13.061
        intercept_ps 33.917
        worst_residual_ps 0.39758
    }
}
