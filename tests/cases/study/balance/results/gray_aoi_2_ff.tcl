# Made-up result in the format of study/balance.tcl
cell gray_aoi_2
corner ff
arcs {
    gu_gn_pu0_gl0 {rise 40 fall 50}
    gu_gn_pu1_gl0 {rise 60 fall 55}
}
