kind = "cells"

[[corner]]
name = "tt"
lib = ["build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib"]

[[spec]]
name = "inv_1_fo4_skew"
figure = "fo4_inv_1.skew_pct"
max = 10
unit = "%"
corners = ["tt", "nokit"]
reason = "made-up reason of the inv_1 row"

[[spec]]
name = "gray_aoi_2_fo4_skew"
figure = "fo4_gray_aoi_2.skew_pct"
max = 30
unit = "%"

[[bench]]
name = "fo4_inv_1"
max = 99
